// Open bench of the model: a sine at the input, codes held, bitstream in the record file.
`timescale 1ns / 1ps

module tb_sndr;

    real ts_ns = 162.76;
    real amplitude = 0.5;       // V differential
    real frequency = 1e3;       // Hz
    int cycles = 1000;
    int rcode = 8, ccode = 8;

    logic clk = 1'b0;
    real vin = 0.0;
    logic bs, fast, slow;

    mekrctune_model dut (
        .clk(clk), .vin(vin), .rcode(rcode[3:0]), .ccode(ccode[3:0]),
        .det_en(1'b0), .ph_hi(1'b0), .ph_lo(1'b0), .ph_sig(1'b0), .gate(1'b0),
        .cmp_clk(1'b0), .dac_hold(1'b0), .bs(bs), .fast(fast), .slow(slow)
    );

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("rcode=%d", rcode));
        void'($value$plusargs("ccode=%d", ccode));
        repeat (cycles) begin
            #(ts_ns / 2) clk = 1'b1;
            #(ts_ns / 2) clk = 1'b0;
        end
        $finish;
    end

    // INPUT, refreshed 64 times a period
    always begin
        #(ts_ns / 64);
        vin = amplitude * $sin(2.0 * 3.141592653589793 * frequency * $realtime * 1e-9);
    end

endmodule
