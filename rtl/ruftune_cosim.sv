// ngspice d_cosim adapter around ruftune_ctrl_core (Icarus through ivlng).
//
// d_cosim takes one digital input vector and one output vector; the shim
// maps the first node of each SPICE vector to the most significant bit of the
// Verilog port, so the instance in benches/logic_live.sp lists its nodes in
// the order of the bits below, MSB first:
//
//   din  [3:0]  = {gclk, rst_n, bias_ok, cmp}
//   dout [15:0] = {clk_en, code[6:0], half, rep_en, rep_pre, rep_run,
//                  cmp_en, cmp_clk, cal_done, cal_err}
//
// ivlng drives every input to 0 at time 0, so rst_n starts asserted and every
// register takes its reset value before the first clock edge.
// The time unit sets the shim's tick: 1 ps keeps the VVP time aligned with the
// SPICE time well inside a timestep.

`timescale 1ns/1ps

module ruftune_cosim (
    input  logic [3:0]  din,
    output logic [15:0] dout
);

    logic [6:0] code;
    logic       half, rep_en, rep_pre, rep_run;
    logic       cmp_en, cmp_clk, cal_done, cal_err, clk_en;

    ruftune_ctrl_core u_core (
        .gclk     (din[3]),
        .rst_n    (din[2]),
        .bias_ok  (din[1]),
        .cmp      (din[0]),
        .code     (code),
        .half     (half),
        .rep_en   (rep_en),
        .rep_pre  (rep_pre),
        .rep_run  (rep_run),
        .cmp_en   (cmp_en),
        .cmp_clk  (cmp_clk),
        .cal_done (cal_done),
        .cal_err  (cal_err),
        .clk_en   (clk_en)
    );

    assign dout = {clk_en, code, half, rep_en, rep_pre, rep_run,
                   cmp_en, cmp_clk, cal_done, cal_err};

endmodule
