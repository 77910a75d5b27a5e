# Loop control cells: PFD, charge pump, loop filter

Three xschem leaf cells of the replica loop, `cells/ugari_pfd.sch`, `cells/ugari_cp.sch` and
`cells/ugari_lf.sch` (netlists `build/ugari_*.spice` from `make netlists`), and the loop design
that sets the charge pump's current and the filter (`model/loop_design.py`, `model/README.md`).
Every figure below comes from a transistor-level simulation of the schematics (kit devices with
junction areas; no estimated wire loads in these three cells) unless it says "model". The runs
are scratch benches in `/tmp/run_loopctl/` (decks named with each table); they are not part of
the project's sign-off benches yet.

**Committed values.** The measurements below were made with a 4-unit charge pump (40 uA
nominal) and the filter for a K_VCO of 227 MHz/V. The ring's final K_VCO at tt is 411 MHz/V
(docs/ring.md), so the committed cells carry the loop design for that gain (model/README.md):
2 units (17.7 uA effective in the loop design: the 4-unit figure halved; the 2-unit pump with the
bias cell measures 17.1 uA DC and a charge gain of 17.1 uA at tt, 15.0 at ss, 21.1 at ff, in the
section on start-up from CP_EN below),
R1 14.9 kohm (L 14 um), C1 20.1 pF (11 squares), C2 1.52 pF (30 x 25 um). The PFD is unchanged.

Corners: tt 1.8 V 25 C (also -40 and 105 C where temperature matters), ss 1.71 V 105 C with
high resistors and capacitors, ff 1.89 V -40 C with low resistors and capacitors; models as the
sign-off header loads them (`/tmp/run_loopctl/corners/{tt,ss,ff}.spice`).

Bench conventions: REF and FB come from pulse sources with 50 ps edges through 50 ohm into a
two-inverter driver of kit transistors (P 2 um, N 1 um). The bias cell is stood in for by an
ideal 10 uA into an NMOS diode equal to the bias cell's CPB diode (nfet W 2 L 1); this source
is the bench's, not the IP's. The CP drives either a voltage source through an ammeter (charge
and current benches) or the loop filter cell (loop bench).

## Design reference

The loop follows the replica loop of "Study on Phase Locked Loop using Injection-Locked Ring
Oscillator" (J. Han, 2018), section 4.3 (figure 4.24: a conventional charge-pump loop locks the
replica, the loop filter is first held at an initial voltage for the coarse search), with the
tristate PFD with a delay in its reset path of its section 2.3.1 (no dead zone), the charge
pump of section 2.3.2 and the passive second-order filter of section 2.3.3.

## ugari_pfd: tristate PFD

**Topology.** One set / reset state cell per input (REF for UP, FB for DN):
- arming node A: charged through two series PMOS while the input and RST are both low,
  cleared by an NMOS on RST. After a reset with the input still high A stays low, so the same
  high phase cannot set the state again;
- state node B (active low): pulled low through a two-NMOS stack (input, A) at the input's
  rising edge once armed; pulled high only through a PMOS gated by A, that is by the reset;
  a weak keeper (W 0.42 L 1, driven by its own inverter) holds B between those events, so the
  state lasts from the input edge to the reset whatever the input's duty cycle;
- reset: NOR of the two B nodes, then two inverters (the deliberate delay) to RST. The reset
  loop keeps UP and DN high together for 0.38 ns at tt at zero phase error, so the charge
  pump's switches settle fully in every cycle: no dead zone;
- outputs: B -> inverter -> inverter -> UPB, and B -> transmission gate -> inverter -> UP,
  so UP/UPB (DN/DNB) are complements through two equal stages.

Why this form: a static NAND-only state cell cannot hold UP past its input's high phase (it
lost frequency detection, failure note 27); a full static master-slave flip-flop costs twice
the devices and a longer reset loop. The dynamic arming node holds for at most one input high
phase (5 ns at 100 MHz); in standby the charge pump is off (CP_EN), so a drifting A there does
no harm.

