# Loop control cells: PFD, charge pump, loop filter

Three xschem leaf cells of the replica loop, `cells/ugari_pfd.sch`, `cells/ugari_cp.sch` and
`cells/ugari_lf.sch` (netlists `build/ugari_*.spice` from `make netlists`), and the loop design
that sets the charge pump's current and the filter (`model/loop_design.py`, `model/README.md`).
Every figure below comes from a transistor-level simulation of the schematics (kit devices with
junction areas; no estimated wire loads in these three cells) unless it says "model". The runs
are scratch benches in `/tmp/run_loopctl/` (decks named with each table); they are not part of
the project's sign-off benches yet.

**Committed values.** The charge pump's current follows the band code, (2 + 0.75 BAND) units of
the bias cell's CPB current per direction (MPCP 0.52/0.3 um), with output cascodes and steering
switches at mult 3, and the filter is R1 16.4 kohm (L 15.5 um), C1 14.6 pF (8 squares), C2
1.40 pF (30 x 23 um), centred on the sink-fed rings (next section, failure note 120); C1 and C2 as
first designed for every corner at 640 and 800 MHz from the model bench's K_VCO and the pump's
measured I_CP: next section. The sections after it were measured on earlier states of the
cells and say which: the (1 + 0.75 BAND) pump with R1 19.3 kohm (L 18.4 um) on the starved
rings, a 4-unit pump (40 uA nominal) with the filter for 227 MHz/V, the 2-unit pump (17.1 uA of
charge gain at tt, 15.0 at ss, 21.1 at ff) with the filter for 411 MHz/V (R1 14.9 kohm, C1
20.1 pF, C2 1.52 pF), and the (0.75 + BAND) pump with R1 16.9 kohm, C1 14.6 pF, C2 1.83 pF.
The PFD is unchanged.

Corners: tt 1.8 V 25 C (also -40 and 105 C where temperature matters), ss 1.71 V 105 C with
high resistors and capacitors, ff 1.89 V -40 C with low resistors and capacitors; models as the
sign-off header loads them (`/tmp/run_loopctl/corners/{tt,ss,ff}.spice`).

Bench conventions: REF and FB come from pulse sources with 50 ps edges through 50 ohm into a
two-inverter driver of kit transistors (P 2 um, N 1 um). The bias cell is stood in for by an
ideal 10 uA into an NMOS diode equal to the bias cell's CPB diode (nfet W 2 L 1); this source
is the bench's, not the IP's. The CP drives either a voltage source through an ammeter (charge
and current benches) or the loop filter cell (loop bench).

## Band-weighted charge pump and the loop per corner (on the sink-fed rings)

**What changed with the sink-fed rings.** The rings' current is now (2 + BAND) band units plus
the fine current (failure notes 118, 119), so the pump follows (2 + BAND): I_CP = (2 + 0.75
BAND) units per direction, two whole units always on (MNCS with MNCSH, MPCS with MPCSH, each
equal to the unit) and the binary weights of 0.75 unit as before. The bias cell's MPCP (the
pump's reference) is 0.52/0.3 um (0.86 before) and the filter's R1 15.5 um (16.4 kohm; 18.4 um
before); C1 and C2 are unchanged. The attempts and the loopgain bench's figures on the way are
in failure note 120. The kept design's loop per corner (loopgain bench in the CI run of 44a7fca,
the same figures as in that of 647a695; K_VCO, I_CP and the filter measured on the schematic at
the corner, bandwidth and phase margin from the loop equations): 2.49 / 1.94 MHz at tt, 2.38 /
1.83 MHz at ss, 2.33 / 1.72 MHz at ff (800 / 640 MHz), phase margin 53.2-57.0 deg; the
README's results section has the rows.

## Band-weighted charge pump on the starved rings (the design before)

