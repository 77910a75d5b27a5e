# Ugari quadrature stage: the I/Q detector and its comparator

This note covers two leaf cells of the quadrature correction: `ugari_iqdet` (the XOR-averaged
I/Q detector) and `ugari_cmp` (the clocked comparator that reads it). The schematics are
`cells/ugari_iqdet.sch` and `cells/ugari_cmp.sch`; each carries its topology and the reason for
each size in its text block; `make netlists` writes `build/ugari_iqdet.spice` and
`build/ugari_cmp.spice`. The Q trim (`ugari_qtrim`), its place in the buffers, the wiring into
`ugari_core` and the bench `quadrature` are another part, and the integrator is in the logic
(`rtl/ugari_qcal.sv`); they meet these two cells at the ports and sign below.

Every figure below comes from the **schematic** (the netlisted xschem cells with the kit's
device models, their junction-area expressions and the cells' estimated wire loads) in the
project's bench `iqcells` (`benches/iqcells.sp`, read by `ugari_meas.iqcells`), run by
`signoff sim signoff/ugari.toml iqcells --corner C` on commit c4b9917, and once at tt_025C_1v80 with ten
mismatch samples (`--samples 10`, seeds 1 to 10) on the same commit. No row of the specification
reads the bench; its figures are printed for the datasheet. A few design comparisons come from
scratch runs, named as such.

## Interface

- Sign: e (degrees) is the phase by which Q lags I, less 90; e > 0 means Q is late.
- `ugari_iqdet I IB Q QB DP DN VDD VSS`: DP - DN rises with e, DP - DN = G e about e = 0.
  No enable: with the rings stopped its inputs are static and it draws leakage only.
- `ugari_cmp INP INN CLK OUT VDD VSS`: decides at CLK's rising edge, OUT = 1 when INP > INN, held
  through CLK's low phase. In `ugari_core` INP = DP, INN = DN, CLK = IQ_CLK and OUT = IQ_OUT, so
  IQ_OUT = 1 means "Q late". CLK low is reset: no path from VDD to VSS.

## ugari_iqdet

**Topology.** Each input drives one inverter (A = not I, AB = not IB, C = not Q, CB = not QB).
The DP gate is a static CMOS XOR of the buffered signals (pull-down A.C | AB.CB, pull-up AB.C |
A.CB): XP = XOR(I, Q), high for (90 + e) / 180 of a period. The DN gate is the same network with
C and CB exchanged: XN = XNOR(I, Q), high for (90 - e) / 180. Each output is averaged by a
two-pole ladder of the kit's poly resistors and MIM capacitors (X -> R1 -> A, C1 to VSS -> R2 ->
D, C2 to VSS), and DP, DN are the C2 nodes. A full-swing pair would give G = 2 VDD / 180 = 20
mV/degree.

**Why the offset cancels between DP and DN.** In every stack of the XOR the A pair (from I) sits
next to the output; in every stack of the XNOR the C pair (from Q) does. XP rises on an edge of
the I pair and falls on an edge of the Q pair, XN the other way round; so each gate rises
through the PMOS next to its output, turned on by the falling member of a pair, and falls
through the NMOS at the rail, turned on by the rising member. A shift of a quarter period maps I
to Q and Q to IB, and maps the XOR with the I pair on top onto the XNOR with the Q pair on top,
device for device. Both outputs therefore carry the same rise and fall delays, the same delay of
an input's place in a stack and the same pull-up / pull-down resistance into R1: these move the
common mode (0.74 V, where a gate with equal pull-up and pull-down would give 0.9), not DP - DN.
The inverters' own rise/fall skew is the same on all four signals, and each buffered signal
drives one NMOS and one PMOS at the top of a stack and one of each at the bottom: all four
inputs see the same load. The detector's offset at e = 0 read +0.015, -0.010 and -0.012 degree
at tt, ss and ff (table below): the residue of the settling after the start and of the time step
(DP - DN at e = 0 moved 0.42 mV, 0.016 degree, between steps of 10 and 2 ps in a scratch run at
tt).

**Sizes** (L = 0.15 um).

