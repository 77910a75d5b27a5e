# Ugari jitter: the ISF and .noise estimate

The specification's row: integrated jitter of the I output at 800 MHz from 10 kHz to 40 MHz, at
most 8 ps rms at the worst corner (stretch 6 ps). ngspice has no periodic noise analysis and its
devices are silent in transient, so this is an **estimate** from `.noise` at operating points and
the impulse sensitivity function (ISF) read from charge kicks; no noiseless transient's jitter is
given as random jitter. Every figure below is from the **schematic** (the xschem leaf cells with
their junction areas and estimated wire loads); none is from an extracted layout.

## Result on the drawn rings

The jitter bench of the clean-clone `.ci/run` of commit d2104e2: the ISF run on the project's
extraction of the drawn block ugari_rings, the stage's and sink's `.noise` on their schematic
devices (the drawn wires add capacitance, not noise), the bias cell (with its filtered reference
and the 5-unit MNR of failure note 207), the pump and the filter as schematics:

| figure (ps rms, 10 kHz to 40 MHz, I output) | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| **rms_ps** (row jitter: at most 8; stretch 6) | **4.87** | **4.74** | **4.68** |
| ring thermal | 1.53 | 1.58 | 1.67 |
| ring flicker | 0.83 | 0.91 | 0.81 |
| ring sinks | 2.20 | 2.04 | 2.09 |
| bias cell (its noise on VBNR) | 3.91 | 3.80 | 3.70 |
| charge pump | 0.62 | 0.66 | 0.53 |
| filter resistor | 0.20 | 0.17 | 0.21 |
| reference (the assumed REF, x 8) | 0.29 | 0.28 | 0.29 |
| Gamma_rms of the extracted main ring | 0.323 | 0.312 | 0.347 |
| K_VCO (MHz/V) / I_CP (uA) | 214.3 / 40.4 | 163.0 / 44.8 | 255.4 / 32.2 |
| lock range below / above (%) | 0.860 / 1.206 | 0.884 / 1.110 | 0.751 / 1.338 |

The row and the stretch are met at every corner; docs/img/phase_noise.png is drawn from this
run's tt record. The schematic figures below are those of the runs before the drawn block.

## Result on the schematic rings

signoff sim of the jitter bench (`signoff sim signoff/ugari.toml jitter --corner C --samples 0`)
at each corner on commit f6dcd05, schematic:

