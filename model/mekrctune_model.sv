// Real-number model of the modulator and its tuning detector, with block parameters from transistor runs.
`timescale 1ns / 1ps

`include "params.svh"

module mekrctune_model
    import mekrctune_params::*;
(
    input  logic clk,
    input  real  vin,               // V, differential input
    input  logic [3:0] rcode,
    input  logic [3:0] ccode,
    input  logic det_en,
    input  logic ph_hi,
    input  logic ph_lo,
    input  logic ph_sig,
    input  logic gate,
    input  logic cmp_clk,
    input  logic dac_hold,
    output logic bs,
    output logic fast,
    output logic slow
);

    localparam int STEPS = 32;      // integration steps a clock period

    integrator int1();
    integrator int2();
    banks bank(.rcode(rcode), .ccode(ccode));
    quantizer quant();
    detector det();

    real ts;                        // s, clock period
    real gain1;                     // gated increment over vref Ts/(R C) of the banks
    real a0_1, a0_2;                // OTA DC gains, V/V
    real noise_gain1, noise_gain2;
    real lag1_code0, lag1_code15;   // s, OTA1 lag at rcode 0 and 15
    real lag2;                      // s
    real noise_density;             // V/sqrt(Hz) at the differential input
    real noise_scale = 1.0;
    integer seed = 1;
    integer record_fd = 0;

    real t_last = 0.0;              // s, time up to which the states are advanced
    real dac_time = -1.0;           // s, pending DAC edge, negative if none
    real vin_held = 0.0;
    logic started = 1'b0;
    logic settle_pending = 1'b0;    // start state from a running loop, lags settled once codes are known

    // SETUP
    initial begin
        string path;
        real value;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
        load_params(path);

        ts = get("ts");
        quant.vref = get("vref");
        det.vref = quant.vref;
        quant.offset = get("quant_offset_mv") * 1e-3;
        quant.delay = get("quant_delay_ns") * 1e-9;
        gain1 = get("int1_gain");
        a0_1 = 10.0 ** (get("ota1_a0_db") / 20.0);
        a0_2 = 10.0 ** (get("ota2_a0_db") / 20.0);
        noise_gain1 = get("noise_gain1");
        noise_gain2 = get("noise_gain2");
        lag1_code0 = get("ota1_lag_code0_ns") * 1e-9;
        lag1_code15 = get("ota1_lag_code15_ns") * 1e-9;
        lag2 = noise_gain2 / (2.0 * 3.141592653589793 * get("ota2_gbw_mhz") * 1e6);
        noise_density = get("noise_nv_rthz") * 1e-9;
        int1.range = 10.0;          // OTA1 is not clipped: its swing stays inside its range
        int2.range = get("x2_range");
        bank.load();
        det.load();

        if ($value$plusargs("r_scale=%f", value)) bank.r_scale = value;
        if ($value$plusargs("c_scale=%f", value)) bank.c_scale = value;
        det.offset_fast = 0.0;
        det.offset_slow = 0.0;
        if ($value$plusargs("offset_fast=%f", value)) det.offset_fast = value;
        if ($value$plusargs("offset_slow=%f", value)) det.offset_slow = value;
        if ($value$plusargs("noise=%f", value)) noise_scale = value;
        void'($value$plusargs("seed=%d", seed));
        int1.set_state(0.0);
        int2.set_state(0.0);
        if ($value$plusargs("x1_init=%f", value)) int1.set_state(value);
        if ($value$plusargs("x2_init=%f", value)) int2.set_state(value);
        settle_pending = $test$plusargs("settled_start");
        det.x1_last = int1.x;
        if ($value$plusargs("record=%s", path)) begin
            record_fd = $fopen(path, "w");
            if (record_fd == 0) $fatal(1, "record file %s cannot be opened", path);
        end
        configure();
    end

    // Time constants follow the codes.
    task automatic configure;
        real r1c1, r2c2, weight;
        r1c1 = bank.r1() * bank.c1();
        r2c2 = bank.r2() * bank.c2();
        weight = rcode / 15.0;
        int1.tau_leak = a0_1 * r1c1 / noise_gain1;
        int1.tau_lag = lag1_code0 + weight * (lag1_code15 - lag1_code0);
        int2.tau_leak = a0_2 * r2c2 / noise_gain2;
        int2.tau_lag = lag2;
    endtask

    // The states are held while a code is unknown, as in reset of the search.
    always @(rcode or ccode) if (ts > 0.0 && !((^{rcode, ccode}) === 1'bx)) begin
        catch_up();
        configure();
    end

    // LOOP EQUATIONS over one interval with a constant input and DAC level
    //   dx1/dt = gain1 (u - vdac) / (R1 C1)
    //   dx2/dt = x1 / (R2 C2)
    task automatic advance(input real h, input real u);
        real x1_start, drive;
        if (h <= 0.0) return;
        if (((^{rcode, ccode}) === 1'bx)) return;
        x1_start = int1.x;
        drive = gain1 * (u - quant.dac()) / (bank.r1() * bank.c1());
        int1.advance(h, drive);
        drive = 0.5 * (x1_start + int1.x) / (bank.r2() * bank.c2());
        int2.advance(h, drive);
    endtask

    // Brings the states up to now. An interval that holds the DAC edge is
    // split there, so the loop delay is not rounded to a step. The input is
    // held over the interval, with thermal noise of the same energy.
    task automatic catch_up;
        real now, h, u;
        now = $realtime * 1e-9;
        if (!started) vin_held = vin;
        started = 1'b1;
        if (settle_pending && !((^{rcode, ccode}) === 1'bx)) begin
            int1.settle(gain1 * (vin_held - quant.dac()) / (bank.r1() * bank.c1()));
            int2.settle(int1.x / (bank.r2() * bank.c2()));
            settle_pending = 1'b0;
        end
        h = now - t_last;
        if (h <= 0.0) return;
        u = vin_held;
        if (noise_scale > 0.0)
            u += noise_scale * noise_density / $sqrt(2.0 * h) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (dac_time >= 0.0 && dac_time <= now) begin
            advance(dac_time - t_last, u);
            quant.dac_edge();
            bs = quant.bit_now;
            advance(now - dac_time, u);
            dac_time = -1.0;
        end else
            advance(h, u);
        t_last = now;
        vin_held = vin;
    endtask

    // RISING EDGE: decision, then STEPS - 1 steps through the period
    always @(posedge clk) begin
        catch_up();
        quant.decide(int1.x, int2.x, dac_hold);
        dac_time = $realtime * 1e-9 + quant.delay;
        for (int k = 1; k < STEPS; k++) begin
            #(ts * 1e9 / STEPS);
            catch_up();
        end
    end

    // FALLING EDGE: the detector samples x1, and shares late in the period
    always @(negedge clk) begin
        catch_up();
        if (record_fd != 0) $fdisplay(record_fd, "%.9f %.9f %0d", int1.x, int2.x, bs);
        det.sample(int1.x, ph_hi, ph_lo, ph_sig);
        #(0.6 * ts * 1e9);
        if (det_en && gate) det.average(ph_hi, ph_lo, ph_sig);
    end

    // DETECTOR COMPARATORS, held while cmp_clk is high
    always @(posedge cmp_clk) begin
        fast = det.fast();
        slow = det.slow();
    end

    always @(negedge cmp_clk) begin
        fast = 1'b0;
        slow = 1'b0;
    end

    initial begin
        bs = 1'b0;
        fast = 1'b0;
        slow = 1'b0;
    end

endmodule
