`timescale 1ns/1ps

module seq (
    input  logic       CLK,
    input  logic       EN,
    input  logic       AVDD_OK,
    input  logic       CORE_OK,
    output logic       BIAS_EN,
    output logic       STARTUP_EN,
    output logic       CLAMP_N,
    output logic       READY,
    input  logic       CAL,
    input  logic       CMP,
    input  logic [3:0] TRIM,
    output logic [3:0] CODE,
    output logic       HALF,
    output logic       CMP_EN,
    output logic [3:0] TRIMQ,
    output logic       SPAN_END
);

    localparam int unsigned CLAMP_EDGE = 12;
    localparam int unsigned READY_EDGE = 16;

    logic       reset_n;
    logic       enable_meta;
    logic       core_meta;
    logic       core_sync;
    logic [3:0] core_held;
    logic       woken;
    logic [3:0] count;
    logic       cal_meta;
    logic       cal_sync;
    logic       settled;
    logic       hold_clamp;
    logic       hold_ready;

    // The release of reset_n is not synchronised for the other flops. That is safe because
    // each of them, except the synchronisers' first stages, has its reset value on D when
    // reset_n rises, or, in the search, gets no clock edge until CAL has been loaded.
    assign reset_n = EN & AVDD_OK;

    // reset synchroniser
    // enable_meta samples reset_n rather than a constant one to avoid a tie cell, whose
    // resistor the kit's SPICE models lack. BIAS_EN is the second stage.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            BIAS_EN     <= 1'b0;
        end else begin
            enable_meta <= reset_n;
            BIAS_EN     <= enable_meta;
        end
    end

    // core_ok synchroniser
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            core_meta <= 1'b0;
            core_sync <= 1'b0;
        end else begin
            core_meta <= CORE_OK;
            core_sync <= core_meta;
        end
    end

    // cal synchroniser
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
        end else begin
            cal_meta <= CAL;
            cal_sync <= cal_meta;
        end
    end

    // core_ok held: the synchronised core_ok at the four edges before
    // READY returns after a loss of core_ok only once core_ok has held for four more clock
    // periods. A1's loop and the 20 pF output gate line need them to recover after a VDDA dip
    // (crossover near 78 kHz, a time constant near 2 us, with ss devices when cold). Until READY
    // has first risen it waits on two held edges only, so the ready edge of a wake-up does not
    // move.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            core_held <= '0;
        else
            core_held <= {core_held[2:0], core_sync};
    end

    // woken: READY has risen since the last reset
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            woken <= 1'b0;
        else if (READY)
            woken <= 1'b1;
    end

    // edge counter
    // After edge k the count holds k - 2, so a flop that rises at edge k tests k - 3.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else if (BIAS_EN && count != '1)
            count <= count + 4'd1;
    end

    assign settled = count >= 4'(READY_EDGE - 3) && core_sync && &core_held[1:0]
                     && (!woken || &core_held[3:2]);

    // self-trim
    // The mode is loaded while STARTUP_EN is low, so CAL counts as sampled at edge 1.
    trim_search search (
        .clk       (CLK),
        .reset_n   (reset_n),
        .load      (!STARTUP_EN),
        .calibrate (cal_sync),
        .settled   (settled),
        .core_ok   (core_sync),
        .cmp       (CMP),
        .trim      (TRIM),
        .code      (CODE),
        .trimq     (TRIMQ),
        .half      (HALF),
        .compare_en(CMP_EN),
        .span_end  (SPAN_END),
        .hold_clamp(hold_clamp),
        .hold_ready(hold_ready)
    );

    // registered outputs
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            STARTUP_EN <= 1'b0;
            CLAMP_N    <= 1'b0;
            READY      <= 1'b0;
        end else begin
            STARTUP_EN <= BIAS_EN;
            CLAMP_N    <= count >= 4'(CLAMP_EDGE - 3) && !hold_clamp;
            READY      <= settled && !hold_ready;
        end
    end

endmodule