| figure (ps rms, 10 kHz to 40 MHz, I output) | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| **rms_ps** (row jitter: at most 8; stretch 6) | **4.84** | **4.70** | **5.11** |
| ring thermal (both rings' stage devices) | 1.73 | 1.70 | 2.03 |
| ring flicker | 0.86 | 0.86 | 0.90 |
| ring sinks (each ring's own sink) | 2.25 | 2.10 | 2.39 |
| bias cell (its noise on VBNR, both rings) | 3.76 | 3.67 | 3.88 |
| charge pump | 0.60 | 0.63 | 0.56 |
| filter resistor (4 k T R) | 0.19 | 0.16 | 0.22 |
| reference (the assumed REF below, x 8) | 0.29 | 0.29 | 0.29 |
| all but the bias cell (root sum of squares) | 3.05 | 2.93 | 3.33 |

The row is **met at every corner**, and so is the stretch: the worst is 5.11 ps at ff_n40C_1v89
(at most 8, stretch 6). The bias cell is still the largest source, 3.76 / 3.67 / 3.88 ps (tt / ss
/ ff), but no longer most of the total: its noise on VBNR is now 61 to 76 % thermal, and of its
jitter 71 / 73 / 68 % comes from MNR, the NMOS diode that sets VBNR (its noise current reaches
each ring's sink 4 x), then MPDF, the fine branch's PMOS diode, 7.1 / 5.5 / 8.5 %, MNREF 5.8 / 4.1 / 8.7 %,
the band and offset units MPB0..MPB3 and MPO 1 to 9 % each, MNMC 1 to 3 % (figures
bias_share_*). Without the bias cell the estimate is 2.93 to 3.33 ps.

Before (signoff sim of the jitter bench on commit ff8b9c8 at every corner, and on b7b5c8e at tt
with the same figures, schematic) the row was missed at every corner: rms_ps 14.66 / 15.02 /
13.58 ps, of which the bias cell's part was 14.33 / 14.73 / 13.16 ps, 78 to 87 % flicker, about
half from MNMC and two fifths from MNREF, the reference mirror's 2 x 1/0.3 um NMOS (failure
note 187). VBNR is the gate of both rings' sinks, so the reference's current noise reached both
rings' currents alike, and a frequency noise common to both rings is taken out only by the
replica loop (below its 2 MHz bandwidth) and by the main ring's injection (below its tracking
pole near 8 MHz): between the two it passed, the bias cell's L(f) peaking at -93.7 dBc/Hz near
3 MHz at tt; it now peaks at -106.7 dBc/Hz there (the picture below).

**The change (ugari_bias, the cell's notes give the sizes' reasons).** The reference's PMOS
diode MPDC (now 8 units, on the node VBPD, fed by MNMC at 8 units, 4 x MNREF's current) reaches
the gate line VBPC of every PMOS mirror (offset, band, pump bias) through a low-pass, RF
(res_xhigh_po_0p35, L 15 um, about 110 kohm) and CDP (MIM 50x50 um, about 5.1 pF, to VDD): its
pole lies near 280 kHz at tt, a decade below the loop's bandwidth, so the noise of MNREF, MNMC
and MPDC is filtered in the 2 to 8 MHz gap and what passes below the pole is common noise that
the loop takes out. RF carries no DC current, so every mirror ratio and operating point is the
cell's before (VBNR at ss, -40 C, 1.71 V, band 15 the same to 0.1 uV, scratch operating points).
The control path VCTRL -> MNVI -> MPDF -> MPF -> MNR -> VBNR is not filtered: signoff sim of the
loopgain bench at tt_025C_1v80 on f6dcd05 (schematic) read the loop bandwidth 2.50 / 1.94 MHz at
800 / 640 MHz and the phase margin 56.9 / 56.7 degrees (the README's figures before: 2.50 / 1.94
MHz, 56.9 / 56.7 degrees), K_VCO 211.6 MHz/V. A start-up switch MNSU shorts RF through standby and for about 0.2 us
after EN (EN delayed by RDLY and CDLY, an inverter; MNDR empties CDLY within 2 ns of EN's fall,
so the delay is whole after a standby of any length), so that VBPC follows the diode then; the
standby pull-up MPOFFC sits on VBPD. The cell draws 389 uA at tt, band 7, against 274 uA before (MNMC at 4 x; in
standby 1.1 nA as before; scratch operating points of the cell alone). Its
settling (scratch transients of the cell with both rings' sinks on VBNR, NS held, at tt, ss and
ff at -40 and 105 C and at the resistor and capacitor corners, not in the repository): after EN
the sink current is within 1 % in 93 to 165 ns at band 7 and in 125 to 214 ns at band 0 (126 to
187 ns before, at ff and ss, -40 C), after a one-code band step within 0.2 % in 11 to 17 ns as before, after a jump
from 0 to 15 (a register override; the band search steps one code) within 1 % in 11 to 15 ns
and within 0.2 % after 0.6 to 0.9 us. signoff sim of the tuning bench at tt_025C_1v80 on
f6dcd05: band_low 231.78-257.23 MHz, band_high 1262.9-1450.0 MHz, band_overlap 12.75 % (met;
the run on b7b5c8e, before the change, read 231.78-257.21 MHz, 1257.8-1445.2 MHz and 12.84 %:
the bench steps the band code from 0 to 15 in holds of 11.5 to 55.5 ns, and the tails that
the filter leaves of those steps add up to at most +0.47 % at band 15; the band search steps
one code at a time with T_BAND and windows of at least 16 REF cycles between steps). The attempts on the way: failure notes 200 to 204.

![Phase noise by source at tt](img/phase_noise.png)

(docs/img/phase_noise.png: drawn by scripts/plot_phase_noise.py from the phase_noise.dat of the
signoff sim of the jitter bench at tt_025C_1v80 on commit f6dcd05, schematic:
`python3 scripts/plot_phase_noise.py build/signoff/NAME/spec/jitter/tt_025C_1v80/phase_noise.dat
docs/img/phase_noise.png "signoff sim of the jitter bench at tt_025C_1v80 on commit f6dcd05"`.)

Inputs read by the same runs (tt / ss / ff):

| input | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | from |
|---|---|---|---|---|
| band, VCTRL at 800 MHz | 7, 0.825 V | 10, 0.754 V | 4, 0.850 V | tuning points (benches/model.py step 1) |
| K_VCO | 211.6 MHz/V | 163.5 MHz/V | 272.7 MHz/V | the same |
| I_CP; PFD reset overlap (pump duty) | 40.4 uA; 387 ps (3.9 %) | 44.8 uA; 489 ps (4.9 %) | 32.2 uA; 336 ps (3.4 %) | benches/model.py's own pump deck |
| loop filter R, C1, C2 | 16.36 k, 14.55 p, 1.40 p | 18.84 k, 16.32 p, 1.57 p | 14.06 k, 12.87 p, 1.24 p | benches/model.py's filter runs |
| injection lock range (below / above) | 0.853 / 1.272 % | 0.966 / 1.164 % | 0.731 / 1.338 % | benches/injection.py's lock-range run |
| injection tracking pole f_inj | 8.33 MHz | 8.48 MHz | 7.91 MHz | Adler, sqrt of the product |
| ISF frequency (both rings, ugari_rings) | 800.5 MHz | 801.0 MHz | 799.8 MHz | the ISF run |
| Gamma_rms / Gamma_dc | 0.350 / -0.122 | 0.328 / -0.114 | 0.382 / -0.107 | the kicks |
| q_max = C_tap x V_swing | 46.5 fC = 50.2 fF x 0.925 V | 49.3 fC = 51.9 fF x 0.951 V | 38.9 fC = 45.8 fF x 0.849 V | the kicks (below) |
| check kicks against the ISF / settling | 6.3 % / 1.0 % | 3.2 % / 1.5 % | 6.1 % / 1.0 % | of the ISF's peak / of the rms shift |
| K_I = df/dI_sink; dI_sink/dVCTRL | 0.822 MHz/uA; 257 uA/V | 0.775 MHz/uA; 211 uA/V | 0.880 MHz/uA; 310 uA/V | sink deck's ac gain and K_VCO |
| free-running ring (one ring's taps), L at 1 MHz | -97.0 dBc/Hz | -97.0 dBc/Hz | -96.1 dBc/Hz | ISF and stage .noise |
| total at the I output, L at 1 MHz | -105.4 dBc/Hz | -106.1 dBc/Hz | -104.0 dBc/Hz | the budget |

Cost: 3.91 / 4.95 / 5.38 single-core CPU minutes at tt / ss / ff (the bench's cpu_minutes; GNU
time of each signoff sim 3.93 / 4.98 / 5.41; the runs on ff8b9c8 4.18 / 3.90 / 4.44 and the run
on b7b5c8e at tt 3.76, the same decks on the same shared machine), 2.5 to 3.5 minutes of wall
time on two threads.

## Method (benches/jitter.py, ugari_meas/isf.py, model/noise_budget.py)

**ISF.** One transient of `ugari_rings` (benches/jitter_isf.sp): both rings on one VBNR from
`ugari_bias` at the band and VCTRL of the bench's own tuning points, injection off (PULSE held
low), the main ring's trim at code 64 (the replica's), every tap pair of both rings loaded as
the main ring's in `ugari_core` (buffers on taps 0-2 with their output loads, the dummy on tap 3),
so that the replica is an identical, never-kicked twin. 30 kicks into the main ring's tap MP0,
each a 12 ps trapezoid of 0.2 fC (0.41 to 0.51 % of q_max), 3 + 7/24 periods apart: 24 kicks on
24 phases 15 degrees apart, then three of -0.2 fC and three of 0.4 fC at other phases. The
delay of the main ring's zero crossings (MP0 - MN0) against the replica's, read before and after
each kick (the last cycle before it, the last cycle before the next), gives the phase shift;
the two rings' numerical drift (about 2e-6 of a period a cycle) is read over 10-22 ns, before
the first kick, and taken out. Gamma(x) = dphi q_max / dq ("A General Theory of Phase Noise in
Electrical Oscillators", A. Hajimiri and T. H. Lee, section III), x = 0 at the tap's rising zero
crossing, fitted by six harmonics; q_max = C_tap x V_swing, V_swing the tap's peak-to-peak swing
and C_tap the kick's charge over the tap's jump against its twin across the kick (an upper
estimate: the stage drains part of the charge within the 12 ps). The phase noise uses
dphi/dq = Gamma / q_max only, so q_max scales the printed Gamma and nothing else. Checks: a
positive kick must advance the ring while the tap rises (the ISF's peak within 90 degrees of
x = 0, its trough of 180: a swapped kick, tap or phase sign fails the bench), the check kicks
within 25 % of the ISF's peak at their phases, and every kick settled to 5 % of the rms shift.
The time step: the tt run's ISF deck run again at 3.125 ps steps (a scratch run, 4.3 CPU
minutes, not in the repository) read Gamma_rms 0.3483 against 0.3502 and Gamma_dc -0.1221
against -0.1225, the cycle's mean of (dphi/dq)^2, which scales the ring's thermal part, 0.4 %
lower: the 200 steps a cycle of the bench resolve the ISF.

**Ring noise.** `.noise` (the sparse solver: the header's `klu` dropped) of one `ugari_delay`
with INP, INN, OUTP, OUTN and NS held by sources at the replica's stage-0 voltages at 12 points
of one cycle; the short-circuit noise current into OUTP read through a current-controlled source,
1 kHz to 100 MHz, split into each device's flicker part and the rest (white). The noise is taken
**cyclostationary**: at each x the ISF weights that point's density (Gamma_eff = Gamma alpha):
white S_phi = mean_x[g^2 S_w] / (2 pi f)^2, flicker S_phi = sum over devices of
(mean_x[g sqrt(S_fl,dev)])^2 / (2 pi f)^2, g = dphi/dq. The one tap's ISF and noise stand for
all eight taps of a ring (four equal stages, two equal sides each, every tap equally loaded;
not read tap by tap). The ring's flicker comes from the stage's NMOS (lvt): XMN2, the input
device, 53 / 67 / 37 % and XMN5, the diode load, 40 / 28 / 51 % at tt / ss / ff; it is 0.9 ps at
the output, because the injection takes out the ring's own noise below 8 MHz. Its thermal part:
XMN2 45 / 51 / 34 %, XMN5 20 / 17 / 24 %, XMP2 13 / 13 / 14 %, the cross-coupled pair XMP3 and
XMN3 and the load XMP5 the rest (thermal_share_*).

**Sinks and bias cell.** `.noise` of `ugari_bias` with both rings' sinks on VBNR (NS held at the
ISF run's mean): the first sink's current noise, split into the sink's own devices and the rest
(the bias cell), each bias FET's part read; an ac run gives dI_sink/dVCTRL, and K_I = K_VCO /
(dI_sink/dVCTRL).

**Pump.** `.noise` of `ugari_bias` and `ugari_cp` with UP and DN high (the reset overlap at
lock) into VCTRL held at the preset; times the overlap's share of a REF period.

**Budget** (model/noise_budget.py, its docstring has the equations): the replica loop
G = I_CP K_VCO Z / (N s) from the measured I_CP, K_VCO, R, C1, C2 (model/loop_design.py), T = G /
(1 + G); the main ring's injection as a first-order tracking loop with its pole at f_inj = f0
sqrt(r_low r_high) (Adler's equation linearised about its lock point, with the asymmetric lock
range measured by benches/injection.py): high-pass HP on the main ring's own phase noise, low-pass
LP on the reference. Ring and sink noise: the main ring's own plus the replica's through T, times
|HP|^2; the bias cell: common to both rings, times |1 / (1 + G)|^2 |HP|^2; the pump and the
resistor through the filter to VCTRL (closed loop), then K_VCO as frequency modulation, times
|HP|^2; the reference: N^2 S_ref |LP + HP T|^2. Integrated over 10 kHz to 40 MHz as power laws
between the grid's points, sigma_t = sigma_phi / (2 pi 800 MHz).

**Reference (an input requirement, stated on the datasheet).** REF at 100 MHz with L(f) at or
below -120 dBc/Hz at 1 kHz, -135 at 10 kHz, -145 at 100 kHz and -150 dBc/Hz from 1 MHz up
(log-linear between): 0.29 ps at the output.

Not in the estimate: the I buffer's and divider's own noise, the PFD's, supply noise (the
bench feeds VDD from an ideal source in the ISF run and in every `.noise` deck, and `.noise`
counts device noise only; the rings follow VDD at about 95 %/V at 800 MHz at tt: Ugari ring,
"Supply sensitivity of the bias cell"), substrate noise, noise correlated between taps, the
part of each stage's device noise that flows into the ring's shared node NS (held in the stage
deck), and the main ring's trim offset within its lock range (the pole is taken at the lock
range's centre).

## Tests

tests/test_isf.py and tests/test_noise_budget.py: a known ISF through synthetic twin rings
(recovered to 2 %, with drift; a factor of 2 in the charge and a swapped sign or swapped rings
caught), the linearity check's worst in both orders, unsettled kicks, garbled waveforms and a
garbled file (tests/cases/jitter/), the cyclostationary weighting of known noise, exact
integrals of power laws and a known jitter, the budget's transfers at their limits, and missing,
negative and off-grid inputs, which fail.

## The drawn block

The ISF run instantiates the pair `ugari_rings` as ugari_core does, and signoff supplies the drawn
block's extraction for it; the replica's NS node, which the run records for the sink's `.noise`,
is the label NSR of the block's top cell there (xrings.nsr; xrings.xrepl.ns in the schematic). The
stage and sink `.noise` decks take those leaves' schematic netlists after the listed cells'
netlist (ugari_meas.levels.with_leaves), since the flat extraction defines neither leaf.
