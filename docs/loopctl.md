# Loop control cells: PFD, charge pump, loop filter

Three xschem leaf cells of the replica loop, `cells/ugari_pfd.sch`, `cells/ugari_cp.sch` and
`cells/ugari_lf.sch` (netlists `build/ugari_*.spice` from `make netlists`), and the loop design
that sets the charge pump's current and the filter (`model/loop_design.py`, `model/README.md`).
Every figure below comes from a transistor-level simulation of the schematics (kit devices with
junction areas; no estimated wire loads in these three cells) unless it says "model". The runs
are scratch benches in `/tmp/run_loopctl/` (decks named with each table); they are not part of
the project's sign-off benches yet.

**Committed values.** The charge pump's current follows the band code, (0.75 + BAND) units of
the bias cell's CPB current per direction, and the filter is R1 16.9 kohm (L 16 um), C1 14.6 pF
(8 squares), C2 1.83 pF (30 x 30 um), designed for every corner at 640 and 800 MHz from the
measured K_VCO and I_CP: next section. The sections after it were measured on earlier states of
the cells and say which: a 4-unit pump (40 uA nominal) with the filter for 227 MHz/V, and the
2-unit pump (17.1 uA of charge gain at tt, 15.0 at ss, 21.1 at ff) with the filter for
411 MHz/V (R1 14.9 kohm, C1 20.1 pF, C2 1.52 pF). The PFD is unchanged.

Corners: tt 1.8 V 25 C (also -40 and 105 C where temperature matters), ss 1.71 V 105 C with
high resistors and capacitors, ff 1.89 V -40 C with low resistors and capacitors; models as the
sign-off header loads them (`/tmp/run_loopctl/corners/{tt,ss,ff}.spice`).

Bench conventions: REF and FB come from pulse sources with 50 ps edges through 50 ohm into a
two-inverter driver of kit transistors (P 2 um, N 1 um). The bias cell is stood in for by an
ideal 10 uA into an NMOS diode equal to the bias cell's CPB diode (nfet W 2 L 1); this source
is the bench's, not the IP's. The CP drives either a voltage source through an ammeter (charge
and current benches) or the loop filter cell (loop bench).

## Band-weighted charge pump and the loop per corner (current design)

**What changed.** ugari_cp's current follows the band code: I_CP = (0.75 + BAND) units, an
always-on offset of 0.75 unit and 1, 2, 4, 8 units per direction switched by BAND0..3 (band
switches in the mirrors' drains, complements made by local inverters), each unit a copy of
the bias cell's CPB current (port list UP UPB DN DNB VCTRL CP_EN CPB BAND0 BAND1 BAND2 BAND3
VDD VSS; spice/ugari_core.spice passes the core's band code). The mirrors, cascode biases
and CP_EN's gating of the steering only (failure note 65) are as before. ugari_lf now holds
R1 16.9 kohm (L 16 um), C1 14.6 pF (8 squares), C2 1.83 pF (30 x 30 um), from
model/loop_design.py for the six points below (model/README.md, "Loop design"). Why: with one
pump current the ring's K_VCO alone spread the loop gain by about 9 over the corners (failure
note 50); in the starved ring a slow corner holds a frequency only in a higher band, and its
K_VCO is lower by nearly the factor that the band raises the starve current, so a pump current
that follows the band keeps I_CP K_VCO within a factor of 2.0 over the corners and both
frequencies.

**Oscillator gain per band** (tuning runs: benches/tuning.sp as scratch copies with plain
ngspice and the corner's models, `.temp` and `.param vdd` in front, ring cells as netlisted
at 09:10 UTC of the run day: the ring as drawn, ugari_buf with its earlier input bias; schematic; K_VCO the local slope of the 0.2 V points at that VCTRL).
Every band that holds 640 or 800 MHz within 0.4..1.4 V:

| corner | band | f at vdd/2 | 640 MHz: VCTRL / K_VCO | 800 MHz: VCTRL / K_VCO |
|---|---|---|---|---|
| tt_025C_1v80 | 0 | 539 MHz | 1.070 V / 490 MHz/V | - |
| tt_025C_1v80 | 1 | 709 MHz | 0.716 V / 344 MHz/V | 1.134 V / 366 MHz/V |
| tt_025C_1v80 | 2 | 823 MHz | - | 0.846 V / 403 MHz/V |
| ss_105C_1v71 | 2 | 574 MHz | 1.059 V / 281 MHz/V | - |
| ss_105C_1v71 | 3 | 670 MHz | 0.719 V / 205 MHz/V | - |
| ss_105C_1v71 | 4 | 738 MHz | - | 1.118 V / 209 MHz/V |
| ss_105C_1v71 | 5 | 813 MHz | - | 0.788 V / 184 MHz/V |
| ff_n40C_1v89 | 0 | 791 MHz | 0.839 V / 1067 MHz/V | 0.951 V / 1229 MHz/V |

The band search takes the band whose frequency at vdd/2 is nearest the target: tt band 1
(640) and 2 (800), ss_105C_1v71 band 3 and 5, ff_n40C_1v89 band 0 for both.

