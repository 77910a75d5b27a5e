# Loop model and loop design

Files:

- `ring_phase.va`: a ring as a phase that integrates its frequency (Verilog-A, continuous time
  only, compiled by OpenVAF at run time into the run folder; never committed as `.osdi`).
- `ugari_model.sp`: the behavioural loop in ngspice: two rings, the PFD and charge pump in
  the phase domain, filter, dividers for the logic, and the control block (the logic through
  d_cosim, or sources set by the bench). Its header states its equations.
- `ugari_ctrl_cosim.sv`: the wrapper that gives the logic (`rtl/ugari_ctrl.sv`) one input
  vector and one output vector for d_cosim, most significant bit first: din = {REF, rst_n, FB,
  MFB, standby, iq_out, iqb_out, reg_we, reg_addr[3:0], reg_wdata[7:0]}, dout = {en, cp_en,
  inj_en, lf_pre, band[3:0], mtrim[6:0], locked, cal_fail, iq_clk, qtrim[4:0], qbtrim[4:0],
  qcal_done, qtrim_limit}. iq_out and iqb_out come from the model's I/Q detector (below);
  qcal_done and qtrim_limit, the quadrature searches' state inside the logic, are taken out of
  it for the record.
- `model_run.py`: writes the model decks with the block parameters of one corner, runs them
  and reads the lock times.
- `loop_design.py`: the linear equations of the loop (bandwidth, phase margin, filter values).
- `loop_behav.sp`: the first behavioural step-response deck (edge-count PFD, no logic, no
  injection), kept for reference.

The bench `model` (`benches/model.py`, command bench of `signoff/ugari.toml`) measures the
blocks at a corner, then runs the model with those parameters; see its docstring for the
decks. The model is not the IP: B-sources and XSPICE are used only here.

## The model's equations

**Rings.** Each ring's phase is held as theta (output cycles) against REF's grid, FNOM t +
N phi_ref, with FNOM = N f_REF (N = 8), so that theta stays small once locked:

    f_free(band, VCTRL, code) = F_band * r(VCTRL) * (1 + MOFF + TSTEP (code - TMID))
    f_run = max(f_free - DF_W(t_w), 0)
    d(theta + N phi_ref)/dt = en * (f_run - FNOM - inj * refon * g(x)) - (1 - en) * F_OFF
    x = LOCKS (theta - THETA0) wrapped into [w - 1, w),   w = K_HIGH / (K_LOW + K_HIGH),   LOCKS = 2
    g(x) = K_HIGH sin(pi x / w) for x >= 0,   K_LOW sin(pi x / (1 - w)) for x < 0

F_band is each band's measured frequency at mid-range VCTRL, r the measured tuning curve of
the band in use normalised to its mid-range value (five points, piecewise linear). code is the
ring's trim code (seven inputs read against VDD/2, as the band bits), TSTEP the measured
relative frequency step a code (trim_step_pct, below), TMID = 64; MOFF is the ring's own
relative free-running offset against the replica (its mismatch, which the logic's trim search
corrects). The replica's trim inputs are tied to code 64 and its MOFF is 0; the main ring's
come from the logic's mtrim (dac_bridges to 0 / VDD) and MOFF is a parameter of each run.
phi_ref (node PHR, reference cycles) is REF's phase against f_REF t: 0 but in the disturbance
runs, where a move of REF (a phase move, a frequency step as a ramp) moves theta by -N
phi_ref, so that the lock points follow REF's actual edges; refon (node REFON) is 0 while REF
is stopped (no injection pulse). en is EN
(0 stops the ring; F_OFF only places the phase at which a stopped ring restarts, which a real
ring does not keep). The replica has inj = 0. The main ring shares VCTRL and the band and is
pulled by the reference through Adler's equation ("Fast Hopping Frequency Synthesis
Techniques Using Injection Locking", N. Lanka, sections 3.2.1 and 3.2.3 for the ring form,
sections 4.1-4.4 for its transient and lock time) with a separate strength on each side of
the lock point, because the lock range of a pulse-injected ring is asymmetric ("Study on Phase
Locked Loop using Injection-Locked Ring Oscillator", J. Han, sections 3.2-3.3): a free-running
offset f_free - FNOM in (-K_LOW, +K_HIGH) locks. Over one lock period the pull g is a half
sine on each side of the lock point, each reaching its side's strength, the two meeting at
the lock point with one slope (pi (K_LOW + K_HIGH) a lock period): the stiffness near lock is
that of the whole range, and the unstable point lies w of a lock period ahead of the lock
point, not midway. That is the pulse-injected ring's shape: a short of one stage advances the
ring by up to about one stage delay and retards it only while it holds the stage, so the
stronger side's half is the wider. With a sine on each side (the model's earlier form) the
unstable point sat midway, where a 90-degree step leaves the ring, and the model's ring left
it a reference cycle late against the transistors (failure note 111). No parameter is fitted:
K_LOW and K_HIGH are the injection bench's furthest locked offsets. The ring locks at

    theta* = THETA0 + w asin((f_free - FNOM) / K_HIGH) / (pi LOCKS)         (f_free above FNOM),
    theta* = THETA0 + (1 - w) asin((f_free - FNOM) / K_LOW) / (pi LOCKS)   (below),

modulo 1/LOCKS: the switch shorts one differential stage, so the ring locks at either zero
crossing, two lock points half an output cycle apart (tests/test_ring_model.py runs the
compiled model at known offsets and starts on both sides of the unstable point, and free
rings at known trim codes, offsets MOFF and a ramp of phi_ref). THETA0 = 0 (the pulse's delay only moves
the lock point, not the lock time).

**Reference.** REF is a pulse train (rising edges at TREF0 + k / f_REF, 1 ps edges) or, in the
disturbance and step runs, a PWL of its edges: high while frac(f_REF (t - TREF0) + phi_ref) <
1/2, with phi_ref the same PWL as node PHR, and held low while stopped. REF's edges are the
transient's breakpoints.

**PFD (phase domain).** The model steps at the loop's pace: no edge of FB's sets a time point.

    E = f_REF (T_DIV - TREF0) - (theta_r - T_DIV DF_r) / N            (reference cycles)
    Y = E - PB, wrapped into [-1, 1)

