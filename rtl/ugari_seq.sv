`timescale 1ns/1ps
// ugari_seq: start-up sequencer, band search, lock and loss-of-lock detection of both rings,
// the main ring's trim calibration, injection enable, standby and the reaction to a lost
// reference. Clocked by REF (80 to 100 MHz: one cycle is 10 to 12.5 ns).
//
// Cold start (rst_n released, or a restart):
//   OFF -> EN (EN high, T_EN cycles) -> PRE (EN, LF_PRE: VCTRL preset to VDD/2, T_PRE cycles)
//   -> SEARCH / SETTLE (band search, LF_PRE still high) -> CLOSE (LF_PRE low, CP_EN high,
//   T_LOCK cycles) -> LOCKCHK (replica lock windows) -> TRIM / TSET (the main ring's trim
//   search, injection off) -> LOCKED (INJ_EN high, locked high).
// Standby (input high, from any state): everything off, band and trim kept; on its release
// with a band found: WAKE (EN, T_EN) -> CLOSE (T_RELOCK) -> LOCKCHK -> LOCKED, with no band
// search and no trim search. A reference that no band reaches, or a main ring that no trim
// code brings to 8 x REF: FAIL (cal_fail high, INJ_EN never high).
//
// Waits, in REF cycles, from the analog loop (docs/loopctl.md, docs/datasheet.md):
//   T_EN = 16 (160-200 ns): the bias cell's mirrors and the charge pump's bias must settle
//     after EN; when an earlier pump started its whole bias from off, its nodes settled within
//     5 ns and its PMOS gate VBP within about 110 ns (docs/loopctl.md), and a ring starts
//     oscillating within a few ns.
//   T_PRE = 128 (1.28-1.6 us): LF_PRE connects VCTRL and C1 to a resistive divider at
//     VDD/2, about 12.6 kohm against C1 + C2 of 15.9 pF (the model bench's filter measurement
//     at tt): a time constant of about 200 ns, so 128 cycles are at least 6 time constants
//     (VCTRL within 1 % of VDD/2 from 0 V takes 4.6); the search's first, short windows
//     tolerate the rest, and LF_PRE stays high through the search.
//   T_BAND = 8 (80-100 ns): after a band change the starve bias nodes and the ring settle
//     (tens of ns) and the divider's count of the old band is out of the synchroniser.
//   T_LOCK = 128 (1.28-1.6 us): the replica loop has a 2 MHz bandwidth: pulling in from
//     mid-range VCTRL to the lock point (up to half a band step, a few percent of frequency)
//     and settling the phase takes about 1 to 2 us; the lock windows that follow confirm it.
//   T_RELOCK = 48 (0.48-0.6 us): after standby VCTRL was held and the band kept, so only the
//     phase (up to one REF cycle) is left to settle before the lock windows start (their
//     frequency check passes early in the phase's settling; T_SETTLE below waits for the
//     rest). With T_EN, T_SETTLE and the synchronisers, INJ_EN rises about 133 REF cycles
//     after standby ends at every lock setting; the register block admits only lock settings
//     of at most 64 cycles of lock windows, so that this stays inside the 2 us relock at 80 MHz.
//   T_SETTLE = 112 (1.12-1.4 us): the least time from the loop's closing (CP_EN high) to
//     INJ_EN, whatever the lock setting. The lock windows judge frequency only: an FB one
//     count from REF over a window may still be most of a cycle from REF's edge. After standby
//     or a lost reference the dividers restart at any phase, and the tristate PFD may take the
//     error the long way (up to a whole REF cycle). A phase window needs a time base finer
//     than REF (a delay line, or the PFD's pulses), which this logic does not have, so the
//     phase is given a settling time instead. From the closing, the replica's PFD pulse stayed
//     below 5 % of REF after at most 0.94 us over 112 relocks at REF 80 MHz (eight wake phases
//     at each lock setting) in the logic bench's loop model, and the model bench (ngspice,
//     tt) had the loop back 0.87 to 0.89 us after a half-cycle REF jump: 112 cycles, 1.4 us
//     at 80 MHz and 1.12 us at 100 MHz, hold 1.5 times the first and more than the second.
//     It equals T_RELOCK and the reset lock windows (48 + 64), so it binds only the shorter
//     lock settings, and INJ_EN still rises within 2 us of standby's end at 80 MHz.
//   T_TSET = 8 (80-100 ns): after a trim code change the main ring's sink current and the
//     ring settle (the sink's bias node takes about 12 ns at ff, failure note 125), and the
//     divided main ring's count of the old code leaves the synchroniser.
//   LOCK_TIMEOUT = 16 lock windows after T_LOCK without lock: the lock attempt has failed.
//
// Band search (REF and FB counts over windows of 2^k REF cycles, ugari_fcmp, LF_PRE high):
//   d > +1: FB faster than REF: band too fast: one band lower;
//   d < -1: band too slow: one band higher;
//   |d| <= 1: undecided (the metastable range: equal frequencies with offset first edges move
//     the count by one): the window is lengthened, k + 1, up to k_max; undecided at k_max, the
//     band is taken: it holds the target within 1/2^k_max at mid-range VCTRL.
//   After each band step k starts again at k_min. When the direction reverses (a band too slow
//   next to one too fast), the target lies between the two at mid-range VCTRL, and the band
//   with the smaller relative error |d| / 2^k is taken: the one that needs VCTRL nearest to
//   mid-range. A decision is never taken from a difference of one count.
//   A band 0 still too fast, or a band 15 still too slow, is tried once with the loop closed
//   (the fine range may still reach the target); if that does not lock: FAIL.
//   With the band override on (register), the search is skipped and the override band used.
//
// Replica lock (windows of 2^k_lock REF cycles back to back): a window is good when |d| <= 1
// and the sum of d since the first good window stays within +/-1 (a phase-locked FB never
// slips a cycle against REF; each sample is off by at most one count). lock_n good windows in
// a row, and T_SETTLE cycles since the loop closed (the phase's settling, above): the replica
// is locked. In TRIM and LOCKED, a window with |d| > 1 or a running sum
// outside +/-1 (a cycle slip) is the replica's loss of lock: INJ_EN and CP_EN fall and a new
// band search starts (PRE). A lock attempt that times out starts one new band search; a
// second failure in a row, or a failure at an end band tried as above, is FAIL.
//
// Trim search (TRIM, TSET; CP_EN high so that the replica holds 8 x REF, INJ_EN low): the
// main ring's divided clock MFB is counted on both edges (ugari_ctrl: two counters, two
// ugari_fcmp), so md is in half MFB cycles: md = (MFB edges in 2^k_tmin REF cycles) - 2^(k_tmin+1).
// Successive approximation, MSB first, from code 64 (a higher code gives the main ring more
// current: faster). For each trial code the windows run back to back and their md add up
// (the sum telescopes to the count over the whole span):
//   sum > +1: the main ring is fast: the trial bit is cleared; sum < -1: slow: the bit kept;
//   |sum| <= 1: undecided, as in the band search: the span is lengthened by one more window,
//     up to 2^k_tmax REF cycles; undecided there, the trial code holds 8 x REF within one
//     half count in 2^k_tmax cycles (1/2^(k_tmax+1)), and it is taken: the search ends.
// After each decision the next bit's trial code is set, T_TSET cycles pass with the windows
// stopped, and a new span starts. A search that ends at code 127 with the ring still slow, or
// at code 0 with the ring still fast (code 0 is measured once at the end), has no code that
// brings the main ring to 8 x REF: trim_fail and cal_fail, FAIL, INJ_EN never high. With the
// trim override on (register) the search is skipped and the override code used.
//
// Main ring lock (LOCKED): md over windows of 2^k_lock REF cycles, good when |md| <= 1 and
// its running sum stays within +/-1 (half MFB cycles). A window outside that is the main
// ring's loss of lock (its lock is lost when the ring beats against the injection: a slip of
// half an MFB cycle or more, 8 of its lock points). The sticky flag main_loss records it.
// Policy: INJ_EN and locked fall, CP_EN stays (the replica is still locked), and the trim is
// searched again (TRIM), then INJ_EN. With the trim override on, the code is the register's
// and no search is made (a search could not change mtrim): MHOLD, with INJ_EN and CP_EN
// still high and locked low, reads the main ring's windows on; lock_n good windows in a row
// (the replica's criterion, on md) take it back to LOCKED. So an override code that the
// injection can't hold leaves the logic in MHOLD (locked low, main_loss set, no cal_fail),
// until the code is written nearer, the override is cleared, or a restart or standby. With
// the override cleared and no searched code kept, the search runs (TSET) from LOCKED or
// MHOLD; the override set during a search ends it (LOCKED, the trim not valid).
//
// Lost reference: ugari_refwd, clocked by FB (which runs on with CP_EN low), sees REF
// missing for two FB cycles and drops CP_EN, INJ_EN and locked at once (ugari_ctrl gates
// them with its flag), so that the filter holds VCTRL. This block sees the flag when REF
// returns (ref_lost, synchronised), records it in the sticky flag ref_loss, waits in REFWAIT
// (EN high, CP_EN and INJ_EN low) with ref_ack high until the watchdog has seen REF back for
// four FB cycles, then relocks from the kept band and trim: CLOSE (T_RELOCK) -> LOCKCHK ->
// LOCKED (TRIM first if no trim code is valid), or PRE when no band was found yet.
//
// Outputs to the analog blocks (en, cp_en, inj_en, lf_pre, locked) are decoded from the next
// state at REF's rising edge and registered again at its falling edge, so that they change
// half a REF cycle away from the rising edge, outside ugari_pulse's window (its pulse starts
// 160 to 470 ps after the rising edge): no pulse is cut short by INJ_EN.
module ugari_seq #(
  parameter int T_EN         = 16,
  parameter int T_PRE        = 128,
  parameter int T_BAND       = 8,
  parameter int T_LOCK       = 128,
  parameter int T_RELOCK     = 48,
  parameter int T_SETTLE     = 112,
  parameter int T_TSET       = 8,
  parameter int LOCK_TIMEOUT = 16
) (
  input  logic               clk,
  input  logic               rst_n,       // synchronised to clk
  input  logic               standby,     // synchronised to clk
  input  logic               restart,     // one-cycle pulse from the register block
  input  logic               clr_flags,   // one-cycle pulse: clear the sticky flags
  input  logic               ovr_en,      // band override
  input  logic [3:0]         ovr_band,
  input  logic [3:0]         start_band,  // first band of a cold search
  input  logic [3:0]         k_min,       // search window exponents, 2 <= k_min <= k_max <= 10
  input  logic [3:0]         k_max,
  input  logic [3:0]         k_lock,      // lock window exponent
  input  logic [2:0]         lock_n,      // good lock windows needed, >= 1
  input  logic               tovr_en,     // trim override
  input  logic [6:0]         tovr_code,
  input  logic [3:0]         k_tmin,      // trim window exponent and longest span,
  input  logic [3:0]         k_tmax,      //   2 <= k_tmin <= k_tmax <= 10
  input  logic               ref_lost,    // the watchdog's flag, synchronised to clk
  // replica window comparator (ugari_fcmp on FB)
  output logic               win_run,
  output logic               fb_clr,      // clears the FB and MFB counters while the rings start
  output logic [3:0]         win_k,
  input  logic               win_done,
  input  logic signed [16:0] win_d,
  // main ring window comparator (two ugari_fcmp on MFB's edges): md in half MFB cycles
  output logic               mwin_run,
  output logic [3:0]         mwin_k,
  input  logic               mwin_done,
  input  logic signed [13:0] mwin_d,
  // controls and status
  output logic               en,
  output logic               cp_en,
  output logic               inj_en,
  output logic               lf_pre,
  output logic [3:0]         band,
  output logic [6:0]         mtrim,
  output logic               locked,
  output logic               cal_fail,
  output logic               band_valid,
  output logic               trim_valid,
  output logic               trim_fail,
  output logic               ref_loss,    // sticky: REF was lost
  output logic               main_loss,   // sticky: the main ring lost its lock
  output logic               rep_loss,    // sticky: the replica lost its lock
  output logic               wd_arm,      // the watchdog may act (rings near 8 x REF)
  output logic               ref_ack,     // REFWAIT: the watchdog may clear its flag
  output logic [3:0]         state,
  output logic signed [7:0]  last_d       // last window difference, saturated
);
  // State codes (readable in the status register).
  localparam logic [3:0] S_OFF     = 4'd0;
  localparam logic [3:0] S_EN      = 4'd1;
  localparam logic [3:0] S_PRE     = 4'd2;
  localparam logic [3:0] S_SEARCH  = 4'd3;
  localparam logic [3:0] S_SETTLE  = 4'd4;
  localparam logic [3:0] S_CLOSE   = 4'd5;
  localparam logic [3:0] S_LOCKCHK = 4'd6;
  localparam logic [3:0] S_LOCKED  = 4'd7;
  localparam logic [3:0] S_STANDBY = 4'd8;
  localparam logic [3:0] S_WAKE    = 4'd9;
  localparam logic [3:0] S_FAIL    = 4'd10;
  localparam logic [3:0] S_TRIM    = 4'd11;
  localparam logic [3:0] S_TSET    = 4'd12;
  localparam logic [3:0] S_REFWAIT = 4'd13;
  localparam logic [3:0] S_MHOLD   = 4'd14;

  localparam logic [1:0] DIR_NONE = 2'd0;
  localparam logic [1:0] DIR_DOWN = 2'd1;
  localparam logic [1:0] DIR_UP   = 2'd2;

  localparam logic [7:0] TM_EN     = 8'(T_EN - 1);
  localparam logic [7:0] TM_PRE    = 8'(T_PRE - 1);
  localparam logic [7:0] TM_BAND   = 8'(T_BAND - 1);
  localparam logic [7:0] TM_LOCK   = 8'(T_LOCK - 1);
  localparam logic [7:0] TM_RELOCK = 8'(T_RELOCK - 1);
  localparam logic [7:0] TM_TSET   = 8'(T_TSET - 1);
  localparam logic [7:0] TM_SETTLE = 8'(T_SETTLE - 1);
  localparam logic [4:0] WIN_LIMIT = 5'(LOCK_TIMEOUT - 1);

  // registered state
  logic [3:0]  band_r;      // band found by the search (or the override band)
  logic [3:0]  kc;          // window exponent of the running search window
  logic [1:0]  dir;         // direction of the last band step
  logic [15:0] pm;          // |d| of the band left by the last step
  logic [3:0]  pk;          // its window exponent
  logic        end_band;    // lock attempt at band 0 or 15 with the search still wrong
  logic        fail_once;   // one lock attempt failed since the last lock
  logic [7:0]  timer;
  logic [2:0]  good;        // good lock windows in a row
  logic signed [2:0] cum;   // sum of d over the good windows, within +/-1
  logic [4:0]  wins;        // lock windows since LOCKCHK began
  logic [6:0]  tcode;       // trim code (the trial code during the search)
  logic [2:0]  tbit;        // the bit on trial
  logic        tzero;       // code 0 on trial, after the search
  logic signed [13:0] tacc; // sum of md over the trial's span
  logic [8:0]  twin;        // windows in the trial's span so far
  logic signed [2:0] mcum;  // sum of md in LOCKED and MHOLD, within +/-1
  logic [2:0]  mgood;       // good main-ring windows in a row (MHOLD)
  logic [7:0]  settle;      // cycles left of T_SETTLE since the loop closed
  logic        lock_ok;     // LOCKCHK: lock_n good windows seen, T_SETTLE not yet over
  logic        en_p, cp_en_p, inj_en_p, lf_pre_p, locked_p;   // rising-edge decode

  // next values
  logic [3:0]  state_n, band_n, kc_n, pk_n;
  logic [1:0]  dir_n;
  logic [15:0] pm_n;
  logic        end_band_n, fail_once_n, valid_n, fail_n, run_n, mrun_n;
  logic [7:0]  timer_n;
  logic [2:0]  good_n, mgood_n;
  logic [7:0]  settle_n;
  logic        lock_ok_n;
  logic        trim_top;    // this cycle starts a trim search from its top
  logic signed [2:0] cum_n, mcum_n;
  logic [4:0]  wins_n;
  logic [6:0]  tcode_n;
  logic [2:0]  tbit_n;
  logic        tzero_n, tvalid_n, tfail_n, refl_n, mainl_n, repl_n;
  logic signed [13:0] tacc_n;
  logic [8:0]  twin_n;

  // window evaluation
  logic               fast, slow;
  logic [15:0]        mag;
  logic signed [17:0] sum;
  logic               sum_ok;
  logic [25:0]        cmp_prev, cmp_cur;
  logic               prev_better;
  logic               rep_good;          // replica window good (lock criterion)
  logic signed [14:0] tsum;              // trial span's sum with this window
  logic               tfast, tslow, tfull;
  logic signed [14:0] msum;
  logic               main_good;
  logic [8:0]         tspan;             // windows in a full span: 2^(k_tmax - k_tmin)
  logic [6:0]         tbit_mask, tnext;

  assign fast   = win_d > 17'sd1;
  assign slow   = win_d < -17'sd1;
  assign mag    = win_d[16] ? 16'(-win_d) : win_d[15:0];
  assign sum    = 18'(win_d) + 18'(cum);
  assign sum_ok = (sum >= -18'sd1) && (sum <= 18'sd1);
  assign rep_good = !fast && !slow && sum_ok;
  // relative errors |d| / 2^k of the band left and the band in hand, cross-multiplied
  assign cmp_prev    = {10'd0, pm}  << kc;
  assign cmp_cur     = {10'd0, mag} << pk;
  assign prev_better = cmp_prev < cmp_cur;

  assign tsum  = 15'(tacc) + 15'(mwin_d);
  assign tfast = tsum > 15'sd1;
  assign tslow = tsum < -15'sd1;
  assign tspan = 9'd1 << (k_tmax - k_tmin);
  assign tfull = (twin + 9'd1) >= tspan;
  assign tbit_mask = 7'd1 << tbit;
  assign tnext = tfast ? (tcode & ~tbit_mask) : tcode;     // the code after this decision
  assign msum  = 15'(mwin_d) + 15'(mcum);
  assign main_good = (mwin_d >= -14'sd1) && (mwin_d <= 14'sd1) &&
                     (msum >= -15'sd1) && (msum <= 15'sd1);

  assign win_k  = (state == S_SEARCH) ? kc : k_lock;
  assign mwin_k = (state == S_LOCKED || state == S_MHOLD) ? k_lock : k_tmin;
  assign band   = ovr_en ? ovr_band : band_r;
  assign mtrim  = tovr_en ? tovr_code : tcode;

  always_comb begin
    trim_top    = 1'b0;
    state_n     = state;
    band_n      = band_r;
    kc_n        = kc;
    dir_n       = dir;
    pm_n        = pm;
    pk_n        = pk;
    end_band_n  = end_band;
    fail_once_n = fail_once;
    valid_n     = band_valid;
    fail_n      = cal_fail;
    run_n       = 1'b0;
    mrun_n      = 1'b0;
    timer_n     = (timer != 8'd0) ? timer - 8'd1 : 8'd0;
    good_n      = good;
    mgood_n     = mgood;
    settle_n    = (settle != 8'd0) ? settle - 8'd1 : 8'd0;
    lock_ok_n   = lock_ok;
    cum_n       = cum;
    mcum_n      = mcum;
    wins_n      = wins;
    tcode_n     = tcode;
    tbit_n      = tbit;
    tzero_n     = tzero;
    tacc_n      = tacc;
    twin_n      = twin;
    tvalid_n    = trim_valid;
    tfail_n     = trim_fail;
    refl_n      = ref_loss;
    mainl_n     = main_loss;
    repl_n      = rep_loss;

    case (state)
      S_OFF: begin
        // cold start: forget any band and trim found, start from the start band
        band_n      = start_band;
        valid_n     = 1'b0;
        tvalid_n    = 1'b0;
        fail_n      = 1'b0;
        tfail_n     = 1'b0;
        fail_once_n = 1'b0;
        state_n     = S_EN;
        timer_n     = TM_EN;
      end
      S_EN: begin
        if (timer == 8'd0) begin
          state_n = S_PRE;
          timer_n = TM_PRE;
        end
      end
      S_PRE: begin
        tvalid_n = 1'b0;                      // a new band: the trim is searched again
        if (timer == 8'd0) begin
          end_band_n = 1'b0;
          valid_n    = 1'b0;
          if (ovr_en) begin
            band_n  = ovr_band;
            state_n = S_CLOSE;
            timer_n = TM_LOCK;
          end else begin
            kc_n    = k_min;
            dir_n   = DIR_NONE;
            state_n = S_SEARCH;
            run_n   = 1'b1;
          end
        end
      end
      S_SEARCH: begin
        run_n = 1'b1;
        if (win_done) begin
          run_n = 1'b0;
          if (!fast && !slow) begin
            if (kc < k_max) begin
              kc_n    = kc + 4'd1;            // lengthen the window, same band
              state_n = S_SETTLE;
              timer_n = 8'd0;
            end else begin
              state_n = S_CLOSE;              // undecided at k_max: take this band
              timer_n = TM_LOCK;
            end
          end else if (fast) begin
            if (dir == DIR_UP) begin          // the band below was too slow
              if (prev_better) band_n = band_r - 4'd1;
              state_n = S_CLOSE;
              timer_n = TM_LOCK;
            end else if (band_r == 4'd0) begin
              end_band_n = 1'b1;
              state_n    = S_CLOSE;
              timer_n    = TM_LOCK;
            end else begin
              band_n  = band_r - 4'd1;
              dir_n   = DIR_DOWN;
              pm_n    = mag;
              pk_n    = kc;
              kc_n    = k_min;
              state_n = S_SETTLE;
              timer_n = TM_BAND;
            end
          end else begin                      // slow
            if (dir == DIR_DOWN) begin        // the band above was too fast
              if (prev_better) band_n = band_r + 4'd1;
              state_n = S_CLOSE;
              timer_n = TM_LOCK;
            end else if (band_r == 4'd15) begin
              end_band_n = 1'b1;
              state_n    = S_CLOSE;
              timer_n    = TM_LOCK;
            end else begin
              band_n  = band_r + 4'd1;
              dir_n   = DIR_UP;
              pm_n    = mag;
              pk_n    = kc;
              kc_n    = k_min;
              state_n = S_SETTLE;
              timer_n = TM_BAND;
            end
          end
        end
      end
      S_SETTLE: begin
        if (timer == 8'd0) begin
          state_n = S_SEARCH;
          run_n   = 1'b1;
        end
      end
      S_CLOSE: begin
        if (timer == 8'd0) begin
          state_n = S_LOCKCHK;
          run_n   = 1'b1;
          good_n  = 3'd0;
          cum_n   = 3'sd0;
          wins_n  = 5'd0;
        end
      end
      S_LOCKCHK: begin
        run_n = 1'b1;
        if (win_done) begin
          wins_n = wins + 5'd1;
          if (rep_good) begin
            good_n = (good + 3'd1 >= lock_n) ? good : good + 3'd1;
            cum_n  = 3'(sum);
            if (good + 3'd1 >= lock_n) lock_ok_n = 1'b1;
          end else begin
            good_n    = 3'd0;
            cum_n     = 3'sd0;
            lock_ok_n = 1'b0;
            if (wins >= WIN_LIMIT) begin
              run_n = 1'b0;
              if (end_band || fail_once || ovr_en) begin
                state_n = S_FAIL;
                fail_n  = 1'b1;
              end else begin
                fail_once_n = 1'b1;           // one new band search
                state_n     = S_PRE;
                timer_n     = TM_PRE;
              end
            end
          end
        end
        // locked: lock_n good windows in a row (the last one may end now) and T_SETTLE over
        if (lock_ok_n && settle == 8'd0 && state_n == S_LOCKCHK) begin
          valid_n     = 1'b1;
          fail_once_n = 1'b0;
          lock_ok_n   = 1'b0;
          if (trim_valid || tovr_en) begin
            state_n = S_LOCKED;
            mcum_n  = 3'sd0;
          end else begin
            trim_top = 1'b1;                  // the trim search, code 64 first
          end
        end
      end
      S_TSET: begin
        run_n = 1'b1;                         // the replica's windows go on
        if (tovr_en) begin
          state_n = S_LOCKED;                 // the override set during a search: no search
          mcum_n  = 3'sd0;
        end else if (timer == 8'd0) begin
          state_n = S_TRIM;
          mrun_n  = 1'b1;
          tacc_n  = 14'sd0;
          twin_n  = 9'd0;
        end
      end
      S_TRIM: begin
        run_n  = 1'b1;
        mrun_n = 1'b1;
        if (tovr_en) begin
          mrun_n  = 1'b0;                     // the override set during a search: no search
          state_n = S_LOCKED;
          mcum_n  = 3'sd0;
        end else if (mwin_done) begin
          if (!tfast && !tslow && !tfull) begin
            tacc_n = 14'(tsum);               // undecided: the span goes on
            twin_n = twin + 9'd1;
          end else begin
            mrun_n = 1'b0;
            if (tzero) begin
              // code 0, measured after the search: still fast is out of range
              if (tfast) begin
                state_n = S_FAIL;
                fail_n  = 1'b1;
                tfail_n = 1'b1;
              end else begin
                tvalid_n = 1'b1;
                state_n  = S_LOCKED;
                mcum_n   = 3'sd0;
              end
            end else if (!tfast && !tslow) begin
              // undecided over the longest span: this code holds 8 x REF within resolution
              tvalid_n = 1'b1;
              state_n  = S_LOCKED;
              mcum_n   = 3'sd0;
            end else if (tbit == 3'd0) begin
              if (tslow && tcode == 7'd127) begin
                state_n = S_FAIL;             // slow at the highest code
                fail_n  = 1'b1;
                tfail_n = 1'b1;
              end else if (tnext == 7'd0) begin
                tcode_n = 7'd0;               // fast down to code 1: measure code 0
                tzero_n = 1'b1;
                state_n = S_TSET;
                timer_n = TM_TSET;
              end else begin
                tcode_n  = tnext;
                tvalid_n = 1'b1;
                state_n  = S_LOCKED;
                mcum_n   = 3'sd0;
              end
            end else begin
              tcode_n = tnext | (tbit_mask >> 1);   // the next bit on trial
              tbit_n  = tbit - 3'd1;
              state_n = S_TSET;
              timer_n = TM_TSET;
            end
          end
        end
      end
      S_LOCKED: begin
        run_n  = 1'b1;
        mrun_n = 1'b1;
        if (mwin_done && main_good) mcum_n = 3'(msum);
        if (!tovr_en && !trim_valid) begin
          // the override cleared with no searched code kept: the search
          mrun_n   = 1'b0;
          trim_top = 1'b1;
        end else if (mwin_done && !main_good) begin
          mainl_n = 1'b1;                     // main ring's loss of lock
          mcum_n  = 3'sd0;
          if (tovr_en) begin
            // the override's code stays: no search; injection on, locked low, windows on
            state_n = S_MHOLD;
            mgood_n = 3'd0;
          end else begin
            mrun_n   = 1'b0;                  // the trim again
            trim_top = 1'b1;
            tvalid_n = 1'b0;
          end
        end
      end
      S_MHOLD: begin
        // the main ring lost its lock with the trim overridden: INJ_EN and CP_EN stay high,
        // locked is low; lock_n good windows of md in a row: LOCKED again
        run_n  = 1'b1;
        mrun_n = 1'b1;
        if (!tovr_en && !trim_valid) begin
          mrun_n   = 1'b0;
          trim_top = 1'b1;
        end else if (mwin_done) begin
          if (main_good) begin
            mcum_n = 3'(msum);
            if (mgood + 3'd1 >= lock_n) begin
              state_n = S_LOCKED;
              mcum_n  = 3'sd0;
              mgood_n = 3'd0;
            end else begin
              mgood_n = mgood + 3'd1;
            end
          end else begin
            mcum_n  = 3'sd0;
            mgood_n = 3'd0;
          end
        end
      end
      S_STANDBY: begin
        if (!standby) begin
          if (band_valid) begin
            state_n = S_WAKE;
            timer_n = TM_EN;
          end else begin
            state_n = S_OFF;
          end
        end
      end
      S_WAKE: begin
        if (timer == 8'd0) begin
          state_n  = S_CLOSE;
          timer_n  = TM_RELOCK;
        end
      end
      S_REFWAIT: begin
        // REF is back; wait until the watchdog has cleared its flag, then relock
        if (!ref_lost) begin
          if (band_valid) begin
            state_n = S_CLOSE;
            timer_n = TM_RELOCK;
          end else begin
            state_n = S_PRE;
            timer_n = TM_PRE;
          end
        end
      end
      S_FAIL: begin
        // stays until a restart, a standby or a reset
      end
      default: begin
        state_n = S_OFF;
      end
    endcase

    // a trim search from its top (LOCKCHK without a valid code, LOCKED and MHOLD): code 64,
    // the MSB on trial first
    if (trim_top) begin
      state_n = S_TSET;
      timer_n = TM_TSET;
      tcode_n = 7'd64;
      tbit_n  = 3'd6;
      tzero_n = 1'b0;
    end

    // the replica's windows while the trim is searched and in LOCKED: a window outside the
    // lock criterion is the replica's loss of lock, and a new band search starts
    if ((state == S_TSET || state == S_TRIM || state == S_LOCKED || state == S_MHOLD) &&
        win_done) begin
      if (rep_good) begin
        cum_n = 3'(sum);
      end else begin
        repl_n  = 1'b1;
        run_n   = 1'b0;
        mrun_n  = 1'b0;
        state_n = S_PRE;
        timer_n = TM_PRE;
      end
    end
    // a lost reference (seen once REF is back) leaves any armed state for REFWAIT
    if (ref_lost && wd_arm && state != S_REFWAIT) begin
      state_n = S_REFWAIT;
      run_n   = 1'b0;
      mrun_n  = 1'b0;
      refl_n  = 1'b1;
    end
    if (clr_flags) begin
      refl_n  = 1'b0;
      mainl_n = 1'b0;
      repl_n  = 1'b0;
    end
    // the phase's settling time starts where the loop closes
    if (state_n == S_CLOSE && state != S_CLOSE) begin
      settle_n  = TM_SETTLE;
      lock_ok_n = 1'b0;
    end
    // a restart command or standby overrides everything above
    if (restart && state != S_STANDBY) begin
      state_n = S_OFF;
      run_n   = 1'b0;
      mrun_n  = 1'b0;
    end
    if (standby && state != S_STANDBY) begin
      state_n = S_STANDBY;
      run_n   = 1'b0;
      mrun_n  = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_OFF;
      band_r     <= 4'd8;
      kc         <= 4'd4;
      dir        <= DIR_NONE;
      pm         <= '0;
      pk         <= 4'd4;
      end_band   <= 1'b0;
      fail_once  <= 1'b0;
      band_valid <= 1'b0;
      cal_fail   <= 1'b0;
      win_run    <= 1'b0;
      mwin_run   <= 1'b0;
      fb_clr     <= 1'b0;
      timer      <= 8'd0;
      good       <= 3'd0;
      cum        <= 3'sd0;
      mcum       <= 3'sd0;
      mgood      <= 3'd0;
      settle     <= 8'd0;
      lock_ok    <= 1'b0;
      wins       <= 5'd0;
      last_d     <= 8'sd0;
      tcode      <= 7'd64;
      tbit       <= 3'd6;
      tzero      <= 1'b0;
      tacc       <= 14'sd0;
      twin       <= 9'd0;
      trim_valid <= 1'b0;
      trim_fail  <= 1'b0;
      ref_loss   <= 1'b0;
      main_loss  <= 1'b0;
      rep_loss   <= 1'b0;
      wd_arm     <= 1'b0;
      ref_ack    <= 1'b0;
      en_p       <= 1'b0;
      cp_en_p    <= 1'b0;
      inj_en_p   <= 1'b0;
      lf_pre_p   <= 1'b0;
      locked_p   <= 1'b0;
    end else begin
      state      <= state_n;
      band_r     <= band_n;
      kc         <= kc_n;
      dir        <= dir_n;
      pm         <= pm_n;
      pk         <= pk_n;
      end_band   <= end_band_n;
      fail_once  <= fail_once_n;
      band_valid <= valid_n;
      cal_fail   <= fail_n;
      win_run    <= run_n;
      mwin_run   <= mrun_n;
      fb_clr     <= (state_n == S_EN);
      timer      <= timer_n;
      good       <= good_n;
      cum        <= cum_n;
      mcum       <= mcum_n;
      mgood      <= mgood_n;
      settle     <= settle_n;
      lock_ok    <= lock_ok_n;
      wins       <= wins_n;
      tcode      <= tcode_n;
      tbit       <= tbit_n;
      tzero      <= tzero_n;
      tacc       <= tacc_n;
      twin       <= twin_n;
      trim_valid <= tvalid_n;
      trim_fail  <= tfail_n;
      ref_loss   <= refl_n;
      main_loss  <= mainl_n;
      rep_loss   <= repl_n;
      if (win_done) begin
        last_d <= (win_d > 17'sd127) ? 8'sd127 : (win_d < -17'sd128) ? -8'sd128 : 8'(win_d);
      end
      // the watchdog acts where both rings run near 8 x REF (not during the band search,
      // nor at an end band tried with the loop closed, where FB may run at twice REF or more)
      wd_arm   <= !end_band_n && ((state_n == S_CLOSE) || (state_n == S_LOCKCHK) ||
                  (state_n == S_TSET) || (state_n == S_TRIM) || (state_n == S_LOCKED) ||
                  (state_n == S_MHOLD) || (state_n == S_REFWAIT));
      ref_ack  <= (state_n == S_REFWAIT);
      // outputs decoded from the next state: no decoding glitch reaches the analog blocks
      en_p     <= (state_n != S_OFF) && (state_n != S_STANDBY);
      lf_pre_p <= (state_n == S_PRE) || (state_n == S_SEARCH) || (state_n == S_SETTLE) ||
                  (state_n == S_FAIL);
      cp_en_p  <= (state_n == S_CLOSE) || (state_n == S_LOCKCHK) || (state_n == S_TSET) ||
                  (state_n == S_TRIM) || (state_n == S_LOCKED) || (state_n == S_MHOLD);
      inj_en_p <= (state_n == S_LOCKED) || (state_n == S_MHOLD);
      locked_p <= (state_n == S_LOCKED);
    end
  end

  // the same outputs, registered at REF's falling edge (away from the injection pulse)
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en     <= 1'b0;
      cp_en  <= 1'b0;
      inj_en <= 1'b0;
      lf_pre <= 1'b0;
      locked <= 1'b0;
    end else begin
      en     <= en_p;
      cp_en  <= cp_en_p;
      inj_en <= inj_en_p;
      lf_pre <= lf_pre_p;
      locked <= locked_p;
    end
  end
endmodule
