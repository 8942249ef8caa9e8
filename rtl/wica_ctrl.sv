// SAR controller of the WICA channel, one conversion every twelve clock cycles.
`timescale 1ns/1ps

module wica_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    input  logic        test_mode,
    input  logic        scan_en,
    input  logic        scan_in,
    output logic        sample,
    output logic        comp_clk,
    output logic [13:0] ctl_p,
    output logic [13:0] ctl_n,
    output logic [7:0]  dout,
    output logic        dout_valid,
    output logic        scan_out
);

    // CAPACITOR STATES
    // Two bits per capacitor, {half a, half b}, each high when its bottom plate is at vss.
    localparam logic [1:0] LOW  = 2'b11;
    localparam logic [1:0] MID  = 2'b01;
    localparam logic [1:0] HIGH = 2'b00;

    localparam logic [13:1] TRACK = {MID, LOW, LOW, LOW, LOW, LOW, 1'b1}; // C6 = M, C5 to C0 = L

    localparam logic [3:0] HOLD = 4'd11; // also the parked state

    function automatic logic [1:0] step_up(input logic [1:0] state);
        return (state == LOW) ? MID : HIGH;
    endfunction

    function automatic logic [1:0] step_down(input logic [1:0] state);
        return (state == HIGH) ? MID : LOW;
    endfunction

    // REGISTERS
    logic        reset_meta, reset_sync;
    logic [3:0]  cycle;
    logic        test;           // frame runs in test mode
    logic [7:0]  code;           // decisions, or the scan code X in test mode
    logic        verdict;        // test-mode decision
    logic        fire_d7;
    logic        fire;
    logic [13:1] state_p, state_n;
    logic [7:0]  scan;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // SCAN REGISTER
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync)  scan <= '0;
        else if (scan_en) scan <= {scan[6:0], scan_in};

    assign scan_out = scan[7];

    // STEP DECODE
    // Bit k is decided in cycle 10 - k. In test mode only the lowest set bit j of the code
    // fires the comparator, and only the bits above j are applied to the DAC.
    logic       start;
    logic [2:0] bit_index;
    logic       decide_bit;
    logic       bit_value;
    logic       apply_step;
    logic [7:0] fire_bit;

    assign start      = (cycle == HOLD) && sample;
    assign decide_bit = (cycle >= 4'd3) && (cycle <= 4'd10);
    assign bit_index  = 3'(4'd10 - cycle);
    assign bit_value  = test ? code[bit_index] : decision;

    always_comb
        for (int k = 0; k < 8; k++)
            fire_bit[k] = !test || (code[k] && (code & ((8'd1 << k) - 8'd1)) == '0);

    assign apply_step = !test || (code & ((8'd1 << bit_index) - 8'd1)) != '0;

    // SEQUENCE
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync)           cycle <= HOLD;
        else if (cycle == HOLD) begin
            if (start)             cycle <= 4'd0;
        end else                   cycle <= cycle + 4'd1;

    // Timing exception: sample switches at the falling edge, half a cycle ahead of the frame,
    // so the switch is open well before the D7 comparator clock rises at the start of cycle 3.
    // This register also decides the start of a frame, so scan_en is read at the falling edge
    // of the parked cycle.
    always_ff @(negedge clk or negedge reset_sync)
        if (!reset_sync) sample <= 1'b0;
        else             sample <= (cycle == HOLD) ? !scan_en : (cycle < 4'd2);

    // MODE LATCH
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) test <= 1'b0;
        else if (start)  test <= test_mode && scan != '0;

    // DECISIONS
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) code <= '0;
        else if (start) begin
            if (test_mode) code <= scan;
        end else if (!test && decide_bit && cycle != 4'd10)
            code[bit_index] <= decision;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync)                       verdict <= 1'b0;
        else if (test && (fire || fire_d7))    verdict <= decision;

    // COMPARATOR CLOCK
    // comp_clk is the one gated output. Both enables change only at the rising edge,
    // while clk is high, so the AND with the low clock phase cannot glitch.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            fire_d7 <= 1'b0;
            fire    <= 1'b0;
        end else begin
            fire_d7 <= (cycle == 4'd2) && fire_bit[7];
            fire    <= (cycle >= 4'd3) && (cycle <= 4'd9) && fire_bit[3'(4'd9 - cycle)];
        end

    assign comp_clk = fire_d7 | (~clk & fire);

    // DAC STEPS
    // The next state uses the decision straight from the comparator, so the step lands on
    // the same edge that captures it.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            state_p <= TRACK;
            state_n <= TRACK;
        end else if (cycle == 4'd10) begin
            state_p <= TRACK;
            state_n <= TRACK;
        end else if (decide_bit && apply_step) begin
            case (cycle)
                4'd3: // one-sided step of the lower side, C0b stays at vss
                    if (bit_value) begin
                        for (int k = 1; k < 7; k++) state_n[2*k+1 -: 2] <= step_up(state_n[2*k+1 -: 2]);
                        state_n[1] <= 1'b0;
                    end else begin
                        for (int k = 1; k < 7; k++) state_p[2*k+1 -: 2] <= step_up(state_p[2*k+1 -: 2]);
                        state_p[1] <= 1'b0;
                    end
                4'd4: // C6 of the higher side steps down
                    if (bit_value) state_p[13:12] <= step_down(state_p[13:12]);
                    else           state_n[13:12] <= step_down(state_n[13:12]);
                default: // C5 to C1 of the higher side step up
                    for (int k = 1; k < 6; k++)
                        if (bit_index == 3'(k)) begin
                            if (bit_value) state_n[2*k+1 -: 2] <= step_up(state_n[2*k+1 -: 2]);
                            else           state_p[2*k+1 -: 2] <= step_up(state_p[2*k+1 -: 2]);
                        end
            endcase
        end

    assign ctl_p = {state_p, 1'b1};
    assign ctl_n = {state_n, 1'b1};

    // OUTPUT WORD
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            dout       <= '0;
            dout_valid <= 1'b0;
        end else begin
            dout_valid <= (cycle == 4'd10);
            if (cycle == 4'd10)
                dout <= test ? {7'b0, fire ? decision : verdict} : {code[7:1], decision};
        end

endmodule
