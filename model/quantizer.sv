// Feed-forward summer, StrongARM comparator, SR latch and NRZ DAC driver.
`timescale 1ns / 1ps

module quantizer;

    real offset;        // V at y where the decision flips
    real delay;         // s from the rising clock edge to the DAC edge
    real vref;          // V, DAC level
    logic bit_next;     // decided at the rising edge, on the DAC after delay
    logic bit_now = 1'b0;

    // y weighs x2 four times x1 (Rff1 = 4 Rff2)
    function automatic real summer(input real x1, input real x2);
        return (x1 + 4.0 * x2) / 5.0;
    endfunction

    // A held latch repeats its bit.
    task automatic decide(input real x1, input real x2, input logic hold);
        bit_next = hold ? bit_now : (summer(x1, x2) > offset);
    endtask

    task automatic dac_edge;
        bit_now = bit_next;
    endtask

    function automatic real dac;
        return bit_now ? vref : -vref;
    endfunction

endmodule
