// Open-loop pulse response of the model: one NRZ DAC period against a cancelled DAC.
`timescale 1ns / 1ps

module tb_pulse;

    real ts_ns = 162.76;
    int samples = 8;
    int rcode = 8, ccode = 8;
    real vref = 1.0;

    logic clk = 1'b0;
    real vin;
    logic bs, fast, slow;

    mekrctune_model dut (
        .clk(clk), .vin(vin), .rcode(rcode[3:0]), .ccode(ccode[3:0]),
        .det_en(1'b0), .ph_hi(1'b0), .ph_lo(1'b0), .ph_sig(1'b0), .gate(1'b0),
        .cmp_clk(1'b0), .dac_hold(1'b1), .bs(bs), .fast(fast), .slow(slow)
    );

    // The input cancels the low DAC level, so the states rest at zero until
    // the pulse. The latch is held and the bench sets its bit after each
    // decision, before the DAC edge.
    initial begin
        void'($value$plusargs("rcode=%d", rcode));
        void'($value$plusargs("ccode=%d", ccode));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("vref=%f", vref));
        vin = -vref;
        repeat (4) begin
            #(ts_ns / 2) clk = 1'b1;
            #(ts_ns / 2) clk = 1'b0;
        end
        for (int n = 0; n < samples; n++) begin
            #(ts_ns / 2) clk = 1'b1;
            #0.001;
            $display("sample %0d %.9f", n, dut.quant.summer(dut.int1.x, dut.int2.x));
            dut.quant.bit_next = (n == 0);
            #(ts_ns / 2 - 0.001) clk = 1'b0;
        end
        $finish;
    end

endmodule
