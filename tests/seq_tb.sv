`timescale 1ns/1ps

module seq_tb;

    localparam time PERIOD = 1000;
    localparam time SETTLE = 100;
    localparam time CLEAR  = 20;
    localparam time GLITCH = 10;

    localparam int BIAS_EDGE    = 2;
    localparam int STARTUP_EDGE = 3;
    localparam int CLAMP_EDGE   = 12;
    localparam int READY_EDGE   = 16;

    logic    CLK = 1'b0;
    logic    EN = 1'b0;
    logic    vdda = 1'b0;
    logic    core_fault = 1'b0;
    realtime avdd_delay = 3000;
    realtime core_delay = 4500;
    wire     AVDD_OK;
    wire     CORE_OK;
    wire     BIAS_EN;
    wire     STARTUP_EN;
    wire     CLAMP_N;
    wire     READY;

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

    seq_flags flags (
        .vdda      (vdda),
        .bias_en   (BIAS_EN),
        .startup_en(STARTUP_EN),
        .core_fault(core_fault),
        .avdd_delay(avdd_delay),
        .core_delay(core_delay),
        .avdd_ok   (AVDD_OK),
        .core_ok   (CORE_OK)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // check bookkeeping
    int    checks = 0;
    int    failures = 0;
    int    scenario_checks = 0;
    int    scenarios = 0;
    string scenario = "power-up";

    task automatic check(input bit condition, input string message);
        checks++;
        scenario_checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t (%s): %s", $realtime, scenario, message);
        end
    endtask

    task automatic begin_scenario(input string name);
        end_scenario();
        scenario = name;
    endtask

    // a scenario that made no check counts as failed
    task automatic end_scenario();
        if (scenario_checks == 0) begin
            failures++;
            $display("FAIL: scenario '%s' made no check", scenario);
        end
        scenarios++;
        scenario_checks = 0;
    endtask

    function automatic logic [3:0] outputs();
        return {BIAS_EN, STARTUP_EN, CLAMP_N, READY};
    endfunction

    // reference
    // Edge 1 is the first rising edge at which EN and AVDD_OK are both sampled high.
    // Bit n of core_ok_at holds CORE_OK as sampled n edges ago. READY at edge n needs CORE_OK
    // sampled high at edges n - 2, n - 3 and n - 4: two synchroniser stages and two held edges.
    // Once READY has risen since the reset (woken), it needs n - 5 and n - 6 as well.
    int         edge_number = 0;
    logic [6:0] core_ok_at = '0;
    logic       woken = 1'b0;
    logic       ready_before;
    logic [3:0] expected = '0;
    int         rise_bias, rise_startup, rise_clamp, rise_ready;

    always @(negedge EN or negedge AVDD_OK) begin
        edge_number = 0;
        core_ok_at = '0;
        woken = 1'b0;
        expected = '0;
        #CLEAR;
        check(outputs() === 4'b0000, $sformatf("outputs %b %0d ns after the reset", outputs(), CLEAR));
    end

    always @(posedge CLK) begin
        if (EN === 1'b1 && AVDD_OK === 1'b1) begin
            edge_number++;
            core_ok_at = {core_ok_at[5:0], CORE_OK === 1'b1};
        end else begin
            edge_number = 0;
            core_ok_at = '0;
            woken = 1'b0;
            expected = '0;
        end
        ready_before = expected[0];
        expected = {edge_number >= BIAS_EDGE, edge_number >= STARTUP_EDGE, edge_number >= CLAMP_EDGE,
                    edge_number >= READY_EDGE && &core_ok_at[4:2] && (!woken || &core_ok_at[6:5])};
        woken = woken || ready_before;
        #SETTLE;
        check(outputs() === expected,
              $sformatf("edge %0d: BIAS_EN STARTUP_EN CLAMP_N READY = %b, expected %b",
                        edge_number, outputs(), expected));
        if (BIAS_EN === 1'b1 && rise_bias == 0)       rise_bias    = edge_number;
        if (STARTUP_EN === 1'b1 && rise_startup == 0) rise_startup = edge_number;
        if (CLAMP_N === 1'b1 && rise_clamp == 0)      rise_clamp   = edge_number;
        if (READY === 1'b1 && rise_ready == 0)        rise_ready   = edge_number;
    end

    // READY is never high while the clamp holds the outputs
    always @(posedge READY) begin
        #GLITCH;
        check(!(READY === 1'b1 && CLAMP_N !== 1'b1), "READY rose with CLAMP_N low");
    end

    always @(negedge CLAMP_N) begin
        #GLITCH;
        check(!(READY === 1'b1 && CLAMP_N !== 1'b1), "CLAMP_N fell with READY left high");
    end

    // stimulus helpers
    // edges() returns just after the checks of the last edge, where inputs may change
    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
        #(SETTLE + 1);
    endtask

    task automatic after_edge();
        @(posedge CLK);
        #(PERIOD / 4);
    endtask

    task automatic clear_rises();
        rise_bias    = 0;
        rise_startup = 0;
        rise_clamp   = 0;
        rise_ready   = 0;
    endtask

    task automatic check_rises(input int bias, input int startup, input int clamp, input int ready);
        check(rise_bias == bias, $sformatf("BIAS_EN rose at edge %0d, expected %0d", rise_bias, bias));
        check(rise_startup == startup,
              $sformatf("STARTUP_EN rose at edge %0d, expected %0d", rise_startup, startup));
        check(rise_clamp == clamp, $sformatf("CLAMP_N rose at edge %0d, expected %0d", rise_clamp, clamp));
        check(rise_ready == ready, $sformatf("READY rose at edge %0d, expected %0d", rise_ready, ready));
    endtask

    // CORE_OK rises between edges n and n + 1 of the wake-up
    function automatic realtime core_between(input int n);
        return (n - STARTUP_EDGE + 0.5) * PERIOD;
    endfunction

    task automatic enable(input int count);
        clear_rises();
        EN = 1'b1;
        edges(count);
    endtask

    task automatic disable_and_wait();
        EN = 1'b0;
        edges(3);
        check(CORE_OK === 1'b0, "CORE_OK still high with the core in power-down");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-up with EN low
        edges(3);
        vdda = 1'b1;
        edges(6);
        check(AVDD_OK === 1'b1, "AVDD_OK did not rise");

        begin_scenario("wake-up");
        core_delay = core_between(7);
        enable(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        disable_and_wait();

        begin_scenario("EN low after edge 5");
        enable(5);
        check_rises(BIAS_EDGE, STARTUP_EDGE, 0, 0);
        disable_and_wait();
        enable(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        disable_and_wait();

        begin_scenario("EN low after edge 13");
        enable(13);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, 0);
        disable_and_wait();
        enable(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);

        begin_scenario("EN low between two edges");
        after_edge();
        EN = 1'b0;
        #(PERIOD / 4);
        enable(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        disable_and_wait();

        begin_scenario("EN high between two edges");
        after_edge();
        clear_rises();
        EN = 1'b1;
        #(PERIOD / 4);
        EN = 1'b0;
        edges(4);
        check_rises(0, 0, 0, 0);

        begin_scenario("AVDD_OK low after READY");
        enable(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        vdda = 1'b0;
        edges(2);
        check(CORE_OK === 1'b0, "CORE_OK still high with VDDA off");
        clear_rises();
        vdda = 1'b1;
        edges(22);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);

        begin_scenario("AVDD_OK low after edge 8");
        vdda = 1'b0;
        edges(2);
        clear_rises();
        vdda = 1'b1;
        edges(11);
        check_rises(BIAS_EDGE, STARTUP_EDGE, 0, 0);
        vdda = 1'b0;
        edges(2);
        clear_rises();
        vdda = 1'b1;
        edges(22);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        disable_and_wait();

        begin_scenario("VDDA after EN");
        vdda = 1'b0;
        edges(3);
        EN = 1'b1;
        edges(3);
        clear_rises();
        vdda = 1'b1;
        edges(22);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        disable_and_wait();

        begin_scenario("CORE_OK after edge 11");
        core_delay = core_between(11);
        enable(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        disable_and_wait();

        begin_scenario("CORE_OK after edge 12");
        core_delay = core_between(12);
        enable(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE + 1);
        disable_and_wait();

        begin_scenario("CORE_OK after edge 14");
        core_delay = core_between(14);
        enable(22);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE + 3);
        disable_and_wait();

        begin_scenario("CORE_OK after edge 25");
        core_delay = core_between(25);
        enable(32);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, 30);
        disable_and_wait();

        begin_scenario("CORE_OK lost after READY");
        core_delay = core_between(7);
        enable(20);
        core_fault = 1'b1;
        edges(2);
        check(READY === 1'b1, "READY fell before the loss of CORE_OK was synchronised");
        edges(1);
        check(outputs() === 4'b1110, $sformatf("outputs %b three edges after CORE_OK fell", outputs()));
        edges(10);
        core_fault = 1'b0;
        edges(12);
        check(READY === 1'b1, "READY did not return with CORE_OK");
        disable_and_wait();

        begin_scenario("CORE_OK lost before READY");
        enable(10);
        core_fault = 1'b1;
        edges(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, 0);
        disable_and_wait();
        core_fault = 1'b0;

        begin_scenario("wake-up at the end");
        enable(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        disable_and_wait();
        end_scenario();

        $display("%0d scenarios, %0d checks, %0d failed", scenarios, checks, failures);
        $finish(0);
    end

    // watchdog, counted in clock periods, leaves the bench with no summary
    initial begin
        #(PERIOD * 1000);
        $display("FAIL: the bench did not finish in 1000 periods");
        $finish(0);
    end

endmodule
