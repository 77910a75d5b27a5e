`timescale 1ns/1ps
// ugari_ctrl: control logic of Ugari, clocked by REF (clk, 80 to 100 MHz).
//
//   fb --> ugari_fb_gray (FB domain, Gray count) --> ugari_sync (2 flops, REF) --> ugari_fcmp
//   (windows of 2^k REF cycles: d = FB - REF counts) --> ugari_seq (sequencer, band search,
//   lock / loss of lock, standby) --> en, cp_en, lf_pre, inj_en, band, locked, cal_fail
//   reg_* <--> ugari_regs (override, start band, k, lock windows, qtrim, status, restart)
//
// standby and iq_out are asynchronous inputs: each passes a two-flop synchroniser. rst_n is
// asynchronous: it resets at once, and its release is synchronised to REF (ugari_rst_sync).
//
// Quadrature: the integrator that reads iq_out and moves qtrim belongs to a later stage. Until
// it is built, qtrim is driven from the QTRIM register (reset value 16, mid-code), iq_clk is
// held low, and iq_out is only synchronised and readable in the status register.
//
// Ports are those of the block list (a later stage co-simulates this module in ngspice).
module ugari_ctrl (
  input  logic       clk,        // REF
  input  logic       rst_n,      // asynchronous, active low
  input  logic       fb,         // divided replica, asynchronous to clk
  input  logic       standby,    // high: standby
  input  logic       iq_out,     // I/Q detector's comparator decision
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       cp_en,
  output logic       inj_en,
  output logic       lf_pre,
  output logic [3:0] band,
  output logic [4:0] qtrim,
  output logic       iq_clk,
  output logic       locked,
  output logic       cal_fail
);
  logic        rst_n_ref;
  logic [15:0] fb_gray, fb_gray_ref;
  logic        standby_ref, iq_ref;
  logic        win_run, win_done, fb_clr;
  logic [3:0]  win_k;
  logic signed [16:0] win_d;
  logic        ovr_en, restart, band_valid;
  logic [3:0]  ovr_band, start_band, k_min, k_max, k_lock, state;
  logic [2:0]  lock_n;
  logic signed [7:0] last_d;

  ugari_rst_sync u_rst (
    .clk(clk), .rst_n_in(rst_n), .rst_n_out(rst_n_ref)
  );

  ugari_fb_gray #(.WIDTH(16)) u_fbcnt (
    .fb(fb), .rst_n(rst_n), .clr(fb_clr), .gray(fb_gray)
  );

  ugari_sync #(.WIDTH(16)) u_fbsync (
    .clk(clk), .rst_n(rst_n_ref), .d(fb_gray), .q(fb_gray_ref)
  );

  // standby resets to 1: the analog blocks stay off until the input is seen low twice
  ugari_sync #(.WIDTH(2), .RESET_VALUE(2'b01)) u_insync (
    .clk(clk), .rst_n(rst_n_ref), .d({iq_out, standby}), .q({iq_ref, standby_ref})
  );

  ugari_fcmp #(.WIDTH(16)) u_fcmp (
    .clk(clk), .rst_n(rst_n_ref), .run(win_run), .k(win_k), .fb_gray(fb_gray_ref),
    .done(win_done), .d(win_d)
  );

  ugari_seq u_seq (
    .clk(clk), .rst_n(rst_n_ref), .standby(standby_ref), .restart(restart),
    .ovr_en(ovr_en), .ovr_band(ovr_band), .start_band(start_band),
    .k_min(k_min), .k_max(k_max), .k_lock(k_lock), .lock_n(lock_n),
    .win_run(win_run), .fb_clr(fb_clr), .win_k(win_k), .win_done(win_done), .win_d(win_d),
    .en(en), .cp_en(cp_en), .inj_en(inj_en), .lf_pre(lf_pre), .band(band),
    .locked(locked), .cal_fail(cal_fail), .band_valid(band_valid), .state(state),
    .last_d(last_d)
  );

  ugari_regs u_regs (
    .clk(clk), .rst_n(rst_n_ref), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_we(reg_we), .reg_rdata(reg_rdata),
    .ovr_en(ovr_en), .ovr_band(ovr_band), .start_band(start_band), .k_min(k_min),
    .k_max(k_max), .k_lock(k_lock), .lock_n(lock_n), .qtrim(qtrim), .restart(restart),
    .state(state), .locked(locked), .cal_fail(cal_fail), .band_valid(band_valid),
    .iq_sync(iq_ref), .band(band), .k_use(win_k), .last_d(last_d)
  );

  assign iq_clk = 1'b0;
endmodule
