# Ugari quadrature stage: the four sampling edges, their detector, trims and logic

The receiver samples on the rising edges of I, Q, IB and QB; this stage places Q's and QB's
rising edges between I's and IB's, each on its own. This note covers its cells: `ugari_iqdet`
(the detector of the four rising edges' spans) and `ugari_cmp` (the clocked comparator, two of
them), the trim `ugari_qtrim` on the Q buffer's drivers' gates, and the bench `quadrature`,
which runs the whole correction on transistors with the logic's `rtl/ugari_quad.sv` (two
synchronisers, two integrators) in d_cosim. The schematics are `cells/ugari_iqdet.sch`,
`cells/ugari_cmp.sch`, `cells/ugari_qtrim.sch` and `cells/ugari_buf.sch`; each carries its
topology and the reason for each size in its text block; `make netlists` writes them into
`build/`.

The detector's and comparator's figures come from the **schematic** (the netlisted xschem cells
with the kit's device models, their junction-area expressions and the cells' estimated wire
loads) in the project's bench `iqcells` (`benches/iqcells.sp`, read by `ugari_meas.iqcells`),
run by `signoff sim signoff/ugari.toml iqcells --corner C` on the tree committed as 8f8a410,
and once at tt_025C_1v80 with ten mismatch samples (`--samples 10`, seeds 1 to 10). The trim's
come from the bench `qtrim`, the whole correction's from the bench `quadrature` (sections
below). No row of the specification reads iqcells or qtrim; their figures are printed for the
datasheet. A few design comparisons come from scratch runs, named as such.

## Interface

