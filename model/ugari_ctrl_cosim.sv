`timescale 1ns/1ps
// Wrapper of the logic (rtl/ugari_ctrl.sv) for the loop model's d_cosim instance: one input
// vector and one output vector.  The model's XSPICE vectors list the bits from the most
// significant down:
//   din  = {clk (REF), rst_n, fb, mfb, standby, iq_out, iqb_out, reg_we, reg_addr[3:0],
//           reg_wdata[7:0]}
//   dout = {en, cp_en, inj_en, lf_pre, band[3:0], mtrim[6:0], locked, cal_fail, iq_clk,
//           qtrim[4:0], qbtrim[4:0], qcal_done, qtrim_limit}
// The register port is driven by the model's sources (idle, or the writes of the band and
// trim overrides). iq_out and iqb_out come from the model's I/Q detector, which reads qtrim and
// qbtrim and is clocked by iq_clk (model/ugari_model.sp). qcal_done and qtrim_limit, the
// quadrature searches' state inside the logic (its FLAGS register's bits), are taken out of
// ugari_quad for the model's record; reg_rdata is not used by the model.
module ugari_ctrl_cosim (
  input  logic [19:0] din,
  output logic [29:0] dout
);
  logic [7:0] rdata;
  ugari_ctrl u_ctrl (
    .clk(din[19]), .rst_n(din[18]), .fb(din[17]), .mfb(din[16]), .standby(din[15]),
    .iq_out(din[14]), .iqb_out(din[13]), .reg_we(din[12]), .reg_addr(din[11:8]),
    .reg_wdata(din[7:0]), .reg_rdata(rdata),
    .en(dout[29]), .cp_en(dout[28]), .inj_en(dout[27]), .lf_pre(dout[26]), .band(dout[25:22]),
    .mtrim(dout[21:15]), .locked(dout[14]), .cal_fail(dout[13]), .iq_clk(dout[12]),
    .qtrim(dout[11:7]), .qbtrim(dout[6:2])
  );
  assign dout[1] = u_ctrl.qcal_done;
  assign dout[0] = u_ctrl.qcal_limit;
endmodule
