// RC tuning logic: the detector sequencer driven by the bank code search.
`timescale 1ns / 1ps

module rctune (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bs,
    input  logic       cmp_fast,
    input  logic       cmp_slow,
    output logic       det_en,
    output logic       ph_hi,
    output logic       ph_lo,
    output logic       ph_sig,
    output logic       gate,
    output logic       cmp_clk,
    output logic       dac_hold,
    output logic [3:0] rcode,
    output logic [3:0] ccode,
    output logic       done
);

    logic meas_start;
    logic meas_done;
    logic meas_fast;
    logic meas_slow;

    detseq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (meas_start),
        .bs       (bs),
        .cmp_fast (cmp_fast),
        .cmp_slow (cmp_slow),
        .det_en   (det_en),
        .ph_hi    (ph_hi),
        .ph_lo    (ph_lo),
        .ph_sig   (ph_sig),
        .gate     (gate),
        .cmp_clk  (cmp_clk),
        .dac_hold (dac_hold),
        .done     (meas_done),
        .fast     (meas_fast),
        .slow     (meas_slow)
    );

    rcsearch search (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .meas_done  (meas_done),
        .meas_fast  (meas_fast),
        .meas_slow  (meas_slow),
        .meas_start (meas_start),
        .rcode      (rcode),
        .ccode      (ccode),
        .busy       (),
        .done       (done)
    );

endmodule