| devices | size | why |
|---|---|---|
| input inverters MNI* / MPI* | Wn 1 / Wp 2 um | 3.84-3.88 fF on each of I, IB, Q, QB at every corner (det_cin_ff), small against their 50 fF; narrower ones (0.6 / 1.2 um) doubled the detector's offset in mismatch (below) |
| XOR / XNOR stacks | Wn 1.5 / Wp 3 um | their resistance (about 1.2 kohm down, 3.2 kohm up at tt) is a part of R1's path; it moves the common mode and the gain, not DP - DN; stronger stacks would load the inverters more |
| R1 | res_high_po 0.35 x 1.8 um, 2.75 kohm | the first pole at a low impedance, so that R1 x C2 adds little to the slow pole (failure note 211) |
| C1 | cap_mim_m3_1 18 x 18 um, 0.66 pF | with R1 and the gates: the first pole |
| R2 | res_xhigh_po 0.35 x 2.7 um, 19.7 kohm | the second pole at a higher impedance, its load on C1 small |
| C2 | cap_mim_m3_1 10 x 10 um, 0.21 pF | holds the comparator's kickback (failure note 214); more would settle more slowly |

With the gates' resistance the stacks do not swing rail to rail into R1 (0.22 to 1.23 V in a
scratch run at tt), and part of the time they drive current rather than voltage into C1: the
gain reads 25.8-26.7 mV/degree, above the 20 of a full-swing pair. The average still depends on
the duty cycle only, and the extra gain is the same on both sides.

**Measured** (bench iqcells; Q stepped within one run from e = 0 to -6, -3, +3, +6 degrees,
steps of 6, 3, 6 and 3 degrees; 800 MHz inputs with 50 ps edges through 50 ohm into 50 fF; the
comparator on DP / DN with CLK low):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | ten samples at tt: mean / sigma / range |
|---|---|---|---|---|
| det_gain_mv_deg (slope over the five levels) | 25.84 | 26.66 | 25.98 | 25.81 / 0.12 / 25.60 to 25.98 |
| det_offset_deg (e at DP = DN) | +0.015 | -0.010 | -0.012 | -0.133 / 0.351 / -0.559 to +0.448 |
| det_settle_ns, 6-degree steps (to G x 0.2 degree) | 30.1 | 40.0 | 21.7 | 30.1 / 0.4 / 29.4 to 30.8 |
| det_settle_small_ns, 3-degree steps | 24.3 | 30.9 | 17.7 | 24.4 / 0.3 / 23.8 to 24.8 |
| det_ripple_mv (DP - DN, peak-to-peak) | 3.00 | 2.23 | 5.57 | 3.00 / 0.10 / 2.85 to 3.19 |
| det_nonlin_mv (largest level off the line) | 0.34 | 1.45 | 0.37 | |
| det_cm_v | 0.739 | 0.746 | 0.742 | |
| det_cin_ff | 3.84 | 3.84 | 3.88 | 3.85 / 0.01 / 3.83 to 3.86 |
| det_power_uw (supply, 800 MHz inputs, e = 0) | 449.7 | 363.1 | 554.7 | 450.0 / 2.3 / 446.3 to 454.7 |
| det_idle_na (supply, inputs static) | 0.16 | 0.97 | 0.15 | 0.08 / 0.06 / 0.04 to 0.16 |

The detector's 0.36-0.55 mW at 800 MHz (its stacks driving R1, and the gate capacitance of its
inverters and stacks) is a part of the IP's power at 800 MHz; with the rings stopped it draws
under 1 nA. The ripple at the sampling instant is a fixed offset, since IQ_CLK is synchronous
with the ring: at most half the peak-to-peak, 1.5 mV (0.06 degree) at tt and 2.8 mV (0.11
degree) at ff, at 800 MHz; at 640 MHz it is about 1.6 times that (two poles). Settling: 3-degree
steps within 0.2 degree in 24-31 ns, 6-degree steps in 22-40 ns (ss the slowest: the kit's high
resistors and capacitors and the slower gates). The integrator waits SETTLE REF cycles of
10-12.5 ns; four cover a 3-degree step at every corner, a trim step of one code is smaller.

