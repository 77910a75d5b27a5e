# 114 The closed loop at ff, -40 C rejects 6 time points a nanosecond: the 50 fF outputs' edges and the dummy buffers' drivers

**Seen.** ugari_core in closed loop at ff_n40C_1v89 took about 1.45 times the CPU of
tt_025C_1v80 a nanosecond, with 5.3-6.0 rejected time points a nanosecond against 0.1 at tt
(ngspice's statistics of the loop bench). The same in a scratch deck of the core (kit header
and cells as signoff gives them; band 0 and VCTRL 0.93 V at ff, band 2 and 0.91 V at tt; REF
100 MHz through 50 ohm; CP_EN and INJ_EN high from 3 ns; I, IB, Q, QB into 50 fF, FB into
5 fF; trap, KLU, at most 25 ps a step; `rusage all` at 10 ns and at 60 ns, figures of the
50 ns between): 6.26 rejected points a ns at ff against 0.14 at tt, 6.59 Newton iterations a
point against 5.02, 294.5 iterations a ns against 208.6 (1.41 times).

**Cause, from ngspice's statistics.** Two nodes, neither in the PFD, pump, divider or pulse
generator.

1. The rejected points are the truncation control at the end of each edge of the four outputs
   that drive 50 fF (I, IB, Q, QB). Of 262 accepted steps shorter than 0.9 of the step before
   (each follows a rejected point; REF's breakpoints left out) at ff, 121 begin 60-80 ps after
   a mid-rail crossing of I, IB or Q: the knee where the output reaches its rail (20-80 % rise
   56 ps at ff, 64 ps at tt). Those loads at 3 fF instead: 2.56 rejected a ns. Loading the five
   dummies' outputs with 50 fF as well gives ten more such outputs: 10.8 a ns. At tt the same
   edges are rejected 0.14 times a ns. Step cuts to one eighth (Newton failures, failure note
   69) are 0.2 a ns at ff and 0.1-0.14 at tt in every variant: they are not the cause now.
2. The extra iterations a point are the output drivers of the five dummy buffers (main ring's
   taps 1 and 3, replica's taps 1-3), whose outputs drive only the 3 fF wire estimate.
   Without those drivers the iterations a ns fall 16 % at ff and 5 % at tt, and two fifths
   of the ff rejections go (6.26 to 3.74 a ns); without the whole dummies, little more. Each dummy's driver
   costs about the same (xbm1 alone -3 %, xbm3 alone -5 %, xbr1-3 together -6 %).

Core deck, 50 ns (schematic; the seconds depend on the machine's load, the iterations are the
comparable figure; rows marked r ran side by side for a fair CPU comparison):

| variant | ff: rejected / ns | iterations / point | iterations / ns | CPU s / ns | tt: rejected / ns | iterations / point | iterations / ns | CPU s / ns |
|---|---|---|---|---|---|---|---|---|
| as is, closed loop | 6.26 | 6.59 | 294.5 | 1.41; 1.25 r | 0.14 | 5.02 | 208.6 | 0.99; 0.87 r |
| open loop (CP_EN, INJ_EN low) | 4.62 | 5.89 | 255.8 | 1.44 | 0.06 | 4.79 | 198.9 | 0.99 |
| INJ_EN low | 5.94 | 6.29 | 278.8 | 1.22 | | | | |
| CP_EN low | 5.80 | 6.52 | 289.2 | 1.15 | | | | |
| CP_EN low, divider clock held at VSS | 5.72 | 6.06 | 267.6 | 1.12 | | | | |
| PFD inputs held at VSS | 5.76 | 6.54 | 290.5 | 1.57 | | | | |
| I, IB, Q, QB into 3 fF (not 50) | 2.56 | 6.82 | 291.3 | 1.11 | 0.20 | 5.08 | 210.5 | 0.96 |
| dummies' outputs into 50 fF | 10.82 | 5.92 | 280.6 | 1.48 | 0.02 | 4.69 | 194.3 | 0.90 |
| the same and RCKB into 50 fF | 11.44 | 5.90 | 281.7 | 1.52 | | | | |
| xbm1 without its drivers | 6.06 | 6.44 | 284.9 | 1.44 | | | | |
| xbm3 without its drivers | 5.38 | 6.37 | 281.2 | 1.36 | | | | |
| xbr1-3 without their drivers | 4.90 | 6.26 | 276.4 | 1.32 | | | | |
| five dummies without their drivers | 3.74 | 5.73 | 247.0 | 0.90 | 0.04 | 4.77 | 197.3 | 0.75 |
| five dummies removed (ring load changed) | 3.74 | 5.57 | 240.7 | 0.70 | | | | |
| five dummies as ugari_bufdum (below) | 3.84 | 5.48 | 236.2 | 1.01; 0.88 r | 0.04 | 4.53 | 187.2 | 0.87; 0.65 r |
| the same, I, IB, Q, QB into 3 fF | 0.56 | 5.63 | 234.9 | 1.07 | | | | |

One ring, its bias and four ugari_buf, free-running (same step, 50 ns): the ring alone takes
3.12 iterations a point at ff and 3.28 at tt, none rejected; with four buffers whose outputs
drive nothing 5.62 and 4.59 (1.92 rejected a ns at ff); with 50 fF on every output 4.74 and
4.13 (6.58 rejected a ns at ff, none at tt); with buffers without drivers 4.63 at ff, none
rejected.

**Fix.** A cheaper dummy, the input half of the buffer (ugari_bufdum, a
scratch subcircuit): the coupling capacitors, the bias resistors, the self-biased first
inverters, the first latch and the second inverters, with 20 fF on YA and YB for the drivers'
gates; the second latch and the output drivers are left out (12 FETs instead of 20). The ring
does not see the difference at the three corners (one ring: ugari_bias, ugari_ring, the tap-0
buffer into ugari_div8 and a dummy on taps 1-3, as the replica; or I and Q buffers into 50 fF
on taps 0 and 2 and dummies on taps 1 and 3, as the main ring), free-running at the 800 MHz
preset, frequency over 60-80 ns:

| dummy on taps 1-3 (replica layout) | FETs | tt, band 2, 0.91 V | ss, band 5, 0.96 V | ff, band 0, 0.93 V |
|---|---|---|---|---|
| ugari_buf (as is) | 20 | 799.497 MHz | 800.250 MHz | 801.437 MHz |
| ugari_bufdum, 20 fF on YA/YB | 12 | -0.003 % | -0.006 % | -0.002 % |
| the same with 15 fF | 12 | +0.009 % | +0.014 % | -0.011 % |
| buffer without its drivers, YA/YB 20 fF | 16 | -0.014 % | -0.021 % | +0.008 % |
| buffer without its drivers, nothing on YA/YB | 16 | +0.033 % | +0.059 % | -0.040 % |
| input inverters and first latch, 7 fF on XA/XB | 8 | -0.14 % | +0.31 % | -0.92 % |
| the same, nothing on XA/XB | 8 | -0.78 % | -0.94 % | +0.79 % |
| input inverters only, nothing on XA/XB | 4 | -3.40 % | -2.39 % | -3.63 % |
| input inverters only, 10 fF on XA/XB | 4 | -1.03 % | -0.36 % | -2.26 % |
| main-ring layout: ugari_buf on taps 1 and 3 | 20 | 799.522 MHz | 800.271 MHz | 801.511 MHz |
| main-ring layout: ugari_bufdum | 12 | -0.003 % | -0.004 % | -0.003 % |

What sets the ring's load is the first inverters' gain (the Miller multiplication of the
coupling path), which the second inverters' gates on XA/XB set; the second latch and the
drivers behind YA/YB hardly matter, and the cap standing for the drivers' gates can be 15 or
20 fF. At a 10 ps step at ff the two dummies differ by the same -0.002 % (802.229 and
802.212 MHz). The one-ring deck costs 245.2 iterations a ns with full dummies and 196.1 with
ugari_bufdum at ff (CPU 0.43 and 0.31 s a ns side by side), 191.6 and 173.0 at tt (0.28 and
0.27 s a ns); the three dummies draw 0.20 mW less at tt (1.079 against 0.971 mA from 1.8 V),
0.26 mW at ff. In ugari_core (667 FETs to 627) the five dummies' change takes 20 % of the
iterations a ns at ff and 10 % at tt, and the ff-to-tt ratio from 1.41 to 1.26; the rejected
points fall from 6.26 to 3.84 a ns, and what remains is the 50 fF outputs' edges, the
specification's load, left as it is. Tolerances and the step were not changed.

Loading every dummy with 50 fF, so that every buffer sees the same load, is the worse fix:
5 % fewer iterations a ns at ff but 10.8 rejected points a ns, and ten more 50 fF loads
switching at 800 MHz (about 1.3 mW at tt, computed as 10 x 50 fF x 1.8 V^2 x 800 MHz, not
simulated), for no gain in the rings' match: a tap whose buffer drives 50 fF and one whose
buffer drives nothing load the ring alike within 0.01 % (the main-ring layout against the
replica layout above). The replica buffer's RCKB still drives nothing; loading it gained
nothing measurable (281.7 against 280.6 iterations a ns).

Built after this note's runs: ugari_bufdum (cells/ugari_bufdum.sch) is the dummy tap load of
ugari_core and of the loop bench's search deck (docs/clock_cells.md). The equivalence was then
run in the mismatch samples as well, by the bench `dummyload` (rows dummy_load,
dummy_load_mismatch_800 and _640): within 0.02 % at the three corners, and a mean difference of
+0.066 % and +0.017 % over the ten samples at the bands nearest 800 and 640 MHz, while a second
set of whole buffers differs from the first by up to 0.56 % in single samples. The rest of the
rejected points at ff comes from the specification's 50 fF load on the four outputs, which
stays. The figures of the closed loop with the dummy are in the README's named run.

**Run.** Scratch core decks /tmp/h1/runs/{ff,tt}_base.sp, ff_base_r.sp, tt_base_r.sp,
{ff,tt}_open.sp, ff_{noinj,nocp,divhold,pfdhold,io3,dum50,dum50r,bm1c,bm3c,brc,dumc,dumnone,dumd,dumd_r,dumd_io3}.sp,
tt_{io3,dum50,dumc,dumd,dumd_r}.sp (written by /tmp/h1/gen.py; statistics by /tmp/h1/stats.py,
step cuts by /tmp/h1/cuts.py, shortened steps against edges by /tmp/h1/rejmap.py and
/tmp/h1/offs.py); one-ring decks /tmp/h1/rruns/{ff,tt}_all_{none,buf,buf50}.sp,
ff_all_dum{a,b,c}.sp, {tt,ss,ff}_{full,fullp,c0,c20,a0,a7,b0,b10,d15,d20,d20p,mfull,md20}.sp,
ff_{full,d20}_t10.sp, {ff,tt}_{full,d20}_r.sp (written by /tmp/h1/genring.py; frequency by
/tmp/h1/freq.py; dummies in /tmp/h1/dummies.spice, the proposal in /tmp/h1/ugari_bufdum.spice);
schematic. Eight cores shared with other runs: the seconds vary by up to 1.5 times for the
same deck, the iterations do not.
