# ugari_ctrl: the control logic of Ugari

Synthesisable SystemVerilog, one module a file, `timescale 1ns/1ps` in each; top `ugari_ctrl`
with the ports of the block list. Clocked by REF (80 to 100 MHz: one cycle is 10 to 12.5 ns).
It holds the start-up sequencer, the counter band search with detection of the metastable
range, lock and loss-of-lock detection with injection enabled only after the replica locks,
standby with fast relock, and the register block. The quadrature integrator is **not built**
yet (it belongs to the quadrature stage): `qtrim` is driven from the QTRIM register (reset 16,
mid-code), `iq_clk` is held low, and `iq_out` is only synchronised and readable in STATUS.

## Files

| file | module | does |
|---|---|---|
| `ugari_ctrl.sv` | `ugari_ctrl` | top: instances, synchronisers, `iq_clk` tied low |
| `ugari_rst_sync.sv` | `ugari_rst_sync` | rst_n: asynchronous assert, release synchronised to REF |
| `ugari_sync.sv` | `ugari_sync` | two-flop synchroniser (FB's Gray count; standby and iq_out) |
| `ugari_fb_gray.sv` | `ugari_fb_gray` | 16-bit counter of FB edges clocked by `fb`, Gray-coded output register, synchronous clear from the sequencer |
| `ugari_fcmp.sv` | `ugari_fcmp` | windows of 2^k REF cycles back to back: d = FB edges - 2^k |
| `ugari_seq.sv` | `ugari_seq` | sequencer, band search, lock / loss of lock, standby, outputs |
| `ugari_regs.sv` | `ugari_regs` | register block |
| `tb/ugari_loop_model.sv` | `ugari_loop_model` | behavioural replica loop for the bench (not synthesisable, not part of the IP) |
| `tb/tb_ugari_ctrl.sv` | `tb_ugari_ctrl` | self-checking bench, loops closed around the model |
| `tb/tb_ugari_reset.sv` | `tb_ugari_reset` | reset test (unknown output bits after reset) |

## Block diagram

```
            +-------------------- FB domain ------------------+
 fb ------->| ugari_fb_gray: binary count, Gray register (16) |<-- fb_clr (2 FB flops)
            +-------------------------+-----------------------+
                                      | Gray count (one bit changes an FB edge)
 clk (REF) ---------------------------v----------------------------------------------+
            ugari_sync (2 flops x 16) -> Gray to binary -> ugari_fcmp                 |
                                   windows of 2^k REF cycles, d = FB edges - 2^k      |
                                      | done, d                                       |
 standby -> ugari_sync (2) -----------v------------                                   |
 rst_n ---> ugari_rst_sync ----> ugari_seq: sequencer, band search, lock detector ----+--> en, cp_en,
                                      ^    ^                                              lf_pre, inj_en,
 reg_addr/wdata/we --> ugari_regs ----+    | override, start band, k, lock windows,       band[3:0],
 iq_out -> ugari_sync -> ugari_regs        | restart; status back                         locked, cal_fail
                         ugari_regs ----> reg_rdata, qtrim[4:0]              iq_clk = 0
```

FB is asynchronous to REF at about the same frequency. It is never sampled by REF as data:
it clocks its own counter, whose Gray-coded value crosses into the REF domain through a
two-flop synchroniser, so each REF-domain sample is the count before or after an FB edge. The
count difference over a window therefore carries at most one count of uncertainty from each
end. All outputs to the analog blocks (`en`, `cp_en`, `lf_pre`, `inj_en`, `locked`) are flops
decoded from the next state, so no decoding glitch reaches them; `band` is a flop or, with the
override on, the override register; `reg_rdata` is registered (one REF cycle after `reg_addr`).

## States (`STATUS[3:0]`)

| code | state | en | lf_pre | cp_en | inj_en | locked | leaves for |
|---:|---|---|---|---|---|---|---|
| 0 | OFF | 0 | 0 | 0 | 0 | 0 | EN (band set to the start band, cal_fail cleared) |
| 1 | EN | 1 | 0 | 0 | 0 | 0 | PRE after T_EN (FB counter cleared here) |
| 2 | PRE | 1 | 1 | 0 | 0 | 0 | SEARCH after T_PRE; CLOSE with the override on |
| 3 | SEARCH | 1 | 1 | 0 | 0 | 0 | SETTLE (band step or longer window), CLOSE (band taken) |
| 4 | SETTLE | 1 | 1 | 0 | 0 | 0 | SEARCH after T_BAND (band step) or 1 cycle (k + 1) |
| 5 | CLOSE | 1 | 0 | 1 | 0 | 0 | LOCKCHK after T_LOCK (cold) or T_RELOCK (after standby) |
| 6 | LOCKCHK | 1 | 0 | 1 | 0 | 0 | LOCKED; PRE (one new search) or FAIL on time-out |
| 7 | LOCKED | 1 | 0 | 1 | 1 | 1 | PRE on loss of lock (new band search) |
| 8 | STANDBY | 0 | 0 | 0 | 0 | 0 | WAKE with a band found, else OFF (cold start) |
| 9 | WAKE | 1 | 0 | 0 | 0 | 0 | CLOSE after T_EN (no band search) |
| 10 | FAIL | 1 | 1 | 0 | 0 | 0 | OFF on restart; STANDBY on standby; cal_fail high |

`standby` high takes every state to STANDBY (band, VCTRL on the filter and the registers kept;
the filter holds VCTRL because CP_EN is low); a restart (CMD) takes every state but STANDBY to
OFF. INJ_EN is high in LOCKED only.

## Band search and the metastable range

With LF_PRE high (VCTRL at mid-range), windows of 2^k REF cycles compare the FB count with
2^k (d = FB - REF), k from k_min (4) up:
- d > +1: band too fast: one band lower; d < -1: band too slow: one band higher; after each
  step T_BAND cycles of settling and k back to k_min;
- |d| <= 1: undecided. Equal frequencies with offset first edges move the count by one
  either way (the metastable range of a counter comparison, "Study on Phase Locked Loop using
  Injection-Locked Ring Oscillator", J. Han, 2018, sections 4.3.1 and 5.1: (1 - 1/2^k) fREF <
  fDIV < (1 + 1/(2^k - 1)) fREF), so a one-count decision is never trusted: the window is
  lengthened (k + 1) up to k_max (8: 256 REF cycles, 0.4 % of frequency); undecided at k_max,
  the band is taken, as it holds the target within 1/2^k_max at mid-range VCTRL;
- a reversal (a band too slow next to one too fast) brackets the target: the band with the
  smaller relative error |d| / 2^k is taken, the one whose lock point lies nearest mid-range
  VCTRL, as the thesis's section 5.1 aims at with its detection of the step inside the
  metastable range;
- band 0 still too fast, or band 15 still too slow: that band is tried once with the loop
  closed (its fine range may still reach the target); if it does not lock, FAIL: cal_fail
  high, INJ_EN never raised.

## Lock and loss of lock

Windows of 2^k_lock REF cycles (5: 32 cycles) run back to back from the end of T_LOCK; the sum
of their d telescopes to the count difference over the whole span. A window is good when
|d| <= 1 and the running sum stays within +/-1: a phase-locked FB never slips a cycle against
REF, and each end of the span is off by at most one count. lock_n (2) good windows in a row:
LOCKED, INJ_EN high. In LOCKED a window with |d| > 1 or a running sum beyond +/-1 (a cycle
slip, which any lasting frequency error makes) is loss of lock: INJ_EN and CP_EN fall at once
and a new band search starts (PRE) from the band in use. A lock attempt without lock after 16
windows starts one new search; a second failure in a row, a failure at an end band or with
the override on is FAIL.

## Timing in REF cycles (parameters of `ugari_seq`, with the reason in its header)

| wait | cycles | at 100 / 80 MHz | from the analog loop |
|---|---:|---|---|
| reset release to EN | a few | | reset and standby synchronisers |
| T_EN: EN before LF_PRE, and before CP_EN after standby | 16 | 160 / 200 ns | bias mirrors and pump bias settle within tens of ns; the ring starts within a few ns |
| T_PRE: LF_PRE before the first window | 128 | 1.28 / 1.6 us | preset divider 11 kohm on 21.6 pF: 240 ns time constant; at least 5 of them (1 % at tt, measured 1.23 us; 1.62 us at ss) |
| search window | 2^k (16 to 256) + 1 | | k_min 4 to k_max 8 |
| T_BAND: after a band step | 8 | 80 / 100 ns | starve bias nodes and ring settle; the old band's count leaves the synchroniser |
| T_LOCK: CP_EN before the lock windows (cold) | 128 | 1.28 / 1.6 us | 2 MHz loop: pull-in from mid-range VCTRL and phase settling, about 1 to 2 us |
| T_RELOCK: after standby | 48 | 0.48 / 0.6 us | VCTRL held, band kept: phase only, about 0.36 us for 180 to 5 degrees at 2 MHz, zeta 0.8 |
| lock windows | 2 x 32 | 0.64 / 0.8 us | frequency within a count over 64 cycles |
| lock time-out | 16 x 32 | 5.1 / 6.4 us | after T_LOCK |
| standby end to INJ_EN | about 133 | 1.33 / 1.66 us | measured 1.48 us at 90 MHz in the bench; inside the 2 us relock of the specification |
| standby start to outputs low | 3 | 30 / 38 ns | standby synchroniser |

## Register map

Port: `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_we`, `reg_rdata[7:0]`, synchronous to REF. A
write happens at the REF edge where `reg_we` is high; `reg_rdata` shows the register at
`reg_addr` one REF cycle later.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | ID | ro | 0x55 | 0x55 |
| 0x1 | BAND_OVR | rw | [7] override enable, [3:0] override band (on `band` at once; the next search is skipped) | 0x00 |
| 0x2 | START_BAND | rw | [3:0] first band of a cold search | 0x08 |
| 0x3 | KWIN | rw | [3:0] k_min, [7:4] k_max; a write is clamped to 2 <= k_min <= k_max <= 10 | 0x84 |
| 0x4 | LOCKCFG | rw | [3:0] k_lock (clamped to 3..10), [6:4] good lock windows in a row (0 taken as 1) | 0x25 |
| 0x5 | QTRIM | rw | [4:0] Q trim code on `qtrim` (until the integrator is built) | 0x10 |
| 0x6 | STATUS | ro | [3:0] state, [4] locked, [5] cal_fail, [6] band valid, [7] iq_out (synchronised) | |
| 0x7 | BAND | ro | [3:0] band in use, [7:4] window exponent in use | |
| 0x8 | LAST_D | ro | last window's FB - REF count difference, signed, saturated to 8 bits | 0x00 |
| 0x9 | CMD | wo | write [0] = 1: restart (cold start, new band search); reads 0 | |
| 0xA-0xF | | ro | 0x00 | |

## The bench (`logic`) and what was run

`benches/logic.py` (signoff bench `logic`, `no_corners`): lint, then Icarus builds and runs of
the self-checking bench and the reset test; it prints `failures = N` and
`reset_unknowns = N` as read from them and exits non-zero when a tool is missing, lint fails,
a build or run fails, or a line can't be parsed. `make lint` runs the lint alone, `make logic`
the bench through signoff. Its parsing is tested in `tests/test_logic.py`.

**The loop model** (`tb/ugari_loop_model.sv`, behavioural, for the bench only): ring frequency
f(band, VCTRL) = scale x the measured tuning table of one ring at tt_025C_1v80 (schematic,
`benches/tuning.sp`, as tabulated in docs/ring.md), interpolated in VCTRL over 0.4 to 1.4 V and
flat outside; a divide-by-8 whose start phase the bench sets when EN rises; an ideal tristate
PFD; while CP_EN is high a pump of 17.1 uA into R1 14.9 kohm and C1 + C2 21.6 pF (the loop's
values before the band-weighted pump and its filter; the bench judges the logic, not the loop); LF_PRE pulls VCTRL to 0.9 V with a 240 ns time constant; EN low stops the ring and
the PFD, CP_EN low holds VCTRL (no leakage). Its phase advances in 20 ps steps. It is not the
specification's ngspice model and is not judged against the transistors.

**Cases**, each checking its outcome (and, in every case, a check at each rising INJ_EN that
the model's replica is locked: last PFD pulse under 5 % of a REF period, FB period within 1 %):
cold start at REF 80, 90 and 100 MHz (searches down from band 8; band nearest 8 x REF at
mid-range VCTRL); a search up from band 0; two starts in the metastable range (band 1 at
mid-range exactly 8 x REF, FB first edges offset two ways: the band must never leave band 1);
references no band reaches (30 MHz and 250 MHz: cal_fail, INJ_EN never raised, end band 0 and
15); a 2 % drift that the loop follows (no loss of lock); a REF step 100 to 80 MHz (loss of lock,
new search, relock in band 1); standby for 5 us and relock (band kept, VCTRL held, no LF_PRE,
INJ_EN within 2 us); register access (ID, reset values, QTRIM on `qtrim`, KWIN clamp and
read-back, iq_out in STATUS, band override locking in band 1 at 100 MHz, STATUS, BAND,
restart, a search with k_min 6 and k_max 9).

**Run** (Icarus 13.0, Verilator 5.046, Yosys 0.69 with read_slang, on this machine):
`signoff sim signoff/ugari.toml logic --corner tt_025C_1v80`: lint clean, `failures = 0`,
`reset_unknowns = 0`, rows logic_bench and logic_reset met (RTL), about 80 s on one core.
From the bench's own lines: cold lock after 7.08 / 8.59 / 6.42 us at REF 80 / 90 / 100 MHz
(bands 1, 1, 2; the stretch row cold_lock asks 20 us of the ngspice model bench, not of this one); the two
metastable starts locked in band 1 after 9.57 us; cal_fail after 50.5 us (30 MHz) and 6.0 us
(250 MHz); loss of lock seen 0.61 us after the REF step; INJ_EN 1.48 us after standby ended
at 90 MHz; the model's PFD pulse at each rising INJ_EN within 0.012 ns.

**Fault** `inj_en_before_lock` (`tests/faults/inj_en_before_lock.patch`, a deliberate test
bug: INJ_EN decoded from CLOSE, LOCKCHK and LOCKED): applied to a copy of the tree in
/tmp/work/logic/faultcopy and the bench run there: `failures = 16` (every case's INJ_EN check,
and INJ_EN raised in both calibration-failure cases), so row logic_bench fails. signoff's own
faults check, on a scratch configuration holding only the logic bench and this fault
(`signoff run ... --only faults`, outside the project), reported it caught by
spec:logic_bench: 16 (at most 0). The whole `signoff run` of signoff/ugari.toml was not run
here.

**Not run or not built:** the quadrature integrator; the OpenROAD flow (bench `flow`); a
formal proof. (The co-simulation in ngspice through d_cosim is the model bench's:
model/README.md.) The bench's loop model holds the tt tuning table only (a scale factor stands for drift), and its PFD has no reset delay or dead zone.
For a co-simulation: `rst_n` may start low with no falling edge (failure note 70: the FB
counter is cleared by the sequencer while the ring starts), and the ports stay as in the
block list.
