// Test sequencer for the input injection, hold and boost switches.
`timescale 1ns / 1ps

module ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic SDI,
    input  logic SLD,
    output logic INJ_P,
    output logic INJ_N,
    output logic HOLD_P,
    output logic HOLD_N,
    output logic BST_EN,
    output logic BUSY
);

    // CONSTANTS
    localparam logic [3:0] START_WORD   = 4'b1010;
    localparam logic [6:0] STATE_CLOCKS = 7'd100;
    localparam logic [6:0] CLAMP_CLOCKS = 7'd10;

    // SERIAL LOAD
    logic [3:0] shift;          // MSB first
    logic       sld_last;       // SLD at the previous edge
    logic       start;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            shift    <= '0;
            sld_last <= 1'b0;
        end else begin
            sld_last <= SLD;
            if (SLD)
                shift <= {shift[2:0], SDI};
        end
    end

    assign start = sld_last && !SLD && shift == START_WORD && !BUSY;

    // SEQUENCER
    logic [1:0] phase, phase_next;  // INP off, INP on, INN off, INN on
    logic [6:0] count, count_next;  // clock within the phase
    logic       busy_next;

    always_comb begin
        busy_next  = BUSY;
        phase_next = phase;
        count_next = count;

        if (!BUSY) begin
            if (start) begin
                busy_next  = 1'b1;
                phase_next = 2'd0;
                count_next = '0;
            end
        end else if (count == STATE_CLOCKS - 7'd1) begin
            count_next = '0;
            phase_next = phase + 2'd1;
            if (phase == 2'd3)
                busy_next = 1'b0;
        end else begin
            count_next = count + 7'd1;
        end
    end

    // OUTPUT REGISTERS
    // Decode the outputs from the next state and register them, to keep
    // combinational glitches off the analog switch drivers.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase  <= 2'd0;
            count  <= '0;
            BUSY   <= 1'b0;
            BST_EN <= 1'b1;
            INJ_P  <= 1'b0;
            INJ_N  <= 1'b0;
            HOLD_P <= 1'b0;
            HOLD_N <= 1'b0;
        end else begin
            phase  <= phase_next;
            count  <= count_next;
            BUSY   <= busy_next;
            BST_EN <= !busy_next || phase_next[0];
            INJ_P  <= busy_next && !phase_next[1];
            INJ_N  <= busy_next && phase_next[1];
            HOLD_P <= busy_next && (phase_next[1] || count_next < CLAMP_CLOCKS);
            HOLD_N <= busy_next && (!phase_next[1] || count_next < CLAMP_CLOCKS);
        end
    end

endmodule
