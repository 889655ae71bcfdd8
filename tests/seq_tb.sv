`timescale 1ns/1ps

module seq_tb;

    localparam time PERIOD = 1000;
    localparam time SETTLE = 100;
    localparam time CLEAR  = 20;

    logic CLK = 1'b0;
    logic EN;
    logic AVDD_OK;
    logic CORE_OK;
    wire  BIAS_EN;
    wire  STARTUP_EN;
    wire  CLAMP_N;
    wire  READY;

    int passed = 0;
    int failed = 0;
    int rise_bias;
    int rise_startup;
    int rise_clamp;
    int rise_ready;

    seq dut (
        .CLK       (CLK),
        .EN        (EN),
        .AVDD_OK   (AVDD_OK),
        .CORE_OK   (CORE_OK),
        .BIAS_EN   (BIAS_EN),
        .STARTUP_EN(STARTUP_EN),
        .CLAMP_N   (CLAMP_N),
        .READY     (READY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $realtime, message);
        end
    endtask

    function automatic logic [3:0] outputs();
        return {BIAS_EN, STARTUP_EN, CLAMP_N, READY};
    endfunction

    task automatic check_idle(input string when);
        check(outputs() === 4'b0000,
              $sformatf("BIAS_EN STARTUP_EN CLAMP_N READY = %b %s", outputs(), when));
    endtask

    // release and edge log
    // The release lands on a falling clock edge, so the next rising edge is edge 1.
    // core_after > 0 raises CORE_OK half a period after that edge.
    task automatic release_and_record(input bit by_avdd, input int edges, input int core_after,
                                      input string scenario);
        logic [3:0] sample;
        bit         clean;

        @(negedge CLK);
        if (by_avdd)
            AVDD_OK = 1'b1;
        else
            EN = 1'b1;

        rise_bias    = 0;
        rise_startup = 0;
        rise_clamp   = 0;
        rise_ready   = 0;
        clean        = 1'b1;
        for (int edge_number = 1; edge_number <= edges; edge_number++) begin
            @(posedge CLK);
            #SETTLE;
            sample = outputs();
            if ($isunknown(sample)) begin
                clean = 1'b0;
                $display("edge %0d: unknown output %b", edge_number, sample);
            end
            if (BIAS_EN === 1'b1 && rise_bias == 0)       rise_bias    = edge_number;
            if (STARTUP_EN === 1'b1 && rise_startup == 0) rise_startup = edge_number;
            if (CLAMP_N === 1'b1 && rise_clamp == 0)      rise_clamp   = edge_number;
            if (READY === 1'b1 && rise_ready == 0)        rise_ready   = edge_number;
            if ((rise_bias && BIAS_EN !== 1'b1) || (rise_startup && STARTUP_EN !== 1'b1)
                    || (rise_clamp && CLAMP_N !== 1'b1) || (rise_ready && READY !== 1'b1)) begin
                clean = 1'b0;
                $display("edge %0d: an output fell back, %b", edge_number, sample);
            end
            if (edge_number == core_after) begin
                @(negedge CLK);
                CORE_OK = 1'b1;
            end
        end
        check(clean, {scenario, ": outputs stay known and never fall back"});
    endtask

    task automatic check_edges(input int bias, input int startup, input int clamp, input int ready,
                               input string scenario);
        check(rise_bias == bias, $sformatf("%s: BIAS_EN rose at edge %0d, expected %0d",
                                           scenario, rise_bias, bias));
        check(rise_startup == startup, $sformatf("%s: STARTUP_EN rose at edge %0d, expected %0d",
                                                 scenario, rise_startup, startup));
        check(rise_clamp == clamp, $sformatf("%s: CLAMP_N rose at edge %0d, expected %0d",
                                             scenario, rise_clamp, clamp));
        check(rise_ready == ready, $sformatf("%s: READY rose at edge %0d, expected %0d",
                                             scenario, rise_ready, ready));
    endtask

    // mid-period drop, checked well before the next clock edge
    task automatic drop_and_check(input bit by_avdd, input string scenario);
        @(posedge CLK);
        #(PERIOD / 4);
        if (by_avdd)
            AVDD_OK = 1'b0;
        else
            EN = 1'b0;
        #CLEAR;
        check_idle({"right after ", scenario});
        repeat (3) @(posedge CLK);
        #SETTLE;
        check_idle({"three edges after ", scenario});
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset with no unknown output
        // The inputs start unknown and are driven low after time zero, so that the
        // asynchronous reset sees an edge.
        #1;
        EN      = 1'b0;
        AVDD_OK = 1'b0;
        CORE_OK = 1'b0;
        #SETTLE;
        check_idle("with EN and AVDD_OK low");
        AVDD_OK = 1'b1;
        repeat (3) @(posedge CLK);
        #SETTLE;
        check_idle("with EN low and AVDD_OK high");

        // normal wake-up
        CORE_OK = 1'b1;
        release_and_record(1'b0, 20, 0, "wake-up");
        check_edges(2, 3, 12, 16, "wake-up");
        drop_and_check(1'b0, "EN low after READY");

        // EN low mid-sequence, then a fresh count
        release_and_record(1'b0, 13, 0, "interrupted wake-up");
        check_edges(2, 3, 12, 0, "interrupted wake-up");
        drop_and_check(1'b0, "EN low mid-sequence");
        release_and_record(1'b0, 20, 0, "wake-up after interruption");
        check_edges(2, 3, 12, 16, "wake-up after interruption");
        drop_and_check(1'b0, "EN low after the second wake-up");

        // late CORE_OK
        CORE_OK = 1'b0;
        release_and_record(1'b0, 30, 25, "CORE_OK after edge 25");
        check_edges(2, 3, 12, 28, "CORE_OK after edge 25");
        drop_and_check(1'b0, "EN low after late READY");
        CORE_OK = 1'b0;
        release_and_record(1'b0, 20, 13, "CORE_OK after edge 13");
        check_edges(2, 3, 12, 16, "CORE_OK after edge 13");
        drop_and_check(1'b0, "EN low");
        CORE_OK = 1'b0;
        release_and_record(1'b0, 20, 14, "CORE_OK after edge 14");
        check_edges(2, 3, 12, 17, "CORE_OK after edge 14");

        // CORE_OK loss takes READY down through the synchroniser
        @(negedge CLK);
        CORE_OK = 1'b0;
        repeat (2) @(posedge CLK);
        #SETTLE;
        check(outputs() === 4'b1111, $sformatf("outputs %b two edges after CORE_OK fell", outputs()));
        @(posedge CLK);
        #SETTLE;
        check(outputs() === 4'b1110, $sformatf("outputs %b three edges after CORE_OK fell", outputs()));
        CORE_OK = 1'b1;

        // AVDD_OK low restarts the sequence
        repeat (3) @(posedge CLK);
        drop_and_check(1'b1, "AVDD_OK low with EN high");
        release_and_record(1'b1, 20, 0, "wake-up from AVDD_OK");
        check_edges(2, 3, 12, 16, "wake-up from AVDD_OK");
        drop_and_check(1'b1, "AVDD_OK low after READY");
        AVDD_OK = 1'b1;
        drop_and_check(1'b0, "EN low at the end");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // watchdog, counted in clock periods
    initial begin
        #(PERIOD * 400);
        $display("FAIL: bench did not finish in 400 periods");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