**What changed.** ugari_cp's current follows the band code: I_CP = (1 + 0.75 BAND) units per
direction, one whole unit always on (built as the bias cell's CPB diode, N W 2 L 1, and the P
unit, W 24 L 2 nf 4) and binary weights of 0.75 unit (0.75, 1.5, 3, 6 units) switched by
BAND0..3 (band switches in the mirrors' drains, complements made by local inverters; port list
UP UPB DN DNB VCTRL CP_EN CPB BAND0 BAND1 BAND2 BAND3 VDD VSS, unchanged). The 0.75-unit
weights are N W 1.54 L 1 (a W 1.5 copy gives only 0.727 .. 0.735 of a unit over the corners,
W 1.54 gives 0.747 .. 0.756; DC, drain at 0.3 V, scratch decks /tmp/work/pumpw/dcn/, schematic)
and P three of the unit's four 6 um fingers; the 3 and 6 unit weights are whole units. The
output cascodes and steering switches went from mult 2 to mult 3 (failure note 51). ugari_lf
then held R1 19.3 kohm (L 18.4 um; 15.5 um, 16.4 kohm, on the sink-fed rings), C1 14.6 pF
(8 squares, as before), C2 1.40 pF (30 x 23 um).
The mirrors, cascode biases and CP_EN's gating of the steering only (failure note 65) are as
before.

Why: the earlier (0.75 + BAND) weights were sized with the tuning bench's K_VCO, which at ff
band 0 (1229 MHz/V at 800 MHz) is about twice what the model bench's settled VCTRL search
measures (647 MHz/V); band 0 got the least current and ff gave 1.29 MHz and 47.0 deg (failure
note 50). With the settled K_VCO and each corner's filter as the model bench measured it, the
pump current for 2 MHz (model: loop_design.py's bw_pm solved for I_CP; clean CI run's K_VCO
and filter, schematic) is 11.5 uA at ff band 0 (about 1.2 units), 17.2 and 20.1 uA at tt bands
1 and 2 (2.2 and 2.5 units), 26.2 and 31.5 uA at ss bands 3 and 5 (4.0 and 4.8 units): a line
of about 0.75 unit a band through about 1 unit. What is left is the band code's step between
640 and 800 MHz at one corner (tt: band 1 needs 2.2 units and gets 1.75, band 2 needs 2.5 and
gets 2.5).

