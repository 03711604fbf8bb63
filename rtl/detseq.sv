// Detector sequencer: runs one tuning measurement and registers its decision.
`timescale 1ns / 1ps

module detseq (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic bs,
    input  logic cmp_fast,      // raw comparator outputs, valid while cmp_clk is high
    input  logic cmp_slow,
    output logic det_en,
    output logic ph_hi,
    output logic ph_lo,
    output logic ph_sig,
    output logic gate,
    output logic cmp_clk,
    output logic dac_hold,
    output logic done,
    output logic fast,
    output logic slow
);

    // PHASE LENGTHS
    localparam int WAIT_CYCLES = 32;
    localparam int REF_CYCLES = 48;
    localparam int SIG_CYCLES = 96;
    localparam int EXTRA_CYCLES = 32;
    localparam int ALTERNATIONS = 3;    // four alternating bits

    // Each gated period moves an averager about a quarter of the way to the
    // squared increment. The two signal averagers start from alpha_hi and
    // alpha_lo, so a short average only scales the difference that each
    // comparator sees by 1 - (1 - a)^n and never changes its sign. After 16
    // gated periods that loss is below 3 %, so the comparator offset is not
    // magnified noticeably.
    localparam int MIN_GATED = 16;

    typedef enum logic [2:0] {IDLE, SETTLE, HI, LO, SIG, FIRE} state_t;

    // Everything runs on the falling edge. The detector samples x1 on the same
    // edge through faster paths, so a phase change lands just after the sample
    // and only the two intervals around it are lost.
    state_t state;
    logic [7:0] count;
    logic [6:0] gated;
    logic last_bit;
    logic [1:0] alternations;
    logic [2:0] phase;          // {ph_hi, ph_lo, ph_sig} as driven now
    logic [2:0] last_phase;     // as driven one period earlier
    logic [2:0] next_phase;
    logic equal_bits;
    logic next_gate;

    assign phase = {ph_hi, ph_lo, ph_sig};
    assign equal_bits = (bs == last_bit);

    // PHASE SEQUENCE
    always_comb begin
        next_phase = phase;
        case (state)
            SETTLE: if (count == WAIT_CYCLES - 1) next_phase = 3'b100;
            HI: if (count == REF_CYCLES - 1) next_phase = 3'b010;
            LO: if (count == REF_CYCLES - 1) next_phase = 3'b001;
            SIG: begin
                // The phase runs on past SIG_CYCLES until MIN_GATED periods
                // have been averaged, and never past EXTRA_CYCLES more.
                if ((count >= SIG_CYCLES - 1 && gated >= MIN_GATED)
                        || count == SIG_CYCLES + EXTRA_CYCLES - 1)
                    next_phase = 3'b000;
            end
            default: next_phase = 3'b000;
        endcase
    end

    // PERIOD GATING
    // The interval that ends now was sampled under last_phase at both ends and
    // is shared under next_phase, so all three must agree. In the signal phase
    // the DAC level must also be the same on both sides: last_bit was decided
    // at the rising edge before the interval, bs at the one inside it.
    assign next_gate = (next_phase != 3'b000) && (next_phase == phase) && (phase == last_phase)
                       && (!ph_sig || equal_bits);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            det_en <= 1'b0;
            {ph_hi, ph_lo, ph_sig} <= '0;
            last_phase <= '0;
            last_bit <= 1'b0;
            gate <= 1'b0;
            gated <= '0;
        end else begin
            count <= count + 8'd1;
            {ph_hi, ph_lo, ph_sig} <= next_phase;
            last_phase <= phase;
            last_bit <= bs;
            gate <= next_gate;

            if (!ph_sig)
                gated <= '0;
            else if (next_gate && gated != 7'h7f)
                gated <= gated + 7'd1;

            if (next_phase != phase)
                count <= '0;

            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SETTLE;
                        count <= '0;
                        det_en <= 1'b1;
                    end
                end
                SETTLE: if (next_phase[2]) state <= HI;
                HI: if (next_phase[1]) state <= LO;
                LO: if (next_phase[0]) state <= SIG;
                SIG: if (next_phase == 3'b000) state <= FIRE;
                FIRE: begin
                    if (done) begin
                        state <= IDLE;
                        det_en <= 1'b0;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // LATCH HOLD
    // Idle pattern +-+- has no gated period. After four alternating bits the
    // latch is told to repeat its bit once; dac_hold covers the next rising edge.
    // No hold is raised at the last edge of the signal phase, where it would
    // land after the phase.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alternations <= '0;
            dac_hold <= 1'b0;
        end else begin
            dac_hold <= 1'b0;
            if (!ph_sig || !next_phase[0] || equal_bits || dac_hold)
                alternations <= '0;
            else if (alternations == ALTERNATIONS - 1) begin
                alternations <= '0;
                dac_hold <= 1'b1;
            end else
                alternations <= alternations + 2'd1;
        end
    end

    // DECISION
    // cmp_clk rises with the end of the signal phase, after the last share, and
    // the comparator outputs are taken one period later while still held.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_clk <= 1'b0;
            done <= 1'b0;
            fast <= 1'b0;
            slow <= 1'b0;
        end else begin
            if (state == SIG && next_phase == 3'b000)
                cmp_clk <= 1'b1;
            if (cmp_clk) begin
                cmp_clk <= 1'b0;
                done <= 1'b1;
                fast <= cmp_fast;
                slow <= cmp_slow;
            end
            if (state == IDLE && start)
                done <= 1'b0;
        end
    end

endmodule
