# Ugari clock cells: output buffer, divide-by-8, injection pulse

This note covers three leaf cells of Ugari: `ugari_buf` (differential-to-CMOS output buffer with
cross-coupled restoring latches), `ugari_div8` (TSPC divide-by-8 giving FB) and `ugari_pulse`
(the injection pulse at each rising REF edge). The schematics are `cells/ugari_buf.sch`,
`cells/ugari_div8.sch` and `cells/ugari_pulse.sch`; each carries its topology and the reason for
each size in its text block. Netlists: `make netlists` writes `build/ugari_buf.spice`,
`build/ugari_div8.spice` and `build/ugari_pulse.spice`.

Every figure below comes from the schematic: transistor-level ngspice 45 simulation of the
netlisted schematic, with the kit's device models, the junction-area expressions of the kit
symbols and the cells' estimated wire loads (CW*). All of them are **scratch runs** in
`/tmp/run_clk/` (decks in `/tmp/run_clk/decks/`, the scripts that wrote them in `/tmp/run_clk/*.py`,
printed results in `/tmp/run_clk/results/`). None of them is a sign-off bench: the `buffers`
bench that judges the specification's duty-cycle rows is not written yet, so the specification's
duty-cycle rows are not yet judged by `signoff`. The scratch runs are not kept by the project and
have to be re-run to be checked.

## How the scratch runs were made

- Models: copies of the sign-off header's model list, one per corner:
  `/tmp/run_clk/corners/tt.spice` (tt, nominal resistors and capacitors),
  `ss.spice` (ss, res high, cap high), `ff.spice` (ff, res low, cap low); for mismatch,
  `ttmm.spice`, `ssmm.spice`, `ffmm.spice`, the same with `MC_MM_SWITCH=1`, and
  `.options seed=1` to `seed=20` in the deck (fixed seeds).
- Corners: tt_025C_1v80 (tt, 1.80 V, 25 C), ss_105C_1v71 (ss, 1.71 V, 105 C), ff_n40C_1v89
  (ff, 1.89 V, -40 C); the other temperature end at each where noted.
- ngspice: one thread, `method=trap`; time step T/400 for the buffer (duty cycle), T/100 for the
  divider, 2 ps for the pulse generator. Crossings are interpolated between time points.
