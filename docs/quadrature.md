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
b82c79c, the drawn rings' extraction and every other block's schematic (signoff labels the run
"schematic" since not every block is drawn); e signed, rising edges unless named:

| corner | band, VCTRL | untrimmed e (falling, IB/QB) | codes visited | final code | trimmed e (falling, IB/QB) | step, range | detector gain | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 7, 0.796 V | -4.33 (-4.57, -4.61) | 16, 24, 20, 22, 21 | 20 | -1.75 (-1.95, -1.77) | 0.660, 20.5 deg | 41.3 mV/deg | 8.10 |
| ss_105C_1v71 | 10, 0.765 V | -4.13 (-4.87, -5.27) | 16, 24, 20, 18, 19 | 19 | -1.65 (-1.67, -1.81) | 0.908, 28.1 deg | 44.7 mV/deg | 6.48 |
| ff_n40C_1v89 | 4, 0.820 V | -4.51 (-4.75, -4.71) | 16, 24, 20, 22, 23 | 23 | -1.27 (-1.86, -1.34) | 0.439, 13.6 deg | 38.4 mV/deg | 9.54 |

quad_error (at most 3 degrees) is met at the three corners: 1.75 / 1.65 / 1.27 degrees. The
same runs on commit b336e2a (the searches on the injection bench's deck) read 1.76 / 1.65 / 1.29.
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
zero with e near -1.5 degrees (tt: +11.9 mV at e = -1.05, -16.9 mV at -1.75; ss: -12.3 mV at
-1.65, +52.4 mV at -0.78; ff: -8.1 mV at -1.27), and the four phases agree with the I/Q figure
(at tt at code 20 the rising edges' spacing less 90 reads -1.76 from I to Q, +1.99 from Q to IB,
-1.84 from IB to QB, +1.58 from QB to I; commit b336e2a), so the offset is the detector's in the
circuit, with these outputs' edges of about 100 ps: its own bench (iqcells: trapezoids of 50 ps
edges, IB and QB exact complements) reads an offset of -0.004 degree. Its gain in the circuit,
38 to 45 mV/deg, is also above the 27.7 of that bench and the 20 mV/deg of a full-swing XOR
average.

### Mismatch

`signoff sim signoff/ugari.toml quadrature --corner tt_025C_1v80 --samples 10` on commit
b82c79c (the drawn rings' extraction; the nominal run repeats the table's tt figures): after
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

### The duty cycle and the loop

The loop and the buffers benches with the stage's loads (`signoff sim ... --samples 0` at
tt_025C_1v80): the buffers bench, now with the detector on I, IB, Q, QB and both trims at
code 16, reads duty_err_pct 0.1822 on commit 98b9d35 against 0.1859 on commit 8891318 before
(band 6, 800.8 MHz in both). The loop bench (QT at code 16 through 1 kohm, IQ_CLK low, IQ_OUT
into 5 fF) on commit 4da2dd2 locks: lock_main 0.058 degree, lock_replica 1.20 degrees,
ref_spur -63.4 dBc, power 7.84 mW (6.70 in the CI run of d2104e2; by estimate the detector's gates and the
trims' 63 fF at code 16 on each output), model_agreement 6.25 %, 13.7 CPU minutes. Its first
run, on commit 98b9d35, missed lock_replica (5.50 degrees) because the detector's output DN was
the PFD's net of that name (failure note 216).

### Cost

A run costs 6.5 to 9.5 single-core CPU minutes (above), against an aim of 2: the searches about
1.25, the transient of 600 ns the rest (403 CPU s at tt). ngspice takes 75 time points a
nanosecond in the transient where the same transistors without the integrator's XSPICE parts take 42 (failure
note 217). The three corners and ten samples of a sign-off cost about 103 single-core minutes
(8.10 + 6.48 + 9.54, and 78.8 over the samples).
