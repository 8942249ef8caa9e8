`timescale 1ns/1ps

module ctrl_reset;

    localparam real PERIOD = 1000.0 / 120.0;
    localparam int  CASES  = 3;

    // Each case has a controller of its own, so that every one of them starts from unknown registers:
    // reset asserted in the clock's high phase, in its low phase, and from power-up with the clock
    // stopped low.
    localparam int HIGH_PHASE = 0, LOW_PHASE = 1, STOPPED = 2;

    logic [CASES-1:0] clk = '0;
    logic [CASES-1:0] rst_n;
    logic             request = 1'b1;
    logic             decision;
    logic             test_mode;
    logic             scan_en;
    logic             scan_in;

    logic [39:0] outputs [CASES];
    logic [39:0] unknown [CASES];
    int          checks [CASES];
    int          parked_errors = 0;

    for (genvar c = 0; c < CASES; c++) begin : cases
        logic        sample, comp_clk, dout_valid, scan_out;
        logic [13:0] ctl_p, ctl_n;
        logic [7:0]  dout;

        wica_ctrl dut (.clk(clk[c]), .rst_n(rst_n[c]), .request, .decision, .test_mode, .scan_en, .scan_in,
                       .sample, .comp_clk, .ctl_p, .ctl_n, .dout, .dout_valid, .scan_out);

        assign outputs[c] = {sample, comp_clk, ctl_p, ctl_n, dout, dout_valid, scan_out};
    end

    task automatic check_outputs(input int c, input logic in_reset);
        for (int i = 0; i < 40; i++)
            if (outputs[c][i] !== 1'b0 && outputs[c][i] !== 1'b1) unknown[c][i] = 1'b1;
        if (in_reset && {outputs[c][39:38], outputs[c][1]} !== 3'b000) begin
            parked_errors++;
            $display("case %0d: sample %b comp_clk %b dout_valid %b in reset at %0.2f ns",
                     c, outputs[c][39], outputs[c][38], outputs[c][1], $realtime);
        end
        checks[c]++;
    endtask

    // Reset is held for four cycles, then the controller converts for 200 cycles.
    task automatic reset_and_run(input int c);
        repeat (4) begin
            @(posedge clk[c]) #1 check_outputs(c, 1'b1);
            @(negedge clk[c]) #1 check_outputs(c, 1'b1);
        end
        #2 rst_n[c] = 1'b1;
        repeat (200) begin
            @(posedge clk[c]) #1 check_outputs(c, 1'b0);
            @(negedge clk[c]) #1 check_outputs(c, 1'b0);
        end
    endtask

    // CLOCKS
    always #(PERIOD / 2) clk[HIGH_PHASE] = ~clk[HIGH_PHASE];
    always #(PERIOD / 2) clk[LOW_PHASE] = ~clk[LOW_PHASE];

    initial begin
        #40;
        forever #(PERIOD / 2) clk[STOPPED] = ~clk[STOPPED];
    end

    always @(posedge clk[0]) decision <= $urandom_range(1);

    // CASES
    initial begin
        repeat (3) @(posedge clk[HIGH_PHASE]);
        #2 rst_n[HIGH_PHASE] = 1'b0;
        #0.5 check_outputs(HIGH_PHASE, 1'b1);
        reset_and_run(HIGH_PHASE);
    end

    initial begin
        repeat (3) @(negedge clk[LOW_PHASE]);
        #2 rst_n[LOW_PHASE] = 1'b0;
        #0.5 check_outputs(LOW_PHASE, 1'b1);
        reset_and_run(LOW_PHASE);
    end

    initial begin
        rst_n[STOPPED] = 1'b0;
        #0.5 check_outputs(STOPPED, 1'b1);
        #39 check_outputs(STOPPED, 1'b1);
        reset_and_run(STOPPED);
    end

    initial begin
        {test_mode, scan_en, scan_in} = 3'b000;
        for (int c = 0; c < CASES; c++) begin
            unknown[c] = '0;
            checks[c] = 0;
        end
        #(40 + PERIOD * 220);
        for (int c = 0; c < CASES; c++)
            $display("case %0d: reset checks = %0d, unknown outputs %b", c, checks[c], unknown[c]);
        if (checks[HIGH_PHASE] != 409 || checks[LOW_PHASE] != 409 || checks[STOPPED] != 410)
            $fatal(1, "a reset case did not run to its end");
        $display("reset_parked_errors = %0d", parked_errors);
        $display("reset_unknowns = %0d", $countones(unknown[HIGH_PHASE]) + $countones(unknown[LOW_PHASE])
                                         + $countones(unknown[STOPPED]));
        $finish;
    end

endmodule