- Buffer input (a ring-tap stand-in): a differential sine, trapezoid (250 ps 0-100 % edges) or triangle,
  VDD - 0.1 V peak-to-peak per side (1.7 V at tt) about VDD/2, through 1 kOhm (the ring stage's output impedance, estimated)
  into 10 fF of tap wire on each of INP and INN.
- Buffer load: 50 fF plus 10 fF of wire on each of OUT and OUTB (main ring). On the replica:
  OUT drives `ugari_div8` plus 10 fF, OUTB 60 fF.
- Divider clock: the real (AC-coupled) `ugari_buf` from a differential sine (as above), or, for the maximum
  frequency, a pulse source with 50 ps edges through 50 Ohm and two kit inverters. FB load: 10 fF of
  wire plus a kit inverter (Wn=0.5 Wp=1) standing in for the PFD input.
- Pulse generator: REF from a pulse source with 100 ps edges through 50 Ohm, 10 fF of wire and a
  kit inverter (a PFD input); INJ_EN from a kit inverter; PULSE loads an NMOS of W=3 um (source and
  drain at VDD/2, the ring nodes) and 5 fF of wire.

## ugari_buf

**Topology.** Each input is AC-coupled: INP -> MIM capacitor CCA -> GA, INN -> CCB -> GB, and a
200 kOhm kit resistor from each of GA and GB to VMID, the middle of a resistor divider (RDP/RDN,
4.5 uA from VDD, decoupled by the MIM capacitor CMID). Each input inverter therefore slices its
tap at the tap's own mean, whatever the ring's common mode. GA and GB drive the input inverters
(XA, XB). A cross-coupled inverter pair ties XA and XB in antiphase, so they switch together at the
INP/INN crossing; each XA/XB edge is then one NMOS pull-down plus one PMOS pull-up, the same for
rising and falling input, so the duty cycle follows the differential input rather than one
inverter's threshold. A second stage (YA, YB) carries a second, weaker cross-coupled pair, then
driver inverters give OUT (from the INN side, three inversions: in phase with INP) and OUTB.

| devices | size (um), L=0.15 um for MOS | why |
|---|---|---|
| CCA, CCB (cap_mim_m3_1) | 4.5 x 4.5 (about 40 fF) | ten times the inverter input: the tap swing reaches GA/GB almost whole |
| RBA, RBB (res_xhigh_po_0p35) | L = 35 (about 200 kOhm) | time constant about 12 ns: far below the clock, short against band steps; L=10 um let more current through during an edge (input charge 5.9 fF) |
| RDP, RDN (res_xhigh_po_0p35), CMID (cap_mim_m3_1) | L = 35; 4 x 4 | VMID at VDD/2 for 4.5 uA; CMID holds it |
| input inverters MN1x/MP1x | 0.84 / 2.4 | twice the minimum, for matching (failure note on input mismatch) |
| XA/XB latch MNLx/MPLx | 0.42 / 1.0 | about half the input inverter: strong enough to hold XA/XB together over corners (failure note on the duty cycle over corners), weak enough for no hysteresis at a 0.9 Vpp input (failure note on latch hysteresis) |
| second stage MN2x/MP2x | 1.0 / 2.9 (nf=1/2) | taper of about 3 |
| YA/YB latch MNYx/MPYx | 0.42 / 1.0 | narrows the duty-cycle spread over corners and temperature from 2.1 to 1.3 points |
| drivers MN3x/MP3x | 3.0 (nf=2) / 8.6 (nf=4) | 60 fF per output with 60-85 ps 20-80 % edges; Wp/Wn=2.87 centres the duty cycle |
| CWXA, CWXB, CWYA, CWYB | 0.5 fF each | estimated wire loads |

The same Wp/Wn (about 2.9) in the input inverters, the latches and the second stage puts the
level at which XA and XB cross at the second stage's threshold at every corner. The AC coupling
was added after the ring itself showed tap means of 0.65 V and 0.91 V on alternate stages
(failure note on the ring-tap common mode).

Because of the coupling time constant, every buffer run below lasts 80 clock cycles and is
measured over the last 8 (`BUF_NCYC=80` in the scripts); after the ring starts, the buffer needs
about 60 ns (tt stand-in) to 150 ns (ring at ss, with the ring's own start) to reach its figures.

**Duty cycle of OUT / OUTB** (%, one figure where the two agree to 0.02). Decks
`/tmp/run_clk/decks/buf_<corner>_<MHz>_<sine|trap|tri>.cir`.

| corner | 640 sine | 640 trapezoid | 640 triangle | 800 sine | 800 trapezoid | 800 triangle |
|---|---|---|---|---|---|---|
| tt 1.80 V 25 C | 50.13 | 50.19 / 50.17 | 50.11 / 50.10 | 50.18 | 50.25 / 50.23 | 50.17 / 50.12 |
| ss 1.71 V 105 C | 50.53 | 50.49 / 50.47 | 50.60 / 50.52 | 50.64 | 50.66 / 50.54 | 50.82 / 50.51 |
| ff 1.89 V -40 C | 49.95 | 50.05 / 50.04 | 49.90 | 49.97 | 50.06 | 49.91 |

Other temperature ends (decks `buf_<corner>_<T>C_<MHz>_<sine|tri>.cir`, sine and triangle, 640 and
800 MHz): tt -40 C 49.60-49.72, tt 105 C 50.59-50.78, ss 1.71 V -40 C 48.95-49.30, ff 1.89 V 105 C
50.58-50.76. Largest distance from 50 % over all these runs: 1.05 points (ss, -40 C, 800 MHz triangle).

**Tap common mode** (800 MHz sine, 0.8 Vpp per side, tap mean moved from VDD/2; decks
`buf_cm_<corner>_cm<offset>_a<amplitude>.cir`): tt 50.10 % for tap means VDD/2 - 0.25 V, VDD/2 and
VDD/2 + 0.1 V, 50.07 % with 0.6 Vpp at VDD/2 - 0.25 V; ss 50.78 % and 50.91 %; ff 49.82 % and 49.78 %.
The DC-coupled version of the buffer gave 52.24 % at tt with the mean 0.25 V low
(`fail46_buf_tt_cm-0.25_a0.4.cir`).

**With the ring** (scratch checks of the buffer on the ring's own taps: four `ugari_delay` with
`ugari_bias` and `spice/ugari_ring.spice`, VCTRL = 0.9 V, 50 fF + 10 fF on each of the eight outputs,
last 10 ns of each run measured; decks `ringbuf_<corner>_v0.9_b<BAND>_<dc|ac|ac150>.cir`). The ring
cells were being revised while these ran, so each run is a snapshot of the ring netlisted at
that time and is not reproducible with a later ring:

| run | ring | tap means | DC-coupled buffer | AC-coupled buffer |
|---|---|---|---|---|
| tt, BAND 3, 70 ns | 779 / 787 MHz, about 0.8 V swing | 0.91 V and 0.65 V on alternate stages | 49.93 % (stages 0, 2), 52.57-52.63 % (stages 1, 3) | 49.38-50.60 % |
| ss, BAND 6, 70 ns (DC) / 150 ns (AC) | 854 / 860 MHz, 0.49-1.14 V | 0.82 V, 0.81 V | 51.44-51.57 % | 50.92-51.00 % |
| tt, BAND 3, 150 ns, later ring | 907 MHz, 0.58-1.05 V | 0.82 V, 0.81 V | not run | 50.04-50.09 % |
| ff, BAND 2, 150 ns, later ring | 1156 MHz, 0.66-0.99 V | 0.83 V, 0.83 V | not run | 49.22-49.30 % |

A 70 ns run at ss read the AC-coupled buffers before their coupling had settled (48.25 % / 53.77 %,
failure note on the ring run length): a bench on the ring must allow about 150 ns before it
measures, and the logic should not count FB edges in the first few hundred nanoseconds after the
ring starts.

**Mismatch** (20 samples, seeds 1-20, 800 MHz sine, largest distance from 50 % of OUT or OUTB;
decks `buf_mm_tt_T.cir`, `buf_mm_ss_S.cir`, `buf_mm_ff_F.cir`, mismatch model files):
tt worst 1.50 points (mean 0.69), ss worst 2.10 (mean 1.21, of which about 0.64 is the ss corner's
own offset), ff worst 1.15 (mean 0.54). Twenty samples do not make a yield figure; the `buffers`
bench's own mismatch run is the one that counts.

**Robustness** (800 MHz sine unless noted, decks `buf_rb_<corner>_<MHz>_<case>.cir`), duty cycle of
OUT (OUT / OUTB where they differ):

| case | tt | ss | ff |
|---|---|---|---|
| 1.2 Vpp per side | 50.14 | 50.69 | 49.89 |
| 0.9 Vpp per side | 50.11 | 50.75 | 49.84 |
| 1300 MHz, VDD - 0.1 V peak-to-peak | 50.35 | 50.97 / 50.99 | 50.05 |
| 1300 MHz, 1.2 Vpp | 50.28 | 51.05 / 51.07 | 49.91 / 49.92 |
| tap mean +100 mV or -100 mV | 50.18 | 50.64 | 49.97 |
| INN 30 ps late against INP | 50.38 / 49.98 | 50.69 / 50.60 | 50.38 / 49.54 |

**Delay, edges, power** (800 MHz sine, decks `buf_<corner>_800_sine.cir`; delay from the INP/INN
crossing to OUT at VDD/2; power of the buffer with both 60 fF loads, from the supply current of
the bench, which feeds only the buffer):

| corner | delay 800 (640) MHz | OUT 20-80 % rise | power 800 (640) MHz |
|---|---|---|---|
| tt | 269 (286) ps | 70 ps | 0.57 (0.46) mW |
| ss | 320 (339) ps | 82 ps | 0.51 (0.42) mW |
| ff | 224 (237) ps | 62 ps | 0.64 (0.52) mW |

With the ring stopped (inputs held, DC operating point at tt, deck `buf_static_tt.cir`) the buffer
draws 0.37 mA: GA and GB sit at VMID, near the input inverters' threshold. The cell has no enable
in its port list; eight buffers would draw about 3 mA in standby.

**Input capacitance** (charge delivered into INP, and into INN, over one full-swing 250 ps edge
divided by VDD, the load that the ring stage sees, including the current through the bias resistor
during the edge; decks `buf_cin_<corner>.cir`): tt 4.73 fF, ss 4.82 fF, ff 4.68 fF, equal on INP and
INN (the two inputs are identical circuits).

**Replica buffer** (OUT into `ugari_div8` plus 10 fF, OUTB into 60 fF; decks
`buf_replica_<corner>_<MHz>_sine.cir`): duty cycle of OUT 50.02-50.17 %, OUTB 49.95-50.64 %; delay to
OUT 234 ps tt, 278 ps ss, 193 ps ff at 800 MHz, 24-35 ps OUT edges. The replica buffer's OUT is
about 35-40 ps earlier than a main-ring buffer's (lighter load); the loop takes this as a constant
phase offset between FB and the main ring's outputs. Its input capacitance does not depend on
the load, so the replica ring's taps are loaded as the main ring's.

## ugari_div8

**Topology.** Three divide-by-2 stages, each a positive-edge TSPC flip-flop (Yuan-Svensson,
9 transistors: clocked PMOS input stage, precharged NMOS evaluation stage, clocked output stage)
with its inverted output fed back to D, so it toggles at every rising clock edge. Inverters I1
and I2 square the first two stages' outputs into the next stages' clocks; I3 drives FB. No reset:
every state toggles, so the divider starts by itself.

| devices | W (um), L=0.15 um | why |
|---|---|---|
| input stage MPA / MPB / MNA | 1.0 / 1.0 / 0.5 | two PMOS in series against one NMOS |
| evaluation MPC / MNB / MNC | 1.0 / 1.0 / 1.0 | stack equal to its precharge PMOS |
| output MPD / MND / MNE | 2.0 / 1.0 / 1.0 | output PMOS twice the stack |
| I1, I2, I3 (Wn / Wp) | 0.84/2.0, 0.6/1.4, 0.84/2.0 | I3: FB 20-80 % edges of 55-85 ps into 10 fF and the PFD input |
| CWQ1..3, CWC2, CWC3, CWFB | 1 fF each | estimated wire loads |

All NMOS are `nfet_01v8`: no low-threshold NMOS is used, because the standard NMOS divides to
5.6 GHz at ss, more than three times the 1.6 GHz needed. The three stages are equal in size;
stages 2 and 3 could be smaller, which was not tried.

**Division** (FB rising edges counted against clock rising edges after settling, 4 to 5 FB periods;
every period must hold exactly 8 clock edges):

| run | tt | ss | ff | decks |
|---|---|---|---|---|
| clock from `ugari_buf`, 20, 100, 600, 640, 800, 1300, 1600 MHz | all correct | all correct | all correct | `div_buf_<corner>_<MHz>.cir` |
| the same at 600 and 1600 MHz, other temperature end | correct at -40 C and 105 C | correct at -40 C | correct at 105 C | `div_buf_<corner>_<T>C_<MHz>.cir` |
| highest correct, inverter-driven clock (steps 1.6, 3.2, 4.8, 5.6, 6.0, 6.4, 7.2, 8.0 GHz) | 6.4 GHz (wrong at 7.2) | 5.6 GHz (wrong at 6.0) | at least 8.0 GHz (highest step) | `div_inv_<corner>_<MHz>.cir` |
| supply ramp 0 to VDD in 100 ns (clock 640 and 1600 MHz) and 1 us (640 and 100 MHz) | correct | correct | correct | `div_ramp_<corner>_<MHz>_<ramp>.cir` |
| 6 random start states (`.ic` of every inner node, `uic`), 1600 MHz | 6 of 6 correct | 6 of 6 correct | 6 of 6 correct | `div_ic_<corner>.cir` (last of the six) |

The maximum-frequency runs use an inverter-driven clock whose own swing shrinks above a few GHz,
so they bound the divider's speed from below; they are not a characterisation of its limit.

**FB duty cycle** (decks `div_buf_<corner>_<MHz>.cir`): 800 MHz clock: tt 50.37 %, ss 50.53 %, ff
50.26 %; 1600 MHz: tt 50.73 %, ss 51.05 %, ff 50.51 %.

**Load on the buffer and power** (decks `div_cin_<corner>.cir`, `div_power_<corner>.cir`): CLK input
4.3 fF tt, 4.2 fF ss, 4.3 fF ff (charge over one edge divided by VDD); divider power at an 800 MHz
clock 0.063 mW tt, 0.059 mW ss, 0.067 mW ff.

## ugari_pulse

**Topology.** REF -> inverter -> inverter (R1, REF squared; REF sees two small gates) -> three
delay inverters -> RDB (R1 inverted and delayed). PB = NAND3(R1, RDB, INJ_EN), and an output inverter
gives PULSE = R1 AND NOT RDB AND INJ_EN: high from each rising REF edge for the delay of the three
inverters. INJ_EN low holds PULSE low. R1 drives the NAND's input nearest its output, so the pulse
starts early; RDB ends it.

| devices | Wn / Wp (um) | L (um) | why |
|---|---|---|---|
| REF inverters IN, BU | 0.42 / 1.0 | 0.15 | small load on the reference net |
| delay D1..D3 | 0.42 / 0.84 | 0.18 | sets the width; L=0.5 gave 507 ps (failure note on the pulse width), L=0.15 129 ps |
| NAND3 | 1.0 (three in series) / 1.0 | 0.15 | |
| output OUT | 1.0 / 2.4 | 0.15 | drives the switch gate (about 5 fF) and 5 fF of wire: 30-55 ps edges |
| CW* | 0.5 fF each | | estimated wire loads |

No MIM capacitor is needed. INJ_EN is meant to change away from a rising REF edge, at least one
pulse width after it; a change within the pulse would shorten that one pulse.

**Width and delay** (90 MHz REF, width at VDD/2 of PULSE, delay from REF at VDD/2 to PULSE at
VDD/2; decks `pul_<corner>.cir`, INJ_EN low `pul_<corner>_off.cir`):

| corner | width | REF-to-PULSE delay | PULSE peak | INJ_EN low |
|---|---|---|---|---|
| tt 1.80 V 25 C | 153 ps | 201 ps | 1.83 V | no pulse, PULSE at most 1 mV |
| ss 1.71 V 105 C | 201 ps | 262 ps | 1.74 V | no pulse, at most 2 mV |
| ff 1.89 V -40 C | 121 ps | 160 ps | 1.91 V | no pulse, at most 2 mV |

Other conditions (decks `pul_<corner>_<case>.cir`): tt -40 C 154 ps / 198 ps, tt 105 C
153 / 204, ss -40 C 207 / 258, ff 105 C 120 / 166, tt 1.71 V 166 / 218, tt 1.89 V 143 / 186,
tt REF 80 and 100 MHz 153 / 201, REF with 200 ps edges: tt 153 / 218, ss 201 / 285 (width / delay).
Mismatch, 20 samples (seeds 1-20, decks `pul_mm_<corner>.cir`): tt 138-164 ps (mean 150, sigma
6.4), ss 178-217 ps (mean 196, sigma 9.7), ff 109-128 ps (mean 118, sigma 4.6). Power at 90 MHz REF:
11.4 uW tt, 10.5 uW ss, 12.3 uW ff (decks `pul_power_<corner>.cir`).

## Not done

- No sign-off bench: the `buffers` bench (duty cycle, mismatch run) is not written; the figures
  above are scratch runs only.
- The buffer was run on the ring's own taps in four snapshots (one band and VCTRL = 0.9 V at each
  corner, ring cells under revision); every other buffer figure comes from the ring-tap stand-in
  (sources through 1 kOhm). The ring with the final buffers should be rerun once the ring is fixed.
- The buffers' standby current (0.37 mA each with the ring stopped) is not addressed.
- The divider's maximum frequency is bounded from below by the inverter-driven bench, not
  characterised to its limit.
- Mismatch runs have 20 samples each.
- No layout; the estimated wire loads stand in for it.
