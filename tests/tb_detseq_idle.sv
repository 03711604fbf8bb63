// Testbench: detseq against a behavioural muted loop that idles in +-+-.
`timescale 1ns / 1ps

// MUTED LOOP
// Second-order CIFF loop with an NRZ DAC, in units of vref and Ts:
//   dx1/dt = (u - v) / tau1,   dx2/dt = x1 / tau2,   y = x1 + 4 x2
// with Ts/tau1 = 1/4 and Ts/tau2 = 1/6. The comparator
// decides sign(y) on the rising edge, and the latch takes that decision unless
// dac_hold is high at the edge, when it repeats its bit. The DAC level v
// follows the latch at once (no loop delay).
module muted_loop #(
    parameter bit HONOUR_HOLD = 1'b1
) (
    input  logic clk,
    input  logic dac_hold,
    output logic bs
);
    localparam real TS_TAU1 = 1.0 / 4.0;
    localparam real TS_TAU2 = 1.0 / 6.0;
    localparam real X2_WEIGHT = 4.0;

    real u;             // residual input, fraction of full scale
    real x1, x2;        // integrator outputs, fractions of vref
    real v;             // DAC level, +1 or -1
    real x1_at_fall;    // x1 at the last falling edge, as the detector samples it
    int unknown_holds;  // rising edges at which dac_hold was neither 0 nor 1
    logic running;

    initial begin
        running = 1'b0;
        bs = 1'b0;
        v = -1.0;
        x1_at_fall = 0.0;
        unknown_holds = 0;
    end

    task automatic set_start(input real u_in, input real x1_in, input real x2_in);
        u = u_in;
        x1 = x1_in;
        x2 = x2_in;
    endtask

    // Exact over h periods while u and v stay constant: x1 is a ramp and x2
    // integrates it.
    task automatic advance(input real h);
        real slope;                         // change of x1 in one period
        slope = (u - v) * TS_TAU1;
        x2 = x2 + TS_TAU2 * (x1 * h + slope * h * h / 2.0);
        x1 = x1 + slope * h;
    endtask

    always @(posedge clk) begin
        if (running)
            advance(0.5);
        running = 1'b1;
        if ($isunknown(dac_hold))
            unknown_holds++;
        if (!(HONOUR_HOLD && dac_hold))
            bs = (x1 + X2_WEIGHT * x2 > 0.0);
        v = bs ? 1.0 : -1.0;
    end

    always @(negedge clk) begin
        if (running)
            advance(0.5);
        x1_at_fall <= x1;
    end
endmodule


// ONE RUN
// A loop, its detseq and the figures of the signal phase. Everything is taken
// where it is stable: bits, phases and dac_hold at the falling edge (their
// values over the period that ends there), gate and x1 at the rising edge.
module idle_run #(
    parameter bit HONOUR_HOLD = 1'b1
) (
    input logic clk,
    input logic rst_n,
    input logic start
);
    localparam real TS_TAU1 = 1.0 / 4.0;    // expected increment is (u - v) Ts/tau1

    logic bs, dac_hold;
    logic det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk, done, fast, slow;

    muted_loop #(.HONOUR_HOLD(HONOUR_HOLD)) loop (.clk, .dac_hold, .bs);

    detseq dut (
        .clk, .rst_n, .start, .bs,
        .cmp_fast(1'b0), .cmp_slow(1'b0),
        .det_en, .ph_hi, .ph_lo, .ph_sig, .gate, .cmp_clk, .dac_hold,
        .done, .fast, .slow
    );

    // Figures
    int sig_cycles = 0;             // periods with ph_sig high
    int equal_bit_periods = 0;      // of them, periods whose bit repeats the one before
    int loop_repeats = 0;           // of those, repeats the comparator made without dac_hold
    int hold_pulses = 0;            // of them, periods whose rising edge dac_hold covered
    int longest_alternating_run = 0;    // bits decided in the signal phase
    int gate_pulses = 0;            // gated periods counted on the gate pin
    int gated_periods = -1;         // detseq's own count when cmp_clk rises
    real gated_increment_error = 0.0;   // largest |dx1 - (u - v) Ts/tau1| in a gated period
    logic fired = 1'b0;             // cmp_clk has risen

    logic have_bit = 1'b0;
    logic last_bit;
    int run = 0;
    real v_at_fall = 0.0;           // DAC level of the period that ends at the falling edge

    always @(negedge clk) begin
        if (ph_sig) begin
            // bs was decided at the rising edge inside the period that ends now
            sig_cycles++;
            if (dac_hold)
                hold_pulses++;
            if (have_bit && bs == last_bit) begin
                equal_bit_periods++;
                if (!dac_hold)
                    loop_repeats++;
                run = 1;
            end else
                run++;
            if (run > longest_alternating_run)
                longest_alternating_run = run;
        end
        last_bit = bs;
        have_bit = 1'b1;
        v_at_fall = bs ? 1.0 : -1.0;
    end

    real x1_before;
    real error;

    always @(posedge clk) begin
        // gate refers to the period that ended at the last falling edge, and
        // in a gated period the DAC held v_at_fall throughout
        if (gate && ph_sig) begin
            gate_pulses++;
            error = loop.x1_at_fall - x1_before - (loop.u - v_at_fall) * TS_TAU1;
            if (error < 0.0)
                error = -error;
            if (error > gated_increment_error)
                gated_increment_error = error;
        end
        x1_before = loop.x1_at_fall;
        if (cmp_clk && !fired) begin
            fired = 1'b1;
            gated_periods = dut.gated;
        end
    end
endmodule


module tb_detseq_idle;
    localparam realtime TS = 162.76ns;      // 6.144 MHz
    localparam int MIN_GATED = 16;
    localparam int MAX_SIG_CYCLES = 96 + 32;
    localparam int MAX_ALTERNATING = 4;
    localparam int TIMEOUT_CYCLES = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    int failures = 0;

    always #(TS / 2) clk = ~clk;

    idle_run #(.HONOUR_HOLD(1'b0)) free (.clk, .rst_n, .start);
    idle_run #(.HONOUR_HOLD(1'b1)) held (.clk, .rst_n, .start);

    task automatic check(input bit ok, input string what);
        if (ok)
            $display("PASS: %s", what);
        else begin
            $display("FAIL: %s", what);
            failures++;
        end
    endtask

    real u, x1, x2;

    initial begin
        if (!($value$plusargs("u=%f", u) && $value$plusargs("x1=%f", x1)
                && $value$plusargs("x2=%f", x2))) begin
            $display("FAIL: start state given (+u=, +x1= and +x2= are needed)");
            $fatal(1, "no start state");
        end
        free.loop.set_start(u, x1, x2);
        held.loop.set_start(u, x1, x2);

        // Reset before the first rising edge, then a start pulse that detseq
        // takes at the second falling edge
        #(TS / 8) rst_n = 1'b0;
        #(TS / 8) rst_n = 1'b1;
        @(negedge clk) start <= 1'b1;
        @(negedge clk) start <= 1'b0;

        fork
            wait (free.fired && held.fired);
            repeat (TIMEOUT_CYCLES) @(posedge clk);
        join_any
        disable fork;
        @(posedge clk);

        $display("u_pct_fs = %g", 100.0 * u);
        $display("x1_start = %g", x1);
        $display("x2_start = %g", x2);
        $display("gated_periods_without_hold = %0d", free.gated_periods);
        $display("equal_bit_periods_without_hold = %0d", free.equal_bit_periods);
        $display("sig_cycles_without_hold = %0d", free.sig_cycles);
        $display("gated_periods = %0d", held.gated_periods);
        $display("gate_pulses = %0d", held.gate_pulses);
        $display("hold_pulses = %0d", held.hold_pulses);
        $display("equal_bit_periods = %0d", held.equal_bit_periods);
        $display("loop_repeats = %0d", held.loop_repeats);
        $display("longest_alternating_run = %0d", held.longest_alternating_run);
        $display("sig_cycles = %0d", held.sig_cycles);
        $display("gated_increment_error = %.3e", held.gated_increment_error);

        check(free.loop.unknown_holds == 0 && held.loop.unknown_holds == 0,
              "dac_hold is 0 or 1 at every rising edge");
        check(free.fired && held.fired,
              $sformatf("cmp_clk rose in both runs within %0d cycles", TIMEOUT_CYCLES));
        check(free.sig_cycles > 0 && free.equal_bit_periods == 0,
              "without hold the loop idles in +-+- for the whole signal phase");
        check(free.gated_periods == 0, "without hold detseq gates no period");
        check(held.gated_periods >= MIN_GATED,
              $sformatf("with hold at least %0d gated periods before cmp_clk rises", MIN_GATED));
        check(held.gate_pulses == held.gated_periods,
              "gate pin pulses equal detseq's gated count");
        check(held.hold_pulses > 0 && held.longest_alternating_run <= MAX_ALTERNATING,
              $sformatf("with hold the bits leave +-+- (no alternating run over %0d bits)",
                        MAX_ALTERNATING));
        check(held.sig_cycles > 0 && held.sig_cycles <= MAX_SIG_CYCLES,
              $sformatf("signal phase ends within %0d cycles", MAX_SIG_CYCLES));
        check(held.gate_pulses > 0 && held.gated_increment_error < 1e-9,
              "every gated x1 increment is (u - v) Ts/tau1");

        if (failures > 0)
            $fatal(1, "%0d checks failed", failures);
        $display("ALL PASS");
        $finish;
    end
endmodule
