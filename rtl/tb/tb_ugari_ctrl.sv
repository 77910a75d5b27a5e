`timescale 1ns/1ps
// tb_ugari_ctrl: self-checking bench of ugari_ctrl, the loops closed around ugari_loop_model
// (the behavioural replica loop: tuning-table ring, divide-by-8, PFD, pump, filter, preset,
// standby). Each case checks its outcome; at the end it prints one line "failures = N" and
// nothing else with an equals sign: one words-only line per case, and one per failed check.
//
// Checks that hold in every case (monitors):
//   - at every rising INJ_EN, the replica is locked in the model: the last PFD pulse is under
//     5 % of a REF period and the last FB period within 1 % of REF's;
//   - INJ_EN is never high without CP_EN and EN, nor while LF_PRE is high;
//   - iq_clk stays low.
module tb_ugari_ctrl;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       standby = 1'b0;
  logic       iq_out = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       en, cp_en, inj_en, lf_pre, iq_clk, locked, cal_fail, fb;
  logic [3:0] band;
  logic [4:0] qtrim;

  real tref_ns = 10.0;

  ugari_ctrl dut (
    .clk(clk), .rst_n(rst_n), .fb(fb), .standby(standby), .iq_out(iq_out),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .en(en), .cp_en(cp_en), .inj_en(inj_en), .lf_pre(lf_pre), .band(band), .qtrim(qtrim),
    .iq_clk(iq_clk), .locked(locked), .cal_fail(cal_fail)
  );

  ugari_loop_model model (
    .ref_clk(clk), .en(en), .cp_en(cp_en), .lf_pre(lf_pre), .band(band), .fb(fb)
  );

  // REF
  always #(tref_ns / 2.0) clk = ~clk;

  // ---------------------------------------------------------------- bookkeeping
  int    failures = 0;
  int    case_fail = 0;
  string case_name = "";
  int    inj_rises = 0, lfpre_rises = 0, band_changes = 0, locked_falls = 0;
  int    band_min = 15, band_max = 0;
  real   t_inj_rise = 0.0;
  real   perr_at_inj = 0.0;            // the model's last PFD pulse at the last rising INJ_EN

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_fail++;
      $display("check failed in %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_fail = 0;
    inj_rises = 0;
    lfpre_rises = 0;
    band_changes = 0;
    locked_falls = 0;
    band_min = band;
    band_max = band;
  endtask

  task automatic end_case(input string what);
    if (case_fail == 0) $display("case %s: pass, %s", case_name, what);
    else                $display("case %s: FAIL with %0d failed checks, %s", case_name, case_fail, what);
  endtask

  function automatic bit model_locked();
    real e, p;
    e = model.perr_ns;
    if (e < 0.0) e = -e;
    p = model.fb_period_ns - tref_ns;
    if (p < 0.0) p = -p;
    model_locked = (e < 0.05 * tref_ns) && (p < 0.01 * tref_ns);
  endfunction

  always @(posedge inj_en) begin
    inj_rises++;
    t_inj_rise = $realtime;
    perr_at_inj = model.perr_ns;
    check(model_locked(), $sformatf("injection enabled before the replica locked (PFD pulse %0.3f ns, FB period %0.3f ns, REF %0.3f ns)",
                                    model.perr_ns, model.fb_period_ns, tref_ns));
  end
  always @(posedge lf_pre) lfpre_rises++;
  always @(negedge locked) locked_falls++;
  always @(band) begin
    band_changes++;
    if (band < band_min) band_min = band;
    if (band > band_max) band_max = band;
  end
  always @(negedge clk) begin
    if (rst_n) begin
      if (inj_en && (!cp_en || !en || lf_pre)) check(1'b0, "INJ_EN high without CP_EN and EN, or with LF_PRE");
      if (iq_clk !== 1'b0) check(1'b0, "iq_clk not held low");
    end
  end

  // ---------------------------------------------------------------- helpers
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_ns(input real t);
    #(t);
  endtask

  task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk);
    reg_addr = a;
    reg_wdata = d;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk);
    reg_addr = a;
    @(negedge clk);
    d = reg_rdata;
  endtask

  // reset ugari_ctrl and the model: filter at v0 (0 V: discharged), divider start phase ph
  task automatic cold(input real tref, input real scl, input real ph, input real v0);
    rst_n = 1'b0;
    standby = 1'b0;
    reg_we = 1'b0;
    tref_ns = tref;
    model.scale = scl;
    model.phi0 = ph;
    cycles(4);
    model.init(v0);
    cycles(4);
    rst_n = 1'b1;
    cycles(4);
    band_min = band;
    band_max = band;
  endtask

  // wait for locked high, at most tmax_ns; returns the time waited (ns), or -1
  task automatic wait_locked(input real tmax_ns, output real t);
    real t0;
    t0 = $realtime;
    t = -1.0;
    while ($realtime - t0 < tmax_ns) begin
      @(posedge clk);
      if (locked === 1'b1) begin
        t = $realtime - t0;
        break;
      end
    end
  endtask

  // the band that holds 8 x REF nearest to mid-range VCTRL (0.9 V) in the model
  function automatic int best_band(input real tref);
    real target, err, best_err;
    int  b;
    target = 1000.0 / tref;
    best_err = 1.0e9;
    best_band = -1;
    for (b = 0; b < 16; b++) begin
      err = model.f_fb_mhz(4'(b), 0.9) - target;
      if (err < 0.0) err = -err;
      if (err < best_err) begin
        best_err = err;
        best_band = b;
      end
    end
  endfunction

  // ---------------------------------------------------------------- cases
  task automatic case_cold(input string name, input real tref, input real ph);
    real t;
    int  exp_band;
    begin_case(name);
    cold(tref, 1.0, ph, 0.0);
    exp_band = best_band(tref);
    wait_locked(30000.0, t);
    check(t > 0.0, "no lock within 30 us");
    cycles(400);                       // held lock
    check(locked === 1'b1 && inj_en === 1'b1 && cp_en === 1'b1 && en === 1'b1 && lf_pre === 1'b0,
          "outputs after lock not EN, CP_EN, INJ_EN high and LF_PRE low");
    check(band == 4'(exp_band), $sformatf("band %0d, expected %0d", band, exp_band));
    check(band_max == 8 && band < 8, "search did not run down from the start band 8");
    check(cal_fail === 1'b0, "cal_fail set");
    check(inj_rises == 1, $sformatf("INJ_EN rose %0d times", inj_rises));
    check(model_locked(), "replica not locked at the end");
    check(model.vint > 0.4 && model.vint < 1.4, "VCTRL out of the control range at lock");
    end_case($sformatf("REF %0.1f MHz, band %0d, locked after %0.2f us, VCTRL %0.3f V, PFD pulse %0.3f ns at INJ_EN",
                       1000.0 / tref, band, t / 1000.0, model.vint, perr_at_inj));
  endtask

  task automatic case_search_up();
    real t;
    logic [7:0] d;
    begin_case("search_up_from_band_0");
    cold(10.0, 1.0, 0.5, 0.0);
    cycles(2);
    reg_write(4'h2, 8'h00);            // START_BAND 0
    reg_write(4'h9, 8'h01);            // restart
    cycles(3);
    band_min = band; band_max = band;
    wait_locked(30000.0, t);
    check(t > 0.0, "no lock within 30 us");
    reg_read(4'h2, d);
    check(d == 8'h00, "START_BAND did not read back 0");
    check(band_min == 0, "search did not start at band 0");
    check(band == 4'(best_band(10.0)), $sformatf("band %0d, expected %0d", band, best_band(10.0)));
    check(band_max <= band + 1, "search went past the band above the target");
    end_case($sformatf("REF 100 MHz, search from band %0d up to band %0d, locked after %0.2f us",
                       band_min, band, t / 1000.0));
  endtask

  // equal frequencies (band 1 at mid-range VCTRL is 8 x REF), offset first edges
  task automatic case_metastable(input string name, input real ph);
    real t, tref;
    logic [7:0] d;
    begin_case(name);
    tref = 8000.0 / model.fring(4'd1, 0.9);      // model.scale is 1 here
    cold(tref, 1.0, ph, 0.9);                   // filter already at mid-range
    cycles(2);
    reg_write(4'h2, 8'h01);            // start the search in band 1, in the metastable range
    reg_write(4'h9, 8'h01);
    cycles(3);
    band_changes = 0; band_min = band; band_max = band;
    wait_locked(30000.0, t);
    check(t > 0.0, "no lock within 30 us");
    check(band == 4'd1, $sformatf("band %0d, expected 1", band));
    check(band_min == 1 && band_max == 1, "the search left band 1: a one-count flip was trusted");
    reg_read(4'h8, d);
    check(($signed(d) >= -1) && ($signed(d) <= 1), "last window difference beyond one count");
    end_case($sformatf("REF %0.3f MHz equal to band 1 at mid-range, start phase %0.2f, bands %0d to %0d during the search, last difference %0d counts, locked after %0.2f us",
                       1000.0 / tref, ph, band_min, band_max, $signed(d), t / 1000.0));
  endtask

  task automatic case_cal_fail(input string name, input real tref, input int end_band);
    logic [7:0] d;
    real t0;
    begin_case(name);
    cold(tref, 1.0, 0.25, 0.0);
    t0 = $realtime;
    while ($realtime - t0 < 60000.0 && cal_fail !== 1'b1) @(posedge clk);
    check(cal_fail === 1'b1, "cal_fail not set within 60 us");
    cycles(500);
    check(cal_fail === 1'b1, "cal_fail not held");
    check(inj_rises == 0 && inj_en === 1'b0, "INJ_EN raised for a reference no band reaches");
    check(locked === 1'b0, "locked high");
    check(band == 4'(end_band), $sformatf("band %0d, expected the end band %0d", band, end_band));
    reg_read(4'h6, d);
    check(d[5] == 1'b1 && d[3:0] == 4'd10 && d[4] == 1'b0, "status register does not show FAIL and cal_fail");
    end_case($sformatf("REF %0.1f MHz, target out of every band, cal_fail %0b after %0.2f us in band %0d, INJ_EN rose %0d times",
                       1000.0 / tref, cal_fail, ($realtime - t0) / 1000.0, band, inj_rises));
  endtask

  task automatic case_drift_and_loss();
    real t, t0, tl;
    int  i;
    begin_case("drift_tracked");
    cold(10.0, 1.0, 0.7, 0.0);
    wait_locked(30000.0, t);
    check(t > 0.0, "no lock within 30 us");
    cycles(100);
    locked_falls = 0; inj_rises = 0;
    // the ring slows by 2 % over 8 us (a temperature drift): the loop follows, lock holds
    for (i = 0; i < 80; i++) begin
      model.scale = 1.0 - 0.02 * (i + 1) / 80.0;
      wait_ns(100.0);
    end
    cycles(300);
    check(locked_falls == 0 && locked === 1'b1, "lock lost on a slow 2 % drift that the loop follows");
    check(model_locked(), "replica not locked after the drift");
    end_case($sformatf("ring 2 %% slower over 8 us, locked fell %0d times, band %0d, VCTRL %0.3f V",
                       locked_falls, band, model.vint));

    begin_case("loss_of_lock_and_relock");
    // the reference steps from 100 to 80 MHz: band 2 can't reach 640 MHz
    t0 = $realtime;
    tref_ns = 12.5;
    tl = -1.0;
    while ($realtime - t0 < 3000.0) begin
      @(posedge clk);
      if (locked === 1'b0 && inj_en === 1'b0) begin
        tl = $realtime - t0;
        break;
      end
    end
    check(tl > 0.0, "loss of lock not detected within 3 us");
    wait_locked(30000.0, t);
    check(t > 0.0, "no relock within 30 us");
    cycles(400);
    check(lfpre_rises >= 1, "no new band search (LF_PRE) after loss of lock");
    check(band == 4'(best_band(12.5)), $sformatf("band %0d, expected %0d", band, best_band(12.5)));
    check(locked === 1'b1 && inj_en === 1'b1 && cal_fail === 1'b0, "not locked with injection after relock");
    end_case($sformatf("REF 100 to 80 MHz, INJ_EN and locked low after %0.2f us, band %0d, locked again %0.2f us later, PFD pulse %0.3f ns at INJ_EN",
                       tl / 1000.0, band, t / 1000.0, perr_at_inj));
  endtask

  task automatic case_standby();
    real t, t0, v0, v1, tw;
    int  b0;
    begin_case("standby_and_fast_relock");
    cold(11.111, 1.0, 0.1, 0.0);
    wait_locked(30000.0, t);
    check(t > 0.0, "no lock within 30 us");
    cycles(200);
    b0 = band;
    standby = 1'b1;
    cycles(4);
    check(en === 1'b0 && cp_en === 1'b0 && lf_pre === 1'b0 && inj_en === 1'b0 && locked === 1'b0,
          "standby: EN, CP_EN, LF_PRE, INJ_EN, locked not all low");
    v0 = model.vint;
    wait_ns(5000.0);
    v1 = model.vint;
    check(band == 4'(b0), "band not kept in standby");
    check((model.vint - v0) < 0.001 && (v0 - model.vint) < 0.001, "VCTRL not held in standby");
    lfpre_rises = 0; band_changes = 0; inj_rises = 0;
    model.phi0 = 0.6;                  // the divider restarts at another phase
    @(negedge clk);
    standby = 1'b0;
    t0 = $realtime;
    tw = -1.0;
    while ($realtime - t0 < 5000.0) begin
      @(posedge clk);
      if (inj_en === 1'b1) begin
        tw = $realtime - t0;
        break;
      end
    end
    check(tw > 0.0, "INJ_EN not raised within 5 us of leaving standby");
    check(tw < 2000.0, "INJ_EN later than 2 us after leaving standby");
    check(lfpre_rises == 0 && band_changes == 0, "a band search ran after standby");
    cycles(200);
    check(locked === 1'b1 && band == 4'(b0), "not locked in the kept band after standby");
    end_case($sformatf("band %0d before standby and %0d after, VCTRL moved %0.2f mV in 5 us, INJ_EN %0.2f us after standby ended, LF_PRE rose %0d times, PFD pulse %0.3f ns at INJ_EN",
                       b0, band, 1000.0 * (v1 - v0), tw / 1000.0, lfpre_rises, perr_at_inj));
  endtask

  task automatic case_registers();
    logic [7:0] d;
    real t;
    begin_case("register_access");
    cold(10.0, 1.0, 0.4, 0.0);
    cycles(4);
    reg_read(4'h0, d);  check(d == 8'h55, "ID does not read 0x55");
    reg_read(4'h3, d);  check(d == 8'h84, "KWIN reset value not k_min 4, k_max 8");
    reg_read(4'h4, d);  check(d == 8'h25, "LOCKCFG reset value not k_lock 5, two windows");
    reg_read(4'h5, d);  check(d == 8'h10 && qtrim == 5'd16, "QTRIM reset value not 16");
    reg_write(4'h5, 8'h07);
    reg_read(4'h5, d);  check(d == 8'h07 && qtrim == 5'd7, "QTRIM write not on qtrim");
    reg_write(4'h3, 8'hF1);
    reg_read(4'h3, d);  check(d == 8'hA2, "KWIN write not clamped to k_min 2, k_max 10");
    reg_write(4'h3, 8'h96);
    reg_read(4'h3, d);  check(d == 8'h96, "KWIN did not read back k_min 6, k_max 9");
    iq_out = 1'b1;
    cycles(4);
    reg_read(4'h6, d);  check(d[7] == 1'b1, "iq_out not seen in STATUS");
    iq_out = 1'b0;
    // band override: band 1 also reaches 800 MHz (VCTRL near 1.13 V); the search would take 2
    reg_write(4'h1, 8'h81);
    reg_write(4'h9, 8'h01);
    cycles(3);
    band_min = band; band_max = band;
    check(band == 4'd1, "override band not on the band output");
    wait_locked(30000.0, t);
    check(t > 0.0, "no lock with the override band within 30 us");
    check(band_min == 1 && band_max == 1, "band moved away from the override");
    reg_read(4'h6, d);  check(d[3:0] == 4'd7 && d[4] == 1'b1 && d[5] == 1'b0 && d[6] == 1'b1,
                              "STATUS not LOCKED, locked, band valid");
    reg_read(4'h7, d);  check(d == 8'h51, "BAND register not band 1 with k 5 in use");
    reg_read(4'h1, d);  check(d == 8'h81, "BAND_OVR did not read back");
    // override off, restart: the search (windows 2^6 .. 2^9) finds band 2
    reg_write(4'h1, 8'h00);
    reg_write(4'h9, 8'h01);
    cycles(3);
    wait_locked(30000.0, t);
    check(t > 0.0, "no lock after the override was cleared");
    check(band == 4'(best_band(10.0)), $sformatf("band %0d after the search, expected %0d", band, best_band(10.0)));
    end_case("ID, reset values, QTRIM, KWIN clamp and read-back, iq_out, override, STATUS, BAND, restart");
  endtask

  initial begin
    cycles(2);
    case_cold("cold_start_80MHz", 12.5, 0.3);
    case_cold("cold_start_90MHz", 11.111, 0.8);
    case_cold("cold_start_100MHz", 10.0, 0.55);
    case_search_up();
    case_metastable("metastable_fb_early", 0.15);
    case_metastable("metastable_fb_late", 0.65);
    case_cal_fail("cal_fail_reference_too_low", 33.333, 0);
    case_cal_fail("cal_fail_reference_too_high", 4.0, 15);
    case_drift_and_loss();
    case_standby();
    case_registers();
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2.0e6);
    $display("bench time-out at 2 ms of simulated time");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
