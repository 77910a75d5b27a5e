`timescale 1ns/1ps
// ugari_seq: start-up sequencer, band search, lock and loss-of-lock detection, injection
// enable and standby of Ugari. Clocked by REF (80 to 100 MHz: one cycle is 10 to 12.5 ns).
//
// Cold start (rst_n released, or a restart):
//   OFF -> EN (EN high, T_EN cycles) -> PRE (EN, LF_PRE: VCTRL preset to VDD/2, T_PRE cycles)
//   -> SEARCH / SETTLE (band search, LF_PRE still high) -> CLOSE (LF_PRE low, CP_EN high,
//   T_LOCK cycles) -> LOCKCHK (lock windows) -> LOCKED (INJ_EN high, locked high).
// Loss of lock in LOCKED: INJ_EN and CP_EN low at once, then PRE and a new band search from
// the band in use. Standby (input high, from any state): everything off, band kept; on its
// release with a band found: WAKE (EN, T_EN) -> CLOSE (T_RELOCK) -> LOCKCHK -> LOCKED, no
// band search. A reference that no band reaches: FAIL (cal_fail high, INJ_EN never high).
//
// Waits, in REF cycles, from the analog loop (docs/loopctl.md, docs/datasheet.md):
//   T_EN = 16 (160-200 ns): the bias cell's mirrors and the charge pump's bias must settle
//     after EN; when an earlier pump started its whole bias from off, its nodes settled within
//     5 ns and its PMOS gate VBP within about 110 ns (docs/loopctl.md), and a ring starts
//     oscillating within a few ns.
//   T_PRE = 128 (1.28-1.6 us): LF_PRE connects VCTRL and C1 to a divider of two 22 kohm
//     resistors, 11 kohm against 21.6 pF: a time constant of about 240 ns. 128 cycles are at
//     least 5 time constants at tt (VCTRL within 1 % of VDD/2 from 0 V; measured 1.23 us to 1 %
//     at tt, 1.62 us at ss_105C_1v71); the search's first, short windows tolerate the rest,
//     and LF_PRE stays high through the search.
//   T_BAND = 8 (80-100 ns): after a band change the starve bias nodes and the ring settle
//     (tens of ns) and the divider's count of the old band is out of the synchroniser.
//   T_LOCK = 128 (1.28-1.6 us): the replica loop has a 2 MHz bandwidth (1.72 MHz at tt,
//     0.96 MHz at ss by the design's equations): pulling in from mid-range VCTRL to the lock
//     point (up to half a band step, a few percent of frequency) and settling the phase takes
//     about 1 to 2 us; the lock windows that follow confirm it.
//   T_RELOCK = 48 (0.48-0.6 us): after standby VCTRL was held and the band kept, so only the
//     phase (at most one FB cycle) is left to settle: about 3.6 / (zeta * wn) = 0.36 us for
//     180 to 5 degrees with zeta 0.8 at 2 MHz, with margin. With T_EN, two lock windows of
//     32 cycles and the synchronisers, INJ_EN rises about 133 REF cycles after standby ends
//     (1.48 us at 90 MHz in the bench): 1.33 us at 100 MHz, 1.66 us at 80 MHz, inside the
//     2 us relock of the specification.
//   LOCK_TIMEOUT = 16 lock windows after T_LOCK (5.1-6.4 us with k_lock = 5) without lock:
//     the lock attempt has failed.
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
// Lock (LOCKCHK, windows of 2^k_lock REF cycles back to back): a window is good when |d| <= 1
// and the sum of d since the first good window stays within +/-1 (a phase-locked FB never
// slips a cycle against REF; each sample is off by at most one count). lock_n good windows in
// a row: LOCKED. In LOCKED, a window with |d| > 1 or a running sum outside +/-1 (a cycle slip)
// is loss of lock. A lock attempt that times out starts one new band search; a second failure
// in a row, or a failure at an end band tried as above, is FAIL.
module ugari_seq #(
  parameter int T_EN         = 16,
  parameter int T_PRE        = 128,
  parameter int T_BAND       = 8,
  parameter int T_LOCK       = 128,
  parameter int T_RELOCK     = 48,
  parameter int LOCK_TIMEOUT = 16
) (
  input  logic               clk,
  input  logic               rst_n,       // synchronised to clk
  input  logic               standby,     // synchronised to clk
  input  logic               restart,     // one-cycle pulse from the register block
  input  logic               ovr_en,      // band override
  input  logic [3:0]         ovr_band,
  input  logic [3:0]         start_band,  // first band of a cold search
  input  logic [3:0]         k_min,       // search window exponents, 2 <= k_min <= k_max <= 10
  input  logic [3:0]         k_max,
  input  logic [3:0]         k_lock,      // lock window exponent
  input  logic [2:0]         lock_n,      // good lock windows needed, >= 1
  // window comparator (ugari_fcmp)
  output logic               win_run,
  output logic               fb_clr,      // clears the FB counter while the ring starts
  output logic [3:0]         win_k,
  input  logic               win_done,
  input  logic signed [16:0] win_d,
  // controls and status
  output logic               en,
  output logic               cp_en,
  output logic               inj_en,
  output logic               lf_pre,
  output logic [3:0]         band,
  output logic               locked,
  output logic               cal_fail,
  output logic               band_valid,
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

  localparam logic [1:0] DIR_NONE = 2'd0;
  localparam logic [1:0] DIR_DOWN = 2'd1;
  localparam logic [1:0] DIR_UP   = 2'd2;

  localparam logic [7:0] TM_EN     = 8'(T_EN - 1);
  localparam logic [7:0] TM_PRE    = 8'(T_PRE - 1);
  localparam logic [7:0] TM_BAND   = 8'(T_BAND - 1);
  localparam logic [7:0] TM_LOCK   = 8'(T_LOCK - 1);
  localparam logic [7:0] TM_RELOCK = 8'(T_RELOCK - 1);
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

  // next values
  logic [3:0]  state_n, band_n, kc_n, pk_n;
  logic [1:0]  dir_n;
  logic [15:0] pm_n;
  logic        end_band_n, fail_once_n, valid_n, fail_n, run_n;
  logic [7:0]  timer_n;
  logic [2:0]  good_n;
  logic signed [2:0] cum_n;
  logic [4:0]  wins_n;

  // window evaluation
  logic               fast, slow;
  logic [15:0]        mag;
  logic signed [17:0] sum;
  logic               sum_ok;
  logic [25:0]        cmp_prev, cmp_cur;
  logic               prev_better;

  assign fast   = win_d > 17'sd1;
  assign slow   = win_d < -17'sd1;
  assign mag    = win_d[16] ? 16'(-win_d) : win_d[15:0];
  assign sum    = 18'(win_d) + 18'(cum);
  assign sum_ok = (sum >= -18'sd1) && (sum <= 18'sd1);
  // relative errors |d| / 2^k of the band left and the band in hand, cross-multiplied
  assign cmp_prev    = {10'd0, pm}  << kc;
  assign cmp_cur     = {10'd0, mag} << pk;
  assign prev_better = cmp_prev < cmp_cur;

  assign win_k = (state == S_SEARCH) ? kc : k_lock;
  assign band  = ovr_en ? ovr_band : band_r;

  always_comb begin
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
    timer_n     = (timer != 8'd0) ? timer - 8'd1 : 8'd0;
    good_n      = good;
    cum_n       = cum;
    wins_n      = wins;

    case (state)
      S_OFF: begin
        // cold start: forget any band found, start from the start band
        band_n      = start_band;
        valid_n     = 1'b0;
        fail_n      = 1'b0;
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
          if (!fast && !slow && sum_ok) begin
            good_n = good + 3'd1;
            cum_n  = 3'(sum);
            if (good + 3'd1 >= lock_n) begin
              state_n     = S_LOCKED;
              valid_n     = 1'b1;
              fail_once_n = 1'b0;
            end
          end else begin
            good_n = 3'd0;
            cum_n  = 3'sd0;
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
      end
      S_LOCKED: begin
        run_n = 1'b1;
        if (win_done) begin
          if (!fast && !slow && sum_ok) begin
            cum_n = 3'(sum);
          end else begin
            run_n   = 1'b0;                   // loss of lock: new band search
            state_n = S_PRE;
            timer_n = TM_PRE;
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
      S_FAIL: begin
        // stays until a restart, a standby or a reset
      end
      default: begin
        state_n = S_OFF;
      end
    endcase

    // a restart command or standby overrides everything above
    if (restart && state != S_STANDBY) begin
      state_n = S_OFF;
      run_n   = 1'b0;
    end
    if (standby && state != S_STANDBY) begin
      state_n = S_STANDBY;
      run_n   = 1'b0;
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
      fb_clr     <= 1'b0;
      timer      <= 8'd0;
      good       <= 3'd0;
      cum        <= 3'sd0;
      wins       <= 5'd0;
      last_d     <= 8'sd0;
      en         <= 1'b0;
      cp_en      <= 1'b0;
      inj_en     <= 1'b0;
      lf_pre     <= 1'b0;
      locked     <= 1'b0;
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
      fb_clr     <= (state_n == S_EN);
      timer      <= timer_n;
      good       <= good_n;
      cum        <= cum_n;
      wins       <= wins_n;
      if (win_done) begin
        last_d <= (win_d > 17'sd127) ? 8'sd127 : (win_d < -17'sd128) ? -8'sd128 : 8'(win_d);
      end
      // outputs registered from the next state: no decoding glitch reaches the analog blocks
      en     <= (state_n != S_OFF) && (state_n != S_STANDBY);
      lf_pre <= (state_n == S_PRE) || (state_n == S_SEARCH) || (state_n == S_SETTLE) ||
                (state_n == S_FAIL);
      cp_en  <= (state_n == S_CLOSE) || (state_n == S_LOCKCHK) || (state_n == S_LOCKED);
      inj_en <= (state_n == S_LOCKED);
      locked <= (state_n == S_LOCKED);
    end
  end
endmodule
