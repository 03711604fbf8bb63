// Reset test of rctune: every output known through and after reset, whatever the inputs hold.
`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF_PERIOD = 81.38;            // 6.144 MHz
    localparam int STATES = 256;                    // start, bs, cmp_fast and cmp_slow, each 0, 1, x or z
    localparam int OUTPUT_BITS = 16;
    localparam int RUN_CYCLES = 600;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic release_inputs = 1'b0;
    logic [31:0] seed = 32'h1d2c3b4a;

    logic [OUTPUT_BITS-1:0] outputs [STATES];
    logic [STATES-1:0] unknown_seen [OUTPUT_BITS];
    int unknown_outputs = 0;
    int checks = 0;

    function automatic logic level(input int digit);
        case (digit)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // One instance for each state of the data inputs. Each holds its state
    // until released, then takes bits of a free-running pseudo-random word so
    // that the search and the detector sequence run.
    logic [31:0] random_bits;
    always @(posedge clk) if (release_inputs) random_bits <= {random_bits[30:0], random_bits[31] ^ random_bits[21] ^ random_bits[1] ^ random_bits[0]};
    initial random_bits = seed;

    for (genvar k = 0; k < STATES; k++) begin : dut
        logic start, bs, cmp_fast, cmp_slow;
        logic det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk, dac_hold, done;
        logic [3:0] rcode, ccode;

        assign start = release_inputs ? (random_bits[(k + 3) % 32] & random_bits[(k + 11) % 32]) : level(k % 4);
        assign bs = release_inputs ? random_bits[k % 32] : level((k / 4) % 4);
        assign cmp_fast = release_inputs ? random_bits[(k + 7) % 32] : level((k / 16) % 4);
        assign cmp_slow = release_inputs ? random_bits[(k + 19) % 32] : level((k / 64) % 4);

        rctune search (
            .clk, .rst_n, .start, .bs, .cmp_fast, .cmp_slow,
            .det_en, .ph_hi, .ph_lo, .ph_sig, .gate, .cmp_clk, .dac_hold,
            .rcode, .ccode, .done
        );

        assign outputs[k] = {det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk, dac_hold, rcode, ccode, done};
    end

    // CHECK
    // Each output bit of each instance is counted once, the first time it is x or z.
    string names [OUTPUT_BITS] = '{"done", "ccode[0]", "ccode[1]", "ccode[2]", "ccode[3]",
                                   "rcode[0]", "rcode[1]", "rcode[2]", "rcode[3]", "dac_hold",
                                   "cmp_clk", "gate", "ph_sig", "ph_lo", "ph_hi", "det_en"};

    task automatic check(input string where);
        logic [OUTPUT_BITS-1:0] value;
        checks++;
        for (int k = 0; k < STATES; k++) begin
            value = outputs[k];
            if (^value !== 1'bx)
                continue;
            for (int b = 0; b < OUTPUT_BITS; b++) begin
                if ((value[b] === 1'bx || value[b] === 1'bz) && !unknown_seen[b][k]) begin
                    unknown_seen[b][k] = 1'b1;
                    unknown_outputs++;
                    if (unknown_outputs <= 20)
                        $display("FAIL %s: output %s is %b with start %b bs %b cmp_fast %b cmp_slow %b held in reset",
                                 where, names[b], value[b], level(k % 4), level((k / 4) % 4),
                                 level((k / 16) % 4), level((k / 64) % 4));
                end
            end
        end
    endtask

    task automatic clock_cycles(input int count, input string where);
        repeat (count) begin
            #(HALF_PERIOD - 1) clk = 1'b0;
            #1 check(where);
            #(HALF_PERIOD - 1) clk = 1'b1;
            #1 check(where);
        end
    endtask

    initial begin
        for (int b = 0; b < OUTPUT_BITS; b++)
            unknown_seen[b] = '0;

        // Power-up: the clock unknown, then reset asserted with the clock unknown,
        // floating, low, high and running.
        #10 rst_n = 1'b0;
        #1 check("reset, clock unknown");
        #10 clk = 1'bz;
        #1 check("reset, clock floating");
        #10 clk = 1'b0;
        #1 check("reset, clock low");
        #10 clk = 1'b1;
        #1 check("reset, clock high");
        clock_cycles(4, "reset, clock running");

        // Release with the clock high, half a period from the next falling edge.
        release_inputs = 1'b1;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        #1 check("release");
        clock_cycles(RUN_CYCLES, "running after reset");

        // Reset again in mid-run, at a falling edge and between edges.
        release_inputs = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #1 check("reset in a run");
        clock_cycles(2, "reset in a run, clock running");
        release_inputs = 1'b1;
        rst_n = 1'b1;
        clock_cycles(RUN_CYCLES, "running after the second reset");
        #(HALF_PERIOD - 1) clk = 1'b0;
        rst_n = 1'b0;
        #1 check("reset at a falling edge");

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