E is REF's phase less FB's: FB's edge is the divided replica's, late by the measured divider
delay T_DIV, over which the replica runs DF_r = f_r - FNOM off REF's grid. Y is this cycle's
phase difference: UP is high for Y T_REF (Y > 0, REF led), DN for -Y T_REF (FB led). PB (0 or
1) is the tristate PFD's memory of which input led, two toggle flip-flops through an XOR: at a
rising edge of REF with |Y| at or past Y_MAX = 1 - f_REF T_RST, PB toggles and Y steps by one
cycle to the other side. That is where an edge falls into the reset overlap T_RST (the
measured UP width at zero offset) after the other input's and is lost: the PFD's range, and the
sawtooth of a frequency error, whose side stays that of the input that leads. With REF
stopped the PFD holds DN (FB's edges and none of REF's: Y is put in (-1, 0] at once, where the
PFD stands when REF returns); with the ring stopped (EN low) it holds UP (Y in [0, 1)).
**Charge pump.** Each cycle's charge I_CP Y T_REF, UP's while REF is high (the half cycle after
its rising edge, where UP's pulse lies), DN's while REF is low (the half cycle before it):

    I = CP_EN (I_CP 2 (max(Y, 0) REF S_UP C_UP + min(Y, 0) (1 - REF) S_DN C_DN) + Q0 f_REF)   (REF running)
    I = CP_EN (-I_CP S_DN C_DN + Q0 f_REF)                                                      (REF stopped)

into VCTRL, Q0 the measured zero-offset charge a cycle. S_UP falls linearly from 1 to 0 over the
last V_SAT = 0.1 V below VDD and S_DN over the last 0.1 V above 0 (assumed, not measured: the
pump's output leaving saturation; it acts only where VCTRL runs to a rail, as when REF stops
and the pump stays on). A half cycle's charge is integrated between two breakpoints, so its
amount does not depend on the time step; where it lies within the half cycle does (the
transistor pump's pulse is Y T_REF wide at REF's edge: the model spreads the same charge over
the half cycle, and the filter's R moves VCTRL by less for longer). tests/test_pfd_model.py
runs the deck with a replica at known phase and frequency offsets and REF stopped.
C_UP and C_DN are the pump's currents over their steady values while the bias cell wakes
(below), 1 when steady; Q0 is not scaled.
**The bias cell's wake.** After EN rises the bias cell's mirrors come back over some 100 ns
(the filtered PMOS gate line VBPC and its start-up switch, cells/ugari_bias.sch), and with
them the rings' sink current and the pump's. t_w is the time since EN's last rise (node TW,
in us: a capacitor charged at 1 V/us while EN is high and emptied within a nanosecond while
it is low). With d(t_w) = 1 - I_sink / I_sink0, the sinks' current deficit measured on
transistors at the corner (benches/model.py, the wake decks),

    DF_W = FNOM (1 - (1 - d)^alpha),   alpha = K_VCO / (g FNOM),   g = (dI_sink / dVCTRL) / I_sink0

the rings' frequency as a power of their sink current, f = FNOM (I / I0)^alpha, whose slope
at the lock point is the measured K_VCO (a ring with no current stands still); both rings
take the same DF_W (their sinks share VBNR). C_UP(t_w) and C_DN(t_w) are the pump's up and
down currents over their steady values, from the same decks. Each is a PWL of t_w (every 5 ns
to 0.5 us, then every 25 ns to 1.5 us, the decks' record, its last value held after). A run
holds two profiles (node WSEL, a toggle flip-flop clocked by EN's fall, picks the second after
EN first falls): the cold wake for EN's first rise after reset (the bias cell from EN low in
its operating point, as at power-up) and the wake after the run's standby of its length.
Runs without the wake lines (the step run, the bench-sequenced relock, tests) have DF_W = 0
and C_UP = C_DN = 1.
**Filter.** R from VCTRL to C1, C2 on VCTRL. LF_PRE holds C1 at the measured preset voltage
through R_PRE (VCTRL follows through R).

**Dividers, for the logic.** FB = sin(2 pi phi_FB) > 0 while EN is high, with phi_FB = f_REF
(t - T_DIV) + phi_ref + (theta_r - T_DIV DF_r) / N, the divided replica late by the divider
delay; MFB the same from theta_m (DF_m its free-running offset: the injection's pull, at most
the lock range, would move MFB's edge by under 3 ps over the delay and is left out). An
adc_bridge puts each edge at the first time point past its crossing, at most a time step late.
The logic counts FB and MFB in windows of REF cycles, and only an edge's order against REF's
edges decides a count; since REF's edges are time points, an FB edge that precedes a REF edge
is placed before it (REF's own event lies 2 ps after its edge, an FB edge at most 1 ps after
the time point that saw it). With the divider's delay as an XSPICE buffer after the bridge (the
model's earlier form) an FB crossing just before a REF edge, seen at that edge's time point,
came out after REF's event: in lock FB's edge lies Q0 / I_CP (about 50 ps) before REF's, so
the order turned on the time step (failure note 131). Every XSPICE gate and bridge has its
delay set (1 ps, 10 ps for d_cosim).

**Logic.** rtl/ugari_ctrl.sv runs in the model through d_cosim: clocked by REF, counting FB
and MFB; its EN, CP_EN, INJ_EN, LF_PRE, BAND and MTRIM drive the model, and LOCKED is in the
record. The register port is idle (reset values) in the logic runs; in the disturbance runs it
writes BAND_OVR and TRIM with their override bits (0x1 <- 0x80 | band, 0xB <- 0x80 | code) at
REF's rising edges at 85 and 95 ns (after the reset synchroniser has released the register
block), each word set up from the falling edge before. The logic is built in the run
folder with
Verilator through ngspice's vlnggen script (model/ugari_ctrl_cosim.vlt: lint warnings do not
stop the build), or with Icarus where verilator is not on the PATH. Icarus runs the logic in
a thread of its own, and each of REF's, FB's and MFB's edges is a hand-over between the two
threads: one logic deck of 6.5 us (tt, MOFF +2 %, scratch run) took 81.8 CPU s with the
Icarus build and 35.8 with the Verilator build, with the same record (the rings' phases
within 7e-5 output cycles) but for the outputs' levels before REF's first edge (both with the
model's earlier 10 ps time step).

**I/Q detector** (with the logic only; model_run.detector_lines). The logic's Q and QB trim
codes set the quadrature errors, in degrees (> 0: the edge late):

    e_Q  = E0_Q  + STEP_Q  (qtrim  - 16)     Q's rising edge against I's, less 90
    e_QB = E0_QB + STEP_QB (qbtrim - 16)     QB's rising edge against IB's, less 90

Each sign (1 = late) is latched at the rising edge of the logic's iq_clk by a flip-flop into
iq_out and iqb_out, as the two clocked comparators decide and hold their decisions: the
convention of rtl/ugari_quad.sv (1 = late, a higher code makes the edge later), so that the
searches converge. E0 and STEP are measured on transistors at the corner (the bench's I/Q
errors, below). The logic's binary search from the MSB then ends on the highest code whose
error is not late, where e changes sign, and its tracking moves between that code and the next.
The codes leave d_cosim through dac_bridges (QT0..QT4, QBT0..QBT4), a B-source each sums them
(QCODE, QBCODE) and another forms e; an adc_bridge at 0 gives the sign. Only a code change
(about six in a logic run) and iq_clk's edges are events, and iq_clk's add no time point:
a logic run at tt took 198311 time points against 197619 without the detector, and about
1.2 times the CPU (its 20 more unknowns in a small matrix; scratch runs of model_logic_s0 with
the tt block figures of the CI run of 3553e58). The error follows a code change at once: the
detector's RC average (settled within SETTLE) and the comparators' offsets (det_offset_deg,
about 0.1 degree in the quadrature bench) are not modelled, and the comparators of the chip
decide on Q's and QB's rising edges against the midpoints of I's and IB's, which the
quadrature bench reads within about 0.05 degree of these errors at the codes its searches end
on (CI run of 3553e58, tt, ss and ff).

**Lock.** The replica's lock point: FB's edge, late by the divider delay, on REF's edge, moved
by the time Q0 / I_CP in which the pump cancels its zero-offset charge (static offset). The main
ring's: theta* above for its free-running offset at that moment (DFM, the trim and MOFF in
it; in the frequency-step runs less N d(phi_ref)/dt, the offset against N x REF, and the
replica's point moved by N d(phi_ref)/dt times the divider delay plus Q0 / I_CP). A ring is locked when its
phase stays within 5 output degrees of its lock point; the lock time is when both are and
stay so to the end of the segment (at least 0.4 us of hold after it).

**Runs of the bench.** Four runs with the logic, each: reset released at 20 ns with VCTRL and
C1 at 0 V and the rings stopped at a cold starting phase, the main ring with a free-running
offset MOFF of +2 %, -2 %, +2 % and -2 % (runs s0..s3), the cold start (band search from
band 8, LF_PRE, loop closing, lock windows, the trim search of the main ring with injection
off, injection enable), standby at 40.5 us for 0.5 us (EN low: rings, pump off; VCTRL held;
band and trim kept), the restart at a second starting phase, and 4.4 us after it (long enough
to measure a cold lock up to 40.1 us and a relock up to 4 us with 0.4 us of record after each;
in a scratch run at tt with MOFF +2 % the trim search ran from 7.4 us and was still on its
last bit at 22 us, each of the last bits taking up to 512 reference cycles; without the trim
search 20.5 us served, and before that 12 and 2.4 us, after which the fault cpb_diode_doubled
ran out of record at ff). MOFF is a parameter of the model, not a measured
figure: about 2.6 times the untrimmed sigma (0.76 %) of the schematic's mismatch run, beyond
the injection's lock range (about -0.9 / +1.25 % at 800 MHz), so that the cold lock needs
the trim; the code that cancels it is 64 - MOFF / TSTEP. Each run prints the trim code that
the logic chose (from MT0..MT6 in the record). In LOCKED the logic's two quadrature searches
run on the model's I/Q detector (at the register defaults SETTLE 4 and VOTES 4: five steps of
14 REF cycles, 0.705 us from `locked`'s rise to done, then tracking, which moves each code
between the one where e changes sign and the next); each run prints the codes they ended on,
done and qtrim_limit at the cold lock's end and at the record's end, and the bench prints
model_qtrim_code, model_qbtrim_code, model_qtrim_limit, model_qcal_done and model_qcal_us
(model_run.quad_figures), which no row reads. The searches act on Q's and QB's edges alone,
not on the rings, so the lock times do not move with them. Starting phases: the replica's divider at 1/8, 3/8, 5/8 and 7/8 of a
reference cycle from its lock point, the main ring 80 degrees either side of its nearer lock
point (next to the unstable point at 90 degrees, where Adler's lock time grows without
bound). `cold_lock_us` is the worst lock time after reset, `relock_us` the worst after standby;
a segment that does not settle prints its best reading (the error at its end, its longest
stretch within 5 degrees) and the two figures are not printed.

