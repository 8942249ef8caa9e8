`timescale 1ns/1ps

module ctrl_bench;

    localparam real PERIOD      = 1000.0 / 120.0;
    localparam real RESOLVE     = 1.5;   // comparator and latch delay
    localparam real DRIVE_DELAY = 2.0;   // inputs change this long after the rising edge

    // DUT
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        request = 1'b1;
    logic        decision = 1'b0;
    logic        test_mode = 1'b0;
    logic        scan_en = 1'b0;
    logic        scan_in = 1'b0;
    logic        sample, comp_clk, dout_valid, scan_out;
    logic [13:0] ctl_p, ctl_n;
    logic [7:0]  dout;

    wica_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40) $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    // ANALOG MODEL
    // Differential input and top-plate difference in LSB. A half at vref moves its top plate
    // by its weight, so the difference is the held input plus the P weights minus the N weights.
    real vin = 0.0;
    real vin_held = 0.0;

    function automatic real half_weight(input int i);
        return (i >= 2) ? real'(1 << ((i - 2) / 2)) : 1.0;
    endfunction

    function automatic real top_difference();
        real sum = vin_held;
        for (int i = 0; i < 14; i++) begin
            if (!ctl_p[i]) sum += half_weight(i);
            if (!ctl_n[i]) sum -= half_weight(i);
        end
        return sum;
    endfunction

    always @(sample) if (sample === 1'b1) vin_held = vin;
    always @(vin)    if (sample === 1'b1) vin_held = vin;

    // The latch holds its last answer until comp_clk fires again.
    logic answer;

    always @(posedge comp_clk) begin
        answer = top_difference() > 0.0;
        #(RESOLVE) decision = answer;
    end

    // REFERENCE MODEL
    // Cycle-level model of the frame that predicts the outputs of every cycle
    logic       ref_meta = 1'b0, ref_sync = 1'b0;
    int         ref_cycle = 11;
    logic       ref_test = 1'b0;
    logic [7:0] ref_code = '0;
    logic [7:0] ref_bits = '0;
    logic [7:0] ref_scan = '0;
    real        ref_vin = 0.0;
    logic       ref_valid = 1'b0;
    logic [7:0] ref_dout = '0;
    int         ref_fires = 0;
    int         frames_done = 0;

    function automatic int lowest_bit(input logic [7:0] code);
        for (int k = 0; k < 8; k++) if (code[k]) return k;
        return -1;
    endfunction

    function automatic logic fires(input int k);
        return !ref_test || lowest_bit(ref_code) == k;
    endfunction

    function automatic logic [7:0] ideal_code(input real v);
        int q = $floor(v) + 128;
        if (v == $floor(v)) q = q - 1;
        return (q < 0) ? 8'd0 : (q > 255) ? 8'd255 : 8'(q);
    endfunction

    function automatic logic comp_high(input int cycle, input logic second_half);
        if (cycle == 3) return fires(7);
        if (cycle >= 4 && cycle <= 10 && second_half) return fires(10 - cycle);
        return 1'b0;
    endfunction

    function automatic real threshold(input int k);
        logic [7:0] upper = ref_bits & ~((8'd2 << k) - 8'd1);
        return real'(upper | (8'd1 << k)) - 128.0;
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {ref_sync, ref_meta} <= 2'b00;
            ref_cycle <= 11;
            ref_scan  <= '0;
            ref_valid <= 1'b0;
            ref_test  <= 1'b0;
        end else begin
            {ref_sync, ref_meta} <= {ref_meta, 1'b1};
            if (ref_sync) begin
                if (scan_en) ref_scan <= {ref_scan[6:0], scan_in};
                ref_valid <= 1'b0;
                case (ref_cycle)
                    11: if (request && !scan_en) begin
                        ref_cycle <= 0;
                        ref_test  <= test_mode && ref_scan != '0;
                        ref_code  <= ref_scan;
                        ref_bits  <= (test_mode && ref_scan != '0) ? ref_scan : 8'd0;
                        ref_fires <= 0;
                    end
                    10: begin
                        ref_cycle <= 11;
                        ref_valid <= 1'b1;
                        if (ref_test) ref_dout <= {7'b0, ref_vin > real'(ref_code) - 128.0};
                        else          ref_dout <= ideal_code(ref_vin);
                        frames_done <= frames_done + 1;
                    end
                    default: begin
                        if (ref_cycle == 2) ref_vin <= vin;
                        if (ref_cycle >= 3 && !ref_test) ref_bits[10 - ref_cycle] <= decision;
                        ref_cycle <= ref_cycle + 1;
                    end
                endcase
            end
        end

    // OUTPUT CHECKS
    // Outputs are checked 1 ns after each edge, or later with +check_ps=N for a netlist with delays.
    real check_delay = 1.0;
    int  check_ps;

    initial if ($value$plusargs("check_ps=%d", check_ps)) check_delay = check_ps / 1000.0;

    localparam logic [13:0] TRACK = 14'b01_11_11_11_11_11_11;

    logic reset_seen = 1'b0;
    int   output_checks = 0;

    // Icarus returns true from $isunknown on a fully known concatenation, so the XOR reduction is used.
    always @(posedge clk) begin
        #(check_delay);
        if (reset_seen) begin
            if ((^{sample, comp_clk, ctl_p, ctl_n, dout, dout_valid, scan_out}) === 1'bx)
                fail($sformatf("unknown output %b %b %b %b %b %b %b", sample, comp_clk, ctl_p, ctl_n, dout, dout_valid, scan_out));
            output_checks++;
            if (sample !== (ref_sync && ref_cycle <= 2)) fail($sformatf("sample %b in cycle %0d", sample, ref_cycle));
            if (dout_valid !== ref_valid) fail($sformatf("dout_valid %b, expected %b", dout_valid, ref_valid));
            if (ref_valid && dout !== ref_dout)
                fail($sformatf("dout %0d, expected %0d (input %.3f LSB, test %b, code %0d)", dout, ref_dout, ref_vin, ref_test, ref_code));
            if (scan_out !== ref_scan[7]) fail("scan_out");
            if (ctl_p[0] !== 1'b1 || ctl_n[0] !== 1'b1) fail("C0b switched");
            if ((!ref_sync || ref_cycle >= 11 || ref_cycle <= 3) && (ctl_p !== TRACK || ctl_n !== TRACK))
                fail($sformatf("DAC not in its tracking state in cycle %0d", ref_cycle));
            if (ref_sync && comp_clk !== comp_high(ref_cycle, 1'b0))
                fail($sformatf("comp_clk %b in the first half of cycle %0d", comp_clk, ref_cycle));
        end
    end

    // sample changes at the falling edge: it rises in the second half of the parked cycle
    // when a frame is requested and no scan is in progress, and falls in the second half of cycle 2.
    always @(negedge clk) begin
        #(check_delay);
        if (reset_seen && ref_sync && comp_clk !== comp_high(ref_cycle, 1'b1))
            fail($sformatf("comp_clk %b in the second half of cycle %0d", comp_clk, ref_cycle));
        if (reset_seen && sample !== (ref_sync && (ref_cycle <= 1 || (ref_cycle == 11 && request && !scan_en))))
            fail($sformatf("sample %b in the second half of cycle %0d", sample, ref_cycle));
    end

    // DAC state at every decision
    // The check waits a little because comp_clk for D7 rises on the same edge that moves the reference.
    int  bit_index;
    real expected;

    always @(posedge comp_clk) if (reset_seen) begin
        #0.1;
        bit_index = 10 - ref_cycle;
        expected = ref_vin - threshold(bit_index);
        ref_fires++;
        if (ref_cycle < 3 || ref_cycle > 10) fail($sformatf("comparator fired in cycle %0d", ref_cycle));
        else if (ref_cycle > 3 && (top_difference() - expected > 1e-6 || expected - top_difference() > 1e-6))
            fail($sformatf("DAC at bit %0d gives %.3f LSB, expected %.3f", bit_index, top_difference(), expected));
    end

    // Reset and scan park the channel in hold.
    always @(posedge sample)
        if (!rst_n || !ref_sync) fail("sample rose in reset");
    always @(posedge clk) begin
        #(check_delay);
        if (!ref_sync && (sample !== 1'b0 || comp_clk !== 1'b0 || dout_valid !== 1'b0) && reset_seen)
            fail("channel not parked in reset");
    end

    // A long scan parks the channel in hold as reset does: once scan_en has been high for a whole
    // frame (12 edges), sample and comp_clk stay low and the DAC stays in its tracking state, so the
    // bootstrap capacitor is kept charged however long the scan lasts. This count does not use the
    // reference model.
    int scan_high_edges = 0;
    int scan_hold_checks = 0;
    int scan_hold_errors = 0;

    always @(posedge clk) begin
        scan_high_edges = (rst_n && scan_en) ? scan_high_edges + 1 : 0;
        #(check_delay);
        if (reset_seen && scan_high_edges > 12) begin
            scan_hold_checks++;
            if (sample !== 1'b0 || comp_clk !== 1'b0 || ctl_p !== TRACK || ctl_n !== TRACK) begin
                scan_hold_errors++;
                fail($sformatf("not parked after %0d edges of scan_en: sample %b comp_clk %b",
                               scan_high_edges, sample, comp_clk));
            end
        end
    end

    // A request held low parks the channel as reset does: once request has been low for a whole frame
    // (12 edges), sample, comp_clk and dout_valid stay low and the DAC stays in its tracking state.
    int request_low_edges = 0;
    int parked_checks = 0;

    always @(posedge clk) begin
        request_low_edges = (rst_n && !request) ? request_low_edges + 1 : 0;
        #(check_delay);
        if (reset_seen && request_low_edges > 12) begin
            parked_checks++;
            if (sample !== 1'b0 || comp_clk !== 1'b0 || dout_valid !== 1'b0 || ctl_p !== TRACK || ctl_n !== TRACK)
                fail($sformatf("not parked after %0d edges of request low: sample %b comp_clk %b dout_valid %b",
                               request_low_edges, sample, comp_clk, dout_valid));
        end
    end

    // CHARGED TRACK
    // Every result must come from a whole track (sample high for three cycles from the falling edge
    // of the parked cycle) that followed a hold at least as long as the free-running one (nine
    // cycles), or a hold that held a reset of at least four cycles, the datasheet's shortest. The
    // bootstrap capacitor is charged only in the hold. This check does not use the reference model.
    localparam real EDGE_TOLERANCE = 0.2;

    realtime hold_start = 0.0, track_start = 0.0, reset_start = 0.0;
    realtime reset_in_hold = 0.0;
    realtime last_hold = 0.0, last_track = 0.0;
    logic    hold_charged = 1'b0;
    logic    track_charged = 1'b0;
    int      tracks_checked = 0;

    always @(negedge rst_n) reset_start = $realtime;
    always @(posedge rst_n) if ($realtime - reset_start > reset_in_hold) reset_in_hold = $realtime - reset_start;

    always @(posedge sample) begin
        track_start = $realtime;
        last_hold = $realtime - hold_start;
        hold_charged = $realtime - hold_start >= 9 * PERIOD - EDGE_TOLERANCE
                       || reset_in_hold >= 4 * PERIOD - EDGE_TOLERANCE;
        if (clk !== 1'b0) fail("sample rose in the high phase of the clock");
    end

    always @(negedge sample) begin
        last_track = $realtime - track_start;
        track_charged = hold_charged && last_track >= 3 * PERIOD - EDGE_TOLERANCE
                        && last_track <= 3 * PERIOD + EDGE_TOLERANCE;
        hold_start = $realtime;
        reset_in_hold = 0.0;
    end

    always @(posedge dout_valid) if (reset_seen) begin
        tracks_checked++;
        if (!track_charged || sample !== 1'b0)
            fail($sformatf("result without a whole track after a charging hold (track %.2f ns, hold %.2f ns)",
                           last_track, last_hold));
        track_charged = 1'b0;
    end

    // STIMULUS
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(DRIVE_DELAY);
    endtask

    task automatic wait_frame_start();
        do edges(1); while (!(ref_sync && ref_cycle == 0));
    endtask

    task automatic reset_channel();
        rst_n = 1'b0;
        edges(4);
        rst_n = 1'b1;
    endtask

    task automatic load_scan(input logic [7:0] code);
        scan_en = 1'b1;
        for (int i = 7; i >= 0; i--) begin
            scan_in = code[i];
            edges(1);
        end
        scan_in = 1'b0;
        scan_en = 1'b0;
        if (ref_scan !== code) fail("scan model out of step");
    endtask

    // One frame from cycle 0 to its result; returns dout, checked by the reference as well.
    task automatic convert(input real v, output logic [7:0] result);
        int done;
        wait_frame_start();
        vin = v;
        done = frames_done;
        do edges(1); while (frames_done == done);
        #1 result = dout;
        if (dout_valid !== 1'b1) fail("no dout_valid at the end of a frame");
    endtask

    logic [7:0] result;
    real        level;
    int         conversions = 0;
    int         test_decisions = 0;
    int         toggle_frames = 0;

    logic [7:0] test_codes [15] = '{128, 64, 32, 16, 8, 4, 2, 1, 192, 224, 240, 248, 252, 254, 255};
    logic [7:0] scan_codes [12] = '{0, 1, 128, 16, 255, 254, 192, 165, 90, 129, 60, 150};

    // ROUTED NETLIST
    // With +sdf=FILE the netlist takes its delays from the flow; with +vcd=FILE the bench runs the
    // power workload alone and dumps the controller's activity.
    string sdf_file, vcd_file;

    initial if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);

    // The channel is parked first; then the sequencer asks for a frame once every request_period cycles
    // (12 holds request high, 0 never asks), and the window is a whole number of those periods.
    int request_period = 12;
    int power_frames = 128;
    int idle_cycles = 3000;

    task automatic power_workload();
        int done;
        void'($value$plusargs("request_period=%d", request_period));
        void'($value$plusargs("power_frames=%d", power_frames));
        void'($value$plusargs("idle_cycles=%d", idle_cycles));
        if (request_period != 0 && request_period < 12) $fatal(1, "request_period %0d is shorter than a frame", request_period);
        edges(24);
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        if (request_period == 0) begin
            edges(idle_cycles);
            if (parked_checks < idle_cycles) fail($sformatf("only %0d parked edges checked", parked_checks));
            $display("power cycles = %0d", idle_cycles);
        end else begin
            for (int n = 0; n < power_frames; n++) begin
                level = 114.0 * $sin(2.0 * 3.14159265358979 * 15.0 * n / 32.0) + 0.37;
                vin = level;
                done = frames_done;
                request = 1'b1;
                edges(1);
                if (request_period > 12) request = 1'b0;
                edges(11);
                conversions++;
                if (frames_done != done + 1 || dout_valid !== 1'b1) fail("requested frame gave no result");
                else if (dout !== ideal_code(level)) fail($sformatf("code %0d at %.4f LSB, expected %0d", dout, level, ideal_code(level)));
                edges(request_period - 12);
            end
            if (tracks_checked != conversions) fail($sformatf("%0d tracks checked for %0d frames", tracks_checked, conversions));
            $display("power cycles = %0d", power_frames * request_period);
        end
        $display("power frames = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        scan_in = 1'b0;
        #(DRIVE_DELAY);
        edges(1);
        reset_seen = 1'b1;
        reset_channel();

        if ($value$plusargs("vcd=%s", vcd_file)) begin
            request = 1'b0;
            power_workload();
        end

        // Sweep over full scale
        for (real v = -130.0 + 1.0 / 32; v < 130.0; v += 1.0 / 16) begin
            convert(v, result);
            conversions++;
            if (result !== ideal_code(v)) fail($sformatf("code %0d at %.4f LSB, expected %0d", result, v, ideal_code(v)));
        end

        // Test mode at the fifteen production codes
        test_mode = 1'b1;
        foreach (test_codes[i]) begin
            load_scan(test_codes[i]);
            for (int side = -1; side <= 1; side += 2) begin
                level = real'(test_codes[i]) - 128.0 + side;
                convert(level, result);
                test_decisions++;
                if (result !== {7'b0, side > 0})
                    fail($sformatf("test code %0d at %.1f LSB gave %0d", test_codes[i], level, result));
                if (ref_fires != 1) fail($sformatf("test code %0d fired the comparator %0d times", test_codes[i], ref_fires));
            end
        end

        // Scan codes: zero, single bits, mirror and several bits
        foreach (scan_codes[i]) begin
            load_scan(scan_codes[i]);
            for (int j = 0; j < 3; j++) begin
                level = (scan_codes[i] == 0) ? -100.3 + 71.7 * j : real'(scan_codes[i]) - 128.0 + 0.5 * (j - 1) + 0.25;
                convert(level, result);
                test_decisions++;
                if (scan_codes[i] == 0 && result !== ideal_code(level)) fail("scan code 0 did not convert normally");
            end
        end

        // Mode, scan, reset and request changes in every cycle of a frame. A reset lasts the
        // datasheet's four cycles. The last two kinds hold request low and raise it for one cycle.
        for (int which = 0; which < 9; which++)
            for (int cycle = 0; cycle < 12; cycle++) begin
                logic    base_test, base_request;
                realtime reset_at;
                base_test = which != 0 && which != 5;
                base_request = which < 7;
                test_mode = base_test;
                load_scan(8'd104);
                wait_frame_start();
                vin = 37.3 - 11.0 * cycle;
                request = base_request;
                edges(cycle);
                case (which)
                    0: test_mode = 1'b1;
                    1: begin scan_en = 1'b1; scan_in = cycle[0]; end
                    2: begin rst_n = 1'b0; reset_at = $realtime; end
                    3: request = 1'b0;
                    4: begin request = 1'b0; scan_en = 1'b1; scan_in = cycle[0]; end
                    5: begin request = 1'b0; test_mode = 1'b1; end
                    6: begin request = 1'b0; rst_n = 1'b0; reset_at = $realtime; end
                    7: request = 1'b1;
                    8: begin request = 1'b1; scan_en = 1'b1; scan_in = cycle[0]; end
                endcase
                edges(1);
                test_mode = base_test;
                scan_en = 1'b0;
                request = base_request;
                if (!rst_n) begin
                    #(reset_at + 4 * PERIOD - $realtime);
                    rst_n = 1'b1;
                end
                edges(14);
                request = 1'b1;
                edges(30);
                toggle_frames++;
            end

        // Long scan keeps the channel in hold
        test_mode = 1'b0;
        wait_frame_start();
        edges(5);
        scan_en = 1'b1;
        repeat (400) begin
            scan_in = $urandom_range(1);
            edges(1);
        end
        if (sample !== 1'b0) fail("sample high during a scan");
        scan_en = 1'b0;
        convert(12.6, result);
        if (result !== ideal_code(12.6)) fail("no clean conversion after a scan");

        // Request held low parks the channel for thousands of cycles
        wait_frame_start();
        edges(5);
        request = 1'b0;
        edges(4000);
        if (parked_checks < 3980) fail($sformatf("only %0d edges checked while parked", parked_checks));
        request = 1'b1;
        convert(-45.6, result);
        if (result !== ideal_code(-45.6)) fail("no clean conversion after parking");

        // Reset in the middle of a frame, with the model and mode left behind
        rst_n = 1'b0;
        #(PERIOD * 0.3);
        if (sample !== 1'b0 || comp_clk !== 1'b0 || dout_valid !== 1'b0) fail("reset is not asynchronous");
        edges(5);
        rst_n = 1'b1;
        convert(-3.3, result);

        if (conversions != 4160) fail($sformatf("sweep ran %0d conversions", conversions));
        if (test_decisions != 66) fail($sformatf("%0d test-mode frames ran", test_decisions));
        if (toggle_frames != 108) fail("toggle sequence cut short");
        if (tracks_checked < conversions + test_decisions) fail($sformatf("only %0d tracks checked", tracks_checked));
        if (output_checks < 1000) fail("output checks did not run");
        if (scan_hold_checks < 380) fail($sformatf("only %0d edges checked in a long scan", scan_hold_checks));

        $display("conversions = %0d, test frames = %0d, output checks = %0d", conversions, test_decisions, output_checks);
        $display("scan_hold_checks = %0d", scan_hold_checks);
        $display("parked_checks = %0d, tracks_checked = %0d", parked_checks, tracks_checked);
        $display("scan_hold_errors = %0d", scan_hold_errors);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 120000);
        $fatal(1, "time-out, %0d failures so far", failures);
    end

endmodule
