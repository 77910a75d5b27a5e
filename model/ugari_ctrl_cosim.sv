`timescale 1ns/1ps
// Wrapper of the logic (rtl/ugari_ctrl.sv) for the loop model's d_cosim instance: one input
// vector and one output vector.  The model's XSPICE vectors list the bits from the most
// significant down:
//   din  = {clk (REF), rst_n, fb, standby, iq_out}
//   dout = {en, cp_en, inj_en, lf_pre, band[3], band[2], band[1], band[0], locked, cal_fail}
// The register port is held idle (reset values); qtrim and iq_clk are not used by the model.
module ugari_ctrl_cosim (
  input  logic [4:0] din,
  output logic [9:0] dout
);
  logic [7:0] rdata;
  logic [4:0] qtrim;
  logic       iq_clk;
  ugari_ctrl u_ctrl (
    .clk(din[4]), .rst_n(din[3]), .fb(din[2]), .standby(din[1]), .iq_out(din[0]),
    .reg_addr(4'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(rdata),
    .en(dout[9]), .cp_en(dout[8]), .inj_en(dout[7]), .lf_pre(dout[6]), .band(dout[5:2]),
    .qtrim(qtrim), .iq_clk(iq_clk), .locked(dout[1]), .cal_fail(dout[0])
  );
endmodule