**Sizes.** Logic N 0.42..1 um, P 1 um, L 0.15 um (loads are only the next gates); keeper
W 0.42 L 1 (a tenth of the drive that overrides it); output inverters P 2 / N 1 um (each output
drives four CP switch gates, about 8 fF with wiring); transmission gate N 0.5 / P 1 um (copies
the first inverter's delay); delay inverter D1 P 0.84 / N 0.42 at minimum length (L = 1 um
gave 1.2 ns of overlap, failure note 25), D2 P 2 / N 1 drives the four RST gates.

**Measured** (deck `/tmp/run_loopctl/dzh_<corner>_<temp>_<vctrl>.sp`, 11 REF/FB offsets in one
deck, third reference cycle):

| corner | UP / DN width at zero offset | UP-UPB crossing skew |
|---|---|---|
| tt 25 C | 378 / 399 ps | 10 ps |
| ss 105 C | 475 / 500 ps | 9 ps |
| ff -40 C | 344 / 364 ps | 13 ps |

Frequency detection (deck `/tmp/run_loopctl/lf_loop_<corner>.sp`, instance 3: FB at 90 MHz
against REF at 100 MHz, PFD + CP + LF): the share of each 10 ns window with UP high grew
0.04, 0.15, 0.26, 0.36, 0.48, 0.59, 0.70, 0.81, 0.92, 0.97 (tt; ss and ff within 0.02 of these)
and restarted at 0.07 after the cycle slip; DN stayed at the 0.03 .. 0.05 of the reset overlap.

## ugari_cp: current-steering charge pump

**Topology.** The NMOS mirror gates sit on CPB itself (gate of the bias cell's 10 uA NMOS
diode, nfet W 2 L 1). The mirrors, the PMOS reference and the cascode biases therefore run
whenever the bias cell runs (EN high) and carry no current in standby (EN low: the bias cell
pulls CPB to VSS). CP_EN gates only the steering: each of the four switch gates is driven
from the PFD through a transmission gate that CP_EN opens (N 1 / P 2 um); with CP_EN low the
gates are held (output switches off, dump switches on), so both directions run into their
dump branches and VCTRL gets no current, while every mirror and cascode node stays at its
operating point.
- Down: NMOS mirror (2 units, always on) -> node NC -> switch (gate DNS, from DN) -> cascode
  -> VCTRL, or switch (gate DNBS, from DNB) -> equal cascode -> VDD (dump).
- Up: PMOS mirror (2 units, always on) -> node PC -> switch (gate UPBS, from UPB) -> cascode
  -> VCTRL, or switch (gate UPS, from UP) -> equal cascode -> VSS (dump).
- PMOS reference: one NMOS unit (with a switch like the down path's, held on, and its
  cascode) feeds a PMOS diode built like one up unit (mirror, switch held on, cascode; diode
  taken at the cascode's drain), so up and down units see equal drain voltages (failure
  note 24).
- Cascode gates: VBPC from a PMOS diode W 1 L 2 into a kit resistor (xhigh poly 0.35 x 8 um)
  and an NMOS (W 2) gated by CPB; VNC from a PMOS (W 0.42) gated by that resistor's foot
  (NPB, near VSS when the branch runs, near VDD when it does not) through an equal resistor
  into an NMOS diode W 1 L 2. The chain is fed forward from CPB: no loop (failure note 22),
  no current when CPB is at VSS.

Before this change (failure note 65) CP_EN switched the whole pump: NB (the mirror gates)
through a transmission gate from CPB and pulled to VSS, VBP pulled to VDD and both cascode
biases off. After CP_EN rose, VBP (the gates of the PMOS diode and both up units, about 1.3 pF)
slewed down from VDD on the 10 uA reference and took about 100 ns, while the NMOS side was
up in about 5 ns: the pump gave about 7 fC of net down charge a cycle for five cycles.

