// Tuning detector: sampled one-period difference, squarer, gated averagers, two comparators.
`timescale 1ns / 1ps

`include "params.svh"

module detector;
    import mekrctune_params::*;

    real alpha_hi;          // refdiv fractions of vref, as sampled
    real alpha_lo;
    real vref;
    real signal_error;      // relative error of the signal path against the reference
    real share;             // part of the way an averager moves in one gated period
    real offset_fast;       // V, input offsets of the two comparators
    real offset_slow;
    real law_in[$];         // squarer transfer, input V differential
    real law_out[$];        // squarer output V
    real law_scale;         // averaged over DC response, from the window of the sampled path

    real x1_last;
    real difference;        // of the interval that ended at the last falling edge
    logic reference_sign = 1'b0;
    real hold_hi, hold_lo, hold_sf, hold_ss;

    task automatic load;
        int count;
        alpha_hi = get("alpha_hi");
        alpha_lo = get("alpha_lo");
        signal_error = get("det_error_pct") / 100.0;
        share = get("avg_share");
        count = $rtoi(get("squarer_points"));
        if (count < 3) $fatal(1, "squarer law needs at least 3 points");
        for (int k = 0; k < count; k++) begin
            law_in.push_back(get($sformatf("squarer_in_%0d", k)));
            law_out.push_back(get($sformatf("squarer_out_%0d", k)));
        end
        // The DC law is scaled about its zero-input level, so that alpha_lo
        // against alpha_hi gives the window that the transistor detector
        // averages (det_ref), which holds its path gain and settling.
        law_scale = 1.0;
        law_scale = get("det_window_mv") * 1e-3
                    / (squarer(alpha_lo * vref) - squarer(alpha_hi * vref));
        if (!(law_scale > 0.0)) $fatal(1, "squarer window has the wrong sign");
        hold_hi = squarer(0.0);
        hold_lo = hold_hi;
        hold_sf = hold_hi;
        hold_ss = hold_hi;
    endtask

    // SQUARER LAW, interpolated in the simulated table and held flat past its ends
    function automatic real dc_law(input real vin);
        int last;
        last = law_in.size() - 1;
        if (vin <= law_in[0]) return law_out[0];
        if (vin >= law_in[last]) return law_out[last];
        for (int k = 0; k < last; k++)
            if (vin <= law_in[k + 1])
                return law_out[k] + (law_out[k + 1] - law_out[k]) * (vin - law_in[k])
                       / (law_in[k + 1] - law_in[k]);
        return law_out[last];
    endfunction

    function automatic real squarer(input real vin);
        return dc_law(0.0) + law_scale * (dc_law(vin) - dc_law(0.0));
    endfunction

    // SAMPLE at a falling edge. The reference phases toggle the sampled
    // input between the taps in every period, so their difference is twice
    // the tap voltage.
    task automatic sample(input real x1, input logic ph_hi, input logic ph_lo, input logic ph_sig);
        reference_sign = !reference_sign;
        if (ph_sig)
            difference = (x1 - x1_last) * (1.0 + signal_error);
        else if (ph_hi)
            difference = (reference_sign ? 1.0 : -1.0) * alpha_hi * vref;
        else if (ph_lo)
            difference = (reference_sign ? 1.0 : -1.0) * alpha_lo * vref;
        else
            difference = 0.0;
        x1_last = x1;
    endtask

    // SHARE late in a gated period into the averagers of its phase. Each
    // signal averager starts from the reference it meets at its comparator.
    task automatic average(input logic ph_hi, input logic ph_lo, input logic ph_sig);
        real level;
        level = squarer(difference);
        if (ph_hi) begin
            hold_hi += share * (level - hold_hi);
            hold_sf += share * (level - hold_sf);
        end
        if (ph_lo) begin
            hold_lo += share * (level - hold_lo);
            hold_ss += share * (level - hold_ss);
        end
        if (ph_sig) begin
            hold_sf += share * (level - hold_sf);
            hold_ss += share * (level - hold_ss);
        end
    endtask

    // COMPARATORS. The squarer output falls as the increment grows.
    function automatic logic fast;
        return hold_hi - hold_sf + offset_fast > 0.0;
    endfunction

    function automatic logic slow;
        return hold_ss - hold_lo + offset_slow > 0.0;
    endfunction

endmodule
