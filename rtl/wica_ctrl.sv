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
        step_up = {1'b0, state[1]};
    endfunction

    function automatic logic [1:0] step_down(input logic [1:0] state);
        step_down = {state[0], 1'b1};
    endfunction

    // FREE-RUNNING REGISTERS
    logic        reset_meta, reset_sync;
    logic [3:0]  cycle;
    logic        fire_d7;
    logic        fire;

    // GATED REGISTERS
    logic [7:0]  scan;
    logic        test;           // frame runs in test mode
    logic        verdict;        // test-mode decision
    logic [7:0]  code;           // decisions, or the scan code X in test mode
    logic [13:1] state_p, state_n;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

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

    // CLOCK GATES
    // A gate per capacitor opens at the MSB step, at the capacitor's own decision and at the
    // return to tracking, which are the only edges that can move its state or its code bit.
    logic       load_code;
    logic       scan_clk, mode_clk;
    logic       mode_enable;
    logic [6:0] cap_clk;
    logic [6:0] cap_enable;

    assign load_code   = start && test_mode;
    assign mode_enable = (start && (test_mode || test)) || (test && (fire || fire_d7));

    assign cap_enable[0] = cycle == 4'd3 || cycle == 4'd10 || dout_valid || load_code;
    for (genvar k = 1; k < 7; k++)
        assign cap_enable[k] = cycle == 4'd3 || cycle == 4'(10 - k) || cycle == 4'd10 || load_code;

    sg13g2_lgcp_1 scan_gate (.GCLK(scan_clk), .CLK(clk), .GATE(scan_en));
    sg13g2_lgcp_1 mode_gate (.GCLK(mode_clk), .CLK(clk), .GATE(mode_enable));

    sg13g2_lgcp_1 cap_gate [6:0] (.GCLK(cap_clk), .CLK(clk), .GATE(cap_enable));

    // SCAN REGISTER
    always_ff @(posedge scan_clk or negedge reset_sync)
        if (!reset_sync) scan <= '0;
        else             scan <= {scan[6:0], scan_in};

    assign scan_out = scan[7];

    // MODE AND VERDICT
    always_ff @(posedge mode_clk or negedge reset_sync)
        if (!reset_sync) begin
            test    <= 1'b0;
            verdict <= 1'b0;
        end else begin
            if (start)                      test    <= test_mode && scan != '0;
            if (test && (fire || fire_d7))  verdict <= decision;
        end

    // NEXT DAC STATE AND CODE
    // The next state uses the decision straight from the comparator, so the step lands on
    // the same edge that captures it.
    logic [13:1] next_p, next_n;
    logic [7:0]  next_code;

    always_comb begin
        next_p = state_p;
        next_n = state_n;
        if (cycle == 4'd10) begin
            next_p = TRACK;
            next_n = TRACK;
        end else if (decide_bit && apply_step) begin
            case (cycle)
                4'd3: // one-sided step of the lower side, C0b stays at vss
                    if (bit_value) begin
                        for (int k = 1; k < 7; k++) next_n[2*k+1 -: 2] = step_up(state_n[2*k+1 -: 2]);
                        next_n[1] = 1'b0;
                    end else begin
                        for (int k = 1; k < 7; k++) next_p[2*k+1 -: 2] = step_up(state_p[2*k+1 -: 2]);
                        next_p[1] = 1'b0;
                    end
                4'd4: // C6 of the higher side steps down
                    if (bit_value) next_p[13:12] = step_down(state_p[13:12]);
                    else           next_n[13:12] = step_down(state_n[13:12]);
                default: // C5 to C1 of the higher side step up
                    for (int k = 1; k < 6; k++)
                        if (bit_index == 3'(k)) begin
                            if (bit_value) next_n[2*k+1 -: 2] = step_up(state_n[2*k+1 -: 2]);
                            else           next_p[2*k+1 -: 2] = step_up(state_p[2*k+1 -: 2]);
                        end
            endcase
        end
    end

    // Code bit 0 is kept as well, so the code register itself is the output word.
    always_comb begin
        next_code = code;
        if (load_code)
            next_code = scan;
        else if (!test && decide_bit)
            next_code[bit_index] = decision;
    end

    // CAPACITOR GROUPS
    // Group 0 holds C0a of both sides, code bits 7 and 0 and dout_valid. Registers are
    // declared flat, so that no instance name of the routed netlist holds a hierarchy divider.
    always_ff @(posedge cap_clk[0] or negedge reset_sync)
        if (!reset_sync) begin
            {state_p[1], state_n[1]} <= 2'b11;
            {code[7], code[0]}       <= 2'b00;
            dout_valid               <= 1'b0;
        end else begin
            {state_p[1], state_n[1]} <= {next_p[1], next_n[1]};
            {code[7], code[0]}       <= {next_code[7], next_code[0]};
            dout_valid               <= cycle == 4'd10;
        end

    for (genvar k = 1; k < 7; k++) begin : caps
        always_ff @(posedge cap_clk[k] or negedge reset_sync)
            if (!reset_sync) begin
                state_p[2*k+1 -: 2] <= TRACK[2*k+1 -: 2];
                state_n[2*k+1 -: 2] <= TRACK[2*k+1 -: 2];
                code[k]             <= 1'b0;
            end else begin
                state_p[2*k+1 -: 2] <= next_p[2*k+1 -: 2];
                state_n[2*k+1 -: 2] <= next_n[2*k+1 -: 2];
                code[k]             <= next_code[k];
            end
    end

    // OUTPUTS
    // dout is the code register, which holds until the next frame's D7 is captured.
    assign ctl_p = {state_p, 1'b1};
    assign ctl_n = {state_n, 1'b1};
    assign dout  = test ? {7'b0, verdict} : code;

endmodule