**Why current steering.** The first version switched the mirrors' sources: each switching
event moved the source node by 0.55 V and dragged the mirror gates through their 1 pF of
gate capacitance; the charge slope was 2 uA instead of 37 uA (failure note 20). Steering keeps
the mirrors always on and their drain and gate nodes still; the switches sit below cascodes,
which shield VCTRL from their charge. CP_EN now acts on the switch gates only, for the same
reason: the mirrors' nodes never start from zero when the loop closes.

**Sizes.** Unit 10 uA; 2 units per direction (the loop design's choice). N mirror = the CPB
diode (W 2 L 1; x2 output, x1 reference) so the ratio holds (failure note 26); P mirror
W 24 L 2 nf 4 (overdrive about 0.15 V, long for matching and flicker noise). Cascodes L 0.5,
N W 4, P W 8 (x2): small source capacitance, since the charge the cascode's source shares at
each switching event sets the gain loss and the zero-offset charge (failure note 23); the
wider P keeps the top of the range at ss. Switches W 1 L 0.15: a few mV of drop. Gate
transmission gates N 1 / P 2 um: a few kohm into the few fF of a switch pair, equal in all
four paths so UP/UPB and DN/DNB still cross together; holds W 0.42. Bias diodes W 1 L 2 place
NC near 0.26 V and PC near VDD - 0.3 V at tt.

**DC up/down currents, 4-unit pump with an ideal 10 uA reference** (older figures, see
"Committed values"; deck `/tmp/run_loopctl/cp_dc_<corner>.sp`: UP or DN held on, VCTRL
swept 0.2..1.6 V by a source; "mismatch" = (up - dn) / mean):

| corner | at 0.40 V up / dn | at 0.90 V up / dn | at 1.40 V up / dn | mismatch over 0.40..1.40 V |
|---|---|---|---|---|
| tt 25 C | 36.61 / 36.52 uA | 36.60 / 36.64 uA | 36.51 / 36.69 uA | -0.49 .. +0.25 % |
| tt -40 C | 36.04 / 35.99 uA | 36.03 / 36.10 uA | 35.99 / 36.16 uA | -0.45 .. +0.14 % |
| tt 105 C | 36.95 / 36.71 uA | 36.95 / 36.97 uA | 36.75 / 37.03 uA | -0.74 .. +0.65 % |
| ss 105 C | 35.89 / 35.69 uA | 35.87 / 35.94 uA | 35.23 / 36.02 uA | -2.21 .. +0.56 % |
| ff -40 C | 36.74 / 36.68 uA | 36.73 / 36.77 uA | 36.72 / 36.81 uA | -0.24 .. +0.16 % |

Both switches off: below 0.03 nA over 0.4..1.4 V at every corner; CP_EN low with both switches
on: below 0.12 nA (ss 105 C). The 4 units give 36.6 uA at tt, 8.5 % below 4 x 10 uA: each unit's
mirror sits at about 0.3 V drain voltage, near the edge of saturation, against the CPB
diode's 0.75 V.

**Control range the CP holds** (same runs; range around 0.9 V where up and down match within
3 % and each stays within 3 % of its 0.9 V value; the sweep starts at 0.2 V):

| corner | range |
|---|---|
| tt 25 C | 0.28 .. 1.54 V |
| tt -40 C | 0.24 .. 1.56 V |
| tt 105 C | 0.32 .. 1.52 V |
| ss 105 C | 0.32 .. 1.42 V |
| ff -40 C | 0.24 .. 1.60 V |

So the control range VCTRL = 0.40 .. 1.40 V is confirmed at every corner, with the least margin
at ss 105 C at the top (20 mV) and at 105 C at the bottom (80 mV). Above 1.42 V at ss the up
current falls (PMOS headroom: 1.71 V - VCTRL for mirror, switch and cascode).

**Start-up from CP_EN and 2-unit figures** (bench `/tmp/work/cp/{b,a}_<corner>.sp`, written
by `gen.py`: ugari_bias + ugari_pfd + ugari_cp + ugari_lf as connected in
spice/ugari_core.spice, three instances with FB 0, +50 and -50 ps from REF (pulse sources,
100 MHz, 100 ps edges, 50 ohm), VCTRL = VC1 = 0.81 V by .ic, EN high, CP_EN rising at 50 ns
(200 ps edge, 1 kohm), 200 ns, trap, 5 ps step; charge from an ammeter in the pump's output,
per cycle from 0.5 ns before each REF edge; b = before this change, a = after). "Step" is
VCTRL from 49 to 54.5 ns (CP_EN alone); "cycles 1-5" the VCTRL change per cycle from 49 ns to
the sixth edge; "q" the net charge per cycle (up positive); slope = (q(+50) - q(-50)) / 100
ps and q at 0 ps from cycles 11-14 (after VBP has settled in the old pump too).

| corner | pump | step at CP_EN | VCTRL, cycles 1-5 (0 / +50 / -50 ps) | q, cycles 1-10, mean (0 / +50 / -50) | slope | q at 0 ps | static offset |
|---|---|---|---|---|---|---|---|
| tt 25 C 1.8 V | before | -0.03 mV | -1.63 / -1.56 / -1.81 mV a cycle | -3.56 / -3.06 / -4.38 fC | 16.7 uA | +0.08 fC | -4.5 ps |
| tt 25 C 1.8 V | after | 0.00 mV | +0.19 / +0.39 / -0.02 mV a cycle | +0.53 / +1.34 / -0.34 fC | 17.1 uA | +0.57 fC | -34 ps |
| ss 105 C 1.71 V | before | +0.17 mV | -1.74 / -1.67 / -1.88 mV a cycle | -3.57 / -3.12 / -4.23 fC | 14.5 uA | +0.51 fC | -35 ps |
| ss 105 C 1.71 V | after | 0.00 mV | +0.21 / +0.39 / +0.03 mV a cycle | +0.63 / +1.35 / -0.12 fC | 15.0 uA | +0.64 fC | -43 ps |
| ff -40 C 1.89 V | before | -0.23 mV | -1.92 / -1.84 / -2.16 mV a cycle | -4.68 / -4.05 / -5.75 fC | 20.9 uA | -1.06 fC | +51 ps |
| ff -40 C 1.89 V | after | 0.00 mV | +0.08 / +0.32 / -0.18 mV a cycle | +0.05 / +1.04 / -1.04 fC | 21.1 uA | +0.12 fC | -5.6 ps |

Before: cycles 1 to 5 each gave -7 to -9 fC whatever the offset (the reset overlap's down
current with the up side still off), VCTRL fell 11 to 15 mV below its preset (lowest near
105 ns) and the charge turned normal from about 115 ns; after the change VCTRL stays within
0.5 to 3.5 mV of its preset (the per-cycle ripple on C2). VBP at tt: 1.80 V at 50 ns, 1.75 V at 54 ns, 1.23 V at 75 ns, 0.77 V
at 95 ns, 0.64 V after about 110 ns; NB, VNC and VBPC settled within 5 ns. After: VBP within
0.1 mV of 0.641 V throughout, each cycle's charge within 0.4 fC of the steady value from the
first cycle (the first cycle is 0.4 fC lower at 0 ps: the output cascodes' source nodes start
from their long-off levels, NSO 0.76 V and PSO 0.91 V at tt). The PFD's UP and DN widths are
the same in the first and the later cycles (tt: 375 / 390 ps before, 390 / 390 ps after; the
transmission gates load UP slightly differently). The zero-offset charge moved by +0.5 fC at
tt, +0.13 fC at ss and +1.2 fC at ff (to +0.57, +0.64, +0.12 fC), inside the +-1.7 fC of the
table below. The charge gain follows the bias cell's CPB current over corners (14.5 .. 21 uA),
not the pump.

DC currents with the bias cell's CPB (deck `/tmp/work/cp/dc_<corner>_{orig,new}.sp`, UP or DN held
on, CP_EN high, VCTRL from a source; mismatch = (up - dn) / mean): before / after within
0.005 uA of each other at every point.