**Charge gain per band** (benches/cp_gain.sp through ugari_meas/pump.py; schematic; three
slices of ugari_bias + ugari_pfd + ugari_cp + ugari_lf, FB on REF and +-50 ps, REF and FB
from pulse sources through 50 ohm into two-inverter drivers, VCTRL and C1 preset by .ic,
CP_EN rising at 20 ns; I_CP = (q(+50) - q(-50)) / 100 ps over cycles 3-8; q0 the zero-offset
charge per cycle):

| corner | band | VCTRL | I_CP (0.75 + BAND) | per unit | q0 | I_CP, ring weights (1 + BAND) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 0.716 V | 13.06 uA | 7.46 uA | +1.18 fC | 15.61 uA |
| tt_025C_1v80 | 2 | 0.846 V | 22.60 uA (22.61) | 8.22 uA | +1.33 fC | 25.19 uA |
| ss_105C_1v71 | 3 | 0.719 V | 24.58 uA | 6.55 uA | +1.75 fC | not run |
| ss_105C_1v71 | 5 | 0.788 V | 37.64 uA (37.65) | 6.55 uA | +2.16 fC | 39.21 uA |
| ff_n40C_1v89 | 0 | 0.839 V | 6.59 uA | 8.79 uA | +0.54 fC | not run |
| ff_n40C_1v89 | 0 | 0.951 V | 6.59 uA (6.60) | 8.79 uA | +0.52 fC | 9.64 uA (at 0.95 V) |

The 800 MHz rows are runs against the committed netlists (build/ after `make netlists`, the
drawn filter), the figures in brackets the same points with the same pump netlist and the
earlier filter; the 640 MHz rows ran with the earlier filter (the filter moves I_CP by less
than 0.1 %). The 1 + BAND column is the pump with the ring's own weights (offset unit equal to
the others), before the offset was cut to 0.75.

The per-unit gain falls at the lowest currents (7.5 uA a unit at tt band 1, 8.2 at band 2):
the charge each switching event shares with the cascodes' sources (failure note 23) is a
larger share of a small pulse. The 0.75 offset unit (N W 1.5 against the unit's 2, P three of
the unit's four fingers) gives 0.68 of the 1 + BAND figure at ff band 0, not 0.75.

**Bandwidth and phase margin** (model: model/loop_design.py's bw_pm with each corner's K_VCO
and I_CP above and the drawn filter at nominal kit values):

| corner | f | band | VCTRL | K_VCO | I_CP | bandwidth | phase margin |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 640 MHz | 1 | 0.716 V | 343.9 MHz/V | 13.06 uA | 1.429 MHz | 51.9 deg |
| tt_025C_1v80 | 800 MHz | 2 | 0.846 V | 403.5 MHz/V | 22.60 uA | 2.567 MHz | 52.0 deg |
| ss_105C_1v71 | 640 MHz | 3 | 0.719 V | 205.3 MHz/V | 24.58 uA | 1.572 MHz | 52.5 deg |
| ss_105C_1v71 | 800 MHz | 5 | 0.788 V | 183.9 MHz/V | 37.64 uA | 2.044 MHz | 53.1 deg |
| ff_n40C_1v89 | 640 MHz | 0 | 0.839 V | 1066.6 MHz/V | 6.59 uA | 2.070 MHz | 53.1 deg |
| ff_n40C_1v89 | 800 MHz | 0 | 0.951 V | 1228.9 MHz/V | 6.59 uA | 2.330 MHz | 52.7 deg |

Every point is within 2 MHz +-30 % (worst 28.6 %, tt 640 MHz) with at least 51.9 degrees.
The ring's own weights (1 + BAND) leave 31.9 % at best with the same search (model, from the
1 + BAND column above, the two points not run taken from the same corner's per-unit gain:
ss band 3 as 4 x 6.53 uA, ff 640 MHz as at 0.95 V); the remaining spread is the band code's step between 640
and 800 MHz at one corner. Not included: the corners' spread of the filter's R and C (ss has
high, ff low resistors and capacitors: the drawn values were taken at nominal), the main
ring's tuning (the replica's is used), other temperatures, and mismatch.

**Start-up after CP_EN** (same bench, zero-offset slice, VCTRL against its preset over the
first five cycles after CP_EN rises; runs against the committed netlists):

| corner | band, VCTRL | largest departure from the preset, cycles 1-5 | VCTRL change a cycle, cycles 1-5 | first five cycles' charge against the steady charge |
|---|---|---|---|---|
| tt_025C_1v80 | 2, 0.846 V | 1.99 mV | +0.39 mV | within 0.02 fC |
| ss_105C_1v71 | 5, 0.788 V | 3.28 mV | +0.64 mV | within 0.57 fC |
| ff_n40C_1v89 | 0, 0.951 V | 0.75 mV | +0.15 mV | within 0.83 fC |

