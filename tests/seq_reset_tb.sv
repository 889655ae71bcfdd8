`timescale 1ns/1ps

module seq_reset_tb;

    localparam time PERIOD = 1000;
    localparam time SETTLE = 50;
    localparam int  COPIES = 4;
    localparam int  WIDTH = 15;

    logic                    clock = 1'b0;
    logic [COPIES-1:0]       clk;
    logic [COPIES-1:0]       en;
    logic [COPIES-1:0]       avdd_ok;
    logic [COPIES-1:0]       core_ok;
    logic [COPIES-1:0]       cal;
    logic [COPIES-1:0]       cmp;
    logic [4*COPIES-1:0]     trim;
    wire  [WIDTH*COPIES-1:0] outputs;
    logic [WIDTH*COPIES-1:0] unknown = '0;
    int                      looks = 0;

    // Every flop starts unknown, and each copy is held in reset by its own inputs.
    // The bits are copies 3 to 0.
    assign clk     = {clock, clock, 1'b0, clock};
    assign en      = {1'b0,  1'b0,  1'b0, 1'b1};
    assign avdd_ok = {1'b1,  1'b0,  1'b0, 1'b0};
    assign core_ok = {1'bx,  1'b0,  1'b0, 1'bx};
    assign cal     = {1'bx,  1'b1,  1'b0, 1'bx};
    assign cmp     = {1'bx,  1'b1,  1'b0, 1'bx};
    assign trim    = {4'bxxxx, 4'b1111, 4'b0000, 4'bx01x};

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        seq dut (
            .CLK       (clk[copy]),
            .EN        (en[copy]),
            .AVDD_OK   (avdd_ok[copy]),
            .CORE_OK   (core_ok[copy]),
            .BIAS_EN   (outputs[WIDTH*copy+14]),
            .STARTUP_EN(outputs[WIDTH*copy+13]),
            .CLAMP_N   (outputs[WIDTH*copy+12]),
            .READY     (outputs[WIDTH*copy+11]),
            .CAL       (cal[copy]),
            .CMP       (cmp[copy]),
            .TRIM      (trim[4*copy +: 4]),
            .CODE      (outputs[WIDTH*copy+7 +: 4]),
            .HALF      (outputs[WIDTH*copy+6]),
            .CMP_EN    (outputs[WIDTH*copy+5]),
            .TRIMQ     (outputs[WIDTH*copy+1 +: 4]),
            .SPAN_END  (outputs[WIDTH*copy+0])
        );
    end

    always #(PERIOD / 2) clock = ~clock;

    // an output counts once if it is x or z at any look
    task automatic look();
        looks++;
        for (int index = 0; index < WIDTH * COPIES; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown[index] = 1'b1;
    endtask

    initial begin
        #SETTLE;
        look();
        repeat (5) begin
            @(posedge clock);
            #SETTLE;
            look();
        end

        for (int copy = 0; copy < COPIES; copy++) begin
            $display("copy %0d (EN %b, AVDD_OK %b, CORE_OK %b, CAL %b, CMP %b, TRIM %b, clock %s): %s = %b",
                     copy, en[copy], avdd_ok[copy], core_ok[copy], cal[copy], cmp[copy], trim[4*copy +: 4],
                     copy == 1 ? "stopped" : "running",
                     "BIAS_EN STARTUP_EN CLAMP_N READY CODE HALF CMP_EN TRIMQ SPAN_END",
                     outputs[WIDTH*copy +: WIDTH]);
        end
        $display("%0d outputs after %0d looks, %0d unknown", WIDTH * COPIES, looks, $countones(unknown));
        $finish(0);
    end

endmodule
