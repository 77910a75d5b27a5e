# Ugari jitter: the ISF and .noise estimate

The specification's row: integrated jitter of the I output at 800 MHz from 10 kHz to 40 MHz, at
most 8 ps rms at the worst corner (stretch 6 ps). ngspice has no periodic noise analysis and its
devices are silent in transient, so this is an **estimate** from `.noise` at operating points and
the impulse sensitivity function (ISF) read from charge kicks; no noiseless transient's jitter is
given as random jitter. Every figure below is from the **schematic** (the xschem leaf cells with
their junction areas and estimated wire loads); none is from an extracted layout.

## Result

signoff sim of the jitter bench (`signoff sim signoff/ugari.toml jitter --corner C --samples 0`)
at each corner on commit ff8b9c8, schematic (the runs on 3caa2ad at tt and ss and on d26a2bc at
ff, before the thermal shares were printed, gave the same figures to the digits printed):

| figure (ps rms, 10 kHz to 40 MHz, I output) | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| **rms_ps** (row jitter: at most 8; stretch 6) | **14.66** | **15.02** | **13.58** |
| ring thermal (both rings' stage devices) | 1.73 | 1.70 | 2.03 |
| ring flicker | 0.86 | 0.86 | 0.90 |
| ring sinks (each ring's own sink) | 2.25 | 2.10 | 2.39 |
| bias cell (its noise on VBNR, both rings) | 14.33 | 14.73 | 13.16 |
| charge pump | 0.68 | 0.69 | 0.62 |
| filter resistor (4 k T R) | 0.19 | 0.16 | 0.22 |
| reference (the assumed REF below, x 8) | 0.29 | 0.29 | 0.29 |
| all but the bias cell (root sum of squares) | 3.07 | 2.95 | 3.35 |

The row is **missed at every corner**: the worst is 15.02 ps at ss_105C_1v71 (signoff/pending
keeps ugari:spec:jitter and jitter_stretch with that figure). One source sets it: the bias cell's
noise on VBNR, 84 / 78 / 87 % of it flicker noise (tt / ss / ff), and of that jitter 51 / 52 / 50 %
from MNMC and 40 / 38 / 40 % from MNREF, the reference mirror's two 2 x 1/0.3 um NMOS (then MNR
5-6 %, MPDC 2-4 %; figures bias_share_*). VBNR is the gate of both rings' sinks, each 4 x MNR, so the
mirror's current noise reaches each ring's current, and a frequency noise common to both rings is
taken out only by the replica loop (below its 2 MHz bandwidth) and by the main ring's injection
(below its tracking pole near 8 MHz): between the two it passes, L(f) peaking at about -94 dBc/Hz
near 3 MHz at tt (the picture below). Without it the estimate is 2.95 to 3.35 ps.

A scratch what-if (not in the repository: the tt run's sink deck with MNREF and MNMC at 4 x W and
4 x L, 4/1.2 um, the other inputs of the tt run) gives the bias cell's part as 8.50 ps against
14.33: the reference mirror's devices would need to be much larger, or VBNC / VBPC filtered well
below the loop's 2 MHz, or the band and fine mirrors' gain into VBNR lowered (none of these was
run). The rings' own flicker is 0.9 ps, so longer ring devices would gain little here. The cells
are not changed here (failure note 187).

![Phase noise by source at tt](img/phase_noise.png)

(docs/img/phase_noise.png: drawn by scripts/plot_phase_noise.py from the phase_noise.dat of the
signoff sim of the jitter bench at tt_025C_1v80 on commit ff8b9c8, schematic:
`python3 scripts/plot_phase_noise.py build/signoff/NAME/spec/jitter/tt_025C_1v80/phase_noise.dat
docs/img/phase_noise.png "signoff sim of the jitter bench at tt_025C_1v80 on commit ff8b9c8"`.)

Inputs read by the same runs (tt / ss / ff):

| input | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | from |
|---|---|---|---|---|
| band, VCTRL at 800 MHz | 7, 0.825 V | 10, 0.754 V | 4, 0.850 V | tuning points (benches/model.py step 1) |
| K_VCO | 211.6 MHz/V | 163.5 MHz/V | 272.7 MHz/V | the same |
| I_CP; PFD reset overlap (pump duty) | 40.4 uA; 387 ps (3.9 %) | 44.8 uA; 489 ps (4.9 %) | 32.2 uA; 336 ps (3.4 %) | benches/model.py's own pump deck |
| loop filter R, C1, C2 | 16.36 k, 14.55 p, 1.40 p | 18.84 k, 16.32 p, 1.57 p | 14.06 k, 12.87 p, 1.24 p | benches/model.py's filter runs |
| injection lock range (below / above) | 0.853 / 1.272 % | 0.966 / 1.165 % | 0.731 / 1.339 % | benches/injection.py's lock-range run |
| injection tracking pole f_inj | 8.33 MHz | 8.48 MHz | 7.91 MHz | Adler, sqrt of the product |
| ISF frequency (both rings, ugari_rings) | 800.5 MHz | 800.9 MHz | 799.8 MHz | the ISF run |
| Gamma_rms / Gamma_dc | 0.350 / -0.123 | 0.327 / -0.114 | 0.382 / -0.107 | the kicks |
| q_max = C_tap x V_swing | 46.5 fC = 50.2 fF x 0.925 V | 49.2 fC | 38.9 fC | the kicks (below) |
| check kicks against the ISF / settling | 6.2 % / 0.9 % | 3.1 % / 1.6 % | 6.0 % / 1.1 % | of the ISF's peak / of the rms shift |
| K_I = df/dI_sink; dI_sink/dVCTRL | 0.822 MHz/uA; 257 uA/V | 0.775; 211 | 0.880; 310 | sink deck's ac gain and K_VCO |
| free-running ring (one ring's taps), L at 1 MHz | -97.0 dBc/Hz | -97.0 | -96.1 | ISF and stage .noise |

Cost: 4.18 / 3.90 / 4.44 single-core CPU minutes at tt / ss / ff (the bench's cpu_minutes; GNU
time of each signoff sim 4.20 / 3.93 / 4.47; the runs before on the same bench, 3.90 / 4.50 /
4.26, on the same shared machine), 2.5 to 3.0 minutes of wall time on two threads.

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

Not in the estimate: the I buffer's and divider's own noise, the PFD's, supply and substrate
noise, noise correlated between taps, the part of each stage's device noise that flows into the
ring's shared node NS (held in the stage deck), and the main ring's trim offset within its lock range (the pole is taken at the
lock range's centre).

## Tests

tests/test_isf.py and tests/test_noise_budget.py: a known ISF through synthetic twin rings
(recovered to 2 %, with drift; a factor of 2 in the charge and a swapped sign or swapped rings
caught), the linearity check's worst in both orders, unsettled kicks, garbled waveforms and a
garbled file (tests/cases/jitter/), the cyclostationary weighting of known noise, exact
integrals of power laws and a known jitter, the budget's transfers at their limits, and missing,
negative and off-grid inputs, which fail.

## Switching to the drawn block

The ISF run instantiates the pair `ugari_rings` (spice/ugari_rings.spice) as ugari_core does: once
the drawn block is the leaf ugari_rings in signoff/ugari.toml, the bench's cell list names it in
place of ugari_delay, ugari_sink and ugari_injsw. The stage, sink and bias `.noise` decks take
the schematic leaves ugari_delay, ugari_sink and ugari_bias by name: with the drawn block they
need those leaves' schematics still in the netlist, or the stage read out of the extraction.
