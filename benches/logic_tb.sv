// Self-checking bench of rctune (detseq and the code search) around the real-number model.
`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD = 81.38;            // 6.144 MHz
    localparam int SEARCH_CYCLES = 2600;            // eight measurements of at most 257 cycles, and margin
    localparam int SETTLE_CYCLES = 32;
    localparam int REF_CYCLES = 48;
    localparam int SIG_MIN_CYCLES = 96;
    localparam int SIG_MAX_CYCLES = 128;
    localparam int MIN_GATED = 16;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    real vin = 0.0;

    logic bs, fast, slow;
    logic det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk, dac_hold, done;
    logic [3:0] rcode, ccode;

    int failures = 0;
    int measurements = 0;

    always #(HALF_PERIOD) clk = ~clk;

    rctune dut (
        .clk, .rst_n, .start, .bs,
        .cmp_fast (fast),
        .cmp_slow (slow),
        .det_en, .ph_hi, .ph_lo, .ph_sig, .gate, .cmp_clk, .dac_hold,
        .rcode, .ccode, .done
    );

    mekrctune_model model (
        .clk, .vin, .rcode, .ccode,
        .det_en, .ph_hi, .ph_lo, .ph_sig, .gate, .cmp_clk, .dac_hold,
        .bs, .fast, .slow
    );

    // Only the first failures of a run are printed.
    task automatic fail(input string text);
        failures++;
        if (failures <= 20)
            $display("FAIL %.0f ns: %s", $realtime, text);
    endtask

    // EXPECTED CODE ORDER
    // An independent copy of the search: coarse trials from rcode 8 at ccode 4,
    // then fine trials from ccode 8, a slow decision clears the bit under
    // trial, and equal decisions end the search.
    logic [3:0] expect_r = 4'd8;
    logic [3:0] expect_c = 4'd4;
    logic expect_fine = 1'b0;
    int expect_bit = 3;
    logic expect_end = 1'b0;

    task automatic next_trial(input logic f, input logic s);
        logic [3:0] code;
        if (f == s) begin
            expect_end = 1'b1;
            return;
        end
        code = expect_fine ? expect_c : expect_r;
        if (s)
            code[expect_bit] = 1'b0;
        if (expect_bit > 0) begin
            expect_bit--;
            code[expect_bit] = 1'b1;
            if (expect_fine) expect_c = code; else expect_r = code;
        end else if (!expect_fine) begin
            expect_r = code;
            expect_c = 4'd8;
            expect_fine = 1'b1;
            expect_bit = 3;
        end else begin
            expect_c = code;
            expect_end = 1'b1;
        end
    endtask

    // DECISIONS
    // detseq registers the comparators at the falling edge where cmp_clk is
    // high, so the bench takes them at the same edge.
    always @(negedge clk) begin
        if (rst_n && cmp_clk) begin
            measurements++;
            $display("measurement %0d: rcode %0d ccode %0d fast %b slow %b",
                     measurements, rcode, ccode, fast, slow);
            if (expect_end)
                fail($sformatf("measurement %0d after the search should have ended", measurements));
            else if (rcode !== expect_r || ccode !== expect_c)
                fail($sformatf("wrong code order: measurement %0d at rcode %0d ccode %0d, expected %0d %0d",
                               measurements, rcode, ccode, expect_r, expect_c));
            else
                next_trial(fast, slow);
        end
    end

    // CODES HELD
    logic [7:0] codes, held_codes;
    assign codes = {rcode, ccode};

    always @(posedge clk) begin
        if (rst_n && det_en && codes !== held_codes)
            fail($sformatf("codes changed during a measurement (%h to %h)", held_codes, codes));
        held_codes <= codes;
    end

    // DETECTOR SEQUENCE
    // Checked half a period after each falling edge, when every output is settled.
    int settle_count, hi_count, lo_count, sig_count, gated_count, cmp_count;
    logic [2:0] last_phase = 3'b000;
    logic last_det_en = 1'b0;

    // Icarus miscounts $countones and $isunknown of a concatenation, so both
    // work on declared vectors.
    logic [15:0] outputs;
    int phase_count;
    assign outputs = {det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk, dac_hold, rcode, ccode, done};
    assign phase_count = int'(ph_hi) + int'(ph_lo) + int'(ph_sig);

    always @(posedge clk) begin
        if (rst_n) begin
            if (^outputs === 1'bx)
                fail($sformatf("unknown output %b", outputs));
            if (phase_count > 1)
                fail("two detector phases at once");
            if ((ph_hi || ph_lo || ph_sig || cmp_clk) && !det_en)
                fail("detector phase or comparator clock without det_en");
            if (gate && !(ph_hi || ph_lo || ph_sig))
                fail("gate outside a phase");
            if (dac_hold && !ph_sig)
                fail("dac_hold outside the signal phase");

            if (det_en && !last_det_en) begin
                settle_count = 0;
                cmp_count = 0;
            end
            if (det_en && {ph_hi, ph_lo, ph_sig} == 3'b000 && last_phase == 3'b000 && cmp_count == 0)
                settle_count++;

            case ({ph_hi, ph_lo, ph_sig})
                3'b100: begin
                    if (last_phase == 3'b000) begin
                        if (settle_count != SETTLE_CYCLES)
                            fail($sformatf("alpha_hi phase after %0d settling cycles", settle_count));
                        hi_count = 0;
                    end else if (last_phase != 3'b100)
                        fail("alpha_hi phase out of order");
                    hi_count++;
                end
                3'b010: begin
                    if (last_phase == 3'b100) begin
                        if (hi_count != REF_CYCLES)
                            fail($sformatf("alpha_hi phase of %0d cycles", hi_count));
                        lo_count = 0;
                    end else if (last_phase != 3'b010)
                        fail("alpha_lo phase out of order");
                    lo_count++;
                end
                3'b001: begin
                    if (last_phase == 3'b010) begin
                        if (lo_count != REF_CYCLES)
                            fail($sformatf("alpha_lo phase of %0d cycles", lo_count));
                        sig_count = 0;
                        gated_count = 0;
                    end else if (last_phase != 3'b001)
                        fail("signal phase out of order");
                    sig_count++;
                    if (gate)
                        gated_count++;
                end
                3'b000: begin
                    if (last_phase == 3'b001) begin
                        if (sig_count < SIG_MIN_CYCLES || sig_count > SIG_MAX_CYCLES)
                            fail($sformatf("signal phase of %0d cycles", sig_count));
                        if (gated_count < MIN_GATED && sig_count < SIG_MAX_CYCLES)
                            fail($sformatf("signal phase ended with %0d gated periods", gated_count));
                        if (!cmp_clk)
                            fail("no comparator clock after the signal phase");
                    end else if (last_phase != 3'b000)
                        fail("phase left before the signal phase");
                end
                default: ;
            endcase

            if (cmp_clk) begin
                cmp_count++;
                if (cmp_count > 1)
                    fail("comparator clock longer than one period or fired twice");
            end

            last_phase <= {ph_hi, ph_lo, ph_sig};
            last_det_en <= det_en;
        end
    end

    // RUN
    logic [7:0] final_codes;

    // The tuned RC is judged by the script that runs the bench, from the
    // codes printed last and the bank values of the parameter file.
    initial begin
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        // start is a one-period pulse, or with +hold_start held high to the
        // end of the run, which must not start a second search.
        repeat (4) @(posedge clk);
        start = 1'b1;
        @(posedge clk);
        start = $test$plusargs("hold_start");

        fork
            begin
                @(posedge done);
                @(posedge clk);
            end
            begin
                repeat (SEARCH_CYCLES) @(posedge clk);
                fail($sformatf("search did not end in %0d cycles", SEARCH_CYCLES));
            end
        join_any
        disable fork;

        if (done) begin
            if (!expect_end)
                fail($sformatf("search ended after %0d measurements, expected more", measurements));
            else if (rcode !== expect_r || ccode !== expect_c)
                fail($sformatf("search ended at rcode %0d ccode %0d, expected %0d %0d",
                               rcode, ccode, expect_r, expect_c));

            // The codes must hold once the search is done.
            final_codes = codes;
            repeat (20) @(posedge clk);
            if (!done || codes !== final_codes || det_en)
                fail("codes, done or det_en moved after the search ended");
        end

        $display("result: done %b rcode %0d ccode %0d measurements %0d failures %0d",
                 done, rcode, ccode, measurements, failures);
        $finish;
    end

endmodule