**Charge gain per band** (benches/cp_gain.sp through ugari_meas/pump.py's run_cp_gain;
schematic; three slices of ugari_bias + ugari_pfd + ugari_cp + ugari_lf, FB on REF and +-50 ps,
REF and FB from pulse sources through 50 ohm into two-inverter drivers, VCTRL and C1 preset by
.ic, CP_EN rising at 20 ns; I_CP = (q(+50) - q(-50)) / 100 ps over cycles 3-8; q0 the
zero-offset charge per cycle; static offset -q0 / I_CP; start-up: the zero-offset slice's
largest departure from its preset over the first five cycles after CP_EN. Scratch copies in
/tmp/work/pumpw/cpg/final_hsa/, with the committed netlists copied from build/ after `make
netlists`; corners with the header's models, `.temp` and seed; ngspice with signoff's start-up
settings, so that the 800 and 640 MHz rows equal the model bench's own run_cp_gain figures):

| corner | band | VCTRL | units | I_CP | per unit | q0 | static offset | start-up departure, cycles 1-5 | VCTRL change a cycle |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 0.911 V | 2.50 | 18.88 uA | 7.55 uA | +1.41 fC | -75 ps | 2.57 mV | +0.51 mV |
| tt_025C_1v80 | 1 | 0.803 V | 1.75 | 12.48 uA | 7.13 uA | +1.13 fC | -91 ps | 2.00 mV | +0.40 mV |
| ss_105C_1v71 | 5 | 0.961 V | 4.75 | 30.53 uA | 6.43 uA | +1.94 fC | -63 ps | 4.04 mV | +0.80 mV |
| ss_105C_1v71 | 3 | 0.840 V | 3.25 | 19.82 uA | 6.10 uA | +1.69 fC | -85 ps | 3.18 mV | +0.63 mV |
| ff_n40C_1v89 | 0 | 0.930 V | 1.00 | 9.53 uA | 9.53 uA | +0.38 fC | -40 ps | 1.71 mV | +0.15 mV |
| ff_n40C_1v89 | 0 | 0.679 V | 1.00 | 9.52 uA | 9.52 uA | +0.42 fC | -44 ps | 1.67 mV | +0.16 mV |

The earlier pump (0.75 + BAND, mult 2 cascodes) gave 22.60 uA at tt band 2, 13.06 at tt band
1, 37.64 at ss band 5, 24.58 at ss band 3 and 6.59 uA at ff band 0 (at the tuning bench's
VCTRL points). These weights with the mult 2 cascodes gave 20.50, 13.39, 31.64, 21.26 and
10.10 uA (/tmp/work/pumpw/cpg/w1/, 640 MHz points at 0.716, 0.719 and 0.839 V, ngspice without
signoff's start-up settings; with mult 3 the same runs gave 18.90, 12.48, 30.62, 19.88 and
9.68 uA, /tmp/work/pumpw/cpg/d/, the figures the filter was designed with: ngbehavior=hsa
moves them by 0.1 % at tt and 1.6 % at ff). The wider cascodes share more charge at each
switching event and cost 3 to 8 % of the gain (failure note 23) and raise q0 by 0.1 to
0.2 fC. The per-unit gain falls at the lowest currents (tt: 7.1 uA a unit at band 1, 7.6 at
band 2).

Start-up after CP_EN: no dip; VCTRL rises slowly from the first cycle on, carried by the
zero-offset charge (+0.4 to +1.9 fC a cycle, up), first on C2 and then on C1; the largest
departure is that rise plus the per-cycle ripple on C2 (now 1.40 pF). The first five cycles'
charge stays within 0.4 to 1.3 fC of the steady charge except at ss band 5 (2.7 fC: the
output cascodes' source nodes start from their long-off levels, three cascodes wide now).
Before the fix of failure note 65 VCTRL fell 1.6 to 1.9 mV a cycle for five cycles.

**Up/down match** (DC, UP or DN held on, CP_EN high, VCTRL from a source, ugari_bias for CPB;
scratch decks /tmp/work/pumpw/dc/final_{tt,ss,ff}.sp, committed netlists; schematic; mismatch =
(up - dn) / mean):

| corner | band | 0.4 V up / dn | 0.9 V up / dn | 1.4 V up / dn | mismatch 0.4 / 0.9 / 1.4 V |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 15.02 / 15.10 uA | 15.02 / 15.14 uA | 14.99 / 15.15 uA | -0.5 / -0.8 / -1.1 % |
| tt_025C_1v80 | 2 | 21.42 / 21.39 uA | 21.41 / 21.45 uA | 21.36 / 21.48 uA | +0.1 / -0.2 / -0.5 % |
| ss_105C_1v71 | 3 | 22.49 / 22.41 uA | 22.49 / 22.52 uA | 22.17 / 22.56 uA | +0.4 / -0.2 / -1.7 % |
| ss_105C_1v71 | 5 | 32.71 / 31.93 uA | 32.69 / 32.15 uA | 31.84 / 32.23 uA | +2.4 / +1.7 / -1.2 % |
| ff_n40C_1v89 | 0 | 11.06 / 11.20 uA | 11.05 / 11.22 uA | 11.05 / 11.23 uA | -1.3 / -1.5 / -1.6 % |

The earlier pump (0.75 + BAND, mult 2 cascodes) gave up to +6.5 % at ss band 5 (0.4 V) and
-6.2 % at 1.4 V in the same decks (failure note 51). What is left: at ss band 5 the output
cascodes still run at 1.6 times the reference cascode's current density (NC below NRC), at
ff band 0 at a third of it (down above up); at 1.4 V the up side's headroom at ss.

**Bandwidth and phase margin** (model bench: `signoff sim signoff/ugari.toml model --corner C`
with the committed netlists; K_VCO from its settled VCTRL search, I_CP from run_cp_gain at each
frequency's band and VCTRL, R, C1, C2 from ugari_lf's admittance at that corner; bw_pm of
model/loop_design.py; block figures from the schematic, bandwidth and phase margin model):

| corner | f | band | VCTRL | K_VCO | I_CP | R / C1 / C2 | bandwidth | phase margin |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 640 MHz | 1 | 0.803 V | 393.1 MHz/V | 12.48 uA | 19.24 k / 14.55 p / 1.400 p | 1.740 MHz | 56.9 deg |
| tt_025C_1v80 | 800 MHz | 2 | 0.911 V | 335.3 MHz/V | 18.88 uA | 19.24 k / 14.55 p / 1.400 p | 2.167 MHz | 56.8 deg |
| ss_105C_1v71 | 640 MHz | 3 | 0.840 V | 236.3 MHz/V | 19.82 uA | 22.16 k / 16.32 p / 1.572 p | 1.821 MHz | 56.4 deg |
| ss_105C_1v71 | 800 MHz | 5 | 0.961 V | 196.3 MHz/V | 30.53 uA | 22.16 k / 16.32 p / 1.572 p | 2.242 MHz | 54.8 deg |
| ff_n40C_1v89 | 640 MHz | 0 | 0.679 V | 629.2 MHz/V | 9.53 uA | 16.53 k / 12.87 p / 1.237 p | 1.889 MHz | 55.9 deg |
| ff_n40C_1v89 | 800 MHz | 0 | 0.930 V | 647.3 MHz/V | 9.53 uA | 16.53 k / 12.87 p / 1.237 p | 1.935 MHz | 56.1 deg |

The same runs gave inj_low_pct 0.25 and inj_high_pct 1.5 % at each corner, relock_us 1.496 /
1.507 / 1.501 us and cold_lock_us 10.14 / 7.12 / 10.66 us at tt / ss / ff (model with the
logic, four runs each; ss ran with `--out /tmp/work/pumpw/so_ss`, tt and ff in
build/signoff/ugari.sim.model, where the ff run emptied the tt folder: the tt figures are
those signoff printed at the end of its run).

Every point is within 1.6 .. 2.4 MHz and has at least 52 degrees (the specification's window:
1.4 .. 2.6 MHz, 50 degrees). The filter came from `python3 model/loop_design.py --design
--point ...` with the six points of the clean CI run's model bench (K_VCO, filter spread per
corner) and the pump's I_CP above from the scratch runs with the mult 3 cascodes (worst
bandwidth error 13.0 %, least phase margin 54.9 deg, model). Not included: other temperatures
of each corner, mismatch, the extracted layout, and the main ring's own tuning (the replica's
is used).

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

