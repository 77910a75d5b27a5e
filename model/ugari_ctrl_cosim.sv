`timescale 1ns/1ps
// Wrapper of the logic (rtl/ugari_ctrl.sv) for the loop model's d_cosim instance: one input
// vector and one output vector.  The model's XSPICE vectors list the bits from the most
// significant down:
//   din  = {clk (REF), rst_n, fb, mfb, standby, iq_out}
//   dout = {en, cp_en, inj_en, lf_pre, band[3:0], mtrim[6:0], locked, cal_fail}
// The register port is held idle (reset values); qtrim and iq_clk are not used by the model.
module ugari_ctrl_cosim (
  input  logic [5:0]  din,
  output logic [16:0] dout
);
  logic [7:0] rdata;
  logic [4:0] qtrim;
  logic       iq_clk;
  ugari_ctrl u_ctrl (
    .clk(din[5]), .rst_n(din[4]), .fb(din[3]), .mfb(din[2]), .standby(din[1]), .iq_out(din[0]),
    .reg_addr(4'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(rdata),
    .en(dout[16]), .cp_en(dout[15]), .inj_en(dout[14]), .lf_pre(dout[13]), .band(dout[12:9]),
    .mtrim(dout[8:2]), .qtrim(qtrim), .iq_clk(iq_clk), .locked(dout[1]), .cal_fail(dout[0])
  );
endmodule
