module detseq;
    localparam int WAIT_CYCLES = 32;
    localparam int SIG_CYCLES = 96;
endmodule