| corner | 0.40 V up / dn | 0.90 V up / dn | 1.40 V up / dn | mismatch 0.4 / 0.9 / 1.4 V |
|---|---|---|---|---|
| tt 25 C | 17.12 / 17.08 uA | 17.12 / 17.14 uA | 17.08 / 17.16 uA | +0.23 / -0.11 / -0.44 % |
| ss 105 C | 15.22 / 15.16 uA | 15.22 / 15.24 uA | 15.03 / 15.26 uA | +0.44 / -0.10 / -1.53 % |
| ff -40 C | 19.60 / 19.57 uA | 19.60 / 19.62 uA | 19.59 / 19.65 uA | +0.19 / -0.12 / -0.32 % |

Both switches off, or CP_EN low with UP and DN on: below 0.02 nA into VCTRL at 0.4 .. 1.4 V.
Supply current of the pump (deck `/tmp/work/cp/sb_*.sp`): EN high and CP_EN low 59 uA at
tt (the pump's bias now runs while the filter is preset; before, about 0); EN low 26 nA at
tt 25 C, 39 nA at ss 105 C, 0.9 uA at ff 105 C (before: below 1 nA): in standby the cascode
bias's PMOS MPBS sees the 0.48 V that the unpowered diode MPCB settles to.

## PFD + CP together: dead zone and matching in time

Deck `/tmp/run_loopctl/dzh_<corner>_<temp>_<vctrl>.sp` (ugari_pfd + ugari_cp, 11 instances, FB
lagging REF by -200, -50, -20, -10, -5, 0, 5, 10, 20, 50, 200 ps; CP output held at VCTRL by a
source through an ammeter; net charge over the third reference cycle, up positive; time step
5 ps, trap). "Slope" = least-squares slope of charge against offset over -50..+50 ps (the
effective charge-pump gain); "static offset" = the offset at which the net charge is zero (the replica's
static phase offset; positive: FB lags REF).

| corner | VCTRL | charge at zero offset | slope | slope +20/+50 ps / -20/-50 ps | static offset | charge rises with offset at every step |
|---|---|---|---|---|---|---|
| tt | 0.4 V | +0.51 fC | 38.2 uA | 33.7 / 43.6 uA | -13 ps | yes with a 1 ps step (see below) |
| tt | 0.9 V | +0.45 fC | 35.4 uA | 33.6 / 37.7 uA | -13 ps | yes |
| tt | 1.4 V | -1.27 fC | 39.5 uA | 39.4 / 40.3 uA | +32 ps | yes |
| ss | 0.4 V | +0.64 fC | 36.3 uA | 34.8 / 36.1 uA | -18 ps | yes |
| ss | 0.9 V | +0.88 fC | 33.9 uA | 33.3 / 34.7 uA | -26 ps | yes |
| ss | 1.4 V | -5.67 fC | 36.6 uA | 35.7 / 37.5 uA | +155 ps | yes |
| ff | 0.4 V | -1.08 fC | 38.6 uA | 31.5 / 48.7 uA | +28 ps | yes |
| ff | 0.9 V | -1.26 fC | 39.0 uA | 36.8 / 42.1 uA | +32 ps | yes |
| ff | 1.4 V | -1.65 fC | 40.8 uA | 39.4 / 43.0 uA | +40 ps | yes |

No dead zone: offsets of 5 and 10 ps give net charges of the expected sign and size in every
case but one step at tt 0.4 V, where +5 ps gave 0.11 fC less than 0 ps, within the
integration error of a 5 ps time step (Icp x 5 ps = 0.18 fC); the rerun of that deck with a
1 ps step and tight tolerances (`/tmp/run_loopctl/dzfine_tt_25_0.4.sp`) gives -7.25, -1.57,
-0.36, +0.04, +0.23, +0.42, +0.61, +0.78, +1.12, +2.14, +6.77 fC for the eleven offsets:
monotonic, 37 .. 38 uA per step down to 5 ps, zero-offset charge +0.42 fC.
The effective gain, 34 .. 41 uA over corners and range, is what the loop design uses (35.4 uA,
tt 0.9 V); the bandwidth moves with it by -4 .. +15 %.

Zero-offset charge: within +-1.7 fC except at ss 1.4 V (-5.7 fC, static offset 155 ps, that is
45 degrees of the replica's 800 MHz phase). The output current shows tails of several
nanoseconds after each pulse: most likely the output cascodes' source nodes, which drift
while their switch is off and recharge through VCTRL; near the top of the range at ss the
PMOS branch also has the least headroom. The DC mismatch explains only 0.4 fC of it.

## ugari_lf: loop filter with preset

**Topology.** R1 (res_high_po_0p35, L 14 um, 14.9 kohm) from VCTRL to VC1, C1 (MIM, 11 squares
of 30 x 30 um, 20.1 pF) from VC1 to VSS, C2 (MIM 30 x 25 um, 1.52 pF) from VCTRL to VSS. Preset:
LF_PRE high switches on a divider of two equal poly resistors (0.35 x 21 um, 22 kohm each)
between VDD and VSS and connects its midpoint to VCTRL and to VC1 through transmission gates
(N 2 / P 4 um); LF_PRE low opens the gates and both ends of the divider, which then draws no
current. C1 + C2 = 21.6 pF of MIM (about 10,650 um2). These are the committed values, from
`model/loop_design.py` with K_VCO = 411 MHz/V (model/README.md); the figures that follow were
measured on the earlier filter (R1 12.6 um, 13.5 kohm; C1 12 squares, 21.9 pF; C2 30 x 28 um,
1.71 pF) and have not been rerun on the committed one.

**Earlier values** from `model/loop_design.py` with K_VCO = 227 MHz/V (the replica ring's gain at tt,
band 3, lock point VCTRL = 0.96 V, from the ring's tuning bench `benches/tuning.sp` at tt) and
the effective I_CP = 35.4 uA: bandwidth 2.00 MHz, phase margin 59.9 deg, zero 0.54 MHz, third
pole 7.45 MHz (model).

**Preset** (deck `/tmp/run_loopctl/lf_pre_<corner>.sp`: two filters from VCTRL = VC1 = 0 and
from VDD, LF_PRE high 0.1 .. 2.1 us):

| corner | VDD / 2 | end of preset, from 0 V: VCTRL / VC1 | from VDD: VCTRL / VC1 | to 1 % of VDD / 2, from VDD | divider current, LF_PRE high / low | VCTRL 1.9 us after release |
|---|---|---|---|---|---|---|
| tt 25 C | 0.900 V | 0.8886 / 0.8884 V | 0.8919 / 0.8923 V | 1.23 us | 39.9 uA / 9 pA | -0.2 mV |
| ss 105 C | 0.855 V | 0.8416 / 0.8406 V | 0.8545 / 0.8559 V | 1.62 us | 32.8 uA / 0.18 nA | -0.9 mV (VC1 and VCTRL still sharing) |
| ff -40 C | 0.945 V | 0.9329 / 0.9328 V | 0.9332 / 0.9332 V | 0.90 us | 48.8 uA / 7 pA | -0.1 mV |

The preset lands about 1.3 % below VDD / 2 (the divider's PMOS switch drops more than its NMOS
one), inside the middle of the control range at every corner; 2 us of LF_PRE leaves the two
starting points 3 mV (tt) to 13 mV (ss) apart.

**Together with PFD + CP** (deck `/tmp/run_loopctl/lf_loop_<corner>.sp`: ugari_pfd +
ugari_cp + ugari_lf, VCTRL = VC1 = 0.9 V at the start, 12 reference cycles):

| corner | VCTRL change, FB lags 100 ps | FB on time | FB leads 100 ps | FB at 90 MHz | VCTRL ripple p-p, on time (last two cycles) |
|---|---|---|---|---|---|
| tt 25 C | +4.6 mV | -0.1 mV | -5.5 mV | +233 mV | 3.2 mV |
| ss 105 C | +7.5 mV | +2.4 mV | -3.2 mV | +261 mV | 2.5 mV |
| ff -40 C | +3.5 mV | -1.1 mV | -6.5 mV | +200 mV | 4.8 mV |

Signs as expected: FB late gives up charge, FB early down charge, a slower FB (frequency
error) keeps pumping up through cycle slips. Twelve cycles of 100 ps at 35 uA are 42 fC,
1.8 mV on C1 + C2; VCTRL shows more because the last pulses still sit on C2 (its charge
moves to C1 with R1 C1 C2 / (C1 + C2) = 21 ns). The on-time instance moves by the zero-offset
charge of each corner. The ripple is the zero-offset charge and the pulse shapes on C2.

## Runs that made these figures

| what | deck (scratch) | corners |
|---|---|---|
| CP DC currents, range | /tmp/run_loopctl/cp_dc_{tt,ss,ff}.sp (writer cp_dc.py, summary cp_range.py) | tt -40/25/105 C, ss 105 C, ff -40 C |
| PFD + CP charge against offset | /tmp/run_loopctl/dzh_*.sp (writer pfdcp_dz.py, summary dz_summary.py) | tt, ss, ff at 0.4 / 0.9 / 1.4 V |
| dead-zone check, fine step | /tmp/run_loopctl/dzfine_tt_25_0.4.sp | tt 0.4 V |
| PFD + CP + LF | /tmp/run_loopctl/lf_loop_{tt,ss,ff}.sp (writer loopctl_lf.py) | tt, ss, ff |
| LF preset | /tmp/run_loopctl/lf_pre_{tt,ss,ff}.sp | tt, ss, ff |
| CP start-up from CP_EN, charge gain, 2-unit DC currents, supply current | /tmp/work/cp/{b,a}_{tt,ss,ff}.sp, dc_*_{orig,new}.sp, sb_*.sp (writers gen.py, gen_dc.py; summary summ.py, ana.py) | tt 25 C, ss 105 C, ff -40 C (standby also ff 105 C) |
| loop design | model/loop_design.py | (model) |
| behavioural step | model/loop_behav.sp | (model) |

Not run: mismatch (Monte Carlo) of the charge pump's units; the ss corner at -40 C and the ff
corner at 105 C; the cells inside the whole loop (that is the loop bench's).

## Open points

- Standby leakage of the pump rose from below 1 nA to 26 nA at tt and 0.9 uA at ff 105 C
  (MPBS, see "Start-up from CP_EN"); a longer or stacked MPBS, or a standby pull-up of NPB,
  would bring it back.
- The whole-loop bench of failure note 65 has not been rerun with the new pump.

- The zero-offset charge at the top of the range at ss (-5.7 fC) would shrink if the output
  cascode's source node were held at its on voltage while off (cascode gate switched to the
  rail, source tied to the reference branch's equal node); not done.
- The effective charge-pump gain (34 .. 41 uA) is below the DC current only a little now, but
  differs between the up and down sides at 0.4 V (34 / 44 uA at tt); the model uses one value.
- The bias cell's CPB diode (nfet W 2 L 1) and the charge pump's NMOS unit must stay equal; a
  change to either is a change to both.