**Time step** at most 1 ns (model_run.T_MAX_STEP), with REF's edges as breakpoints: about 44
time points a reference cycle (198k points in a logic run of 45.4 us at tt, against 4.5 million at the earlier 10 ps). At tt
(block parameters of a signoff sim of the bench's block measurements on this tree, the same
figures as in the run of commit f8d3d9f below) the four logic runs gave the same
band, trim codes, cold lock (to 2 ns) and relock (to 1 ns) at 0.25 and 1 ns as the earlier
model at 10 ps (s0 at 2 ns too); ref_early gave the same figures at 0.1, 0.25, 0.5 and 1 ns,
and the step run's responses agreed within 1e-4 of the step at 0.1, 1 and 2 ns. A larger step
gains nothing (2 ns: the same CPU time).

**Short standbys from lock** (model_run.short_deck, one logic run each): a standby of 1, 5,
14, 18 and 21 REF cycles (SHORT_CYCLES: one cycle, the least the logic's EN makes, and
lengths about the bias cell's start-up delay before its fast reset: failure note 243) at 6 us,
each run from lock as the disturbances (below: the rings at their lock phases, VCTRL at the
tuning search's, the band and the trim code of the cold lock of s0 or s1 on override, INJ_EN
at about 3.5 us), at two restart phases (the replica's divider 5/8 and 7/8 of a reference
cycle from its lock point with the main ring 80 degrees behind its lock point and MOFF +2 %,
or 80 degrees ahead and MOFF -2 %), 4.4 us of record after the standby, with the bias cell's
cold wake after reset and its wake after a standby of that length. Each run prints its EN-low
time and relock (from the standby's end until both rings are within 5 degrees, 0.4 us held);
it must be locked before the standby. `relock_short_us` is the worst of the ten, the figure of
the project's row relock_short_standby (2 us); where one does not relock it is not printed.

**Disturbances after lock** (model_run.disturb_deck, one logic run each, no standby), at the
first rising edge of REF from 6 us on, each read for 6 us after the disturbance's end. Each
starts from lock, not from a cold lock: both rings at their lock phases, VCTRL and C1 at the
tuning search's VCTRL, the main ring MOFF +2 % or -2 % off, and the band and the trim code
that the logic chose in the same bench's cold lock with that MOFF (run s0 for +2 %, s1 for
-2 %: model_run.DISTURB_FROM) on the logic's override registers. The logic then goes from PRE
to CLOSE (no band search) and from its lock windows to LOCKED (no trim search): INJ_EN rises
about 336 REF cycles after reset (at 3.46 us at tt). They run after the four logic runs, at every
corner (model_run.DISTURB_CORNERS), about 5 CPU s each.

| case | REF | figure (us) |
|---|---|---|
| ref_late | phi_ref falls by 1/2 over half a cycle (REF frozen): every later edge half a cycle late | recover_ref_late_us |
| ref_early | phi_ref rises by 1/2 over half a cycle (REF at twice its rate): every later edge half a cycle early | recover_ref_early_us |
| ref_up1 / ref_dn1 | phi_ref ramps at +/-0.01 f_REF: REF 1 % faster / slower from then on | recover_ref_up1_us, recover_ref_dn1_us |
| ref_stop | held low for 2 us from a falling edge, back on its own grid at its next rising edge; no injection while stopped | recover_ref_stop_us (from REF's return) |

The recovery time is read from the disturbance's end until both rings stay within 5 output
degrees of their lock points (0.4 us held, to the end of the record). Each case also prints
`locked_fell_<case>` (1 when the logic's locked fell after the disturbance's start) and
`slip_<case>_deg`, the main ring's net move against its lock point, its phase against REF's
actual grid, from 10 ns before the disturbance to the end of the record in output degrees:
near 0 when it came back to the lock point it held against REF's edges, near a multiple of
180 where it slipped lock points (180: I and IB swapped against REF). REF's half-cycle move is
four output cycles, a whole number of lock periods, so a ring that keeps its lock point
through it shows 0. A case that does not settle prints its best reading instead of its
recovery time. No row judges these figures.

## Parameters and where each comes from (at every corner, from that corner's runs)

| parameter | from |
|---|---|
| F_band, band 0..15 at vdd/2 | band search of the replica ring with its bias and tap buffers (benches/loop_search.sp, 6 ns a band) |
| r(VCTRL), band nearest 800 MHz (and, for the loopgain bench, 640 MHz) | VCTRL search, five points vdd/2 - 0.24 .. + 0.24 V, 24 ns each (read over the last 6 ns) after one extra segment at the first point, one deck a band, the two side by side; F_band scaled so that the band in use meets its VCTRL search at vdd/2 |
| VCTRL at 800 / 640 MHz, K_VCO | ugari_meas.presets.vctrl_for on those points |
| I_CP | the own pump deck's least-squares slope of charge per cycle against REF-FB offsets of -60..+60 ps, at the 800 MHz band and VCTRL (within 0.4 % of the pump-gain bench, benches/cp_gain.sp, at tt, ss and ff in the CI run of 5b72426, schematic); the loopgain bench, which serves the loop-bandwidth rows, runs the same deck at the 800 and the 640 MHz band |
| Q0, reset overlap | own pump deck (ugari_bias + ugari_pfd + ugari_cp into a source at the lock VCTRL): charge per cycle at zero offset, UP's width at zero offset |
| R, C1, C2 | ugari_lf's admittance at 1 kHz and 1 GHz at the lock VCTRL, LF_PRE low |
| V_PRE, R_PRE | ugari_lf with LF_PRE high: operating point with VCTRL open; admittance at 1 kHz |
| K_HIGH, K_LOW | benches/injection.py's Bench at the 800 MHz band and VCTRL: a free run of the main ring with its loads, then the furthest locked REF offset on each side. inj_low_pct (REF x 8 below the ring: the ring is pulled down) gives K_HIGH, inj_high_pct gives K_LOW, each times 800 MHz |
| pulse width and delay | ugari_pulse driven by REF from a source through 50 ohm, INJ_EN high, loading a ugari_injsw (printed; the pull equation takes the lock range, which holds the pulse's effect) |
| divider delay | ugari_div8 clocked by a ugari_buf from an 800 MHz differential sine, FB loading a ugari_pfd and 5 fF: FB's rising edge after the clock edge that launched it |
| bw_mhz, pm_deg (the loopgain bench: and the 640 MHz pair) | model/loop_design.py's equations with I_CP, K_VCO at 800 (640) MHz and the measured R, C1, C2 |
| TSTEP (trim_step_pct, bench `model` only) | the search deck's ring (benches/loop_search.sp, the replica ring with its bias and tap buffers) at the 800 MHz band and VCTRL with its trim inputs T0..T6 driven through 1 kohm: one transient, 24 ns a code (read over the last 6 ns) at codes 64 (start-up, dropped), 48, 64, 80: (f_80 - f_48) / (32 f_64). 48 and 80 are whole segments of ugari_sink's trim (no binary bit's error enters); the model's trim is linear in the code |
| MOFF | a parameter of each logic run (+2 % or -2 %), not measured |
| DF_W, C_UP, C_DN (bench `model` only; wake_<L>_sink_1pct_ns, wake_<L>_sink_0p2pct_ns, wake_sink_rel_per_v, wake_alpha) | the wake decks (benches/model.py, step 9): ugari_bias at the 800 MHz band and VCTRL with both rings' sinks on VBNR (ugari_sink's schematic netlist, code 64, NS held at 0.45 V) and ugari_cp on CPB, its output into a source at VCTRL, UP and DN pulsed in turn (12 ns each every 80 ns), EN from a source through 1 kohm: one deck for each standby length of the runs (the short standbys and the logic runs' 0.5 us; EN high in the operating point, low from 200 ns for the standby, 1.5 us of record after it rises) and one for the cold wake (EN low in the operating point). Each deck's steady values are its readings before EN falls (the cold deck's, the first deck's); d on the record's points, C_UP and C_DN at the middle of each pulse; g from a DC sweep of VCTRL +/-50 mV in the first deck, K_VCO from the tuning points |
| E0_Q, STEP_Q, E0_QB, STEP_QB (model_iq_e0_deg, model_iq_step_deg, model_iqb_e0_deg, model_iqb_step_deg; bench `model` only) | benches/quadrature.sp's circuit (the ring pair with its tap loads, ugari_pulse with injection on, the I, Q and dummy buffers, ugari_iqdet, the comparators with IQ_CLK low, the four ugari_qtrim) at the 800 MHz band and VCTRL of the tuning points, REF at 100 MHz, the logic's lines replaced by sources: one transient of 108 ns, Q's and QB's codes both at 20 (64 ns: the rings' start from the operating point by a current pulse, their injection lock, the buffers' settling), 12 (22 ns) and 16 (22 ns), each read over its last two REF periods ending 1 ns before the next change (ugari_meas.quadrature.iq_error, rising edges: I to Q, IB to QB). E0 is the error read at 16, STEP the least-squares slope over the three codes (model_iq.dat) |

## What was run

### The bias cell's wake and the short standbys (the CI run of a0e5fdd)

The model bench in the CI run of a0e5fdd (`.ci/run` on a clean clone; block figures from
transistor-level runs of the schematics and the drawn rings' extraction, lock times from the
model with those parameters):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| wake_sink_rel_per_v (g, 1/V) | 0.328 | 0.258 | 0.454 |
| wake_alpha | 0.818 | 0.789 | 0.704 |
| the sinks within 1 % after standbys of 10 / 50 / 140 / 180 / 210 / 500 ns, ns after EN | 71 / 83 / 89 / 91 / 93 / 103 | 105 / 123 / 135 / 139 / 143 / 163 | 51 / 71 / 73 / 74 / 75 / 83 |
| the same after the cold start, ns | 119 | 203 | 88 |
| relock_short_us (worst of ten), us | 1.352 | 1.449 | 1.377 |
| relock_us (0.5 us of standby), us | 1.352 | 1.393 | 1.365 |
| cold_lock_us, us | 19.78 | 15.08 | 21.15 |
| the wake decks and the short standbys' runs, CPU s | 91 + 43 | 81 + 50 | 76 + 43 |

On the bias cell before its fast reset MNDR (signoff sim of the model bench at each corner on a
copy of that tree with the earlier cell; failure note 243): relock_short_us 2.506 / 2.906 /
2.263 us and relock_us 1.351 / 2.007 / 1.366 us.

### The I/Q detector (tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89)

`signoff sim signoff/ugari.toml model --corner C --samples 0 -j 1`, one corner at a time, on
2026-12-22 in a scratch copy of commit ce4d22c with the I/Q detector of this README and the
bench's cells extended by ugari_qtrim, ugari_iqdet and ugari_cmp (block figures from
transistor-level runs of the schematics, the drawn rings' extraction; the quadrature figures
from the model with those parameters). The detector's parameters come from model_iq.sp
(transistors), the rest from the model; no row reads any of them. The transistors' codes are
the quadrature bench's in the CI run of 3553e58 (schematic).

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| I/Q error at codes 20 / 12 / 16 (Q; QB), degrees | +3.109 / -1.781 / +0.658; +2.861 / -1.872 / +0.586 | +5.123 / -1.152 / +2.028; +4.968 / -1.281 / +1.929 | +1.551 / -2.487 / -0.565; +1.265 / -2.514 / -0.550 |
| model_iq_e0_deg, model_iq_step_deg | +0.658, 0.611 | +2.028, 0.784 | -0.565, 0.505 |
| model_iqb_e0_deg, model_iqb_step_deg | +0.586, 0.592 | +1.929, 0.781 | -0.550, 0.472 |
| the quadrature bench's qtrim_step_deg, qbtrim_step_deg | 0.609, 0.599 | 0.816, 0.736 | 0.483, 0.488 |
| where e changes sign (Q; QB) | 14.92; 15.01 | 13.41; 13.53 | 17.12; 17.17 |
| model_qtrim_code, model_qbtrim_code (all four logic runs) | 14, 15 | 13, 13 | 17, 17 |
| the quadrature bench's qtrim_code, qbtrim_code | 14, 14 | 13, 13 | 16, 17 |
| model_qcal_done, model_qtrim_limit | 1, 0 | 1, 0 | 1, 0 |
| model_qcal_us (locked's rise to done) | 0.705 | 0.705 | 0.705 |
| relock_us, cold_lock_us | 1.351, 20.854 | 1.427, 15.916 | 1.397, 20.499 |
| model_iq.sp, CPU s | 85.7 | 75.3 | 96.4 |
| the model's nine runs, CPU s | 73.4 | 54.9 | 55.2 |
| bench, single-core CPU minutes (cpu_minutes) | 8.94 | 8.30 | 9.24 |

Without the detector (the CI run of 3553e58: the logic's iq_out and iqb_out tied low, every
decision early, so by ugari_qcal's rule the searches end at 31 and qtrim_limit rises) relock_us and cold_lock_us were the same to the last digit at
every corner: the searches start in LOCKED, after the rings' lock, and act on Q's and QB's
edges alone. The bench took 7.20, 6.56 and 7.67 CPU minutes there, its nine model runs 43.2,
43.5 and 44.1 CPU s; here the machine was loaded (load average 6 to 18 on 8 cores), which
puts the disturbances' runs, the same decks, at 3.0 to 4.9 CPU s against 2.3 to 2.6. The same
bench on commit ce4d22c as committed (no detector), run the same way at tt right after, took
7.82 CPU minutes (logic runs 10.4-11.7 CPU s, relock_us and cold_lock_us as above). The
added cost is model_iq.sp's run and about a fifth more CPU in each logic run.

### The model at the loop's pace (commit f8d3d9f)

`signoff sim signoff/ugari.toml model --corner tt_025C_1v80 --samples 0` on commit f8d3d9f,
2026-12-21 (block figures from transistor-level runs of the schematics, no extracted layout;
lock times and disturbance figures from the model with those parameters; run folder
build/signoff/model_tt/spec/model/tt_025C_1v80/). The block figures are those of the trim
search's run below (band 7, VCTRL 0.825 V, K_VCO 211.4 MHz/V, I_CP 40.40 uA, lock range 0.875
/ 1.25 %, trim step 0.0904 % a code).

| run | MOFF | trim chosen (cancelling code) | cold lock | relock | CPU s |
|---|---|---|---|---|---|
| model_logic_s0 | +2 % | 42 (41.9) | 21.047 us | 1.351 us | 12.9 |
| model_logic_s1 | -2 % | 84 (86.1) | 18.109 us | 1.379 us | 12.8 |
| model_logic_s2 | +2 % | 44 (41.9) | 18.896 us | 1.360 us | 13.0 |
| model_logic_s3 | -2 % | 86 (86.1) | 20.887 us | 1.352 us | 13.0 |

relock_us = 1.379 and cold_lock_us = 21.05, as with the model's earlier 10 ps step (the same
codes, the lock times within 2 ns; 211 to 216 CPU s a run then).

| case, from lock (band 7 and trim on override) | recovery | locked | main ring's net move against its lock point | CPU s |
|---|---|---|---|---|
| ref_late (MOFF +2 %, trim 42 of s0) | 0.895 us | stayed high | 0.0 deg | 4.4 |
| ref_early (MOFF -2 %, trim 84 of s1) | 0.862 us | stayed high | +180.0 deg (one lock period: I and IB swapped against REF) | 4.7 |
| ref_up1 (MOFF +2 %, trim 42) | 0.697 us | stayed high | -0.5 deg | 4.5 |
| ref_dn1 (MOFF -2 %, trim 84) | 0.696 us | stayed high | -0.5 deg | 4.6 |
| ref_stop (MOFF +2 %, trim 42) | 1.269 us after REF's return | fell 0.050 us after REF stopped, high again 3.246 us after it | -19980.5 deg (the free-running rings' drift while REF was away; modulo 360 it is 179.5: the other lock point) | 4.8 |

From lock rather than after the cold lock, and with the new PFD, the recoveries differ from
the earlier runs' (0.869, 0.893, 0.660, 0.719 and 1.269 us) by up to 0.04 us; ref_early ends
on the other lock point in both. The bench took 15.7 single-core CPU minutes (cpu_minutes;
GNU time of signoff sim 944 s) and 27 minutes of wall time beside the loop bench's runs on a
loaded machine, its block measurements 14.4 CPU minutes of it (the injection search's 16 lock
runs the most) and the model's nine runs 1.2; in the CI run of 44a7fca the bench took 56.4
CPU minutes at tt.

The same bench at the other corners (`signoff sim ... model --corner C --samples 0` on the same
commit, one corner a run, the two side by side; schematic blocks, model):

| figure | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|
| band, trim step, lock range | 10, 0.0850 % a code, -0.875 / +1.0 % | 4, 0.0888 % a code, -0.75 / +1.25 % |
| trim chosen (cancelling), s0..s3 | 40, 88, 40, 88 (40.5, 87.5) | 42, 86, 42, 86 (41.5, 86.5) |
| cold_lock_us / relock_us | 16.27 / 1.432 | 22.93 / 1.372 |
| ref_late: recovery, locked, net move | 1.298 us, fell 0.047 us after it (high again 1.271 us after), -180.0 deg | 0.617 us, stayed high, 0.0 deg |
| ref_early | 1.112 us, stayed high, +180.0 deg | 0.599 us, stayed high, +360.0 deg |
| ref_up1 / ref_dn1 | 0.960 / 0.950 us, stayed high, -0.5 deg | 0.474 / 0.467 us, stayed high, -0.5 / -0.4 deg |
| ref_stop (from REF's return) | 1.354 us, fell 0.049 us after REF stopped | 1.305 us, fell 0.050 us after REF stopped |
| CPU s: a logic run / a disturbance run | 12.9-13.5 / 4.0-4.5 | 12.5-12.8 / 3.1-4.2 |
| bench: single-core CPU minutes (cpu_minutes), wall minutes | 12.4, 8.5 | 14.4, 9.7 |

The trim codes and cold lock are those of the CI run of 44a7fca at both corners (relock 1.486
and 1.374 us there). At ss the worst relock (run s2) is 0.054 us shorter: the same run on the
earlier model (scratch, the deck rebuilt from this run's parameters) reads 1.486 us, its
replica sitting 1.35 degrees off its lock point before standby (FB's edge quantised to the
10 ps step; the new model's -0.02), so that its relock's slow tail crossed 5 degrees later.
At ss REF half a cycle late makes `locked` fall for 1.2 us and the main ring end a lock
period back; no row judges these figures
(signoff/pending main_slip_flag).

`signoff sim signoff/ugari.toml loop --corner tt_025C_1v80 --samples 0` on the same commit
(transistor run on the schematic, the model's step run beside it): step_err_pct = 6.60 (in the
step's own cycle: transistors' main ring -17.9 % of the step, the model's -11.3 %; 7.5 in the
CI run of 44a7fca), replica_step_err_pct = 8.85 (at 0.06 us), main ring settled -33.9 / -33.8 %
(model / transistors), replica settled 107.9 / 108.0 %; the lock rows as before (main 0.040,
replica 0.323 degrees). The model's step run took 0.17 CPU s. docs/img/agreement_tt.png is the
same comparison in the CI run of dec89bb (step_err_pct 6.57 %, README, results).

Bench `model` in `signoff run signoff/ugari.toml` (`.ci/run` on a clean clone of commit
bb352fd, 2026-12-20; the README's named run): block figures from transistor-level runs of the
schematics (no extracted layout) at that corner, lock times from the model with those
parameters. Run folder build/signoff/ugari/spec/model/C/. The 640 MHz pump and the loop's
figures at 640 MHz are the loopgain bench's (same run).

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | source |
|---|---|---|---|---|
| band at 800 / 640 MHz | 2 / 1 | 5 / 3 | 0 / 0 | model_band.sp (schematic) |
| VCTRL at 800 MHz | 0.911 V | 0.961 V | 0.930 V | model_vctrl.sp (schematic) |
| K_VCO at 800 MHz | 335.3 MHz/V | 196.1 MHz/V | 647.7 MHz/V | model_vctrl.sp (schematic) |
| I_CP at 800 MHz (own pump deck) | 18.96 uA | 30.66 uA | 9.54 uA | model_pump.sp (schematic) |
| zero-offset charge Q0 | +1.40 fC a cycle | +1.93 fC a cycle | +0.38 fC a cycle | model_pump.sp (schematic) |
| PFD reset overlap | 387 ps | 489 ps | 336 ps | model_pump.sp (schematic) |
| R, C1, C2 | 19.24 kohm, 14.55 pF, 1.400 pF | 22.16 kohm, 16.32 pF, 1.572 pF | 16.53 kohm, 12.87 pF, 1.237 pF | model_lf.sp (schematic, ac) |
| preset voltage, resistance | 0.890 V, 15.5 kohm | 0.847 V, 16.4 kohm | 0.933 V, 11.4 kohm | model_lf_op.sp, model_lf_pre.sp (schematic) |
| pulse width, delay from REF | 155 ps, 187 ps | 202 ps, 244 ps | 123 ps, 148 ps | model_pulse.sp (schematic) |
| divider delay | 281 ps | 370 ps | 220 ps | model_div.sp (schematic) |
| main ring free-running at the 800 MHz preset | 800.1 MHz | 800.1 MHz | 800.1 MHz | inj_free_run.sp (schematic) |
| inj_low_pct / inj_high_pct | 0.375 / 1.5 % | 0.375 / 1.5 % | 0.375 / 1.75 % | lock_800_m0..3.sp, lock_800_p0..3.sp (schematic; 0.5 % below does not lock; 1.75 % above does not at tt and ss, 2 % does not at ff) |
| bw_mhz, pm_deg at 800 MHz | 2.175 MHz, 56.8 deg | 2.248 MHz, 54.8 deg | 1.938 MHz, 56.1 deg | loop_design.py's bw_pm with the figures above |
| relock_us, cold_lock_us (worst of the model's runs) | 1.364 / 10.13 us | 1.487 / 7.09 us | 1.358 / 10.64 us | model_logic_s0..s3.sp (model, with the logic) |
| block measurements / whole bench, wall minutes beside the other runs of `signoff run`; single-core CPU minutes of the bench | 15.8 / 19.1; 29.1 | 14.3 / 17.8; 28.8 | 19.0 / 22.3; 35.3 | |

In all four runs with the logic at each corner the logic's band search (from band 8 down, one
step back up) chose the VCTRL search's band: 2 at tt, 5 at ss, 0 at ff. Relock from standby
took 1.35-1.50 us at every corner, most of it the logic's wait: it enables injection 128
reference cycles (1.28 us) after standby ends, and the main ring then locks within a few
reference cycles; the cold
lock, band search included, 5.8-10.7 us. The relock's spread over the four starts is the
replica's pull-in from where its phase restarts. At ff the lowest band is too fast for 640 MHz
within the searched VCTRL range: its VCTRL (0.679 V) is extrapolated below the first point.

The model's time step was checked once on a scratch case (the tt block figures above, with a
two-sided lock range of 1 % and 1.5 % assumed for that check only, one logic run): a largest
step of 10 ps gave a cold lock of 6.465 us and a relock of 1.3512 us, 5 ps gave 6.465 us and
1.3514 us (model; 73 s and 162 s of one core).

### The trim search and REF's disturbances (tt_025C_1v80)

`signoff sim signoff/ugari.toml model --corner tt_025C_1v80` in a scratch copy of the working
tree on 2026-12-21 (the model bench of this README with the logic's trim search and REF-loss
watchdog in rtl/; schematic, no extracted layout; run folder
build/signoff/ugari.sim.model/spec/model/tt_025C_1v80/; the same figures in an earlier run of
the same tree but for the slip's definition, which then added REF's half-cycle move back). Block figures as in the CI run of an
older commit (band 7, VCTRL 0.825 V, K_VCO 211.4 MHz/V, I_CP 40.40 uA, lock range 0.875 /
1.25 %), and the trim step from model_trim.sp (transistors): 788.242, 799.821 and 811.384 MHz
at codes 48, 64 and 80, **trim_step_pct = 0.0904** % a code (model_trim.sp, 45.6 CPU s). The rest is the
model with those parameters:

| run | MOFF | trim chosen (cancelling code) | cold lock | relock | CPU s |
|---|---|---|---|---|---|
| model_logic_s0 | +2 % | 42 (41.9) | 21.046 us | 1.351 us | 216.0 |
| model_logic_s1 | -2 % | 84 (86.1) | 18.107 us | 1.379 us | 210.8 |
| model_logic_s2 | +2 % | 44 (41.9) | 18.898 us | 1.359 us | 214.4 |
| model_logic_s3 | -2 % | 86 (86.1) | 20.888 us | 1.352 us | 212.1 |

relock_us = 1.379 (the row's 2 us met), cold_lock_us = 21.05 (the row's 20 us missed: the trim
search ran from 7.3-7.9 us after reset to INJ_EN at 18.1-21.0 us, its last bits taking up to
512 reference cycles each; in s1 and s2 it stopped two codes short of the cancelling code,
undecided at its longest span, within the lock range). The main ring locked within a few
reference cycles of INJ_EN in every run.

| case | recovery | locked | main ring's net move against its lock point | CPU s |
|---|---|---|---|---|
| ref_late (MOFF +2 %, trim 42) | 0.869 us | stayed high | -0.9 deg | 330.4 |
| ref_early (MOFF -2 %, trim 84) | 0.893 us | stayed high | +179.1 deg (one lock period: I and IB swapped against REF) | 326.1 |
| ref_up1 (MOFF +2 %, trim 42) | 0.660 us | stayed high | -0.6 deg | 334.6 |
| ref_dn1 (MOFF -2 %, trim 84) | 0.719 us | stayed high | -0.6 deg | 326.3 |
| ref_stop (MOFF +2 %, trim 42) | 1.269 us after REF's return | fell 0.049 us after REF stopped, high again 3.246 us after it (1.24 us after REF's return) | -17100.6 deg (the drift of the free-running rings while REF was away; modulo 360 it is 179.4: the other lock point) | 333.6 |

After half a reference cycle's move of REF the replica's loop moves both rings by four output
cycles (VCTRL down to 0.554 V for REF late, up to 1.086 V for REF early: both rings far outside
the injection's range for a few hundred ns); the main ring came back to the lock point it held
when REF was late and one lock period on when REF was early. A 1 % step of REF moves VCTRL by
about 0.04 V (0.05 V at its overshoot) and the main ring stays locked throughout. When REF stops, the PFD holds DN (FB's
edges with no REF edge) until the watchdog drops CP_EN 49 ns later: VCTRL fell by 96 mV in that
time and the rings ran 2.4 % slow until REF came back, after which the loop relocked from the
kept band and trim. The bench took 24.4 minutes of wall time (block measurements 9.0) and
59.7 single-core CPU minutes, 41.7 of them the nine logic runs (four at a time, each with the
Verilator build of the logic), against 32.6 for the whole bench in the CI run of an older
commit, whose four logic runs of 25.4 us without the trim search took about 160 CPU s each
with the Icarus build.

The CI run of 44a7fca (`.ci/run` on a clean clone; model with each corner's transistor blocks,
schematic) printed the same figures at tt_025C_1v80, and at the other corners (no
disturbances run there):

| corner | trim_step_pct | trim codes chosen (cancelling) | relock_us | cold_lock_us |
|---|---|---|---|---|
| tt_025C_1v80 | 0.0904 | 42, 84, 44, 86 (41.9, 86.1) | 1.379 | 21.05 |
| ss_105C_1v71 | 0.0850 | 40, 88, 40, 88 (40.5, 87.5) | 1.486 | 16.27 |
| ff_n40C_1v89 | 0.0888 | 42, 86, 42, 86 (41.5, 86.5) | 1.374 | 22.93 |

The stretch row cold_lock (20 us, it gates nothing) is missed at tt and ff
(signoff/pending cold_lock_stretch); relock meets its 2 us at every corner. The bench took
56.4 / 28.8 / 31.1 single-core CPU minutes at tt / ss / ff in that run.

## Agreement with the transistor loop (bench `loop`)

The loop bench (`python3 benches/loop.py`) makes the block measurements above at the corner
(each once; benches/model.py's functions), runs the corner's whole transistor loop, which
locks and then takes a reference phase step, and runs the model beside it on the same step:
one closed-loop transistor run a corner serves the lock rows and this comparison.

**Transistor run.** ugari_core on benches/loop.sp (every block in transistors, 25 ps steps: 50
an output cycle), the loop bench's own run: the lock run from its presets (failure notes 60
and 66; its hold window gives the lock rows), then, from REF's first edge after the hold
window, every edge 135 output degrees (468.75 ps) earlier (REF's source a PWL of every edge,
100 ps edges, through the same 50 ohm), read for 20 reference cycles (the step's own cycle, the main ring's pull back to its other lock point and the replica's peak; failure note 147).

Why a REF step after the hold window, and not the phase error that the loop closes with (no
transistor time added): that was tried, and the model's main ring slipped a lock point where
the closing left the rings running fast, or was pulled far harder than the transistors' near
their unstable balance (failure note 116). Why 135 degrees: the main ring's two lock points
are 180 degrees apart, and the row asks for a step of at least 90 degrees. The starved ring's
injection advanced it far harder than it held it back (REF x 8 up to 1.5-1.75 % above the ring
locked, 0.375 % below), so its unstable balance lay some 140 degrees behind a lock point and a
90-degree step left it well inside the lock point ahead. The sink-fed ring's range is near
symmetric (-0.75..-0.875 / +1.0..+1.25 % in the CI run of 00fd7ed), and its unstable balance
lies within a few degrees of 90: a 90-degree step then tested which way and how late each
ring leaves that balance, which a shift of the model's balance by 1-2 degrees turns either
way (failure note 124). After 135 degrees (REF earlier) the main ring is 45 degrees ahead of
its other lock point and its injection pulls it back there against the loop, which after an
earlier REF speeds both rings up for some 20 reference cycles: a test of the pull and of the
loop together, away from the balance. At 120 degrees the model's ring at ff_n40C_1v89 started
within 8 degrees of its balance on that side (67.5 degrees ahead of the lock point, from the
lock range) and slipped.

**Model run** (model_run.step_run). The same controls held (EN, CP_EN, INJ_EN high, LF_PRE
low, the same band), started at lock (the replica at its lock phase, the main ring at THETA0,
VCTRL and C1 at the searched VCTRL), and the same step after 12 reference cycles: REF's phase
phi_ref (node PHR) rises by D / N reference cycles over 40 ps, a quarter of a reference cycle
(less the divider delay) before REF's edge 12, where REF is low, and REF's edges follow it
(model_run.step_reference), so that edge 12 and every later one come D output cycles earlier.
The rings are phases against REF's actual grid: both thetas fall by D there while the rings
themselves (and FB, MFB) do not move; the bench checks that both phases moved by D. (The
model's earlier form moved both rings back by D in a 40 ps dip of EN with REF on its grid:
the same record, but a dip of EN now holds the PFD on its UP side.)

**Comparison** (ugari_meas/agreement.py). Each ring's phase once a reference cycle against
REF's pre-step grid: transistors, the circular mean of I's rising edges in the cycle and the
rising FB edge nearest the grid time; model, the main ring's theta averaged over the cycle
and the replica's theta at the grid time. Each minus its own mean over ten cycles before the
step (a ring that moves more than 5 output degrees there fails the run: not locked), divided
by the step. `step_err_pct` is 100 times the largest |model - transistors| of the main ring
over the 20 cycles after the step, `replica_step_err_pct` the same for the replica at the
PFD; both settled values (mean of the last five cycles) are printed, and agreement.png is
drawn in the run folder (docs/img/agreement_tt.png at tt).

From the README's named run (`signoff run` in `.ci/run` on a clean clone of commit bb352fd;
transistor figures from the schematic, model figures from the model with that run's block
parameters at the corner; no extracted layout):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| step_err_pct (main ring, I; at most 20) | 8.1 (at 0.10 us after the step) | 13.4 (at 0) | 9.8 (at 0.11 us) |
| replica_step_err_pct | 6.5 (at 0.05 us) | 8.1 (at 0.08 us) | 8.8 (at 0.07 us) |
| main ring settled: model / transistors | 99.2 / 99.2 % | 99.3 / 99.2 % | 99.2 / 99.4 % |
| replica settled: model / transistors (40 cycles: still overshooting) | 112.0 / 111.1 % | 109.8 / 108.2 % | 118.2 / 123.4 % |
| step measured on REF | 90.0 deg | 90.0 deg | 90.0 deg |
| before the step, p-p: main / replica (transistors) | 0.01 / 0.11 deg | 0.00 / 0.12 deg | 0.09 / 0.36 deg |
| REF's step at; loop run | 1.32 us; 1.72 us | 1.41 us; 1.81 us | 1.52 us; 1.92 us |

![Agreement at tt](../docs/img/agreement_tt.png)

On the sink-fed rings with the segmented trim (the CI run of 647a695; transistor figures from
the schematic, model figures from the model with that run's block parameters; the 135-degree
step, after which the main ring goes back 45 degrees to its other lock point):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| step_err_pct (main ring, I; at most 20) | 7.5 (in the step's own cycle) | 8.7 (the same) | 7.8 (the same) |
| replica_step_err_pct | 12.1 | 10.8 | 11.7 |
| main ring settled: model / transistors | -33.9 / -33.8 % | -33.9 / -33.6 % | -34.3 / -35.1 % |
| replica settled: model / transistors (40 cycles) | 109.6 / 108.0 % | 109.6 / 108.8 % | 110.9 / 111.9 % |

In the step's own cycle the transistors' main ring moves further than the model's (at tt
-0.19 against -0.08 of the 120-degree step in the scratch run of failure note 124): the pulse
corrects the ring within one cycle, the phase-averaged model over several.


Where they differ: at ss the largest difference of the main ring's responses is in the
step's first reference cycle, where the pulse-injected ring moves once a cycle and the model's
phase moves continuously; at tt and ff it is ten cycles on, while the replica catches up. At
the end of the 40 cycles the main ring's responses agree within 0.3 points of the step; the
replica is still past its overshoot at 108-123 % in both, the model within 5 points of the
transistors. Against the agreement bench of the named run of ad2f7dd (a step 250 ns after the
loop closed, 60 cycles): 7.5, 17.2 and 6.3 % there; 7.5, 13.7 and 8.4 % in the CI run of
823d9ac (whole dummy buffers); 8.1, 13.4 and 9.8 % here. The phase error that the
loop closes with was tried first as the step, and failed (failure note 116).

## Limits of this model

- Phase-averaged injection: the main ring's phase moves continuously, not once a reference
  cycle; the pattern within a reference cycle (spur) is not modelled.
- The injection's pull is a half sine on each side of the lock point with that side's
  measured strength; its shape between the lock point and the peaks is assumed, not
  measured, and the strengths are the injection bench's furthest locked offsets (an eighth
  of a percent resolution on the weak side, a quarter above 1 %), so the true range is up to
  one step wider. The pulse-injected ring moves once a reference cycle: in the step's own
  cycle the model moved 36 % of a 90-degree step at tt and ss, the transistors 28 and 19 %
  (the agreement bench of ad2f7dd, failure note 111). Near its unstable balance (95-99 degrees
  behind a lock point) the transistors' ring moved 7 % of its error in the first cycle, the
  model's 30 %; and where both rings ran fast after a large replica start the model's main ring
  slipped a lock point where the transistors' held, its weak side's unstable point being only
  0.2 of a lock period ahead of the lock point (failure note 116).
- The main ring's free-running offset against the replica is the run's MOFF (+-2 %, a
  parameter), constant: it does not follow VCTRL, the band or the temperature. The trim is
  linear in its code with the one measured step around code 64 (the segmented trim's steps
  at its carries, and the step's change over the code range, are not modelled). A trim step
  acts at once on the main ring (the transistors' sink node takes about 12 ns at ff), and does
  not disturb the replica through the shared VBNR.
- A REF disturbance is a phase input: the injection's lock points follow REF at once; the
  PFD sees REF's phase and its edges as they come.
- The PFD and pump are phase-domain: a cycle's charge is exact, but it flows over the half
  cycle after REF's edge (UP) or before it (DN) at 2 I_CP Y, not as the pump's pulse of width
  Y T_REF at I_CP; the filter's R then moves VCTRL by less for longer within the cycle, and
  while Y changes within a half cycle (a large frequency error, a jump of REF's phase) that
  half cycle's charge follows Y as it changes. A slip of the PFD (an edge lost in the reset
  overlap) moves its pairing at REF's edge, never inside a charge window.
- FB's and MFB's edges for the logic lie up to one time step (1 ns) after their crossings,
  in their order against REF's edges: a count over a window is exact, an edge's time within a
  cycle is not (the watchdog samples REF's toggle at FB's falling edge, half a cycle away).
- The I/Q detector is the sign of a straight line in each code, measured at one band and
  VCTRL (the tuning points') with the rings injection-locked and not yet fully settled (its
  errors still move by about 0.01 degree a REF period for Q, 0.03 for QB, where e0 is read);
  it does not follow VCTRL, the band, MOFF or the main trim, and has no noise, no offset and
  no settling: the model's searches end where that line changes sign, within a code of the
  transistors'.
- No noise; VCTRL does not droop in standby (no leakage). A ring starts at once with EN, at
  the frequency that the bias cell's wake gives it (its own start from rest, a few ns, is not
  modelled). The wake is measured at the lock VCTRL held and applied at every VCTRL alike
  (the deficit is in the band and offset mirrors, the fine path comes back at once), with the
  rings' frequency as the power alpha of their current that the slope at the lock point
  gives; after the decks' 1.5 us of record its last value is held. The pump's current is read
  every 80 ns; Q0 is not scaled.
- The preset path is held by one resistance fitted to the cell's 1 kHz admittance; its
  settling from 0 V is faster in the model than in the cell, inside the logic's fixed preset
  wait either way.
- The tuning curve is one band's: the other bands are scaled copies of it at their own
  mid-range frequency (this matters only while the band search passes them).
- I_CP is one number, measured at the band nearest 800 MHz; the pump's current now follows
  the band code, so in another band (ss: the logic's band 3) the model's loop gain is off by
  that band's ratio.

# Loop design (model/loop_design.py)

## Specification of the loop

| quantity | value |
|---|---|
| reference | 80 to 100 MHz (640 and 800 MHz out) |
| divider N | 8 |
| loop bandwidth (unity gain of the open loop) | 2 MHz within +-30 % at every corner, at 640 and at 800 MHz |
| phase margin | at least 50 deg at every corner, at 640 and at 800 MHz |
| C1 + C2 | under 30 pF of kit MIM (about 2 fF/um2); aimed at 25 pF or less |

## The pump follows the band

The loop gain is I_CP K_VCO. With one pump current the ring's K_VCO alone spread the gain by
about 9 over the corners (failure note 50). In the starved ring f rises with the starve current,
(1 + BAND) units of the bias cell's reference plus the fine current, and at a given frequency
K_VCO is lower by nearly the factor that the band raises that current; so ugari_cp made its
current from the band code, I_CP = (1 + 0.75 BAND) I_u: one whole unit always on and binary
weights of 0.75 unit, I_u one copy of the bias cell's CPB current (7.6 uA of charge gain at tt
band 2, benches/cp_gain.sp, schematic, with MPCP 0.86/0.3 um then). The weights come from the
current that puts each corner's measured point at 2 MHz (bw_pm solved for I_CP with the model
bench's settled K_VCO and each corner's measured filter, clean CI run, schematic): about 1.2
units at ff band 0, 2.2 and 2.5 at tt bands 1 and 2, 4.0 and 4.8 at ss bands 3 and 5, a line of
about 0.75 unit a band through about 1 unit. The earlier 0.75 + BAND had been sized with the
tuning bench's K_VCO, twice the settled one at ff, and gave ff 1.29 MHz and 47.0 deg. What is
left is the step of the band code between 640 and 800 MHz at one corner (tt: band 1 at 640, band
2 at 800 MHz). On the sink-fed rings the ring current is (2 + BAND) band units plus the fine
current, and ugari_cp gives I_CP = (2 + 0.75 BAND) I_u, two whole units always on, with MPCP
0.52/0.3 um (about 5.4 uA of charge gain a unit at tt, the cell's note; section "Chosen
values").

## Inputs, and where they come from

| input | source |
|---|---|
| band, VCTRL and K_VCO at 640 and 800 MHz, per corner | the corner's tuning run (benches/tuning.sp: 16 bands x 0.4..1.4 V in 0.2 V steps; schematic). Band: the one whose frequency at vdd/2 is nearest the target (the band search's rule); VCTRL by interpolation; K_VCO the local slope (secants of the neighbouring points interpolated at that VCTRL) |
| I_CP at that band and VCTRL | benches/cp_gain.sp through ugari_meas/pump.py (ugari_bias + ugari_pfd + ugari_cp + ugari_lf, FB +-50 ps from REF, net charge per reference cycle; schematic), rows of model/pump_icp.dat |
| MIM density | 2.03 fF/um2 (kit model, tt: 20 x 20 um gives 0.812 pF) |
| poly resistor | 995 ohm/um + 963 ohm (sky130_fd_pr__res_high_po_0p35, tt: 10 um 10.91 kohm, 30 um 30.81 kohm) |

The filter is chosen for all six points together: a grid over b = 1 + C1/C2 (6 .. 30) and
over the centre gain (the geometric mean of I_CP K_VCO over the points, times 0.6 .. 1.65),
each candidate put at 2 MHz with its peak phase there, rounded to what the kit draws; kept is
the one with the least worst bandwidth error whose phase margins are all at least 50 deg and
whose C1 + C2 stays within 25 pF (the smaller total on a tie).

Rerun when the ring or the pump changes: `make loopdesign TUNING=<folder of CORNER/tuning.dat>
ICP_TABLE=model/pump_icp.dat` (add `LOOPDESIGN_FLAGS=--drawn` to evaluate the drawn filter
instead). A band or VCTRL that the I_CP table does not hold fails with the pump command to
run (`python3 -m ugari_meas.pump --header H --netlist build/ugari_bias.spice
build/ugari_pfd.spice build/ugari_cp.spice build/ugari_lf.spice --vdd V --band B --vctrl V
--corner C --table model/pump_icp.dat`, about 2 to 4 minutes a point on one core).

The tuning bench's K_VCO (0.2 V steps) is not what the loop sees at ff: the model bench's
settled VCTRL search gives about half of it there (failure note 50). The drawn filter was
therefore chosen with `python3 model/loop_design.py --design --point NAME:KVCO:ICP:R:C1:C2
...`, one point per corner and frequency with the model bench's K_VCO (MHz/V) and filter
(kohm, pF) and the pump's I_CP (uA); the measured R, C1 and C2 enter each candidate as their
ratio to drawn()'s nominal values, so the points must come from a bench run of the filter that
drawn() holds (the values below were designed from a run of the earlier filter while drawn()
still held it). Without `--design` the same points are evaluated on the drawn filter.

## Chosen values (model/loop_design.py --design --point)

**On the sink-fed rings** (failure notes 118-120) the pump is (2 + 0.75 BAND) units with MPCP
0.52/0.3 um, and R1 is 16.4 kohm (L 15.5 um); C1 and C2 are as below. They were set from the
loopgain bench's measured bandwidths (signoff sim at each corner, schematic), not by a new run
of the design script; the kept design's bandwidths per corner are in the README's named run.
The table and text below are the design for the starved rings before.

| name | value |
|---|---|
| pump | 1 + 0.75 BAND units (ugari_cp) |
| R | 19.27 kohm: res_high_po_0p35, L = 18.4 um |
| C1 | 14.62 pF: 8 MIM squares of 30 x 30 um |
| C2 | 1.40 pF: one MIM of 30 x 23 um |
| C1 + C2 | 16.02 pF |
| zero / third pole | 0.565 MHz / 6.46 MHz (b = 11.4), nominal kit values |

The design's points: K_VCO and the filter's spread at each corner from the clean CI run's model
bench (settled VCTRL search; filter measured before this change: tt 16.86 kohm / 14.55 pF /
1.82 pF, ss 19.41 / 16.32 / 2.04, ff 14.49 / 12.87 / 1.61, taken as ratios to the then drawn
filter), I_CP from benches/cp_gain.sp with the (1 + 0.75 BAND) pump and mult 3 cascodes
(scratch runs, schematic): tt 800 MHz 335 MHz/V and 18.90 uA, tt 640 MHz 393 MHz/V and
12.48 uA, ss 800 MHz 196 MHz/V and 30.62 uA, ss 640 MHz 236 MHz/V and 19.88 uA, ff 800 MHz
647 MHz/V and 9.68 uA, ff 640 MHz 629 MHz/V and 9.68 uA. Over C1 of 6 .. 8 squares, C2 of 18
.. 30 um and R of 15 .. 23 um, the least worst bandwidth error was 12.3 % (C1 7 squares, C2
24 um, R 18.8 um, 52.6 deg); the drawn values keep C1 and give 13.0 % and at least 54.9 deg
(model), the phase margin's margin being the better buy.

The model bench with the drawn cells (`signoff sim signoff/ugari.toml model --corner C`,
schematic; bandwidth and phase margin from bw_pm, model) gives:

| corner | 800 MHz: band, K_VCO, I_CP, bandwidth, PM | 640 MHz: band, K_VCO, I_CP, bandwidth, PM | R / C1 / C2 measured |
|---|---|---|---|
| tt_025C_1v80 | 2, 335.3 MHz/V, 18.88 uA, 2.167 MHz, 56.8 deg | 1, 393.1 MHz/V, 12.48 uA, 1.740 MHz, 56.9 deg | 19.24 kohm / 14.55 pF / 1.400 pF |
| ss_105C_1v71 | 5, 196.3 MHz/V, 30.53 uA, 2.242 MHz, 54.8 deg | 3, 236.3 MHz/V, 19.82 uA, 1.821 MHz, 56.4 deg | 22.16 kohm / 16.32 pF / 1.572 pF |
| ff_n40C_1v89 | 0, 647.3 MHz/V, 9.53 uA, 1.935 MHz, 56.1 deg | 0, 629.2 MHz/V, 9.53 uA, 1.889 MHz, 55.9 deg | 16.53 kohm / 12.87 pF / 1.237 pF |

Worst bandwidth error 13.0 % (tt, 640 MHz, low side), least phase margin 54.8 deg (ss,
800 MHz), against the specification's 30 % and 50 deg. Not included: other temperatures of
each corner, mismatch, the extracted layout.

docs/loopctl.md has the pump's own runs. benches/loop.py takes its run length from
pump_units(band) x I_CP_EFF_PER_UNIT and drawn(), which now mean (2 + 0.75 BAND) x 5.42 uA and
the filter with R1 15.5 um.

## Behavioural step response (model/loop_behav.sp)

Run with the earlier design (2-unit pump, R 14.89 kohm, C1 20.10 pF, C2 1.52 pF; not rerun
with the values above). Reference phase step of 90 output degrees (1/32 of a reference cycle) at 1 us, K_VCO 411 MHz/V, V0 0.84 V, time step 2 ps, trap: the output phase error stays within
5 output degrees from **0.593 us** after the step (`lock_time_us`); at the end of the run it is
-0.36 degrees (`err_end`), the residue of the 2 ps time step on the edge-count PFD, and VCTRL
is back at 0.840 V. That agrees with the linear model (0.578 us). Run: ngspice -b model/loop_behav.sp (model figure,
not a transistor result).

## Limits of this model

- The PFD is exact while the phase error stays within one reference cycle (the step response
  here). At large frequency errors a real PFD forgets edges; the edge-count form does not.
- No reset overlap, CP mismatch, zero-offset charge or CP current against VCTRL: the
  transistor PFD + CP give a net charge of -5.7 .. +0.9 fC per cycle at zero phase offset over
  the control range and corners, and an effective gain of 31 .. 37 uA (docs/loopctl.md).
- K_VCO is one number at the lock point; the ring's gain varies over the control range.
- No injection: the main ring and its pulse switch are outside this loop, as in the IP.