- Signs: eQ (degrees) is the lag of Q's rising edge behind the midpoint of I's and IB's rising
  edges (90 degrees after I's on a perfect grid); eQ > 0 means Q late. eB is the lag of QB's
  rising edge behind the midpoint of IB's and I's (270 degrees after I's); eB > 0 means QB late.
  Only rising edges count: the receiver samples on the rising edges of I, Q, IB and QB.
- `ugari_iqdet I IB Q QB QP QN BP BN VDD VSS`: QP - QN = G eQ and BP - BN = G eB about 0,
  G about 2 VDD / 360 a degree. No enable: with the rings stopped its inputs are static and it
  draws leakage only.
- `ugari_cmp INP INN CLK OUT VDD VSS`: decides at CLK's rising edge, OUT = 1 when INP > INN, held
  through CLK's low phase. In `ugari_core` one comparator reads QP / QN (Q late: OUT = 1) and a
  second BP / BN (QB late: OUT = 1), both clocked by IQ_CLK. CLK low is reset: no path from VDD
  to VSS.

## ugari_iqdet

**Topology.** Each input x drives one inverter, the slicer (Nx = not x); Nx drives a second
inverter (Bx = x, buffered). Four NOR2 gates make the spans between successive rising edges:
S0 = NOR(NI, BQ) = I and not Q, high from I's rise to Q's; S1 = NOR(NQ, BIB), from Q's rise to
IB's; S2 = NOR(NIB, BQB), from IB's to QB's; S3 = NOR(NQB, BI), from QB's to I's. In each NOR
the first input (N of the span's start) drives the PMOS next to the output and one NMOS, the
second (B of the span's end) the PMOS at VDD and the other NMOS: Sk rises when the start's
slicer output falls (its signal's rising edge) and falls when the end's B rises (the next
signal's rising edge). Each Sk drives an inverter (Zk = not Sk, rail to rail) into a
three-pole ladder of the kit's xhigh poly resistors and MIM capacitors (Zk -> R1 -> Ak, C1 to
VSS -> R2 -> Mk, C2 -> R3 -> output, C3). QN is the average of Z0, QP of Z1, BN of Z2 and BP of
Z3, so QP - QN = VDD (span I->Q less span Q->IB) / 360 degrees, 2 VDD / 360 a degree of eQ
(10 mV at 1.8 V), and BP - BN the same of the spans IB->QB and QB->I. The common mode is about
0.7 VDD (not Sk is high three quarters of the period), where the comparator's NMOS pair is fast.

**Why the offset cancels.** A shift of a quarter period maps I to Q, Q to IB, IB to QB and QB
to I, and maps each slicer, second inverter, NOR, buffer and ladder onto the next, device for
device. Every span therefore carries the same delays (the start's slicer fall; the end's slicer
fall and second inverter rise; the NOR's rise through its output-side PMOS and fall through its
second NMOS; the buffer's fall and rise), and each is its edge spacing plus one common constant:
QP - QN and BP - BN read only the spacings' differences. Each input drives one slicer, each N
one second inverter, one NOR output-side PMOS and one NMOS, each B one NOR PMOS at VDD and one
NMOS: every input and every inner net of a kind sees the same load. A falling input edge
switches only gates whose output the other NOR input holds, so the inputs' duty cycles do not
enter (the XOR detector read the mean of the rising and falling edges' spacings). The ladder's
DC gain is 1 (its only DC load is the comparator's gate) and R1 is more than ten times the
buffer's output resistance, so the average is VDD times the span's share of the period,
whatever the edges' shape. What remains is the slicer's delay, which grows with a slower input
edge: the slicer's NMOS is made strong against its load for that (sizes below).

**Sizes** (L = 0.15 um).

| devices | size | why |
|---|---|---|
| slicers MN1x / MP1x | Wn 3 / Wp 0.6 um | the rising input edge is read by the NMOS, strong against its load (the second inverter and a NOR input, about 8 fF), so that its delay grows little with a slower edge: in a scratch deck of the cell at tt an edge 30 % slower moved the slicer's output by 1.3 ps (0.4 degree), against 3.2 ps at Wn 1 / Wp 1 and 2.1 ps at Wn 2 / Wp 2; the PMOS only restores N within the half period after the falling edge, which no span reads, and its low threshold slices a slower edge earlier, which cancels a part of that delay; 5.2-5.5 fF on each input (det_cin_ff) |
| second inverters MN2x / MP2x | Wn 0.42 / Wp 0.84 um | their rise ends a span; their fall is read by nothing |
| NOR2 MPSkA, MPSkB / MNSkA, MNSkB | Wp 1.5 / Wn 0.5 um | drive only the buffer; their slow output edges carry most of the timing mismatch (below) |
| buffers MNBk / MPBk | Wn 1 / Wp 2 um | output resistance under 1 kohm, a tenth of R1 |
| R1 | xhigh_po 0.35 x 1.39 um, about 10 kohm | sets the ladders' power, VDD^2 x 0.19 / R1 each (about 60 uW at tt), and the first pole with C1 |
| C1 | MIM 12 x 12 um, 0.30 pF | |
| R2, C2 | 0.35 x 1.05 um (7.5 kohm), MIM 7.5 x 7.5 um (0.12 pF) | the second pole |
| R3, C3 | 0.35 x 1.66 um (12 kohm), MIM 10 x 10 um (0.21 pF) | the third pole; C3 holds the comparator's kickback |

Three poles, because not Sk, a quarter-period pulse, has a strong fundamental at the input
frequency: between two spans a quarter period apart it is about 1.15 V. The ladder's sizes came
from a search over linear three-pole ladders (scratch script) with the buffer's resistance and
the comparator's gate (about 70 fF) on C3: at R1 = 10 kohm the 3-degree settling and the ripple
trade against each other (about 33 ns for 0.9 mV of fundamental left at 800 MHz, 30 ns for 1.4
mV, 28 ns for 2 mV), and a lower R1 is faster at more power.

**Measured** (bench iqcells: inputs of 50 ps edges through 50 ohm into 50 fF at 800 MHz, each
rising and falling edge placed on its own; eQ and eB stepped together within one run from 0 to
(-6, +6), (-3, +3), (+3, -3) and (+6, -6) degrees, steps of 6, 3, 6 and 3 on each path; then
e = 0 with Q's and QB's edges 15 % and 30 % slower than I's and IB's, then I's and Q's falling
edges 1 % of a period later; both comparators on the outputs with CLK low). Runs: `signoff sim
signoff/ugari.toml iqcells --corner C --out build/signoff/h2-C` at each corner, and `--corner
tt_025C_1v80 --samples 10` (seeds 1 to 10), on the working tree over commit 2eb7564, schematic:

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | ten samples at tt: mean / sigma / range |
|---|---|---|---|---|
| det_gain_mv_deg (Q path gain, slope over the five levels) | 10.887 | 10.405 | 11.384 | 10.896 / 0.054 / 10.832 to 11.012 |
| detb_gain_mv_deg (QB path gain) | 10.883 | 10.404 | 11.348 | 10.874 / 0.056 / 10.787 to 10.947 |
| det_offset_deg (eQ at QP = QN) | +0.033 | +0.043 | +0.070 | +0.412 / 0.982 / -1.132 to +2.037 |
| detb_offset_deg (eB at BP = BN) | +0.044 | +0.048 | +0.052 | +0.256 / 0.632 / -0.684 to +1.261 |
| det_offset_slow15_deg (eQ at balance, Q and QB edges 15 % slower) | -0.152 | -0.441 | -0.324 | +0.203 / 0.958 / -1.335 to +1.781 |
| detb_offset_slow15_deg (eB, the same) | -0.085 | -0.255 | -0.347 | +0.124 / 0.626 / -0.799 to +1.115 |
| det_offset_slow30_deg (eQ, edges 30 % slower) | -0.547 | -0.765 | -0.377 | -0.180 / 0.956 / -1.684 to +1.439 |
| detb_offset_slow30_deg (eB, the same) | -0.544 | -0.771 | -0.380 | -0.320 / 0.628 / -1.248 to +0.677 |
| det_duty_sens_deg (Q path reading, I and Q falling edges 1 % later) | -0.060 | -0.082 | -0.068 | -0.062 / 0.024 / -0.102 to -0.025 |
| detb_duty_sens_deg (QB path, the same) | -0.106 | -0.124 | -0.035 | -0.083 / 0.021 / -0.116 to -0.048 |
| det_settle_ns (6-degree steps, to G x 0.2 degree) | 38.3 | 46.5 | 29.7 | 38.4 / 0.7 / 37.5 to 39.5 |
| det_settle_small_ns (3-degree steps) | 31.4 | 38.4 | 23.7 | 31.7 / 0.5 / 31.0 to 32.4 |
| det_ripple_mv (peak-to-peak, the larger path) | 2.39 | 1.39 | 5.67 | 2.49 / 0.17 / 2.25 to 2.80 |
| det_ripple_deg (half of it over G) | 0.110 | 0.067 | 0.250 | 0.114 / 0.007 / 0.104 to 0.127 |
| det_nonlin_mv (largest level off the line) | 1.03 | 0.99 | 0.83 | 1.04 / 0.10 / 0.86 to 1.20 |
| det_cm_v (common mode) | 1.264 | 1.188 | 1.335 | 1.266 / 0.005 / 1.257 to 1.271 |
| det_cin_ff (largest input load) | 5.32 | 5.20 | 5.45 | 5.33 / 0.01 / 5.32 to 5.35 |
| det_cin_spread_ff (largest less smallest) | 0.00 | 0.00 | 0.01 | 0.02 / 0.01 / 0.01 to 0.03 |
| det_power_uw (supply, 800 MHz, e = 0) | 455.3 | 391.2 | 538.3 | 455.5 / 7.7 / 447.9 to 469.5 |
| det_idle_na (supply, inputs static) | 2.05 | 19.12 | 0.32 | 2.08 / 0.16 / 1.79 to 2.36 |

**Mismatch.** Over the ten samples the Q path's offset reads sigma 0.98 degree, worst +2.04
(sample 6), and the QB path's sigma 0.63, worst +1.26 (sample 10): three times the 0.35 degree
of the XOR detector. The timing mismatch of the small gates between the slicers and the ladders
moves the spans' edges (1 ps is 0.29 degree at 800 MHz); in scratch decks of the cell alone the
NOR2 carried most of it (doubling its widths cut two samples' offsets from 2.6 and 0.9 degree to
1.7 and 0.6; doubling the second inverters or the buffers changed little), but the wider NOR
added about 0.1 mW and 0.27 degree of duty sensitivity at ss (a signoff sim run at tt and ss on
the same tree), so it is not in this cell. With the comparator's offset over the gain (sigma 5.0
mV, below) the Q path's balance lies at sigma 1.14 degree, worst +2.18 (sample 8). The offset
adds directly to the quadrature error after trim: the loop trims to QP = QN and BP = BN.

The slower edges read Q and QB early by 0.08 to 0.44 degree (15 %) and 0.38 to 0.77 degree
(30 %), against 1.07 and 2.10 degrees late of the XOR detector in its scratch runs: the slicer
still delays a slower edge, and the reading follows. Moving I's and Q's falling edges by 1 % of
a period moves the reading by 0.03 to 0.12 degree (the XOR detector: 3.6 degrees a point of duty
difference). The ripple at the sampling instant is a fixed offset, since IQ_CLK is synchronous
with the ring: at most half the peak-to-peak, det_ripple_deg, 0.07 to 0.25 degree (ff, with the
kit's low resistors and capacitors, the most); at 640 MHz about 1.9 times that (three poles).
Settling: 3-degree steps within 0.2 degree in 24 ns at ff, 31 ns at tt and 38 ns at ss, 6-degree
steps in 30 / 38 / 47 ns. The integrator waits at least 4 REF cycles of 10 ns: ss leaves under 2 ns of
margin on a 3-degree step (a trim step of one code is 0.4-0.9 degree, settled well within it).
Power 0.39 / 0.46 / 0.54 mW at ss / tt / ff at 800 MHz, about half of it in the four R1 (each
span's buffer drives its ladder rail to rail); with the inputs static 0.3-19 nA.

**Not reached.** The settling at ss (38 ns for a 3 degree step) is under the 40 ns of four REF
cycles but not well under, and the power at ff (0.54 mW) is over the aim of 0.5 mW: with the
output capacitor held at 0.2 pF or more, a passive ladder that settles faster leaves more
ripple, and one at a lower impedance draws more power in R1. Eight REF cycles of SETTLE, or a
ripple of up to about 0.4 degree at ff (R2 4.2 kohm, C1 0.26 pF, C2 0.16 pF: about 10 % faster by
the linear model), are the two ways out without more power.

**Cost.** The bench costs 131, 136 and 146 single-core CPU seconds at tt, ss and ff (GNU time of
signoff sim, on a loaded machine) and 1272 s for its ten mismatch samples: the detector's 505 ns
transient at steps of at most 10 ps is about two thirds of it, the comparator's 5 us ramp at
steps of at most 0.2 ns most of the rest.

## ugari_cmp

**Topology.** A StrongARM latch: with CLK low (reset) MR1-MR4 precharge ON, OP, XA, XB to VDD
and the tail MT is off, so the cell draws leakage only; with CLK high MT pulls the input pair's
source down, M1 (INP) and M2 (INN) discharge XA and XB, and the cross-coupled NMOS M3 / M4 and
PMOS M5 / M6 regenerate ON and OP to the rails (INP > INN: ON falls, OP stays high). ON and OP
each drive one equal inverter, skewed low (Wn 1 / Wp 0.42 um), whose input load does not depend
on the stored state (a NAND SR latch on ON / OP gave about 10 mV of hysteresis, failure note
210) and whose low threshold keeps the common dip of ON and OP from raising both outputs
(failure note 212); the inverters set and reset a NOR2 SR latch, and OUT is its output through
an inverter (an equal inverter on the other output balances it).

**Sizes.** Input pair W 8 um (two fingers) L 1 um: the kit's threshold mismatch (3.356 mV um /
sqrt(W L) a device for nfet_01v8) gives 1.68 mV sigma for the pair; with the latch devices'
share divided by the pair's gain the expected input-referred sigma is about 1.7-2 mV, against
the aim of 6 mV at three sigma (G x 1 degree is about 11 mV). Latch NMOS and PMOS 2 / 0.5 um, tail 4 /
0.15 um, reset PMOS 1 / 0.15 um, logic 0.42-1.68 um at minimum length (OUT drives the logic's
synchroniser and its wire, about 5 fF).

**Measured** (bench iqcells: a differential ramp of +/-20 mV about the detector's common mode,
0.33 mV a decision at 50 MHz, through a replica of the detector's output network: 1 kohm for the
buffer's output resistance, then the kit's resistors and MIM capacitors at the cell's sizes;
the delay with 2 mV about the offset from stiff sources; same runs as the detector's table):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | ten samples at tt: mean / sigma / range |
|---|---|---|---|---|
| cmp_offset_mv (INP - INN at the flip, signed) | 0.00 | 0.00 | 0.00 | -1.32 / 4.98 / -6.69 to 11.24 |
| cmp_hyst_mv (flip up less flip down) | -0.29 | 0.34 | -0.21 | 0.15 / 0.31 / -0.28 to 0.92 |
| cmp_dither_mv (band of mixed decisions) | 0.00 | 0.00 | 0.00 | 0.14 / 0.43 / 0.00 to 1.36 |
| cmp_kick_mv (peak differential kick on the inputs) | 8.29 | 7.34 | 8.08 | 10.06 / 1.22 / 8.47 to 12.64 |
| cmp_kick_cm_mv (peak common-mode kick) | 143.69 | 120.30 | 170.30 | 143.68 / 1.11 / 142.19 to 144.92 |
| cmp_delay_ps (CLK to OUT at 2 mV, the slower edge) | 972 | 1293 | 756 | 976 / 13 / 960 to 1009 |
| cmp_idle_na (supply, CLK low) | 0.64 | 5.97 | 0.22 | 0.65 / 0.16 / 0.41 to 0.97 |
| cmp_power_uw (supply, clocked at 50 MHz) | 15.7 | 14.6 | 17.3 | 15.7 / 0.1 / 15.6 to 15.8 |

With CLK low the comparator draws 0.2-6 nA (leakage; ss at 105 C the most). At the new
detector's common mode (1.19-1.34 V, against 0.74 V with the XOR detector) the input pair has
more overdrive: the comparator decides faster (756-1293 ps at 2 mV) and draws more when clocked
(14.6-17.3 uW at 50 MHz), and its common-mode kick on the inputs is larger (120-170 mV, against
41-48 mV before), its differential kick smaller (7.3-8.3 mV at the corners, up to 12.6 over the
samples, against 13-15). What is left of the kick at the next decision shows as the hysteresis,
-0.29 to +0.34 mV at the corners (0.03 degree) and at most 0.92 mV over the samples. Over the
ten samples the comparator's offset reads mean -1.32 mV, sigma 4.98 mV, worst +11.24 mV (sample
8; the ramp's range was widened to +/-20 mV for it), against sigma 1.89 mV at the XOR detector's
common mode of 0.74 V: at 1.19-1.34 V the input pair works at a higher overdrive and a lower
gain, so the latch's own mismatch counts more. Three sigma is 15 mV, against the aim of about 6
mV, and 1.4 degrees of the detector. Averaging each span with the complement of the other into
one node (QP from S0 and not S1, QN from S1 and not S0, each span buffered in both polarities,
each input through its own R1 of twice the value) would keep the gain and the power in R1 and
put the common mode at VDD / 2, nearer where the comparator was sized; not done here. The
detector's gain is now 10.4-11.4 mV a degree (26 before), so a millivolt of the comparator's
offset is about 0.09 degree of edge error. Within about 0.3 mV of the flip (bench cmpdelay,
below: both the set and the reset inverter switch for inputs up to 300 uV, not at 1 mV, at
every corner), OUT may pulse high for up to a nanosecond and a half after the CLK edge while
the latch resolves (failure note 212); the logic's synchroniser samples it a REF cycle later.

### Decision time and metastability (bench cmpdelay)

Bench `cmpdelay` (benches/cmpdelay.sp, ugari_meas.cmpdelay) drives one ugari_cmp from ideal sources about 0.7 VDD (the detector's common mode: 1.260 / 1.197 / 1.323 V). The input is d = INP - INN. OUT drives 5 fF, and CLK runs as IQ_CLK at REF 100 MHz (50 MHz, high 10 ns, 100 ps edges). One 730 ns transient makes 36 decisions, each after a full 10 ns reset, at every magnitude both against and with the SR latch's stored state. The figures come from `signoff sim signoff/ugari.toml cmpdelay --corner C`, schematic, on the working tree of the commit that adds the bench (ugari_cmp unchanged since 8f8a410):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| CLK to OUT falling (ps) at d = -10 uV / -30 uV / -100 uV | 2187 / 1975 / 1718 | 2489 / 2245 / 1953 | 1831 / 1651 / 1425 |
| the same at -300 uV / -1 mV / -3 mV / -10 mV | 1460 / 1110 / 923 / 809 | 1643 / 1373 / 1237 / 1093 | 1200 / 906 / 682 / 590 |
| CLK to OUT rising (ps) at +10 uV / +300 uV / +1 mV / +10 mV | 971 / 933 / 878 / 690 | 1387 / 1294 / 1197 / 939 | 686 / 664 / 629 / 496 |
| tau from OUT's falls (ps; inputs used) | 222.3 (10-100 uV) | 241.1 (10-100 uV) | 204.5 (10-300 uV) |
| t0, the fitted delay at 1 mV (ps) | 1212 | 1403 | 959 |
| the latch's own tau, from ON - OP (ps; log-linear up to) | 218.8 (3 mV) | 226.5 (10 mV) | 199.3 (3 mV) |
| input from the stored state, against itself (uV) | 2.45 | 0.95 | 3.91 |
| largest input at which both set and reset inverters switch (uV) | 300 | 300 | 300 |
| time to the synchroniser's sample, T_avail / T_r (ps) | 8881 / 8072 | 8012 / 6919 | 9235 / 8645 |
| MTBF of one comparator (years; log10) | 1.8 (0.26) | 0.0019 (-2.73), about 16 hours | 600 (2.78) |

**Regeneration.** The latch regenerates with a tau of 200-227 ps. That tau holds within 3.5 ps from 10 uV up to 3-10 mV. Up to about 300 uV, ON and OP dip together far enough to raise both SX and RX, and OUT then reads 1 until the latch resolves. So a small positive decision's OUT rises early (0.7-1.4 ns, whatever the input), and a negative one's OUT falls only when the latch resolves. Those falls are the late, input-dependent edges, and tau and t0 come from them: delay = t0 + tau ln(1 mV / (|d| + k)). Here k is the input the stored state adds against itself, 1-4 uV. It moves the metastable point by +/-k but does not widen the window.

**MTBF.** The first synchroniser flop samples OUT one REF period after IQ_CLK rises (rtl/ugari_qcal.sv). T_avail is that period less the logic's share from the kit's Liberty (flop clock to Q, the iq_clk and iq_out buffers, setup: 1.12 / 1.99 / 0.77 ns). The failure rate takes the usual synchroniser form (Dally and Poulton, *Digital Systems Engineering*, chapter 10, Synchronization):

MTBF = exp(T_r / tau) / (W rho f_clk), with:
- T_r = T_avail less the 10 mV delay;
- W = the fitted input window at that delay;
- f_clk = 50 MHz, one new input a decision;
- rho = 1 / (one trim code of detector voltage: 5.9 / 7.3 / 5.0 mV), since in tracking the residual lies anywhere within a code.

These numbers come from extrapolating the log law by 23-36 tau past the simulated points. They are per comparator; the chip has two, so halve them.

**What a failure costs.** A failure means the first flop read a decision before the latch resolved. The second flop gives the first a further REF period to settle, so the logic sees a 0 or a 1. The cost is one possibly wrong vote, more often read as "late" (OUT high during the dip). Such a vote can change a step (VOTES 4) at most into one trim code the wrong way (0.44-0.70 degree). The next step, 140-175 ns later, corrects it. It happens only when Q's edge already sits within the window W of its balance (1e-15 to 1e-20 V of detector voltage), where tracking dithers by a code anyway. No lock, band or register depends on it.

## The reference

The thesis on fast hopping synthesis (Fast Hopping Frequency Synthesis Techniques Using
Injection Locking, chapter 7, Quadrature Injection Locked Oscillator, section 8.1.1, Quadrature
DCO, and section 8.2, Measurement Results) reaches its quadrature accuracy by the coupled
oscillators themselves (under 1 degree with 0.1 % of tank mismatch in simulation, 0.45 degree
measured when locked) and measures it off chip, from the two outputs down-converted to a 10 MHz
IF and sampled; it has no detector or trim on chip. Ugari's quadrature comes from taps of one
ring, whose spacing follows the stages' mismatch and their unequal drawn wire, so it measures
the error on chip and trims it: averaging the rising edges' spans turns their placement into
voltages, and the comparators give the integrators their signs.

## Cost

The bench iqcells costs 131 / 136 / 146 single-core CPU seconds at tt / ss / ff and 1272 s for
its ten mismatch samples (signoff sim on the tree committed as 8f8a410, on a loaded machine):
the detector's transient at steps of at most 10 ps through its input steps, slowed edges and
moved falling edges, and the comparator's ramp at steps of at most 0.2 ns (failure note 213).

## The trims ugari_qtrim and the bench quadrature

### The trim

ugari_qtrim (cells/ugari_qtrim.sch) is a one-node five-bit trim on a driver's gate: bit k is
2^k units, a unit being one kit MOS capacitor (nfet_01v8, W 0.42 um, L 0.33 um, gate on the
node N, body VSS) whose source and drain a small static inverter (0.42 / 0.15 um) drives from
the bit: bit high puts them at VSS, so the channel forms while N is high and the unit adds its
gate capacitance (about 0.5 fF); bit low puts them at VDD, where the channel never forms. Every
plate is driven, none floats; the weights are device multiplicities (m = 2^k), so each bit is
whole units, its inverter included (15 FETs a cell). A higher code delays N's falling edge and
so the rising edge of the output that N drives. The gate length sets the step (0.20 degree at
L 0.15, 0.675 at 0.40, about linear between: scratch runs at tt).

**Where.** ugari_buf brings out its drivers' gates YA and YB (OUT rises when YB falls, OUTB when
YA falls). The Q buffer's YB carries a trim at the logic's code QT (Q's rising edge), its YA a
second at QBT (QB's rising edge); both of the I buffer's drivers' gates carry the same cell at
the fixed code 8. At a driver's gate a fF moves the edge about 4 ps, and the driver, unchanged,
restores the edge: the output's shape does not follow the code, so the detector reads the same
edges at every code (failure note 235). The buffer's drivers are sized for what an output now
carries, 50 fF, the detector's 5.3 fF and about 3 fF of wire (Wn 1.5 / Wp 4.3 um, half of the
earlier drivers, which also drove 63 fF of trim on each output; the same Wp / Wn ratio).

**Measured** (bench `qtrim`: benches/qtrim.sp, ugari_meas.qtrim; one ugari_buf from an 800 MHz
differential sine of the taps' swing, each output into 50 fF and a stand-in of the detector's
input, a trim on YA and on YB, every code of each swept with the other at 16; `signoff sim
signoff/ugari.toml qtrim --corner C` on the tree committed as 8f8a410, schematic; ss at -40 C
with `--at temp=-40`):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | ss, -40 C |
|---|---|---|---|---|
| step of the rising edge (degrees a code, least squares) | 0.546 | 0.704 | 0.439 | 0.613 |
| range over the 31 steps (degrees) | 16.93 | 21.80 | 13.62 | 18.96 |
| largest / smallest step over the mean | 1.059 / 0.953 | 1.060 / 0.949 | 1.059 / 0.958 | 1.078 / 0.926 |
| the other output's rising edge over the range (degrees) | 2.09 | 2.71 | 1.59 | 1.64 |
| the falling edge over the range (degrees) | 13.59 | 16.24 | 11.65 | 16.34 |
| OUT rise 20-80 % at codes 0 / 16 / 31 (ps) | 125.9 / 126.2 / 126.7 | 146.2 / 147.4 / 149.1 | 112.7 / 112.8 / 113.0 | 161.0 / 160.6 / 160.4 |
| OUT fall 20-80 % at codes 0 / 16 / 31 (ps) | 112.7 / 118.9 / 125.2 | 151.1 / 157.9 / 164.9 | 88.5 / 94.6 / 100.6 | 120.9 / 128.4 / 136.0 |
| OUT duty at codes 0 / 16 (%) | 49.92 / 49.48 | 50.48 / 49.71 | 49.73 / 49.49 | 48.44 / 48.08 |
| buffer and its two trims, supply (uW) | 647 | 576 | 737 | 548 |

The sampled (rising) edges keep their shape within 3 ps over the codes at every corner. The
falling edges do not: an NMOS capacitor also loads N's rising edge once N passes its threshold,
so the falling edge moves about 0.8 of the rising edge's step and its 20-80 % time grows 12 to
15 ps over the range; the duty cycle falls about 0.03 point a code, to 48.1 % at ss, -40 C and
code 16, inside the 3-point row. No sampling edge is a falling edge. A unit of a higher
threshold was not tried. The trim on YB also moves OUTB's rising edge by 2-3 degrees over the
range (the YA/YB latch): the two integrators run together and each corrects what the other
leaves. The wires from YA / YB to the trims (about 1 fF, undrawn) are not in the schematic.
The bench costs 3.5 to 3.7 single-core minutes a corner.

Switched trims and detectors on the edges are the quadrature designs' usual means: the
injection-locked quadrature synthesiser of *Fast Hopping Frequency Synthesis Techniques Using
Injection Locking* tunes its oscillators with switched capacitor bits (section 8.1.1) and reads
its I/Q accuracy from the I and Q waveforms themselves (section 8.2); here the error is read
from the edge times of I, Q, IB and QB in the transient.

### Rising and falling edges: why two trims and which edges are judged

One trim on Q and QB together nulls only the mean of the rising and falling edges' error, and a
duty-cycle difference between the I and Q buffers split the two by 3.6 degrees a point
(failure note 219). The receiver samples on rising edges only, so the stage places the rising
edges: Q's between I's and IB's (the detector's QP - QN, the trim QT) and QB's between IB's and
I's (BP - BN, QBT). I is the reference and IB's rising edge against I's is the I buffer's own
pair skew, untrimmed: with IB at 180 + d degrees the two loops put Q at 90 + d / 2 and QB at
270 + d / 2, so every edge lies within d / 2 of its best-fit grid. The two integrators share the
comparators' clock and step at the same edges: both comparators decide at each rising IQ_CLK,
each integrator reads its own (rtl/ugari_quad.sv), and the two codes change together; neither
waits for the other.

### The bench quadrature

benches/quadrature.py around benches/quadrature.sp (docstring and deck header): the ring pair
ugari_rings (the drawn block's extraction) with every tap loaded as in ugari_core, ugari_bias,
the real ugari_pulse from REF through 50 ohm with 100 ps edges and injection on from the start,
and the quadrature stage as in ugari_core in transistors (ugari_iqdet on I, IB, Q, QB, two
ugari_cmp clocked by IQ_CLK, ugari_qtrim on the Q buffer's YB and YA at the logic's codes and on
the I buffer's at code 8). The logic is rtl/ugari_quad.sv as ugari_ctrl instantiates it, its
two-flop synchronisers on IQ_OUT and IQB_OUT and its two integrators at SETTLE 4 (the register
default) and VOTES 1 (the default is 4), in d_cosim (Verilator), clocked by REF through an
adc_bridge. The votes of a step guard the chip's decisions against noise; the transient has
none, and in the 13 runs of the CI run of 22b181a at VOTES 4 every vote of all 78 steps of the
two integrators agreed with the step's first (read from their records at IQ_CLK's rising
edges), so one vote a step gives the same decisions in 8 REF cycles a step against 14 (failure
note 238).
Its presets are measured points on its own deck (the same transistors in the same order, so
that a mismatch sample is the same devices in every run; failure note 218): a binary search by
band code in one search transient (steered by stop / alter / resume), the two bands about 800
MHz read again settled and the nearer kept, a two-point tuning curve widened until 800 MHz lies
within reach, and constant runs from t = 0 at the preset with injection off refined until the
main ring free-runs within 0.02 % of 8 x REF (preset_err_pct). The transient is 600 ns at steps
of at most 16.667 ps, 75 an output period (the period that the injection pulse disturbs needs
fine steps; at 16.667 ps the windows' means read within 0.07 degree of runs at 12.5 ps at every
code pair both visited at tt: deck header) with chgtol 1e-13 (failure note 217).

Reading (ugari_meas.quadrature): in each span of one pair of codes, over its last whole REF
periods, the four rising edges' times at vdd/2 in each output period. Figures, each before the
trim (`untrimmed_`: both Q codes at their reset 16, the span before the first decision) and
after it (`trimmed_`: the codes the searches end on): `err_deg` (|e| from I's and Q's rising
edges, the locked rows' figure) and its signed value, the falling edges' I/Q figure, the IB/QB
figure, each edge's error against the midpoint that its loop reads (q_mid, qb_mid), the duty
cycle of each output, and `four_edge_err_deg`: in each output period the four rising edges
fitted to their best 90-degree grid by least squares, the largest distance of an edge from it,
averaged over the window (`four_edge_cycle_err_deg`: the worst single period; with QB alone
displaced by 3 degrees the edges read -0.75, -0.75, -0.75, +2.25 and the figure 2.25), and the
four edges' signed mean distances from the grid. Also the codes and steps of both trims, the
detector's gain and offset on both pairs (read at IQ_CLK's rising edges), the injection's
sawtooth (the phase's peak-to-peak over a REF period) and the cost.

### At the corners

`signoff sim signoff/ugari.toml quadrature --corner C` on the tree committed as 3553e58 (the
bench at VOTES 1 and 16.667 ps; the drawn rings' extraction, every other block's schematic; the
machine shared by 9 to 11 runs on 8 cores, so the CPU minutes read high), e signed, degrees:

| run | band, VCTRL | untrimmed I/Q rising (falling, IB/QB) | untrimmed four-edge (worst cycle) | codes QT, QBT | trimmed I/Q rising (falling, IB/QB) | trimmed four-edge (worst cycle) | edges I / Q / IB / QB from the grid | duty I / Q / IB / QB (%) | step Q, QB | detector offset Q, QB | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 7, 0.781 V | +0.81 (+0.38, +0.62) | 0.54 (0.81) | 14, 14 | -0.47 (-0.77, -0.43) | 0.28 (0.55) | +0.21 / -0.26 / +0.24 / -0.19 | 50.04 / 49.95 / 50.05 / 49.99 | 0.609, 0.599 | -0.03, +0.04 | 18.8 |
| ss_105C_1v71 | 10, 0.746 V | +2.49 (+0.77, +1.43) | 1.93 (2.98) | 13, 13 | -0.15 (-1.02, -0.23) | 0.15 (0.58) | +0.04 / -0.11 / +0.15 / -0.08 | 50.67 / 50.43 / 50.65 / 50.48 | 0.816, 0.736 | -0.11, +0.07 | 14.3 |
| ff_n40C_1v89 | 4, 0.812 V | -0.42 (-0.30, -0.49) | 0.48 (2.87) | 16, 17 | -0.43 (-0.20, -0.06) | 0.34 (1.17) | +0.09 / -0.34 / +0.15 / +0.10 | 49.76 / 49.82 / 49.76 / 49.81 | 0.483, 0.488 | -0.11, +0.09 | 15.3 |

quad_error (at most 3 degrees) is met at the three corners: 0.47 / 0.15 / 0.43 degree, each
search ending within one step of the edges' balance (steps 0.61 / 0.82 / 0.48 degree), since
the detector balances within 0.11 degree of the edges' own midpoints in the circuit (-0.03 /
-0.11 / -0.11 on Q, +0.04 / +0.07 / +0.09 on QB). The bench at VOTES 4 and 12.5 ps in the CI
run of 22b181a read 0.44 / 0.17 / 0.09 at the same corners: at tt and ss the searches visit the
same codes and end on them (14, 14 and 13, 13); at tt the windows read within 0.07 degree of
each other, at ss the trimmed window within 0.03 and the untrimmed one 0.13 higher (IB/QB 0.27
lower; its window is shorter and earlier, 7 REF periods from 112 ns against 13, and the step is
coarser: which of the two moved it is not separated); at ff the Q search ends one code lower
(16 against 17) and QB one higher (17 against 16):
both codes lie within a step of the balance, and the detector's balance moved by about 0.1
degree with the step size. Before the trims, with the Q codes at 16 and the I buffer at 8, I to
Q reads +0.81 / +2.49 / -0.42: code 8 on I centres the Q codes' range on the untrimmed taps (the
range 18.9 / 25.3 / 15.0 degrees over the 31 steps). The four edges end within 0.28 / 0.15 /
0.34 degree of their grid on average (0.55 / 0.58 / 1.17 in the worst output period: the period
the injection pulse falls in).

The bench with its presets in one search run and within 0.02 % of 800 MHz (failure note 242), in
the CI run of 87d2ac2 (the same views; nothing else ran on the machine):

| run | band, VCTRL | untrimmed I/Q rising (falling, IB/QB) | untrimmed four-edge (worst cycle) | codes QT, QBT | trimmed I/Q rising (falling, IB/QB) | trimmed four-edge (worst cycle) | edges I / Q / IB / QB from the grid | duty I / Q / IB / QB (%) | step Q, QB | detector offset Q, QB | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 7, 0.781 V | +0.82 (+0.39, +0.63) | 0.54 (0.92) | 14, 14 | -0.47 (-0.77, -0.42) | 0.27 (0.38) | +0.22 / -0.25 / +0.22 / -0.19 | 50.04 / 49.95 / 50.06 / 49.99 | 0.610, 0.599 | -0.06, +0.10 | 8.2 |
| ss_105C_1v71 | 10, 0.745 V | +2.51 (+0.79, +1.45) | 1.94 (3.10) | 13, 13 | -0.12 (-1.01, -0.20) | 0.16 (0.45) | +0.03 / -0.10 / +0.14 / -0.07 | 50.67 / 50.43 / 50.65 / 50.48 | 0.816, 0.735 | -0.12, +0.09 | 8.3 |
| ff_n40C_1v89 | 4, 0.810 V | -0.44 (-0.29, -0.43) | 0.30 (1.95) | 17, 16 | -0.05 (+0.05, -0.38) | 0.29 (0.42) | +0.13 / +0.08 / +0.08 / -0.29 | 49.74 / 49.77 / 49.78 / 49.85 | 0.479, 0.483 | -0.03, +0.02 | 9.3 |

The codes at tt and ss are those above; the windows' means lie within 0.03 degree of them but
ss's trimmed I/Q (-0.12 against -0.15), the detector's balance within 0.06, the worst single
periods up to 0.17 apart; at ff the preset moved from +0.058 to +0.008 % off 800
MHz, the codes to 17 / 16 and the trimmed I/Q error to -0.05 degree.

### Mismatch

**A new draw (the CI run of a0e5fdd).** The bias cell gained a device (failure note 243); the
quadrature deck instantiates the bias cell first, and with one device more every later device
takes the next one's random values, so signoff's samples 1 to 10 are other circuits than in the
runs below (failure note 245). After the searches I to Q reads 3.68, 3.89, 2.56, 0.21, 1.15, 0.22,
1.61, 1.00, 1.34 and 0.20 degrees (quad_error_mismatch, at most 3: not met in samples 1 and 2;
signoff/pending), before them 2.08, 0.11, 0.13, 3.28, 2.91, 1.09, 2.99, 3.28, 0.31 and 1.27. In
sample 1 the untrimmed edges lie at I -1.84, Q +0.24, IB +1.57, QB +0.03 degrees from their grid:
the I buffer's pair skew puts IB 3.4 degrees off I's opposite, the trim places Q between I and
IB as the detector reads them, and Q against I ends 3.68 off (four-edge 1.84 before, 2.15
after); in sample 2 IB lies -1.93 and QB +1.24 from the grid. The nominal corners read as in the
CI run of 87d2ac2 to the last digit.

`signoff sim signoff/ugari.toml quadrature --corner tt_025C_1v80 --samples 10` on the tree
committed as 3553e58 (signoff's samples 1 to 10; the drawn rings' extraction, every other
block's schematic; e signed, degrees; "four-edge" is four_edge_err_deg averaged over the window,
the worst single output period in brackets; the edges' signed mean distances from their grid
after the trim; the detector's offset is where each of its pairs balances in the circuit, read
at IQ_CLK's rising edges; the machine shared, so the CPU minutes read high):

| run | band, VCTRL | untrimmed I/Q rising (falling, IB/QB) | untrimmed four-edge (worst cycle) | codes QT, QBT | trimmed I/Q rising (falling, IB/QB) | trimmed four-edge (worst cycle) | edges I / Q / IB / QB from the grid | duty I / Q / IB / QB (%) | step Q, QB | detector offset Q, QB | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7, 0.781 V | +0.81 (+0.38, +0.62) | 0.54 (0.81) | 14, 14 | -0.47 (-0.77, -0.43) | 0.28 (0.55) | +0.21 / -0.26 / +0.24 / -0.19 | 50.04 / 49.95 / 50.05 / 49.99 | 0.609, 0.599 | -0.03, +0.04 | 18.8 |
| tt sample 1 | 6, 1.044 V | +2.21 (+2.21, +0.76) | 1.22 (1.41) | 12, 11 | -0.28 (-0.15, -1.92) | 1.07 (1.32) | +0.03 / -0.25 / +1.07 / -0.85 | 50.10 / 50.13 / 49.25 / 50.17 | 0.587, 0.559 | +0.12, -1.42 | 19.1 |
| tt sample 2 | 6, 1.015 V | -5.29 (+0.19, -0.30) | 2.96 (3.17) | 23, 18 | -1.60 (+3.57, +1.39) | 1.55 (1.59) | +1.55 / -0.05 / -1.44 / -0.05 | 49.54 / 50.98 / 50.65 / 49.86 | 0.549, 0.593 | -0.28, -0.22 | 18.8 |
| tt sample 3 | 6, 0.960 V | +2.02 (+1.32, +1.95) | 1.35 (1.66) | 9, 14 | -1.94 (-2.04, +0.63) | 1.42 (1.53) | +0.53 / -1.42 / +0.13 / +0.76 | 49.99 / 49.97 / 50.48 / 49.77 | 0.578, 0.578 | -1.07, +0.37 | 19.2 |
| tt sample 4 | 7, 1.015 V | +1.11 (+0.77, +2.14) | 1.87 (2.05) | 14, 10 | -0.34 (-0.90, -1.13) | 0.99 (1.21) | -0.25 / -0.60 / +0.99 / -0.14 | 50.07 / 49.92 / 49.70 / 49.21 | 0.577, 0.578 | -0.15, +0.03 | 19.2 |
| tt sample 5 | 6, 0.872 V | +2.81 (+1.75, +1.69) | 2.29 (2.60) | 10, 15 | -0.60 (-1.01, +0.89) | 0.58 (0.63) | +0.43 / -0.17 / -0.58 / +0.31 | 49.76 / 49.65 / 50.17 / 49.93 | 0.603, 0.573 | +0.12, +0.99 | 20.4 |
| tt sample 6 | 6, 0.788 V | +2.22 (+3.87, +2.53) | 1.51 (1.68) | 14, 8 | +0.54 (+2.04, -1.76) | 1.69 (1.75) | +0.54 / +1.08 / +0.07 / -1.69 | 49.38 / 49.80 / 49.97 / 50.06 | 0.586, 0.552 | +1.35, -0.78 | 19.0 |
| tt sample 7 | 6, 0.997 V | -3.60 (-5.69, -7.88) | 4.09 (4.37) | 24, 27 | +1.41 (-0.89, -1.39) | 1.27 (1.51) | -1.26 / +0.15 / +1.25 / -0.15 | 50.59 / 49.95 / 48.84 / 50.50 | 0.611, 0.600 | +0.12, +0.24 | 19.4 |
| tt sample 8 | 9, 0.828 V | +0.36 (+5.87, +3.70) | 2.47 (2.67) | 14, 12 | -1.08 (+4.34, +1.39) | 1.19 (1.23) | +0.05 / -1.03 / -0.20 / +1.19 | 49.54 / 51.05 / 50.41 / 49.04 | 0.599, 0.619 | -0.37, +1.22 | 15.2 |
| tt sample 9 | 6, 0.908 V | +3.26 (+1.08, +0.19) | 3.17 (3.49) | 10, 14 | -0.44 (-1.79, -1.09) | 1.39 (1.43) | +1.06 / +0.62 / -0.29 / -1.39 | 49.55 / 49.18 / 50.80 / 50.35 | 0.636, 0.552 | +0.13, -1.52 | 15.6 |
| tt sample 10 | 6, 0.921 V | -0.71 (-0.57, -0.52) | 1.96 (2.31) | 13, 16 | -2.43 (-1.77, -0.51) | 2.29 (2.33) | +2.29 / -0.14 / -0.82 / -1.33 | 49.05 / 49.23 / 51.06 / 51.08 | 0.518, 0.452 | -0.91, -1.44 | 15.8 |

The locked row quad_error_mismatch (at most 3 degrees in every sample, from I's and Q's rising
edges) is met: 0.28 to 2.43 degrees after the searches, sample 10 the worst (before them 0.36 to
5.29, the stretch row quad_error_untrimmed_mismatch). The bench at VOTES 4 and 12.5 ps (the CI
run of 22b181a) read 0.05 to 2.87 in the same samples: in samples 5, 7, 8, 9 and 10 a search ends one
code away (sample 10: Q 13 against 12, QB 16 against 17), each within a step of its balance.
The project's target four_edge_error (every edge within 2 degrees of its grid on average, every
corner and sample) is met in nine samples and missed in sample 10 (2.29, its I edge +2.29 from
the grid): the detector's own offset in mismatch, up to 1.5 degrees where the nominal runs read
about 0.1, sets what the trims leave, with the I buffer's pair skew in sample 10 (failure note
237). No search ended at a range end (qtrim_limit 0 in every run): the codes span 8 to 27 (QB)
and 9 to 24 (Q), inside 0 to 31 with the I buffer at code 8.

The same ten samples in the CI run of 87d2ac2 (the presets within 0.02 %): the same codes in
every sample, the windows' means within 0.05 degree of the table above (sample 10's trimmed
I/Q -2.39 against -2.43, its four-edge error 2.27 against 2.29), the worst single periods up
to 0.18 apart; sample 1's band is 7 at 0.710 V
against 6 at 1.044 V (the two bands lie about as far from 800 MHz), its figures within 0.01:

| run | band, VCTRL | untrimmed I/Q rising (falling, IB/QB) | untrimmed four-edge (worst cycle) | codes QT, QBT | trimmed I/Q rising (falling, IB/QB) | trimmed four-edge (worst cycle) | edges I / Q / IB / QB from the grid | duty I / Q / IB / QB (%) | step Q, QB | detector offset Q, QB | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7, 0.781 V | +0.82 (+0.39, +0.63) | 0.54 (0.92) | 14, 14 | -0.47 (-0.77, -0.42) | 0.27 (0.38) | +0.22 / -0.25 / +0.22 / -0.19 | 50.04 / 49.95 / 50.06 / 49.99 | 0.610, 0.599 | -0.06, +0.10 | 8.2 |
| tt sample 1 | 7, 0.710 V | +2.21 (+2.21, +0.76) | 1.22 (1.41) | 12, 11 | -0.28 (-0.15, -1.92) | 1.07 (1.33) | +0.03 / -0.25 / +1.07 / -0.85 | 50.10 / 50.13 / 49.25 / 50.17 | 0.587, 0.559 | +0.12, -1.42 | 8.4 |
| tt sample 2 | 6, 1.015 V | -5.30 (+0.19, -0.30) | 2.96 (3.17) | 23, 18 | -1.60 (+3.57, +1.39) | 1.55 (1.59) | +1.55 / -0.06 / -1.44 / -0.05 | 49.54 / 50.98 / 50.65 / 49.86 | 0.549, 0.593 | -0.26, -0.22 | 9.3 |
| tt sample 3 | 6, 0.960 V | +2.01 (+1.32, +1.95) | 1.34 (1.66) | 9, 14 | -1.94 (-2.04, +0.63) | 1.42 (1.55) | +0.53 / -1.42 / +0.13 / +0.76 | 49.99 / 49.97 / 50.48 / 49.77 | 0.578, 0.578 | -1.08, +0.37 | 8.8 |
| tt sample 4 | 7, 1.015 V | +1.11 (+0.77, +2.14) | 1.87 (2.04) | 14, 10 | -0.35 (-0.90, -1.13) | 0.99 (1.26) | -0.25 / -0.60 / +0.99 / -0.14 | 50.07 / 49.92 / 49.70 / 49.21 | 0.577, 0.577 | -0.16, +0.04 | 8.9 |
| tt sample 5 | 6, 0.873 V | +2.80 (+1.74, +1.68) | 2.28 (2.56) | 10, 15 | -0.61 (-1.01, +0.89) | 0.58 (0.63) | +0.44 / -0.17 / -0.58 / +0.31 | 49.76 / 49.65 / 50.17 / 49.93 | 0.603, 0.573 | +0.13, +1.00 | 9.6 |
| tt sample 6 | 6, 0.787 V | +2.24 (+3.88, +2.53) | 1.52 (1.85) | 14, 8 | +0.54 (+2.05, -1.76) | 1.69 (1.93) | +0.54 / +1.08 / +0.07 / -1.69 | 49.38 / 49.80 / 49.97 / 50.06 | 0.585, 0.552 | +1.32, -0.82 | 8.9 |
| tt sample 7 | 6, 0.997 V | -3.60 (-5.69, -7.89) | 4.09 (4.37) | 24, 27 | +1.41 (-0.90, -1.40) | 1.27 (1.54) | -1.25 / +0.15 / +1.25 / -0.15 | 50.59 / 49.95 / 48.84 / 50.50 | 0.611, 0.600 | +0.12, +0.23 | 9.2 |
| tt sample 8 | 9, 0.827 V | +0.37 (+5.89, +3.72) | 2.48 (2.71) | 14, 12 | -1.08 (+4.35, +1.40) | 1.19 (1.26) | +0.05 / -1.03 / -0.21 / +1.19 | 49.54 / 51.05 / 50.41 / 49.04 | 0.598, 0.620 | -0.40, +1.23 | 8.6 |
| tt sample 9 | 6, 0.907 V | +3.26 (+1.09, +0.20) | 3.18 (3.57) | 10, 14 | -0.44 (-1.78, -1.10) | 1.39 (1.56) | +1.06 / +0.62 / -0.29 / -1.39 | 49.55 / 49.18 / 50.79 / 50.36 | 0.636, 0.551 | +0.21, -1.50 | 8.6 |
| tt sample 10 | 6, 0.920 V | -0.69 (-0.56, -0.50) | 1.94 (2.47) | 13, 16 | -2.39 (-1.74, -0.47) | 2.27 (2.30) | +2.27 / -0.12 / -0.84 / -1.31 | 49.05 / 49.23 / 51.06 / 51.08 | 0.520, 0.450 | -0.94, -1.47 | 9.0 |

Two samples at each of the other corners (`--corner ss_105C_1v71,ff_n40C_1v89 --samples 2`,
the same tree):

| run | band, VCTRL | untrimmed I/Q rising (falling, IB/QB) | untrimmed four-edge (worst cycle) | codes QT, QBT | trimmed I/Q rising (falling, IB/QB) | trimmed four-edge (worst cycle) | edges I / Q / IB / QB from the grid | duty I / Q / IB / QB (%) | step Q, QB | detector offset Q, QB | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff sample 1 | 4, 0.750 V | +1.59 (+1.53, +0.42) | 1.15 (2.13) | 13, 11 | +0.10 (-0.28, -1.87) | 1.12 (1.16) | -0.20 / -0.10 / +1.08 / -0.78 | 49.92 / 49.82 / 48.95 / 49.89 | 0.464, 0.463 | +0.10, -1.28 | 16.6 |
| ff sample 2 | 3, 1.127 V | -5.07 (-0.16, -0.96) | 3.03 (3.48) | 23, 19 | -2.04 (+2.86, +0.68) | 1.78 (1.88) | +1.65 / -0.39 / -0.97 / -0.29 | 49.28 / 50.64 / 50.32 / 49.81 | 0.447, 0.470 | -0.85, -0.84 | 16.8 |
| ss sample 1 | 9, 0.884 V | +4.14 (+2.58, +0.55) | 2.48 (3.42) | 12, 11 | +0.87 (-0.10, -2.58) | 1.43 (1.72) | -0.57 / +0.30 / +1.43 / -1.15 | 50.93 / 50.66 / 49.42 / 50.79 | 0.778, 0.676 | +0.59, -1.69 | 14.7 |
| ss sample 2 | 9, 0.923 V | -5.87 (+1.27, +1.14) | 3.68 (4.28) | 23, 16 | -1.82 (+5.64, +2.58) | 2.29 (2.37) | +1.91 / +0.09 / -2.29 / +0.29 | 49.96 / 52.03 / 51.55 / 49.85 | 0.636, 0.762 | -0.34, +0.11 | 15.7 |

quad_error_mismatch's limit would hold there too (0.10 to 2.04 degrees after the searches; the
row is judged at tt); four_edge_error is missed in ss sample 2 (2.29: QB's lag behind IB
+2.58, IB -2.29 from the grid, the I buffer's pair skew with IB's duty at 51.55 %), met in the
other three (1.12 to 1.78).

A second draw of ten samples at tt (`--corner tt_025C_1v80 --samples 10 --seed 2`, the same
tree; signoff's samples 20001 to 20010, here seed 2's samples 1 to 10; its three last runs at a
lower priority beside the CI run of 3553e58):

| run | band, VCTRL | untrimmed I/Q rising (falling, IB/QB) | untrimmed four-edge (worst cycle) | codes QT, QBT | trimmed I/Q rising (falling, IB/QB) | trimmed four-edge (worst cycle) | edges I / Q / IB / QB from the grid | duty I / Q / IB / QB (%) | step Q, QB | detector offset Q, QB | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| seed 2, sample 1 | 6, 0.966 V | +4.31 (+0.37, +0.10) | 2.61 (2.90) | 12, 15 | +2.04 (-1.55, -0.52) | 1.99 (2.24) | -1.99 / +0.06 / +1.23 / +0.71 | 50.25 / 49.25 / 49.27 / 50.66 | 0.595, 0.583 | +0.88, +0.76 | 15.7 |
| seed 2, sample 2 | 6, 0.955 V | +1.44 (-0.08, +0.34) | 1.25 (1.64) | 10, 13 | -2.11 (-3.25, -1.59) | 1.10 (1.13) | +1.09 / -1.02 / +0.76 / -0.83 | 49.80 / 49.48 / 49.90 / 50.31 | 0.604, 0.599 | -0.67, -1.01 | 16.1 |
| seed 2, sample 3 | 7, 0.884 V | -3.96 (-2.21, -0.30) | 2.06 (2.17) | 20, 17 | -1.78 (-0.37, +0.65) | 1.13 (1.18) | +1.13 / -0.65 / -0.57 / +0.08 | 49.61 / 50.00 / 50.36 / 49.77 | 0.570, 0.614 | -0.54, +0.30 | 12.8 |
| seed 2, sample 4 | 6, 0.769 V | +2.11 (+3.31, +2.39) | 2.72 (2.99) | 8, 13 | -2.57 (-0.69, +0.43) | 2.03 (2.07) | +2.03 / -0.54 / -0.96 / -0.53 | 49.48 / 50.00 / 50.95 / 50.63 | 0.595, 0.565 | -0.69, -0.33 | 10.9 |
| seed 2, sample 5 | 6, 0.948 V | -0.23 (-2.98, -1.58) | 1.28 (1.72) | 17, 16 | +0.28 (-2.58, -1.38) | 1.19 (1.28) | +0.36 / +0.63 / +0.20 / -1.19 | 50.34 / 49.55 / 49.84 / 50.14 | 0.623, 0.611 | +1.54, -0.78 | 11.8 |
| seed 2, sample 6 | 6, 0.998 V | +0.26 (-1.22, -0.84) | 0.80 (1.26) | 15, 14 | -0.44 (-1.99, -1.80) | 1.25 (1.39) | +0.57 / +0.13 / +0.55 / -1.25 | 49.97 / 49.53 / 50.39 / 50.51 | 0.610, 0.589 | -0.05, -1.19 | 14.0 |
| seed 2, sample 7 | 6, 0.973 V | +0.39 (-4.57, -0.32) | 0.90 (1.07) | 16, 16 | +0.44 (-4.70, -0.27) | 1.06 (1.14) | -1.06 / -0.61 / +0.97 / +0.70 | 51.00 / 49.57 / 49.25 / 49.63 | 0.593, 0.628 | +0.02, +1.08 | 14.7 |
| seed 2, sample 8 | 7, 0.936 V | -1.85 (+4.42, +1.91) | 1.21 (1.41) | 17, 16 | -1.40 (+4.88, +2.15) | 1.34 (1.39) | +0.43 / -0.96 / -0.81 / +1.34 | 49.23 / 50.97 / 50.17 / 49.41 | 0.596, 0.632 | +0.26, +1.32 | 14.9 |
| seed 2, sample 9 | 7, 0.969 V | +2.34 (+3.69, +1.80) | 1.58 (1.92) | 10, 14 | -1.12 (+0.76, +0.44) | 0.78 (0.96) | +0.33 / -0.78 / +0.01 / +0.44 | 49.36 / 49.87 / 50.34 / 49.98 | 0.601, 0.581 | -1.18, +0.64 | 12.8 |
| seed 2, sample 10 | 7, 0.855 V | -3.03 (-1.31, -0.02) | 1.88 (3.17) | 20, 18 | -0.81 (+0.60, +1.46) | 1.02 (2.10) | +0.10 / -0.70 / -0.42 / +1.02 | 50.06 / 50.45 / 50.43 / 49.61 | 0.582, 0.617 | +0.34, +1.58 | 11.5 |

quad_error_mismatch's 3 degrees hold in every sample of this draw too: 0.28 to 2.57 after the
searches (before them 0.23 to 4.31). The trimmed error is near 2 degrees in four samples (1, 2,
3 and 4: +2.04, -2.11, -1.78, -2.57), where the Q detector balances 0.5 to 0.9 degree off Q's
midpoint (+0.88, -0.67, -0.54, -0.69) and Q's midpoint itself sits off the I-to-Q quarter by
the I buffer's pair skew (IB's duty 49.27, 49.90, 50.36, 50.95 %); four_edge_error
is missed in sample 4 (2.03, its I edge +2.03 from the grid) and met in the other nine (0.78 to
1.99). Over the 24 mismatch runs (the two draws at tt and the four samples at ss and ff) the
target four_edge_error is missed in three (2.03 to 2.29) and the row quad_error_mismatch's limit
is met in all (at most 2.57).

### The duty cycle and the loop

The buffers bench (untrimmed duty cycle, the Q codes at 16 and the I buffer at 8: `signoff sim
... buffers --corner tt_025C_1v80 --samples 0` on the tree committed as 3553e58, its one
240 ns transient: failure note 239) reads duty_err_pct 0.098 (I 50.02, IB 50.02, Q 49.90, QB
49.95 %; 0.123 on the earlier deck, whose duty read had not settled), and the loop bench (on
the working tree of 8f8a410) (both Q codes at
16, IQ_CLK low) at tt locks with lock_main 0.014, lock_replica 1.01 degrees, ref_spur -62.3
dBc, power 7.21 mW (7.88 with the trims on the outputs) and model_agreement 6.14 % (`signoff sim
... loop --corner tt_025C_1v80` on the same tree, the I buffer then at code 7); the CI run's
figures at every corner are in the README and the datasheet.

### Cost

A run cost 10.4 to 13.0 single-core CPU minutes in the CI run of 3553e58 (152.7 for the three
corners and ten samples, the machine shared by that run's eight workers), against 17.9 to 25.2
(269.7) for the bench at VOTES 4 and 12.5 ps in the CI run of 22b181a (failure note 238). The
600 ns transient is 36 896 time points (420.7, 433.1 and 459.2 CPU seconds at tt, ss and ff in
that run). Its presets then took a band scan, a band search and a VCTRL search in three runs at
25 ps and one or two constant runs at 16.667 ps: 23 836 time points (20 390 at ff, one check),
284 to 310 CPU seconds. They now take one search run at 25 ps (the binary band search, the pair
about 800 MHz read again and a two-point tuning curve, in one transient steered by stop / alter
/ resume: 5 847 time points at tt, 6 840 at ss and ff) and two constant-run checks of 3 446
time points (the first lands 0.15 to 0.24 % off 800 MHz, the search's curve reading low after
its history; the second within 0.013 %): 12 739 to 13 732 time points. At tt they cost 139.9
CPU seconds against 303.3 (search 62.4, checks 31.5 and 46.1; the transient 417.4 against
420.7 in the same run: a run of 9.3 minutes by ngspice's count, 9.5 by the bench's
cpu_minutes, against 12.2), and 144.5 against 299.5 in mismatch sample 1 (signoff sim of the
bench, tt_025C_1v80 --samples 2). Thirteen runs now cost about 120 minutes; the transients are
about 90 of them.