**Mismatch.** The detector's own offset over the ten samples: sigma 0.35 degree, worst -0.56
degree, from the inverters' and stacks' threshold mismatch, which moves their edges (about 1 ps
is 0.3 degree at 800 MHz). It adds directly to the quadrature error after trim: the loop trims
to DP = DN. With inverters of 0.6 / 1.2 um (about 3 fF of input load, estimated) the seven
samples of the same bench that passed on commit cce5a29 read sigma 0.70 degree (-0.77 to +0.98);
lowering it further costs input load (the sigma falls about as the square root of the gate area
and with a faster inverter).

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
the aim of 6 mV at three sigma (G x 1 degree is 26 mV). Latch NMOS and PMOS 2 / 0.5 um, tail 4 /
0.15 um, reset PMOS 1 / 0.15 um, logic 0.42-1.68 um at minimum length (OUT drives the logic's
synchroniser and its wire, about 5 fF).

**Measured** (bench iqcells: a differential ramp of +/-10 mV about the detector's common mode,
0.25 mV a decision at 50 MHz, through a replica of the detector's output network: 2 kohm for the
gates' resistance, then the kit's resistors and MIM capacitors at the cell's sizes; the delay
with 2 mV about the offset from stiff sources):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | ten samples at tt: mean / sigma / range |
|---|---|---|---|---|
| cmp_offset_mv (INP - INN at the flip, signed) | -0.000 | +0.000 | -0.000 | -0.27 / 1.89 / -2.86 to +2.79 |
| cmp_hyst_mv (flip up less flip down) | +0.04 | +0.01 | +0.08 | +0.00 / 0.06 / -0.09 to +0.04 |
| cmp_dither_mv (band of mixed decisions) | 0 | 0 | 0 | 0 in every sample |
| cmp_kick_mv (peak differential kick on the inputs) | 13.4 | 12.9 | 13.8 | 13.7 / 0.5 / 13.1 to 14.6 |
| cmp_kick_cm_mv (peak common-mode kick) | 44.5 | 48.1 | 42.1 | 44.2 / 1.4 / 41.4 to 46.2 |
| cmp_delay_ps (CLK to OUT at 2 mV, the slower edge) | 1809 | 1880 | 1679 | 1804 / 100 / 1655 to 1980 |
| cmp_idle_na (supply, CLK low) | 0.89 | 6.11 | 0.34 | 0.89 / 0.13 / 0.69 to 1.05 |
| cmp_power_uw (supply, clocked at 50 MHz) | 9.87 | 9.83 | 10.24 | 9.83 / 0.07 / 9.73 to 9.93 |

With CLK low the comparator draws 0.3-6 nA (leakage; ss at 105 C the most). The comparator's
offset over the samples: mean -0.27 mV, sigma 1.89 mV, worst -2.86 mV (0.11 degree of the
detector); three sigma 5.7 mV, just within the aim of about 6 mV, and the sigma within the 1.7-2
mV expected. (A run of the same seeds on commit 7399652, whose ramp replica held the first
ladder's R1 and C1, drew the comparator's devices differently: mean -1.02, sigma 1.42, worst
-3.31 mV.) It decides within 2 ns at 2 mV at every corner, against a REF half period of 5 to
6.25 ns. The kickback peaks at 13-15 mV (differential) and 41-48 mV (common mode) on the
detector's 0.21 pF, about 2 ns after the edge, more than the few mV aimed at; what is left of it
at the next decision lies within the ramp's resolution (the hysteresis, at most 0.09 mV over the
samples: 0.004 degree). Failure note 214 gives its cause and the two attempts that did not keep
it to a few mV. Within about 0.2 mV of the flip, OUT may pulse high for up to a nanosecond after
the CLK edge while the latch resolves (failure note 212); the logic's synchroniser samples it a
REF cycle later.

## The reference

The thesis on fast hopping synthesis (Fast Hopping Frequency Synthesis Techniques Using
Injection Locking, chapter 7, Quadrature Injection Locked Oscillator, section 8.1.1, Quadrature
DCO, and section 8.2, Measurement Results) reaches its quadrature accuracy by the coupled
oscillators themselves (under 1 degree with 0.1 % of tank mismatch in simulation, 0.45 degree
measured when locked) and measures it off chip, from the two outputs down-converted to a 10 MHz
IF and sampled; it has no detector or trim on chip. Ugari's quadrature comes from taps of one
ring, whose spacing follows the stages' mismatch and their unequal drawn wire, so it measures
the error on chip and trims it: XOR averaging turns the phase into a voltage, and the comparator
gives the integrator its sign.

## Cost

