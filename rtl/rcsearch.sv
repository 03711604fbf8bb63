// Tuning search: successive approximation on rcode, then on ccode, one detector measurement a bit.
`timescale 1ns / 1ps

module rcsearch (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       meas_done,
    input  logic       meas_fast,   // registered decisions, valid while meas_done is high
    input  logic       meas_slow,
    output logic       meas_start,
    output logic [3:0] rcode,
    output logic [3:0] ccode,
    output logic       busy,
    output logic       done
);

    // CODES
    // A coarse search leaves RC below the target by up to one R step, which is
    // 5.2 % of R at rcode 0. ccode stays at 4 (0.974 C) while rcode is searched,
    // so the C needed afterwards lies between 0.974 C and 1.025 C and the fine
    // range (0.945 C to 1.055 C) keeps about 3 % on either side for coarse
    // decisions that an offset turned.
    localparam logic [3:0] COARSE_CCODE = 4'd4;
    localparam logic [3:0] FIRST_TRIAL = 4'b1000;
    localparam logic [3:0] RESET_RCODE = 4'd7;      // 0.994 RC with COARSE_CCODE, before any search

    typedef enum logic [1:0] {IDLE, WAIT_LOW, WAIT_HIGH} state_t;

    state_t state;
    logic start_last;
    logic fine;                 // ccode under search
    logic [1:0] bit_index;      // code bit under trial
    logic in_window;
    logic [3:0] trial;          // code under search, with its trial bit settled
    logic [3:0] next_bit;

    // A decision inside the window ends the search. Both comparators high
    // means the offsets have crossed the window and RC sits between them.
    assign in_window = (meas_fast == meas_slow);

    always_comb begin
        trial = fine ? ccode : rcode;
        if (meas_slow)
            trial[bit_index] = 1'b0;
        next_bit = 4'b0001 << (bit_index - 2'd1);
    end

    // SEARCH
    // Everything runs on the falling edge, as detseq does. A search begins on
    // a rising edge of start, so a start held high does not tune again and
    // again. meas_start is held until meas_done is seen low, so a start that
    // lands while detseq is still leaving its last measurement is not lost.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            start_last <= 1'b0;
            fine <= 1'b0;
            bit_index <= 2'd3;
            rcode <= RESET_RCODE;
            ccode <= COARSE_CCODE;
            meas_start <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            start_last <= start;
            case (state)
                IDLE: begin
                    if (start && !start_last) begin
                        state <= WAIT_LOW;
                        fine <= 1'b0;
                        bit_index <= 2'd3;
                        rcode <= FIRST_TRIAL;
                        ccode <= COARSE_CCODE;
                        meas_start <= 1'b1;
                        busy <= 1'b1;
                        done <= 1'b0;
                    end
                end

                WAIT_LOW: begin
                    if (!meas_done) begin
                        state <= WAIT_HIGH;
                        meas_start <= 1'b0;
                    end
                end

                WAIT_HIGH: begin
                    if (meas_done) begin
                        if (in_window || (fine && bit_index == 2'd0)) begin
                            if (!in_window)
                                ccode <= trial;
                            state <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            state <= WAIT_LOW;
                            meas_start <= 1'b1;
                            if (bit_index != 2'd0) begin
                                bit_index <= bit_index - 2'd1;
                                if (fine)
                                    ccode <= trial | next_bit;
                                else
                                    rcode <= trial | next_bit;
                            end else begin
                                rcode <= trial;
                                fine <= 1'b1;
                                bit_index <= 2'd3;
                                ccode <= FIRST_TRIAL;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
