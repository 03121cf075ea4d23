`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam time HALF_PERIOD = 500_000;    // 1 kHz clock

    logic CLK = 1'b0;
    logic RST_N = 1'bx;
    logic SDI = 1'bx;
    logic SLD = 1'bx;
    logic INJ_P, INJ_N, HOLD_P, HOLD_N, BST_EN, BUSY;

    int unknowns = 0;

    ctrl dut (.*);

    always #(HALF_PERIOD) CLK = !CLK;

    // UNKNOWN OUTPUT BITS
    task automatic count_unknowns();
        logic [5:0] outputs;
        outputs = {INJ_P, INJ_N, HOLD_P, HOLD_N, BST_EN, BUSY};
        foreach (outputs[index])
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknowns = unknowns + 1;
                $display("%t output bit %0d is %b", $realtime, index, outputs[index]);
            end
    endtask

    // RESET WITH UNKNOWN DATA INPUTS
    // RST_N falls before the first clock edge, so the first sample shows
    // whether the asynchronous reset alone clears the outputs.
    initial begin
        $timeformat(-3, 3, " ms", 12);

        #(HALF_PERIOD / 4) RST_N = 1'b0;
        #(HALF_PERIOD / 4) count_unknowns();
        repeat (10) begin
            @(negedge CLK);
            count_unknowns();
        end

        // RELEASE WITH SLD LOW
        SLD = 1'b0;
        @(negedge CLK);
        #(HALF_PERIOD / 2) RST_N = 1'b1;
        repeat (20) begin
            @(negedge CLK);
            count_unknowns();
        end

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