No dip: VCTRL rises slowly from the first cycle on, carried by the zero-offset charge (+0.5 to
+2.2 fC a cycle, up), which first sits on C2 and then spreads to C1 (R1 C1 C2 / (C1 + C2) =
28 ns); the largest departure is that rise plus the per-cycle ripple on C2. Before the fix of
failure note 65 VCTRL fell 1.6 to 1.9 mV a cycle for five cycles.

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

**Sizes.** (This paragraph describes the 2-unit pump before the band weights; the section
"Band-weighted charge pump" gives the units now.) Unit 10 uA; 2 units per direction (the loop
design's choice then). N mirror = the CPB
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

**Topology.** R1 (res_high_po_0p35, L 16 um, 16.9 kohm) from VCTRL to VC1, C1 (MIM, 8 squares
of 30 x 30 um, 14.6 pF) from VC1 to VSS, C2 (MIM 30 x 30 um, 1.83 pF) from VCTRL to VSS (the
values of the section "Band-weighted charge pump"; the rest of this section was measured on
the earlier R1 14 um, C1 11 squares, C2 30 x 25 um and before that). Preset:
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
| tuning per band, K_VCO at 640 / 800 MHz | /tmp/work/pump/tun/{tt,ss,ff}/tuning.sp (benches/tuning.sp with the corner's header) | tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89 |
| band-weighted pump: charge gain, zero-offset charge, start-up after CP_EN | benches/cp_gain.sp via ugari_meas/pump.py: /tmp/work/pump/cpg/*/cp_gain.sp (design points), /tmp/work/pump/final/*/cp_gain.sp (committed netlists) | tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89 |
| loop design per corner | python3 model/loop_design.py --tuning (those tuning runs) --icp-table model/pump_icp.dat | (model) |
| loop design, one point | model/loop_design.py | (model) |
| behavioural step | model/loop_behav.sp | (model) |

Not run: mismatch (Monte Carlo) of the charge pump's units; the ss corner at -40 C and the ff
corner at 105 C; the cells inside the whole loop (that is the loop bench's).

## Open points

- Standby leakage of the pump rose from below 1 nA to 26 nA at tt and 0.9 uA at ff 105 C
  (MPBS, see "Start-up from CP_EN"); a longer or stacked MPBS, or a standby pull-up of NPB,
  would bring it back.
- The whole-loop bench of failure note 65 has not been rerun with the new pump, nor with the
  band-weighted pump and the new filter.
- Up/down match of the band-weighted pump (DC, UP or DN held on, VCTRL from a source, CP_EN
  high, ugari_bias for CPB; scratch decks /tmp/work/pump/dc/dc_{tt,ss,ff}.sp against the
  committed netlists; schematic; mismatch = (up - dn) / mean):
  tt band 2: 23.42 / 22.95, 23.41 / 23.05, 23.32 / 23.09 uA at 0.4 / 0.9 / 1.4 V (+2.0, +1.6,
  +1.0 %); ss_105C_1v71 band 5: 38.32 / 35.93, 38.19 / 36.47, 34.34 / 36.64 uA (+6.4, +4.6,
  -6.5 %); ff_n40C_1v89 band 0: 8.29 / 8.11 .. 8.13 uA (+2.0 .. +2.3 %). The 2-unit pump
  matched within 0.5 % (section "Start-up from CP_EN"). Two causes, not separated yet: the
  0.75 offset unit (N W 1.5 against the CPB diode's W 2, P three fingers of four) and the
  cascodes and steering switches still sized for 2 units, whose higher Vgs at 5.75 units lowers
  the NMOS mirrors' drain voltage; at ss band 5 the up current also falls above 1.3 V (34.3 uA
  at 1.4 V). The lock points (0.72 .. 0.95 V) are inside the range. Fix to try: cascodes and
  steering switches scaled to the current, and the offset built of whole unit devices (finer
  units throughout) if area allows. Standby current not rerun.
- The design holds for the band that the band search takes (nearest at vdd/2). In the
  neighbouring band that also holds the frequency (model, drawn filter, I_CP estimated from
  the same corner's per-unit gain, not run): tt 640 MHz in band 0 gives 0.97 MHz and 46.9 deg
  (outside), tt 800 MHz in band 1 1.50 MHz, ss 640 MHz in band 2 1.58 MHz, ss 800 MHz in band
  4 1.94 MHz (52 to 53 deg). The logic's band search must keep the nearest-at-mid-range rule.
- The loop design's margins are thin (28.6 % of the 30 % bandwidth window at tt 640 MHz); it
  used nominal R and C and coarse (0.2 V) tuning points.

- The zero-offset charge at the top of the range at ss (-5.7 fC) would shrink if the output
  cascode's source node were held at its on voltage while off (cascode gate switched to the
  rail, source tied to the reference branch's equal node); not done.
- The effective charge-pump gain (34 .. 41 uA) is below the DC current only a little now, but
  differs between the up and down sides at 0.4 V (34 / 44 uA at tt); the model uses one value.
- The bias cell's CPB diode (nfet W 2 L 1) and the charge pump's NMOS unit must stay equal; a
  change to either is a change to both.
