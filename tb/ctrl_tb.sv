`timescale 1ns / 1ps

module ctrl_tb;

    localparam time HALF_PERIOD = 500_000;    // 1 kHz clock
    localparam int  STATE_CLOCKS = 100;
    localparam int  CLAMP_CLOCKS = 10;
    localparam int  SEQUENCE_CLOCKS = 4 * STATE_CLOCKS;
    localparam logic [3:0] START_WORD = 4'b1010;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic SDI = 1'b0;
    logic SLD = 1'b0;
    logic INJ_P, INJ_N, HOLD_P, HOLD_N, BST_EN, BUSY;

    int failures = 0;

    ctrl dut (.*);

    always #(HALF_PERIOD) CLK = !CLK;

    // CLOCK COUNT FOR THE STIMULUS
    int clocks;  // rising edges since reset

    always @(posedge CLK or negedge RST_N)
        if (!RST_N) clocks = 0;
        else        clocks = clocks + 1;

    // REFERENCE MODEL
    // The model only remembers the edge on which the last sequence started and
    // derives every output from the clocks elapsed since then.
    int         model_edges;
    int         started_on;    // -1 before the first start
    logic [3:0] model_word;
    logic       model_loading;
    int         elapsed;
    logic       running, busy_before;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            model_edges   = 0;
            started_on    = -1;
            model_word    = '0;
            model_loading = 1'b0;
        end else begin
            model_edges = model_edges + 1;
            busy_before = started_on >= 0 && model_edges - 1 - started_on < SEQUENCE_CLOCKS;
            if (!busy_before && model_loading && SLD === 1'b0 && model_word == START_WORD)
                started_on = model_edges;
            if (SLD === 1'b1)
                model_word = {model_word[2:0], SDI};
            model_loading = SLD === 1'b1;
        end
    end

    logic expect_inj_p, expect_inj_n, expect_hold_p, expect_hold_n, expect_bst_en, expect_busy;

    always_comb begin
        int state, state_clock;
        elapsed     = model_edges - started_on;
        running     = started_on >= 0 && elapsed < SEQUENCE_CLOCKS;
        state       = elapsed / STATE_CLOCKS;
        state_clock = elapsed % STATE_CLOCKS;
        if (!running) begin
            {expect_inj_p, expect_inj_n, expect_hold_p, expect_hold_n} = '0;
            expect_bst_en = 1'b1;
            expect_busy   = 1'b0;
        end else if (state < 2) begin
            expect_inj_p  = 1'b1;
            expect_inj_n  = 1'b0;
            expect_hold_p = state_clock < CLAMP_CLOCKS;
            expect_hold_n = 1'b1;
            expect_bst_en = state == 1;
            expect_busy   = 1'b1;
        end else begin
            expect_inj_p  = 1'b0;
            expect_inj_n  = 1'b1;
            expect_hold_p = 1'b1;
            expect_hold_n = state_clock < CLAMP_CLOCKS;
            expect_bst_en = state == 3;
            expect_busy   = 1'b1;
        end
    end

    // COMPARISON
    task automatic compare(input string name, input logic expected, input logic got);
        if (got !== expected) begin
            failures = failures + 1;
            $display("%t %s expected %b got %b", $realtime, name, expected, got);
        end
    endtask

    task automatic compare_all();
        compare("INJ_P",  expect_inj_p,  INJ_P);
        compare("INJ_N",  expect_inj_n,  INJ_N);
        compare("HOLD_P", expect_hold_p, HOLD_P);
        compare("HOLD_N", expect_hold_n, HOLD_N);
        compare("BST_EN", expect_bst_en, BST_EN);
        compare("BUSY",   expect_busy,   BUSY);
    endtask

    always @(negedge CLK) compare_all();

    task automatic fail(input string what);
        failures = failures + 1;
        $display("%t %s", $realtime, what);
    endtask

    // OUTPUTS ARE REGISTERS
    realtime last_rise = -1;

    always @(posedge CLK) last_rise = $realtime;

    always @(INJ_P or INJ_N or HOLD_P or HOLD_N or BST_EN or BUSY)
        if (RST_N === 1'b1 && $realtime != last_rise)
            fail("output changed away from a rising clock edge");

    // BUSY LENGTH FROM THE OUTPUTS
    int busy_clocks = 0;
    int sequences = 0;

    always @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            busy_clocks = 0;
        end else if (BUSY === 1'b1) begin
            busy_clocks = busy_clocks + 1;
        end else if (busy_clocks > 0) begin
            if (busy_clocks != SEQUENCE_CLOCKS)
                fail($sformatf("BUSY high for %0d clocks", busy_clocks));
            sequences = sequences + 1;
            busy_clocks = 0;
        end
    end

    // STIMULUS
    // Inputs change on the falling edge, half a period from the sampling edge.
    // A load started right after the falling edge that follows edge N shifts
    // on edges N+1 to N+4, and SLD is seen low on edge N+5.
    task automatic load(input logic [3:0] word);
        SLD = 1'b1;
        SDI = word[3];
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            @(negedge CLK);
            SDI = word[bit_index];
        end
        @(negedge CLK);
        SLD = 1'b0;
        SDI = 1'b0;
    endtask

    task automatic wait_clock(input int edge_number);
        while (clocks < edge_number) @(negedge CLK);
    endtask

    task automatic load_seen_on(input logic [3:0] word, input int edge_number);
        wait_clock(edge_number - 5);
        load(word);
    endtask

    task automatic expect_idle(input string when);
        if ({INJ_P, INJ_N, HOLD_P, HOLD_N, BST_EN, BUSY} !== 6'b000010)
            fail($sformatf("outputs %b %s", {INJ_P, INJ_N, HOLD_P, HOLD_N, BST_EN, BUSY}, when));
    endtask

    int start;

    initial begin
        $timeformat(-3, 3, " ms", 12);

        // RESET
        repeat (3) @(negedge CLK);
        #(HALF_PERIOD / 2) RST_N = 1'b1;
        wait_clock(10);
        expect_idle("after reset");

        // WRONG WORDS
        load_seen_on(4'b0101, 20);
        load_seen_on(4'b1011, 40);
        load_seen_on(4'b0010, 60);
        load_seen_on(4'b1110, 80);
        wait_clock(100);
        if (BUSY !== 1'b0) fail("a wrong word started a sequence");

        // FIRST SEQUENCE
        // Loads seen on the 150th clock and on the edge where BUSY falls are
        // both inside the sequence, so neither starts another.
        start = 110;
        load_seen_on(START_WORD, start);
        load_seen_on(START_WORD, start + 150);
        load_seen_on(START_WORD, start + SEQUENCE_CLOCKS);
        wait_clock(start + SEQUENCE_CLOCKS + 30);
        expect_idle("after the first sequence");

        // SECOND SEQUENCE, THEN A THIRD ON THE FIRST IDLE EDGE
        start = clocks + 10;
        load_seen_on(START_WORD, start);
        load_seen_on(START_WORD, start + SEQUENCE_CLOCKS + 1);
        wait_clock(start + SEQUENCE_CLOCKS + 2);
        if (BUSY !== 1'b1) fail("no sequence on the first edge after BUSY fell");

        // RESET DURING THE THIRD SEQUENCE
        wait_clock(start + SEQUENCE_CLOCKS + 150);
        #(HALF_PERIOD / 2) RST_N = 1'b0;
        #1 expect_idle("right after RST_N fell");
        repeat (3) @(negedge CLK);
        #(HALF_PERIOD / 2) RST_N = 1'b1;
        wait_clock(20);
        expect_idle("after a reset during a sequence");

        // SEQUENCE AFTER THE RESET
        start = 30;
        load_seen_on(START_WORD, start);
        wait_clock(start + SEQUENCE_CLOCKS + 20);
        expect_idle("after the last sequence");

        if (sequences != 3) fail($sformatf("%0d whole sequences, expected 3", sequences));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(2 * HALF_PERIOD * 5000);
        $fatal(1, "ctrl_tb timed out");
    end

endmodule
