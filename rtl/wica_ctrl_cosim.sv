// Flat-vector wrapper of wica_ctrl for ngspice d_cosim.
`timescale 1ns/1ps

// d_cosim hands the first node of a port list to the most significant bit, so the vectors
// are declared ascending to keep node k of the list on bit k. The Icarus shim handles at most
// 32 bits a port and hangs on a wider one, so the outputs are split after bit 31 and continue
// in dout_tail, which d_cosim lists right after dout.
module wica_ctrl_cosim (
    input  logic [0:6]   din,
    output logic [0:31]  dout,
    output logic [32:39] dout_tail
);

    logic [13:0] ctl_p, ctl_n;
    logic [7:0]  code;

    wica_ctrl ctrl (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .decision   (din[2]),
        .test_mode  (din[3]),
        .scan_en    (din[4]),
        .scan_in    (din[5]),
        .request    (din[6]),
        .sample     (dout[0]),
        .comp_clk   (dout[1]),
        .ctl_p      (ctl_p),
        .ctl_n      (ctl_n),
        .dout       (code),
        .dout_valid (dout_tail[38]),
        .scan_out   (dout_tail[39])
    );

    for (genvar k = 0; k < 14; k++) begin : dac_bits
        assign dout[2 + k]  = ctl_p[k];
        assign dout[16 + k] = ctl_n[k];
    end

    assign dout[30:31]      = {code[0], code[1]};
    assign dout_tail[32:37] = {code[2], code[3], code[4], code[5], code[6], code[7]};

`ifdef ROUTED
    // ROUTED DELAYS
    // The routed image must never run without its corner's delays, because its cell models
    // would then switch at zero delay and pass for the routed controller. A missing SDF ends
    // the simulation, so the channel stops converting and its bench fails. The file comes as
    // +sdf+FILE because ngspice reads an equals sign in a model card as an assignment.
    string sdf_file;
    integer sdf_handle;

    initial begin
        if (!$value$plusargs("sdf+%s", sdf_file))
            $fatal(1, "routed controller: no +sdf+FILE in sim_args");
        sdf_handle = $fopen(sdf_file, "r");
        if (sdf_handle == 0)
            $fatal(1, "routed controller: cannot read %0s", sdf_file);
        $fclose(sdf_handle);
        $sdf_annotate(sdf_file, ctrl);
    end
`endif

endmodule
