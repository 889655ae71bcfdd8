`timescale 1ns/1ps

module trim_search (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       load,
    input  logic       calibrate,
    input  logic       settled,
    input  logic       core_ok,
    input  logic       above,
    input  logic [3:0] trim,
    output logic [3:0] code,
    output logic [3:0] trimq,
    output logic       half,
    output logic       compare_en,
    output logic       span_end,
    output logic       hold_clamp,
    output logic       hold_ready
);

    // CMP is taken by its first synchroniser stage two edges before the decision, so the
    // analog has COMPARE_CYCLES - 2 clock periods to settle on each new code.
    localparam int unsigned COMPARE_CYCLES = 8;
    localparam int unsigned RELEASE_CYCLES = 4;
    localparam logic [3:0]  FIRST_TRIAL    = 4'b1000;

    typedef enum logic [1:0] {IDLE, PENDING, COMPARE, RELEASE} state_t;

    state_t     state;
    state_t     state_next;
    logic [2:0] tick;
    logic [2:0] tick_next;
    logic [3:0] probe;
    logic [3:0] probe_next;
    logic       found;
    logic       found_next;
    logic [3:0] code_next;
    logic [3:0] trimq_next;
    logic       span_next;
    logic       decide;
    logic [3:0] kept;
    logic [3:0] nearest;

    assign decide = tick == 3'(COMPARE_CYCLES - 1);

    // successive approximation step
    assign kept = above ? code & ~probe : code;

    // final comparison at the approximation's result
    // The approximation ends on the highest code whose output stays below the reference, so
    // the nearest code is the next one up unless the output is above even here (code 0).
    assign nearest = above || code == 4'd15 ? code : code + 4'd1;

    always_comb begin
        state_next = state;
        tick_next  = '0;
        probe_next = probe;
        found_next = found;
        code_next  = found ? code : trim;
        trimq_next = found ? trimq : trim;
        span_next  = span_end;

        if (load) begin
            if (calibrate)
                state_next = PENDING;
            else
                state_next = IDLE;
        end else begin
            case (state)
                PENDING:
                    if (!calibrate)
                        state_next = RELEASE;
                    else if (settled)
                        state_next = COMPARE;
                COMPARE:
                    if (!calibrate) begin
                        state_next = RELEASE;
                    end else if (!core_ok) begin
                        state_next = PENDING;
                    end else if (!decide) begin
                        tick_next = tick + 3'd1;
                    end else if (probe != '0) begin
                        probe_next = probe >> 1;
                    end else begin
                        state_next = RELEASE;
                        found_next = 1'b1;
                        trimq_next = nearest;
                        span_next  = nearest == 4'd0 || nearest == 4'd15;
                    end
                RELEASE:
                    if (tick == 3'(RELEASE_CYCLES - 1))
                        state_next = IDLE;
                    else
                        tick_next = tick + 3'd1;
                default: ;
            endcase
        end

        // code on the DAC
        case (state_next)
            PENDING: begin
                code_next  = FIRST_TRIAL;
                probe_next = FIRST_TRIAL;
            end
            COMPARE:
                if (state == COMPARE && decide)
                    code_next = kept | probe_next;
                else
                    code_next = code;
            default:
                if (found_next && !found)
                    code_next = nearest;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            tick       <= '0;
            probe      <= '0;
            found      <= 1'b0;
            code       <= '0;
            trimq      <= '0;
            span_end   <= 1'b0;
            half       <= 1'b0;
            compare_en <= 1'b0;
        end else begin
            state      <= state_next;
            tick       <= tick_next;
            probe      <= probe_next;
            found      <= found_next;
            code       <= code_next;
            trimq      <= trimq_next;
            span_end   <= span_next;
            half       <= state_next == COMPARE;
            compare_en <= state_next == PENDING || state_next == COMPARE;
        end
    end

    assign hold_clamp = state_next == PENDING || state_next == COMPARE;
    assign hold_ready = state_next != IDLE;

endmodule
