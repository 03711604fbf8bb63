// One tuning run of the search against the model, muted input.
`timescale 1ns / 1ps

module tb_tune;

    real ts_ns = 162.76;
    int limit = 4000;           // cycles; a full search takes at most 8 measurements

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic bs, fast, slow;
    logic det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk, dac_hold, done;
    logic [3:0] rcode, ccode;

    rctune search (
        .clk(clk), .rst_n(rst_n), .start(start), .bs(bs), .cmp_fast(fast), .cmp_slow(slow),
        .det_en(det_en), .ph_hi(ph_hi), .ph_lo(ph_lo), .ph_sig(ph_sig), .gate(gate),
        .cmp_clk(cmp_clk), .dac_hold(dac_hold), .rcode(rcode), .ccode(ccode), .done(done)
    );

    mekrctune_model dut (
        .clk(clk), .vin(0.0), .rcode(rcode), .ccode(ccode), .det_en(det_en), .ph_hi(ph_hi),
        .ph_lo(ph_lo), .ph_sig(ph_sig), .gate(gate), .cmp_clk(cmp_clk), .dac_hold(dac_hold),
        .bs(bs), .fast(fast), .slow(slow)
    );

    always #(ts_ns / 2) clk = !clk;

    // CODES as the search moves them
    always @(rcode or ccode) if (rst_n) $display("codes %0d %0d", rcode, ccode);

    always @(posedge cmp_clk) #1 $display("decision fast %0b slow %0b at codes %0d %0d", fast, slow, rcode, ccode);

    initial begin
        void'($value$plusargs("limit=%d", limit));
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        $display("codes %0d %0d", rcode, ccode);
        start = 1'b1;
        @(negedge clk);
        @(negedge clk);
        start = 1'b0;
        fork
            begin
                wait (done);
                $display("final %0d %0d", rcode, ccode);
            end
            begin
                repeat (limit) @(negedge clk);
                $display("timeout at codes %0d %0d", rcode, ccode);
            end
        join_any
        $finish;
    end

endmodule
