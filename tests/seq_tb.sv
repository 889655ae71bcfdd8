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

    localparam int COMPARE_CYCLES = 8;
    localparam int RELEASE_CYCLES = 4;
    localparam int SEARCH_CYCLES  = 5 * COMPARE_CYCLES;

    // compare_mode values of seq_flags
    localparam int THRESHOLD   = 0;
    localparam int ALWAYS_HIGH = 1;
    localparam int ALWAYS_LOW  = 2;
    localparam int ALTERNATING = 3;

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
    logic       CAL = 1'b0;
    logic [3:0] TRIM = 4'd6;
    int         compare_mode = THRESHOLD;
    real        reference = 7.3;
    realtime    compare_delay = 4000;
    wire        CMP;
    wire  [3:0] CODE;
    wire        HALF;
    wire        CMP_EN;
    wire  [3:0] TRIMQ;
    wire        SPAN_END;

    seq dut (
        .CLK       (CLK),
        .EN        (EN),
        .AVDD_OK   (AVDD_OK),
        .CORE_OK   (CORE_OK),
        .BIAS_EN   (BIAS_EN),
        .STARTUP_EN(STARTUP_EN),
        .CLAMP_N   (CLAMP_N),
        .READY     (READY),
        .CAL       (CAL),
        .CMP       (CMP),
        .TRIM      (TRIM),
        .CODE      (CODE),
        .HALF      (HALF),
        .CMP_EN    (CMP_EN),
        .TRIMQ     (TRIMQ),
        .SPAN_END  (SPAN_END)
    );

    seq_flags flags (
        .vdda      (vdda),
        .bias_en   (BIAS_EN),
        .startup_en(STARTUP_EN),
        .core_fault(core_fault),
        .avdd_delay(avdd_delay),
        .core_delay(core_delay),
        .code      (CODE),
        .half      (HALF),
        .cmp_en    (CMP_EN),
        .compare_mode(compare_mode),
        .reference (reference),
        .compare_delay(compare_delay),
        .alternate_period(COMPARE_CYCLES * PERIOD),
        .avdd_ok   (AVDD_OK),
        .core_ok   (CORE_OK),
        .cmp       (CMP)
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

    function automatic logic [10:0] trim_outputs();
        return {CODE, TRIMQ, HALF, CMP_EN, SPAN_END};
    endfunction

    // reference
    // Edge 1 is the first rising edge at which EN and AVDD_OK are both sampled high.
    // Bit n of core_ok_at holds CORE_OK as sampled n edges ago. READY at edge n needs CORE_OK
    // sampled high at edges n - 2, n - 3 and n - 4: two synchroniser stages and two held edges.
    // Once READY has risen since the reset (woken), it needs n - 5 and n - 6 as well.
    // The sequencer acts at edge n on CAL and CMP as sampled at edge n - 2, bit 2 of their
    // histories. TRIM is read as it stands, from edge 3 on. The self-trim mode is CAL as seen
    // at edge 3.
    // approx holds the decided bits of the search, and the trial adds the bit under test.
    typedef enum {NONE, PENDING, COMPARING, RELEASING} phase_t;

    int         edge_number = 0;
    logic [6:0] core_ok_at = '0;
    logic       woken = 1'b0;
    logic       ready_before;
    logic       ready_due;
    logic [3:0] expected = '0;
    logic [2:0] cal_at = '0;
    logic [2:0] cmp_at = '0;
    phase_t     phase = NONE;
    int         tick = 0;
    int         approx = 0;
    int         weight = 0;
    int         trial = 0;
    int         chosen = 0;
    logic       found = 1'b0;
    logic [10:0] expected_trim = '0;
    int         rise_bias, rise_startup, rise_clamp, rise_ready;

    task automatic clear_model();
        edge_number = 0;
        core_ok_at = '0;
        woken = 1'b0;
        expected = '0;
        cal_at = '0;
        cmp_at = '0;
        phase = NONE;
        found = 1'b0;
        expected_trim = '0;
    endtask

    task automatic release_after(input bit with_code);
        phase = RELEASING;
        tick = 0;
        found = with_code;
    endtask

    task automatic step_search(input logic due);
        if (edge_number <= STARTUP_EDGE) begin
            if (cal_at[2])
                phase = PENDING;
            else
                phase = NONE;
            return;
        end
        case (phase)
            PENDING:
                if (!cal_at[2]) begin
                    release_after(1'b0);
                end else if (due) begin
                    phase = COMPARING;
                    tick = 0;
                    approx = 0;
                    weight = 8;
                    trial = 8;
                end
            COMPARING:
                if (!cal_at[2]) begin
                    release_after(1'b0);
                end else if (!core_ok_at[2]) begin
                    phase = PENDING;
                end else if (++tick == COMPARE_CYCLES) begin
                    tick = 0;
                    if (weight > 0) begin
                        if (!cmp_at[2])
                            approx += weight;
                        weight /= 2;
                        trial = approx + weight;
                    end else begin
                        chosen = cmp_at[2] ? approx : approx == 15 ? 15 : approx + 1;
                        release_after(1'b1);
                    end
                end
            RELEASING:
                if (++tick == RELEASE_CYCLES)
                    phase = NONE;
            default: ;
        endcase
    endtask

    function automatic logic [10:0] predicted_trim();
        logic [3:0] code;
        logic [3:0] kept;
        kept = found ? 4'(chosen) : edge_number >= STARTUP_EDGE ? TRIM : 4'd0;
        code = phase == PENDING ? 4'd8 : phase == COMPARING ? 4'(trial) : kept;
        return {code, kept, phase == COMPARING, phase == PENDING || phase == COMPARING,
                found && (chosen == 0 || chosen == 15)};
    endfunction

    always @(negedge EN or negedge AVDD_OK) begin
        clear_model();
        #CLEAR;
        check(outputs() === 4'b0000, $sformatf("outputs %b %0d ns after the reset", outputs(), CLEAR));
        check(trim_outputs() === '0,
              $sformatf("CODE TRIMQ HALF CMP_EN SPAN_END %b %0d ns after the reset", trim_outputs(), CLEAR));
    end

    always @(posedge CLK) begin
        if (EN === 1'b1 && AVDD_OK === 1'b1) begin
            edge_number++;
            core_ok_at = {core_ok_at[5:0], CORE_OK === 1'b1};
            cal_at = {cal_at[1:0], CAL === 1'b1};
            cmp_at = {cmp_at[1:0], CMP === 1'b1};
        end else begin
            clear_model();
        end
        ready_before = expected[0];
        ready_due = edge_number >= READY_EDGE && &core_ok_at[4:2] && (!woken || &core_ok_at[6:5]);
        if (edge_number > 0)
            step_search(ready_due);
        expected = {edge_number >= BIAS_EDGE, edge_number >= STARTUP_EDGE,
                    edge_number >= CLAMP_EDGE && phase != PENDING && phase != COMPARING,
                    ready_due && phase == NONE};
        expected_trim = predicted_trim();
        woken = woken || ready_before;
        #SETTLE;
        check(outputs() === expected,
              $sformatf("edge %0d: BIAS_EN STARTUP_EN CLAMP_N READY = %b, expected %b",
                        edge_number, outputs(), expected));
        check(trim_outputs() === expected_trim,
              $sformatf("edge %0d: CODE TRIMQ HALF CMP_EN SPAN_END = %b, expected %b",
                        edge_number, trim_outputs(), expected_trim));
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

    // with CORE_OK on time the search starts at edge 16
    localparam int TRIM_CLAMP_EDGE = READY_EDGE + SEARCH_CYCLES;
    localparam int TRIM_READY_EDGE = TRIM_CLAMP_EDGE + RELEASE_CYCLES;

    task automatic check_search(input int code, input bit span);
        check(CODE === 4'(code) && TRIMQ === 4'(code),
              $sformatf("CODE %0d and TRIMQ %0d after the search, expected %0d", CODE, TRIMQ, code));
        check(SPAN_END === span, $sformatf("SPAN_END %b after the search, expected %b", SPAN_END, span));
        check(HALF === 1'b0 && CMP_EN === 1'b0,
              $sformatf("HALF %b and CMP_EN %b after the search", HALF, CMP_EN));
    endtask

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

    // self-trim cases: comparator mode, reference in codes, expected code and SPAN_END
    // alternating is high, low, high, low, high: 8 down, 4 up, 6 down, 5 up, then 5 is above
    localparam int TRIM_CASES = 12;
    string trim_case_name [TRIM_CASES] = '{
            "reference 7.3",
            "reference 7.7",
            "reference on the half code 7.5",
            "reference 0.6",
            "reference 0.2",
            "reference below code 0",
            "reference 14.4",
            "reference 14.6",
            "reference above code 15",
            "comparator always high",
            "comparator always low",
            "comparator alternating"};
    int    trim_case_mode [TRIM_CASES] = '{THRESHOLD, THRESHOLD, THRESHOLD, THRESHOLD, THRESHOLD, THRESHOLD, THRESHOLD, THRESHOLD, THRESHOLD, ALWAYS_HIGH, ALWAYS_LOW, ALTERNATING};
    real   trim_case_level[TRIM_CASES] = '{7.3, 7.7, 7.5, 0.6, 0.2, -0.8, 14.4, 14.6, 16.2, 0.0, 0.0, 0.0};
    int    trim_case_code [TRIM_CASES] = '{7, 8, 8, 1, 0, 0, 14, 15, 15, 0, 15, 5};
    bit    trim_case_span [TRIM_CASES] = '{0, 0, 0, 0, 1, 1, 0, 1, 1, 1, 1, 0};

    task automatic self_trim(input int mode, input real level, input int code, input bit span);
        compare_mode = mode;
        reference = level;
        CAL = 1'b1;
        enable(TRIM_READY_EDGE + 2);
        check_rises(BIAS_EDGE, STARTUP_EDGE, TRIM_CLAMP_EDGE, TRIM_READY_EDGE);
        check_search(code, span);
        disable_and_wait();
        CAL = 1'b0;
        compare_mode = THRESHOLD;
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

        for (int index = 0; index < TRIM_CASES; index++) begin
            begin_scenario({"self-trim, ", trim_case_name[index]});
            self_trim(trim_case_mode[index], trim_case_level[index], trim_case_code[index], trim_case_span[index]);
        end

        begin_scenario("self-trim, CAL dropped mid-search");
        compare_mode = THRESHOLD;
        reference = 11.2;
        CAL = 1'b1;
        enable(30);
        CAL = 1'b0;
        edges(10);
        check_rises(BIAS_EDGE, STARTUP_EDGE, 33, 37);
        check_search(6, 1'b0);
        disable_and_wait();

        begin_scenario("self-trim, CAL dropped before the clamp edge");
        CAL = 1'b1;
        enable(6);
        CAL = 1'b0;
        edges(14);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        check_search(6, 1'b0);
        disable_and_wait();

        begin_scenario("self-trim, CAL raised after edge 5");
        enable(5);
        CAL = 1'b1;
        edges(15);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        check_search(6, 1'b0);
        disable_and_wait();
        CAL = 1'b0;

        begin_scenario("self-trim, EN low mid-search");
        CAL = 1'b1;
        enable(30);
        check_rises(BIAS_EDGE, STARTUP_EDGE, 0, 0);
        disable_and_wait();
        self_trim(THRESHOLD, 11.2, 11, 1'b0);

        begin_scenario("self-trim, AVDD_OK low mid-search");
        reference = 3.3;
        CAL = 1'b1;
        enable(30);
        vdda = 1'b0;
        edges(2);
        clear_rises();
        vdda = 1'b1;
        edges(TRIM_READY_EDGE + 6);
        check_rises(BIAS_EDGE, STARTUP_EDGE, TRIM_CLAMP_EDGE, TRIM_READY_EDGE);
        check_search(3, 1'b0);
        disable_and_wait();

        // the loss is seen at edge 33 and CORE_OK is back between edges 39 and 40,
        // so the search starts again at edge 44
        begin_scenario("self-trim, CORE_OK lost mid-search");
        reference = 9.4;
        enable(30);
        core_fault = 1'b1;
        edges(5);
        core_fault = 1'b0;
        edges(60);
        check_rises(BIAS_EDGE, STARTUP_EDGE, 44 + SEARCH_CYCLES, 44 + SEARCH_CYCLES + RELEASE_CYCLES);
        check_search(9, 1'b0);
        disable_and_wait();

        begin_scenario("self-trim, CORE_OK after edge 25");
        core_delay = core_between(25);
        reference = 12.9;
        enable(80);
        check_rises(BIAS_EDGE, STARTUP_EDGE, 30 + SEARCH_CYCLES, 30 + SEARCH_CYCLES + RELEASE_CYCLES);
        check_search(13, 1'b0);
        disable_and_wait();
        core_delay = core_between(7);

        begin_scenario("self-trim, CORE_OK lost after READY");
        reference = 2.2;
        enable(TRIM_READY_EDGE + 2);
        core_fault = 1'b1;
        edges(3);
        check(READY === 1'b0 && CLAMP_N === 1'b1, "READY still high three edges after CORE_OK fell");
        core_fault = 1'b0;
        edges(12);
        check(READY === 1'b1, "READY did not return with CORE_OK");
        check_search(2, 1'b0);
        disable_and_wait();
        CAL = 1'b0;

        begin_scenario("wake-up at the end");
        TRIM = 4'd12;
        enable(20);
        check_rises(BIAS_EDGE, STARTUP_EDGE, CLAMP_EDGE, READY_EDGE);
        check_search(12, 1'b0);
        TRIM = 4'd3;
        edges(4);
        check_search(3, 1'b0);
        disable_and_wait();
        end_scenario();

        $display("%0d scenarios, %0d checks, %0d failed", scenarios, checks, failures);
        $finish(0);
    end

    // watchdog, counted in clock periods, leaves the bench with no summary
    initial begin
        #(PERIOD * 3000);
        $display("FAIL: the bench did not finish in 3000 periods");
        $finish(0);
    end

endmodule