**Topology.** The NMOS mirror gates sit on CPB itself (gate of the bias cell's NMOS diode
MNCPB, nfet W 2 L 1, fed by MPCP 0.52/0.3 um: 6.2 uA at tt_025C_1v80 in a DC operating point of
ugari_bias on commit 9eaba3f, schematic; about 5.4 uA of charge gain a unit in the pump, the
cell's note). The mirrors, the PMOS reference and the cascode biases therefore run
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

**Topology.** R1 (res_high_po_0p35, 0.35 x 15.5 um, 16.4 kohm) from VCTRL to VC1, C1 (MIM, 8
squares of 30 x 30 um, 14.6 pF) from VC1 to VSS, C2 (MIM 30 x 23 um, 1.40 pF) from VCTRL to VSS
(the values of the section "Band-weighted charge pump and the loop per corner"). R1 at each
corner: 16.37 kohm at tt_025C_1v80, 18.86 kohm at ss_105C_1v71, 14.07 kohm at ff_n40C_1v89 (DC
operating points of R1's netlist line with the corner's kit models and temperature, commit
9eaba3f, schematic; the model bench at tt read 16.36 kohm on the tree of 44a7fca). C1 / C2 as
the model bench measured them in the CI run of bb352fd (the same capacitors): tt 14.55 /
1.400 pF, ss 16.32 / 1.572, ff 12.87 / 1.237 (R1 was then 18.4 um: 19.24 / 22.16 / 16.53
kohm). The rest of this section was measured on the earlier R1 14 um, C1 11 squares, C2 30 x
25 um and before that. Preset:
LF_PRE high switches on a divider of two equal poly resistors (0.35 x 21 um, 22 kohm each)
between VDD and VSS and connects its midpoint to VCTRL and to VC1 through transmission gates
(N 2 / P 4 um); LF_PRE low opens the gates and both ends of the divider, which then draws no
current. C1 + C2 = 16.0 pF of MIM (7,890 um2 drawn: 8 x 900 + 690). C1 and C2 come from
`model/loop_design.py` for the (1 + 0.75 BAND) pump (model/README.md, "Loop design"), R1 from
the loopgain bench on the sink-fed rings (failure note 120); the preset figures that follow were
measured on an earlier filter (R1 12.6 um, 13.5 kohm; C1 12 squares, 21.9 pF; C2 30 x 28 um,
1.71 pF) and have not been rerun on the committed one (the model bench at tt on the tree of
44a7fca reads a preset resistance of 12.6 kohm, a time constant of 201 ns on C1 + C2).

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
| (1 + 0.75 BAND) pump: charge gain, zero-offset charge, start-up after CP_EN | benches/cp_gain.sp via ugari_meas/pump.py: /tmp/work/pumpw/cpg/{w1,d}/ (mult 2 and mult 3 cascodes, design points), /tmp/work/pumpw/cpg/final_hsa/ (committed netlists, signoff's start-up settings; driver cpg_final.py) | tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89 |
| (1 + 0.75 BAND) pump: DC up/down, N weight widths | /tmp/work/pumpw/dc/{old,w1,c3,c4,final}_{tt,ss,ff}.sp (writer gen.py, summary summ.py), /tmp/work/pumpw/dcn/n_*.sp, w_*.sp | tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89 |
| model bench with the drawn cells | signoff sim signoff/ugari.toml model --corner C (ss with --out /tmp/work/pumpw/so_ss) | tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89 |
| loop design per corner (earlier pump) | python3 model/loop_design.py --tuning (those tuning runs) --icp-table (the earlier model/pump_icp.dat) | (model) |
| filter for the (1 + 0.75 BAND) pump | python3 model/loop_design.py --design --point (six points, K_VCO and filter of the clean CI run's model bench, I_CP of /tmp/work/pumpw/cpg/d/) | (model) |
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
- Up/down match of the (1 + 0.75 BAND) pump (section "Band-weighted charge pump"): within
  2.4 % in the bands in use over 0.4 .. 1.4 V (worst ss band 5 at 0.4 V, +2.4 %; ff band 0
  -1.3 .. -1.6 %), against 6.5 % for the earlier pump (failure note 51). The output cascodes
  run at 1.6 times the reference cascode's current density at ss band 5 and at a third of it
  at ff band 0; cascodes switched with the band would hold it equal. Not run: the bands above
  5 (up to 12.25 units at band 15), the standby current with the mult 3 cascodes.
- The design holds for the band that the band search takes (nearest at vdd/2). For the
  earlier (0.75 + BAND) pump and filter, in the neighbouring band that also holds the
  frequency (model, I_CP estimated from the same corner's per-unit gain, not run; not redone
  for the current pump): tt 640 MHz in band 0 gives 0.97 MHz and 46.9 deg
  (outside), tt 800 MHz in band 1 1.50 MHz, ss 640 MHz in band 2 1.58 MHz, ss 800 MHz in band
  4 1.94 MHz (52 to 53 deg). The logic's band search must keep the nearest-at-mid-range rule.
- The loop design's margins: on the sink-fed rings the loopgain bench gives 1.72 .. 2.49 MHz and
  at least 53.2 deg at the six points in the CI run of 44a7fca (schematic blocks, loop
  equations; 24.5 % of the 30 % window used at worst, tt 800 MHz high), against 1.74 .. 2.24 MHz
  and 54.8 deg (13 %) on the starved rings (the model bench's runs in the section "Band-weighted
  charge pump on the starved rings"); other temperatures of each corner and mismatch are not
  included.

- The zero-offset charge at the top of the range at ss (-5.7 fC) would shrink if the output
  cascode's source node were held at its on voltage while off (cascode gate switched to the
  rail, source tied to the reference branch's equal node); not done.
- The effective charge-pump gain (34 .. 41 uA) is below the DC current only a little now, but
  differs between the up and down sides at 0.4 V (34 / 44 uA at tt); the model uses one value.
- The bias cell's CPB diode (nfet W 2 L 1) and the charge pump's NMOS unit must stay equal; a
  change to either is a change to both.
