`timescale 1ns/1ps

module trim_search (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       load,
    input  logic       calibrate,
    input  logic       settled,
    input  logic       core_ok,
    input  logic       cmp,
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
    localparam logic [2:0]  LAST_TICK      = 3'(COMPARE_CYCLES - 1);
    localparam logic [2:0]  RELEASE_TICK   = 3'd4;
    localparam logic [3:0]  FIRST_TRIAL    = 4'b1000;

    // The state is held in compare_en, half and tick, so HALF and CMP_EN come straight from
    // flops. Pending is compare_en alone, a comparison both. The release counts tick up from 4
    // and ends when it wraps to 0, so tick[2] marks it while compare_en is low. last is set
    // for the final comparison and kept with the found code in trial.
    logic       search_clk;
    logic       clock_enable;
    logic       cmp_meta;
    logic       above;
    logic [2:0] tick;
    logic [3:0] trial;
    logic       last;
    logic       found;
    logic       decide;
    logic [3:0] probe;
    logic [3:0] kept;
    logic [3:0] nearest;
    logic [3:0] pins;
    logic       idle;
    logic       running;
    logic       finish;
    logic       stay;
    logic       restart;
    logic       compare_en_next;
    logic       half_next;
    logic [2:0] tick_next;
    logic [3:0] trial_next;
    logic       last_next;

    // search clock
    // The search's flops see no edge unless a search is pending, running or releasing, or CAL
    // is about to be loaded. The kit's latch-based gate keeps the gated clock free of glitches.
    assign clock_enable = compare_en || tick[2] || (load && calibrate);

    sky130_fd_sc_hd__dlclkp_1 search_gate (
        .CLK (clk),
        .GATE(clock_enable),
        .GCLK(search_clk)
    );

    // cmp synchroniser
    always_ff @(posedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            cmp_meta <= 1'b0;
            above    <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            above    <= cmp_meta;
        end
    end

    assign found  = last && !compare_en;
    assign decide = half && tick == LAST_TICK;

    // successive approximation step
    // The bit under test is the lowest one set in the trial, because the bits below it are
    // still clear.
    assign probe = trial & (~trial + 4'd1);
    assign kept  = above ? trial & ~probe : trial;

    // final comparison at the approximation's result
    // The approximation ends on the highest code whose output stays below the reference, so
    // the nearest code is the next one up unless the output is above even here (code 0).
    assign nearest = above || trial == 4'd15 ? trial : trial + 4'd1;

    // next state
    // The search clock runs at an idle state only when CAL is loaded, so an idle state always
    // moves on to the pending one.
    assign idle     = !compare_en && !tick[2];
    assign running  = half && core_ok && calibrate;
    assign finish   = decide && last && core_ok;
    assign stay     = compare_en && calibrate && !finish;
    assign restart  = compare_en ? !(half && core_ok) : !tick[2];

    assign compare_en_next = idle || stay;
    assign half_next       = stay && (half ? core_ok : settled);
    assign last_next       = compare_en ? running && (last || decide && probe[0]) : last;

    always_comb begin
        if (compare_en && !stay)
            tick_next = RELEASE_TICK;
        else if (running || !compare_en && tick[2])
            tick_next = tick + 3'd1;
        else
            tick_next = '0;

        if (restart)
            trial_next = FIRST_TRIAL;
        else if (finish)
            trial_next = nearest;
        else if (decide)
            trial_next = kept | probe >> 1;
        else
            trial_next = trial;
    end

    always_ff @(posedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            compare_en <= 1'b0;
            half       <= 1'b0;
            tick       <= '0;
            trial      <= '0;
            last       <= 1'b0;
        end else begin
            compare_en <= compare_en_next;
            half       <= half_next;
            tick       <= tick_next;
            trial      <= trial_next;
            last       <= last_next;
        end
    end

    // codes out
    // TRIM is static while EN is high, so it is read without a synchroniser. It reads as 0
    // until STARTUP_EN rises.
    assign pins     = load ? 4'd0 : trim;
    assign trimq    = found ? trial : pins;
    assign code     = compare_en ? trial : trimq;
    assign span_end = found && (trial == 4'd0 || trial == 4'd15);

    // the next state holds only where the search clock runs
    assign hold_clamp = clock_enable && compare_en_next;
    assign hold_ready = clock_enable && (compare_en_next || tick_next[2]);

endmodule
