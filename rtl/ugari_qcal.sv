`timescale 1ns/1ps
// ugari_qcal: the quadrature integrator. Clocked by REF (clk, 80 to 100 MHz). It clocks the
// I/Q detector's comparator (iq_clk), reads its decision (iq_out: 1 = "Q late", e > 0) and
// sets the Q buffer's trim qtrim[4:0] (a higher code makes Q later, 16 mid-range).
//
// Comparator clock: iq_clk is a registered toggle, REF / 2, high for one REF period, while
// the integrator runs; it is low whenever the integrator is idle (start low). The comparator
// decides on iq_clk's rising edge and holds its decision until the next one.
//
// Timing of a step, in REF cycles from the edge c where the code changes (cnt = cycles since
// c; iq_clk = cnt[0], so iq_clk rises at odd cnt and falls at the code change):
//   - a comparator decision counts when it was made at a rising edge of iq_clk at least
//     SETTLE = 2^settle_log2 cycles after c (the detector's RC average must settle on the new
//     code): the first such rise is at k0 = SETTLE | 1 (1, 3, 5 or 9);
//   - the decision made at rise k is read at edge c + k + 3, the middle of the two REF cycles
//     for which it holds at the far end of ugari_ctrl's two-flop synchroniser. Without that
//     synchroniser (the module driven directly by the comparator) the same edge reads the
//     decision of rise k + 2, also after SETTLE and before the code changes, so the step is
//     valid either way;
//   - VOTES = 2^votes_log2 decisions, read at c + k0 + 3 + 2j (j = 0 .. VOTES - 1); at the
//     last one the code changes: a step lasts k0 + 2 VOTES + 1 cycles (14 at the reset
//     values SETTLE 4, VOTES 4: 140 to 175 ns).
// A majority (more than half) of "Q late" decisions means Q late; a tie counts as early.
//
// Search and tracking: on start (idle -> running) a binary search of the five bits from the
// MSB: the trial bit is set (the first trial code is 16), and after the step's votes a
// majority of "Q late" clears it (Q must come earlier: a lower code), otherwise it stays;
// done rises when bit 0 has been decided. Then it tracks: each step moves the code by one,
// down on a majority of "Q late", up otherwise, saturating at 0 and 31. qtrim_limit is set by
// a decision made with the code at 0 and the majority "Q late", or at 31 and "Q early" (the
// last search trial, code 31, counts); it is cleared by the next decision that is not such.
//
// start low: idle at the next edge (iq_clk low, done and qtrim_limit low, the votes cleared),
// the code held. ovr high: qtrim is ovr_code and the integrator is held (no votes, its code
// and search position kept), while iq_clk runs on if started, so that the comparator's
// decision stays readable. While running, ovr takes effect, and is released, only at an edge
// where iq_clk falls, so that the step that follows the release has its full SETTLE from the
// edge where qtrim returns to the integrator's code.
//
// Every register has an asynchronous reset (rst_n, released synchronously to clk); reset code
// 16 (mid-range).
module ugari_qcal (
  input  logic       clk,           // REF
  input  logic       rst_n,         // asynchronous assert, released in the clk domain
  input  logic       start,         // high: run (both rings locked, INJ_EN high)
  input  logic       iq_out,        // comparator decision, 1 = Q late
  input  logic       ovr,           // override: qtrim = ovr_code, integrator held
  input  logic [4:0] ovr_code,
  input  logic [1:0] settle_log2,   // SETTLE = 2^settle_log2 REF cycles after a code change
  input  logic [1:0] votes_log2,    // VOTES = 2^votes_log2 decisions a step
  output logic       iq_clk,        // comparator clock, REF / 2 while running, low when idle
  output logic [4:0] qtrim,         // Q trim code in use
  output logic       done,          // the binary search has set all five bits
  output logic       qtrim_limit    // the code at an end of its range, the majority beyond it
);
  logic       run;       // running (start seen high)
  logic       trk;       // tracking (the binary search is over)
  logic       hold;      // override in effect
  logic [2:0] tbit;      // the bit on trial in the search
  logic [4:0] code;      // the integrator's code (the trial code during the search)
  logic [4:0] cnt;       // REF cycles since the code change
  logic [3:0] late;      // "Q late" decisions of this step so far

  logic [4:0] k0, first, last;
  logic [4:0] votes;
  logic       vote, decide, late_maj, q_late_now;
  logic [3:0] late_n;
  logic       at_top, at_bot;
  logic [4:0] tmask;

  assign k0     = (5'd1 << settle_log2) | 5'd1;
  assign first  = k0 + 5'd2;
  assign votes  = 5'd1 << votes_log2;
  assign last   = first + ((votes - 5'd1) << 1);
  assign vote   = cnt[0] && (cnt >= first);
  assign decide = cnt[0] && (cnt >= last);
  assign q_late_now = vote && iq_out;
  assign late_n = late + {3'd0, q_late_now};
  // a majority of this step's votes: late_n > VOTES / 2
  assign late_maj = {1'b0, late_n, 1'b0} > {1'b0, votes};
  assign at_top = (code == 5'd31);
  assign at_bot = (code == 5'd0);
  assign tmask  = 5'd1 << tbit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run         <= 1'b0;
      trk         <= 1'b0;
      hold        <= 1'b0;
      tbit        <= 3'd4;
      code        <= 5'd16;
      cnt         <= 5'd0;
      late        <= 4'd0;
      iq_clk      <= 1'b0;
      qtrim       <= 5'd16;
      done        <= 1'b0;
      qtrim_limit <= 1'b0;
    end else if (!start) begin
      // idle: the code held
      run         <= 1'b0;
      trk         <= 1'b0;
      hold        <= ovr;
      tbit        <= 3'd4;
      cnt         <= 5'd0;
      late        <= 4'd0;
      iq_clk      <= 1'b0;
      qtrim       <= ovr ? ovr_code : code;
      done        <= 1'b0;
      qtrim_limit <= 1'b0;
    end else if (!run) begin
      // start: the first trial code, the first step from this edge
      run    <= 1'b1;
      trk    <= 1'b0;
      hold   <= ovr;
      tbit   <= 3'd4;
      code   <= 5'd16;
      cnt    <= 5'd0;
      late   <= 4'd0;
      iq_clk <= 1'b0;
      qtrim  <= ovr ? ovr_code : 5'd16;
    end else if (hold || (ovr && iq_clk)) begin
      // override in effect (or taking effect at this falling edge of iq_clk): the integrator
      // held; it is released at a falling edge of iq_clk with a new step from that edge
      iq_clk <= ~iq_clk;
      cnt    <= 5'd0;
      late   <= 4'd0;
      if (iq_clk && !ovr) begin
        hold  <= 1'b0;
        qtrim <= code;
      end else begin
        hold  <= 1'b1;
        qtrim <= ovr_code;
      end
    end else if (decide) begin
      iq_clk      <= 1'b0;
      cnt         <= 5'd0;
      late        <= 4'd0;
      qtrim_limit <= (at_bot && late_maj) || (at_top && !late_maj);
      if (!trk) begin
        // binary search: the trial bit cleared on "Q late", then the next bit on trial
        if (tbit == 3'd0) begin
          trk   <= 1'b1;
          done  <= 1'b1;
          code  <= late_maj ? (code & ~tmask) : code;
          qtrim <= late_maj ? (code & ~tmask) : code;
        end else begin
          tbit  <= tbit - 3'd1;
          code  <= (late_maj ? (code & ~tmask) : code) | (tmask >> 1);
          qtrim <= (late_maj ? (code & ~tmask) : code) | (tmask >> 1);
        end
      end else if (late_maj) begin
        // tracking: one step down on "Q late", up otherwise, saturating
        code  <= at_bot ? code : code - 5'd1;
        qtrim <= at_bot ? code : code - 5'd1;
      end else begin
        code  <= at_top ? code : code + 5'd1;
        qtrim <= at_top ? code : code + 5'd1;
      end
    end else begin
      iq_clk <= ~iq_clk;
      cnt    <= cnt + 5'd1;
      late   <= late_n;
    end
  end
endmodule
