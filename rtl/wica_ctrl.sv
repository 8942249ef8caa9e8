// SAR controller of the WICA channel, one conversion every twelve clock cycles.
`timescale 1ns/1ps

module wica_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        request,    // convert one frame, read with scan_en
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

    // SEQUENCE CODE
    // The counter runs through a Gray sequence, so that one bit changes at each edge and the
    // decode logic behind it toggles as little as possible. gray(n) is the state of cycle n.
    function automatic logic [3:0] gray(input int n);
        case (n)
            0:  gray = 4'b0000;
            1:  gray = 4'b0001;
            2:  gray = 4'b0011;
            3:  gray = 4'b0111;
            4:  gray = 4'b0110;
            5:  gray = 4'b0100;
            6:  gray = 4'b1100;
            7:  gray = 4'b1101;
            8:  gray = 4'b1111;
            9:  gray = 4'b1011;
            10: gray = 4'b1010;
            default: gray = 4'b1000;
        endcase
    endfunction

    // Three bits tell each state from the other eleven, the four unused codes taken as free.
    function automatic logic [3:0] gray_mask(input int n);
        case (n % 3)
            0:       gray_mask = 4'b1101;
            1:       gray_mask = 4'b1011;
            default: gray_mask = 4'b1110;
        endcase
    endfunction

    localparam logic [3:0] HOLD = 4'b1000; // cycle 11, also the parked state

    // SEQUENCE COUNTER
    // Synthesis must keep the Gray code: a one-hot recoding costs eight more free-running registers.
    (* fsm_encoding = "none" *) logic [3:0] cycle;

    // GATED REGISTERS
    logic       reset_meta, reset_sync;
    logic [7:0] scan;
    logic       test;           // frame runs in test mode
    logic       verdict;        // test-mode decision
    logic [7:0] code;           // decisions, or the scan code X in test mode
    logic [6:1] known;          // capacitor k has taken the step of its bit in this frame
    logic       up_p7, up_n7;   // side P or N has taken the one-sided step of D7
    logic       fire_d7;

    // CLOCK GATES
    // Only sample and the core gate see the free clock. The core gate stops every other clock
    // while the channel is parked, and the group and fire gates below it, and the scan gate below
    // group 0, each open only in the cycles in which one of their registers can change.
    logic       core_clk, core_clk_b, scan_clk, fire_clk;
    logic [3:0] group_clk;
    logic       core_enable, fire_enable;
    logic [3:0] group_enable;

    assign core_clk_b = ~core_clk;

    sg13g2_lgcp_1 core_gate (.GCLK(core_clk), .CLK(clk), .GATE(core_enable));
    sg13g2_lgcp_1 scan_gate (.GCLK(scan_clk), .CLK(group_clk[0]), .GATE(scan_en));
    sg13g2_lgcp_1 group_gate [3:0] (.GCLK(group_clk), .CLK(core_clk), .GATE(group_enable));

    // The comparator clock of D6 to D0 is the low phase of clk, so its gate runs on the
    // inverted core clock and its latch takes the enable while clk is high.
    sg13g2_lgcp_1 fire_gate (.GCLK(fire_clk), .CLK(core_clk_b), .GATE(fire_enable));

    // RESET SYNCHRONISER
    // It sits behind the core gate and the gate of group 0, which both stay open until reset_sync
    // is high; rst_n clears reset_sync and so reopens them.
    always_ff @(posedge group_clk[0] or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // STEP DECODE
    // Bit k is decided in cycle 10 - k. In test mode only the lowest set bit j of the code
    // fires the comparator, and only the bits above j are applied to the DAC.
    logic       start;
    logic [2:0] bit_index;
    logic       decide_bit;
    logic       apply_step;
    logic       fire_cycle;
    logic       load_code;
    logic [7:0] fire_bit;

    logic [11:0] in_cycle;  // one-hot decode of the counter

    for (genvar n = 0; n < 12; n++)
        assign in_cycle[n] = (cycle & gray_mask(n)) == (gray(n) & gray_mask(n));

    assign start      = in_cycle[11] && sample;
    assign load_code  = start && test_mode;
    assign decide_bit = |in_cycle[10:3];

    always_comb begin
        bit_index = 3'd0;
        for (int k = 0; k < 8; k++)
            if (in_cycle[10 - k]) bit_index = 3'(k);
    end

    assign fire_cycle = decide_bit && fire_bit[bit_index];

    always_comb
        for (int k = 0; k < 8; k++)
            fire_bit[k] = !test || (code[k] && (code & ((8'd1 << k) - 8'd1)) == '0);

    assign apply_step = !test || (code & ((8'd1 << bit_index) - 8'd1)) != '0;

    // SEQUENCE
    logic [3:0] next_cycle;

    always_comb begin
        next_cycle = start ? gray(0) : HOLD;
        for (int n = 0; n < 11; n++)
            if (in_cycle[n]) next_cycle = gray(n + 1);
    end

    // Bits 0 and 1 change in four cycles of twelve and see every edge of the core clock. Bit 2
    // changes only after cycles 2 and 8, and bit 3 only after cycle 5 and at a frame's start, so
    // they sit in the groups of C2 and C1 and of C6 and C5, whose gates open in those cycles as well.
    always_ff @(posedge core_clk or negedge reset_sync)
        if (!reset_sync) cycle[1:0] <= HOLD[1:0];
        else             cycle[1:0] <= next_cycle[1:0];

    // Timing exception: sample switches at the falling edge, half a cycle ahead of the frame,
    // so the switch is open well before the D7 comparator clock rises at the start of cycle 3.
    // This register also decides the start of a frame, so request and scan_en are read at the
    // falling edge of the parked cycle.
    always_ff @(negedge clk or negedge reset_sync)
        if (!reset_sync) sample <= 1'b0;
        else             sample <= in_cycle[11] ? request && !scan_en : in_cycle[0] || in_cycle[1];

    // PARKED STATE
    // The core clock stops in the parked cycle once dout_valid has fallen, and runs again from the
    // edge after sample rises, through reset and while scan_en is high.
    assign core_enable = !reset_sync || !in_cycle[11] || sample || dout_valid || scan_en;

    // COMPARATOR CLOCK
    // D7 fires for the whole of cycle 3 from fire_d7, D6 to D0 in the low phase of their
    // cycle from fire_gate. fire_d7 changes only while fire_clk is low, so the OR cannot glitch.
    // The fire gate's latch has no reset and is opaque while the core clock is low, so it keeps its
    // power-up state through a reset with the clock stopped. reset_sync masks it.
    assign fire_enable = fire_cycle && !in_cycle[3];
    assign comp_clk    = fire_d7 | (fire_clk && reset_sync);

    // SCAN REGISTER
    always_ff @(posedge scan_clk or negedge reset_sync)
        if (!reset_sync) scan <= '0;
        else             scan <= {scan[6:0], scan_in};

    assign scan_out = scan[7];

    // DECISIONS
    // A decision is written at the edge that ends its cycle, straight from the comparator.
    // known is cleared as the DAC returns to tracking; code is kept as the output word.
    logic [7:0] next_code;
    logic [7:1] next_known;
    logic       next_test, next_verdict;

    always_comb begin
        next_code  = code;
        next_known = {up_p7 || up_n7, known};
        if (load_code)
            next_code = scan;
        else if (!test && decide_bit)
            next_code[bit_index] = decision;
        if (in_cycle[10])
            next_known = '0;
        else if (decide_bit)
            next_known[bit_index] = apply_step;
    end

    assign next_test    = start ? test_mode && scan != '0 : test;
    assign next_verdict = test && fire_cycle ? decision : verdict;

    // Group 0: the reset synchroniser, D7, D0 and dout_valid, clocked in cycles 2, 3 and 10,
    // after a result, until reset_sync is high, when a scan code is loaded, and while scan_en is
    // high for the scan gate below it.
    // Groups 1 to 3: the decisions of C6 and C5, C4 and C3, C2 and C1, clocked in their own
    // two cycles and in cycle 10, with counter bit 3 (group 1), the mode and the verdict (group 2,
    // test mode only) and counter bit 2 (group 3).
    // Every register below a gate takes its next value whenever it is clocked, so a gate that
    // opens more often than needed costs power, never function.
    assign group_enable[0] = !reset_sync || in_cycle[2] || in_cycle[3] || in_cycle[10] || dout_valid || load_code
                             || scan_en;
    assign group_enable[1] = in_cycle[4] || in_cycle[5] || in_cycle[10] || start;
    assign group_enable[2] = in_cycle[6] || in_cycle[7] || in_cycle[10] || load_code
                             || (start && test) || (test && fire_cycle);
    assign group_enable[3] = in_cycle[2] || in_cycle[8] || in_cycle[9] || in_cycle[10] || load_code;

    always_ff @(posedge group_clk[0] or negedge reset_sync)
        if (!reset_sync) begin
            {code[7], code[0]}   <= 2'b00;
            {up_p7, up_n7}       <= 2'b00;
            dout_valid           <= 1'b0;
        end else begin
            {code[7], code[0]}   <= {next_code[7], next_code[0]};
            {up_p7, up_n7}       <= {next_known[7] && !next_code[7], next_known[7] && next_code[7]};
            dout_valid           <= in_cycle[10];
        end

    // fire_d7 sees every edge of the core clock, because a group gate in front of it would delay
    // the D7 comparator clock by a gate and take that time from the comparator.
    always_ff @(posedge core_clk or negedge reset_sync)
        if (!reset_sync) fire_d7 <= 1'b0;
        else             fire_d7 <= in_cycle[2] && fire_bit[7];

    for (genvar g = 1; g < 4; g++) begin : pairs
        always_ff @(posedge group_clk[g] or negedge reset_sync)
            if (!reset_sync) begin
                code[8 - 2*g -: 2]  <= 2'b00;
                known[8 - 2*g -: 2] <= 2'b00;
            end else begin
                code[8 - 2*g -: 2]  <= next_code[8 - 2*g -: 2];
                known[8 - 2*g -: 2] <= next_known[8 - 2*g -: 2];
            end
    end

    always_ff @(posedge group_clk[1] or negedge reset_sync)
        if (!reset_sync) cycle[3] <= HOLD[3];
        else             cycle[3] <= next_cycle[3];

    always_ff @(posedge group_clk[2] or negedge reset_sync)
        if (!reset_sync) {test, verdict} <= 2'b00;
        else             {test, verdict} <= {next_test, next_verdict};

    always_ff @(posedge group_clk[3] or negedge reset_sync)
        if (!reset_sync) cycle[2] <= HOLD[2];
        else             cycle[2] <= next_cycle[2];

    // DAC CONTROLS
    // Two bits per capacitor, {half a, half b}, each high when its bottom plate is at vss.
    // The state follows from the decisions taken so far: after D7 the lower side steps every
    // capacitor up one state, after D6 C6 of the higher side steps down, and after Dk (k = 5
    // to 1) Ck of side N (Dk = 1) or P (Dk = 0) steps up. The inputs of this logic change only
    // at the edges that step the DAC or start a frame, so a glitch can only fall in the DAC's own
    // settling time or while the switch tracks, never while the comparator decides.
    logic [5:1] up_p, up_n;
    logic       down_p6, down_n6;

    assign down_p6 = known[6] &&  code[6];
    assign down_n6 = known[6] && !code[6];

    for (genvar k = 1; k < 6; k++) begin : steps
        assign up_p[k] = known[k] && !code[k];
        assign up_n[k] = known[k] &&  code[k];
        assign ctl_p[2*k+1 -: 2] = {!(up_p7 || up_p[k]), !(up_p7 && up_p[k])};
        assign ctl_n[2*k+1 -: 2] = {!(up_n7 || up_n[k]), !(up_n7 && up_n[k])};
    end

    assign ctl_p[13:12] = {!up_p7 && down_p6, !up_p7 || down_p6};
    assign ctl_n[13:12] = {!up_n7 && down_n6, !up_n7 || down_n6};
    assign ctl_p[1:0]   = {!up_p7, 1'b1};  // C0b never switches
    assign ctl_n[1:0]   = {!up_n7, 1'b1};

    // OUTPUT WORD
    // dout is the code register, which holds until the next frame's D7 is captured.
    assign dout = test ? {7'b0, verdict} : code;

endmodule
