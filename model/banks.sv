// R and C trim banks: the value of every code, as simulated at the corner.
`timescale 1ns / 1ps

`include "params.svh"

module banks
    import mekrctune_params::*;
(
    input logic [3:0] rcode,
    input logic [3:0] ccode
);

    real r1_table[16];      // Ohm, Rin and Rdac of int1 (rbank1)
    real r2_table[16];      // Ohm, R2 of int2 (rbank2)
    real c1_table[16];      // F, C1 (cbank1)
    real c2_table[16];      // F, C2 (cbank2)
    real r_scale = 1.0;     // die spread of rppd against the corner
    real c_scale = 1.0;     // die spread of cap_cmim against the corner

    task automatic load;
        for (int code = 0; code < 16; code++) begin
            r1_table[code] = get($sformatf("r1_%0d", code));
            r2_table[code] = get($sformatf("r2_%0d", code));
            c1_table[code] = get($sformatf("c1_%0d", code));
            c2_table[code] = get($sformatf("c2_%0d", code));
        end
    endtask

    function automatic real r1;
        return r1_table[rcode] * r_scale;
    endfunction

    function automatic real r2;
        return r2_table[rcode] * r_scale;
    endfunction

    function automatic real c1;
        return c1_table[ccode] * c_scale;
    endfunction

    function automatic real c2;
        return c2_table[ccode] * c_scale;
    endfunction

endmodule