The bench costs 25.8, 25.5 and 29.5 single-core CPU seconds at tt, ss and ff (GNU time of
signoff sim on commit c4b9917) and 260 s for its ten mismatch samples, against the aim of a few
seconds: the detector's 290 ns transient at steps of at most 10 ps is about 55 % of it (20 ps
moved the offset by 0.09 degree and saved 12 %, a scratch run at tt), the comparator's 3.5 us
ramp at steps of at most 0.2 ns (failure note 213) most of the rest.

## The Q trim ugari_qtrim and the bench quadrature

### The trim

ugari_qtrim (cells/ugari_qtrim.sch) is five binary-weighted bits of switched kit MIM capacitors
on a differential node pair: bit k is 2^k unit cells on each node, a unit being one
sky130_fd_pr__cap_mim_m3_1 of 1.25 x 1.25 um (about 3.9 fF) from the node to its own plate node
and one nfet_01v8 0.42/0.15 um from that plate node to VSS, gated by QTk. A bit high grounds its
plates; a bit low leaves them floating behind the switches' off-state drain junctions (about
0.3 fF a unit in series with the MIM), so a unit switches about 3.6 fF. Each bit is whole unit
cells, capacitor, switch and junction together, so the weights stay binary with the off state
and the switches' RC (about 4 ps) is the same for every bit. A higher code makes Q later.

