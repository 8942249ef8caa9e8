`timescale 1ns/1ps

module ctrl_reset;

    localparam real PERIOD = 1000.0 / 120.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        request = 1'b1;
    logic        decision;
    logic        test_mode;
    logic        scan_en;
    logic        scan_in;
    logic        sample, comp_clk, dout_valid, scan_out;
    logic [13:0] ctl_p, ctl_n;
    logic [7:0]  dout;

    wica_ctrl dut (.*);

    logic [39:0] outputs;
    logic [39:0] unknown = '0;
    int          checks = 0;

    assign outputs = {sample, comp_clk, ctl_p, ctl_n, dout, dout_valid, scan_out};

    task automatic check_outputs();
        for (int i = 0; i < 40; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        checks++;
    endtask

    // Every register starts unknown and the clock runs before reset is asserted.
    initial begin
        {decision, test_mode, scan_en, scan_in} = 4'b0000;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b0;

        // Asynchronous assertion
        #0.5 check_outputs();

        repeat (4) begin
            @(posedge clk) #1 check_outputs();
            @(negedge clk) #1 check_outputs();
        end
        #2 rst_n = 1'b1;

        repeat (200) begin
            @(posedge clk) #1 check_outputs();
            @(negedge clk) #1 check_outputs();
            decision = $urandom_range(1);
        end

        $display("reset checks = %0d, unknown outputs %b", checks, unknown);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

    always #(PERIOD / 2) clk = ~clk;

endmodule
