// Active-RC integrator with the OTA's finite DC gain, its lag and its output range.
`timescale 1ns / 1ps

module integrator;

    // Inner state v is the ideal integrator with the leak of finite gain:
    //   dv/dt = drive - v / tau_leak,   tau_leak = A0 * R * C / noise_gain
    // The output follows it through the closed-loop lag of the OTA:
    //   dx/dt = (v - x) / tau_lag
    real v;             // V, differential
    real x;             // V, differential output
    real tau_leak;      // s
    real tau_lag;       // s
    real range;         // V, largest differential output

    task automatic set_state(input real value);
        v = value;
        x = value;
    endtask

    // Output x kept, v moved ahead of it by the lag of a ramp at this drive, as
    // a running integrator is a few lags after its last DAC edge.
    task automatic settle(input real drive);
        v = x + drive * tau_lag;
    endtask

    // One interval h with a constant drive (V/s). v is exact for a constant
    // drive; x is exact for a v that moves linearly over the interval.
    task automatic advance(input real h, input real drive);
        real v0, decay, slope, lag_decay;

        v0 = v;
        if (h / tau_leak < 1e-6)
            v = v0 + (drive - v0 / tau_leak) * h;
        else begin
            decay = $exp(-h / tau_leak);
            v = v0 * decay + drive * tau_leak * (1.0 - decay);
        end
        if (v > range) v = range;
        if (v < -range) v = -range;

        slope = (v - v0) / h;
        lag_decay = $exp(-h / tau_lag);
        x = v0 + slope * h - slope * tau_lag + (x - v0 + slope * tau_lag) * lag_decay;
        if (x > range) x = range;
        if (x < -range) x = -range;
    endtask

endmodule