The node is the buffer's output pair (Q/QB on the Q buffer; the same cell at the fixed code 16
on I/IB). The outputs are where the detector and the distribution read the edges; a load there
moves neither the ring taps (the main ring's frequency and its match to the replica) nor the
buffer's latches, and the driver's rising and falling edges (Wp/Wn 2.87) slow alike, so both
nodes of the pair move together and the duty cycle holds. ugari_buf keeps its ports. The inner
pair YA/YB (the drivers' gates) was measured too, at about 4 ps a fF against 0.7 ps a fF at the
outputs (scratch decks of the buffer alone from a 0.36 V differential sine into 50 fF, schematic,
tt_025C_1v80): there the smallest kit MIM (1 x 1 um, 2.6 fF) alone would step over 3 degrees
and the least bit would need series or MOS capacitors. At the outputs the unit near the kit's
smallest MIM is the least bit. In the same scratch decks the unit of 1.25 um read 0.65 / 0.88 /
0.44 degree a step and 20.0 / 27.4 / 13.5 degrees over the 31 steps at tt_025C_1v80 /
ss_105C_1v71 / ff_n40C_1v89 (1.1 um read 0.51 degree at tt), and the rising and falling edges
moved within 3.1 ps of each other at every code.

Switched trims and detectors on the edges are the quadrature designs' usual means: the
injection-locked quadrature synthesiser of *Fast Hopping Frequency Synthesis Techniques Using
Injection Locking* tunes its oscillators with switched MIM capacitor bits (section 8.1.1) and
reads its I/Q accuracy from the I and Q waveforms themselves (section 8.2); here the error is
read from the edge times of I and Q in the transient.

### The bench quadrature

benches/quadrature.py around benches/quadrature.sp (docstring and deck header): the ring pair
ugari_rings (the drawn block's extraction) with every tap loaded as in ugari_core, ugari_bias,
the real ugari_pulse from REF through 50 ohm with 100 ps edges and injection on from the start,
and the quadrature stage in transistors as in ugari_core (ugari_iqdet on I, IB, Q, QB,
ugari_cmp on DP/DN clocked by IQ_CLK, ugari_qtrim on Q/QB at the integrator's code and on I/IB
at 16). The band and VCTRL for 800 MHz come from benches/injection.py's band and VCTRL searches
at the corner (its Bench.presets), run on this bench's own circuit with the integrator tied
off, so that a mismatch sample is the same devices in every run (failure note 218); REF is
100 MHz. The integrator rtl/ugari_qcal.sv runs in
d_cosim (Verilator; the Icarus build lost events, failure note 215), clocked by REF through an
adc_bridge, its iq_clk and qtrim through dac_bridges and 1 kohm each into IQ_CLK and QT0..QT4,
IQ_OUT into its iq_out through an adc_bridge, every bridge with a 10 ps delay, started at 100 ns
(the ring locked and the buffers' coupling settled). SETTLE is 4 REF cycles, the register
default and also the shortest power of two over the detector's settling (30.5 ns for a 6-degree
step in the bench iqcells; 2 cycles would be 20 ns); VOTES is 1, the shortest: in a transient
without noise each vote at one code repeats the same decision, so a step is 8 REF cycles in
place of 14. The error e (Q's lag behind I less 90 degrees) is read by ugari_meas.quadrature
from the rising edges of I and Q at vdd/2 in each span of one code, over its last whole REF
periods after one (7 REF periods, 56 output periods, for code 16 before the search's first
decision), and from the falling edges; the trim step is the least-squares slope of e (the mean
of the rising and falling edges' figures) against the code over the codes visited, the
detector's gain that of DP - DN against the same e.

Figures from `signoff sim signoff/ugari.toml quadrature --corner C --samples 0` on commit
1ccc5f0 (the detector's input inverters at 1 / 2 um, as merged), the drawn rings' extraction and
every other block's schematic (signoff labels the run "schematic" since not every block is
drawn); e signed, rising edges unless named:

| corner | band, VCTRL | untrimmed e (falling, IB/QB) | codes visited | final code | trimmed e (falling, IB/QB) | step, range | detector gain | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 7, 0.796 V | -4.35 (-4.60, -4.64) | 16, 24, 20, 22, 21 | 20 | -1.75 (-1.96, -1.76) | 0.664, 20.6 deg | 35.3 mV/deg | 8.15 |
| ss_105C_1v71 | 10, 0.765 V | -4.13 (-4.87, -5.27) | 16, 24, 20, 18, 19 | 19 | -1.66 (-1.70, -1.82) | 0.904, 28.0 deg | 37.4 mV/deg | 6.68 |
| ff_n40C_1v89 | 4, 0.820 V | -4.55 (-4.75, -4.71) | 16, 24, 20, 22, 23 | 23 | -1.27 (-1.86, -1.34) | 0.439, 13.6 deg | 33.5 mV/deg | 9.75 |

quad_error (at most 3 degrees) is met at the three corners: 1.75 / 1.66 / 1.27 degrees. The
same runs on commit b82c79c (the detector's inverters at 0.6 / 1.2 um, before the merge) read
1.75 / 1.65 / 1.27 degrees with the same codes and a gain of 41.3 / 44.7 / 38.4 mV/deg; on
b336e2a (the searches on the injection bench's deck) 1.76 / 1.65 / 1.29. The mismatch samples
below are of the earlier detector (commit b82c79c) and were not run again; the buffers and loop
benches were run with both (commits 98b9d35 / 4da2dd2 and 5b764d3).

The edge reading holds at a finer time step: a scratch run of the tt deck with the integrator
idle (code 16) at a 10 ps limit in place of 25 read e -4.37 against -4.33 degrees and DP - DN
-132.1 against -130.8 mV.

### Before the trim

The error before the trim is a static one: over the eight output periods of a REF period it
reads within 0.07 degree of its mean at tt on commit b336e2a (the injection's correction does not carry it). With
the schematic rings (`--schematic`, no drawn wire on the taps; commit b336e2a, tt_025C_1v80) it
reads -4.02 degrees before the trim (-1.30 after, code 20), so the drawn taps' unequal wire
(rings_tap_spread) gives about -0.3 degree of the -4.33; the rest, Q early, is by estimate the
main ring's stage 3, whose outputs also carry the pulse switch (ugari_injsw): a slower stage 3
shortens the lag from tap 0 to tap 2 (stages 1 and 2) against the half period (all four).

### Where the search ends

The search ends 1.3 to 1.8 degrees from e = 0, always with Q early, where its resolution alone
would leave at most one step (0.44 to 0.91 degree): in the circuit the detector's DP - DN crosses
zero with e near -0.9 to -1.5 degrees (on 1ccc5f0, tt: +3.1 mV at e = -1.05, -22.6 mV at
-1.75; ss: -19.4 mV at -1.66, +30.7 mV at -0.77; ff: -13.8 mV at -1.27; on b82c79c, tt: +11.9 mV
at -1.05, -16.9 mV at -1.75), and the four phases agree with the I/Q figure
(at tt at code 20 the rising edges' spacing less 90 reads -1.76 from I to Q, +1.99 from Q to IB,
-1.84 from IB to QB, +1.58 from QB to I; commit b336e2a), so the offset is the detector's in the
circuit, with these outputs' edges of about 100 ps: its own bench (iqcells: trapezoids of 50 ps
edges, IB and QB exact complements) reads an offset of +0.015 / -0.010 / -0.012 degree. Its
gain in the circuit, 33.5 to 37.4 mV/deg (38 to 45 with the earlier inverters), is also above the 25.8 of that
bench and the 20 mV/deg of a full-swing XOR average.

### Mismatch

`signoff sim signoff/ugari.toml quadrature --corner tt_025C_1v80 --samples 10` on commit
b82c79c (the drawn rings' extraction, the detector's earlier inverters; the nominal run repeats
the tt figures of b82c79c): after
the search the rising edges read 1.39, 5.06, 0.99, 1.32, 0.41, 2.24, 2.22, 2.64, 0.18 and 2.11
degrees in samples 1 to 10 (all Q early), so quad_error_mismatch (at most 3 in every sample) is
missed in sample 2 alone; before the search 2.59, 9.56, 3.03, 3.90, 2.39, 2.73, 8.83, 4.53,
2.79 and 6.16 degrees (quad_error_untrimmed_mismatch, printed: worst 9.56, sample 2). The final
codes span 17 to 26, the steps 0.654 to 0.672 degree, the detector's gain 39.4 to 41.3 mV/deg;
each sample cost 7.6 to 8.3 CPU minutes. In sample 2 the falling edges read -0.68 and IB/QB
-0.69 after the search: I's duty cycle read 49.50 % and Q's 50.71 %, and a duty difference
between the two buffers splits the rising edges' error from the falling edges' by 3.6 degrees a
point; the XOR detector and the trim, which moves Q's and QB's edges alike, null only their
mean (failure note 219). Sample 7 shows the split the other way (rising -2.22, falling -4.45).
Before these runs, with the searches on the injection bench's deck, samples 1 and 3 ran out
of lock with presets from another draw of the mismatch (failure note 218).

With the detector as merged (its inputs' inverters at 1 / 2 um), the CI run of 1ae37ed read
after the search 1.39, 4.41, 1.00, 1.32, 0.40, 2.25, 1.55, 2.63, 0.52 and 2.11 degrees (sample 2
over the limit: its falling edges 0.00), before it 2.61, 9.60, 3.04, 3.92, 2.40, 2.74, 8.85,
4.54, 2.80 and 6.19, final codes 17 to 27; at the corners 1.76 / 1.65 / 1.27 degrees (codes 20 /
19 / 23). Why the search ends with Q early at every corner: failure note 235.

### The duty cycle and the loop

The loop and the buffers benches with the stage's loads (`signoff sim ... --samples 0` at
tt_025C_1v80): the buffers bench, now with the detector on I, IB, Q, QB and both trims at
code 16, reads duty_err_pct 0.1921 on commit 5b764d3 (the merged detector) and 0.1822 on
commit 98b9d35 (the earlier one) against 0.1859 on commit 8891318 before (band 6, 800.8 MHz in
each). The loop bench (QT at code 16 through 1 kohm, IQ_CLK low, IQ_OUT
into 5 fF) locks: on commit 5b764d3 lock_main 0.056 degree, lock_replica 1.20 degrees, ref_spur
-63.4 dBc, power 7.88 mW, model_agreement 6.24 %, 13.5 CPU minutes; on commit 4da2dd2 0.058, 1.20, -63.4 dBc,
7.84 mW, 6.25 %, 13.7 CPU minutes (power 6.70 mW in the CI run of d2104e2; by estimate the
detector's gates and the trims' 63 fF at code 16 on each output). Its first
run, on commit 98b9d35, missed lock_replica (5.50 degrees) because the detector's output DN was
the PFD's net of that name (failure note 216).

### Cost

A run costs 6.7 to 9.8 single-core CPU minutes (above), against an aim of 2: the searches about
1.25, the transient of 600 ns the rest (403 CPU s at tt). ngspice takes 75 time points a
nanosecond in the transient where the same transistors without the integrator's XSPICE parts take 42 (failure
note 217). The three corners and ten samples of a sign-off cost about 103 single-core minutes
(8.10 + 6.48 + 9.54, and 78.8 over the samples).
