# 240 The replica settles late at ss_105C_1v71, -40 C: a preset read in the ring's start-up trough, and a loop gain below the bench's figures

**Seen.** The loop bench at ss_105C_1v71 with `--at temp=-40` (band 14 of 15; the drawn rings'
extraction, the other cells schematic) exits with "model_step: the model's thr moved by 0.3628
output cycles in the step, not 0.3750". Read with ugari_meas.loop from that run's loop.loop.dat,
the replica wanders 3.33 degrees over the hold window (12.83 to 16.16 degrees, FB late; at most 5).
An earlier run of the same corner read 4.89 (12.9 to 17.8). After the loop closes, the replica goes from
+38.8 degrees down to +7.2 at 0.25 us, 9 degrees below its lock at +16.16. The linear loop with
the bench's figures dips 4.6 degrees below lock, and is back within 1 degree at 0.55 us. The
transistors take 0.71 us; the bench's run length is 0.521 us. In the same run, the VCTRL that
holds lock (736.42 mV over the hold window) lies 1.23 mV under the preset (737.656 mV).
At tt, ss (105 C) and ff (-40 C) it lies 0.08 to 0.10 mV under the preset (the CI run's loop logs).

**Cause.** Two things, each one outside the linear loop that sets the run length:
1. *The preset is read while the ring is still settling.* At this corner the replica's
   frequency after the 0.2 V kick falls to a trough at 60-85 ns, then rises 0.155 MHz (2e-4)
   with a time constant near 50 ns, and is settled only after about 250 ns. The figures come from the
   search deck at the preset, 1.3 us, with and without injection; the two agree, so injection
   is not the cause. The open-loop run
   reads its frequency at 58-70 ns, in the trough, so the preset is 0.155 MHz / 132 MHz/V =
   1.2 mV too high: the 1.23 mV above. The loop closes at 58 ns with both a phase start of 21.3
   degrees and a frequency step of +0.15 MHz still to come. In a type-II loop that frequency
   step deepens the overshoot and lengthens the tail.
2. *The loop gain at the lock point is 0.78 of the bench's figures.* The pump's zero-offset charge
   is -2.84 fC at band 14: the down current exceeds the up current by about 9.5 % over the
   PFD's 605 ps reset overlap. So the replica locks with REF 60 ps ahead (+16 degrees), at
   the edge of the own pump deck's -60..+60 ps. There the charge's slope is 43 uA (the up
   current). The bench uses 49.4 uA, the least-squares line over the whole range. K_VCO at the
   preset (0.738 V, on the bend of band 14's curve) is 131-135 MHz/V from a smooth fit through
   the five VCTRL points. The bench uses 146.8, the secant above. Together: 1.82 MHz and 57.0
   degrees against the loopgain row's 2.24 MHz and 56.6.
A cycle-by-cycle simulation takes the measured pump curve and tuning curve, and starts from the
transistors' phase and preset. It follows the transistors to 0.25 us and gives 2.4-2.8 degrees
p-p over the window. The linear loop with the bench's figures gives 0.96. The 0.6-1 degree
left after 0.4 us is partly the pump's own settling after CP_EN rises. That part is about 0.4
degree: the charge at +60 ps falls 0.065 fC over 300 ns, the pump's VBP settling (a scratch deck
of bias, PFD and pump). The bias cell's RF/CDP filter plays no part: VCTRL to VBNR is flat
within 0.05 % from 1 kHz to 1 MHz (ac run), and VBPC does not move. LF_PRE plays no part in the
bench, because VCTRL and C1 are preset by `.ic`.
The model's error is a separate fault. step_run starts the model's replica at
replica_lock_theta, taken modulo N, and there E = -0.994 with the PFD memory PB at 0. With a
negative zero-offset charge that puts the PFD on the DN side. DN then runs at 2 I_CP for the
5 ns before REF's first edge, and VCTRL falls from 0.738 to 0.463 V in 6 ns. The model is not
at lock when the step comes. At the other corners the zero-offset charge is positive: the
wrong side is then UP, which acts only while REF is high, and the slip at REF's first edge
mends it.

**Fix proposed.**
- Bench: take the preset from the settled frequency. The lock-point run (240 ns of the search
  deck, already run) can give the replica's creep from 58-70 ns to its last 40 ns: +0.155 MHz
  here. Subtract that creep / K_VCO from the preset. This costs nothing more. The other way is
  to lengthen the open-loop runs and close the loop after 250 ns, at about 9 CPU minutes more
  per corner.
- Bench: compute the run length from the loop gain at lock. For I_CP, use the slope of the
  pump's charge between the offsets on either side of -q0/I_CP. Better, centre the pump deck's
  offsets on that point. For K_VCO, use a smooth fit at the preset. At this corner that gives
  0.63 us for 21.3 degrees to 1 degree, and 0.69 us while the preset error remains, against the
  0.71 us measured. Without the preset fix, a factor of 1.4 on today's figure (0.52 to 0.73 us)
  covers the run measured here. It costs about 0.2 us of transistor run per corner (3 CPU
  minutes).
- Model: start at lock on the PFD memory's side. Take replica_lock_theta modulo 2N, so that
  E = -FREF q0 / I_CP with PB = 0. With THR + 8 the same model deck holds VCTRL within 0.5 mV
  through the 12 cycles and moves 0.37496 output cycles in the step, where 0.375 is required.
- Design, small gains only: reduce the pump's up/down mismatch at the high bands (the output
  cascodes and switches, mult 3, were sized for the bands at or under 5 units; band 14 carries
  12.5), or shorten the PFD's reset overlap (605 ps here). Either moves the lock back to near
  zero offset, where the local gain is about 50 uA. The linear settling then goes from 0.63 to
  0.57 us, and the static offset from +16 degrees to a few. A larger R1 does not help: with
  +15 % the bandwidth rises to 2.0 MHz, but the slow pole falls to 4.3 Mrad/s and the settling
  with the preset error grows from 0.69 to 0.73 us.


**Run.** `signoff sim signoff/ugari.toml loop --corner ss_105C_1v71 --at temp=-40 --out
build/signoff/h10-loop-ss-40 -j 2` and `... loopgain ... --out build/signoff/h10-ss-40`, on the
tree of 3553e58 (the drawn rings' extraction, the other cells schematic). The scratch decks
(the search deck at the preset for 1.3 us, the bias cell's ac run, and bias + PFD + pump for
1.6 us) were run at that corner from those runs' headers and cells.

**Tried on a copy first.** A clone of 6bf54f5 with two one-line changes: the loop bench's
run length from the linear loop times 1.4 (benches/loop.py, settle_us: 0.64 / 0.72 / 0.66 us
at tt / ss / ff and 0.73 at ss -40 C, against about 0.46 / 0.51 / 0.48 and 0.52), and the
model's step run started at replica_lock_theta + N (model/model_run.py, step_run: modulo 2N).
`signoff sim signoff/ugari.toml loop --corner tt_025C_1v80,ss_105C_1v71,ff_n40C_1v89` and
`... --corner ss_105C_1v71 --at temp=-40` and `... --corner ff_n40C_1v89 --at temp=105` on that copy (the drawn rings' extraction, every other
block's schematic):

| run | replica wander (deg) | main wander (deg) | ref_spur (dBc) | model_agreement (%) | replica's step difference (%) | CPU min |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.45 (1.01 in the CI run of 3553e58) | 0.013 (0.015) | -62.1 (-62.2) | 6.40 (6.14) | 11.6 (10.3) | 22.8 |
| ss_105C_1v71 | 0.55 (1.13) | 0.012 (0.016) | -56.9 (-56.8) | 6.28 (5.96) | 9.4 | 21.3 |
| ff_n40C_1v89 | 2.47 (4.52) | 0.27 (0.42) | -78.8 (-74.4) | 6.90 (6.64) | 7.7 | 31.2 |
| ss_105C_1v71, -40 C | 0.72 (3.33 read by hand; the bench exited) | 0.030 | -57.4 | 7.52 | 25.4 | 23.0 |
| ff_n40C_1v89, 105 C | 0.11 | 0.007 | -64.3 | 7.90 | | 25.9 |

The bench then ends at ss -40 C with every figure printed, and every row it judges holds with
more margin at the CI's corners (lock_replica at ff 2.47 against 4.52). Not in the tree: the
copy was run too late for a CI run of it; the preset's creep correction and a run length from
the gain at lock are not tried.

**Built.** benches/loop.py and model/model_run.py:
- the lock run lasts SETTLE_MARGIN = 1.8 times the linear loop's settling (within 0.3 to 1.0
  us): at ff_n40C_1v89 the replica still rang through the hold window after 1.4 times (its mean
  over the window's last ten cycles 1.27 degrees above that over its first ten, read from the
  copy's run above; 0.35 to 0.44 at the other corners and ends);
- the settling is measured before the window is judged (ugari_meas.loop.settling: each ring's
  drift, the mean phase of the window's last ten cycles less that of its first ten, within 1
  degree), and a run that has not settled is made again with a settling time 1.4 times longer,
  at most once; the drifts, `settled` and `lock_runs` are printed with the lock figures;
- the model's step run starts at the replica's lock phase + N (modulo 2N), and is judged only
  from a steady start (each ring within 1 degree peak-to-peak over the cycles before the
  step, else again from 24 cycles at lock);
- a failure of the model's runs or of the comparison fails model_agreement alone (its figures
  are left out, the error printed), and every transistor figure is still printed;
- the injection lock range's ramps widen (1.6 times, at most twice) until the ring slips on
  both sides (benches/injection.py, ugari_meas.injection.RampShort);
- the bench takes REF from signoff's parameter fref_mhz (`--at fref_mhz=80`, the 640 MHz case;
  ugari_meas.reference), and `make loop-ends` runs it at ss -40 C and ff 105 C at 800 and 640
  MHz.

Runs of the built bench (`signoff sim signoff/ugari.toml loop`, the drawn rings' extraction,
every other block's schematic; the working tree before 87d2ac2, whose loop bench differs from these
runs' only in its start-up lines, its plot's copy and its guard against a longer run of a loop that
has not locked; CPU minutes on a machine loaded by 10 to 16 runs on 8 cores):

| run | settle (us) | replica drift / wander (deg) | main wander (deg) | ref_spur (dBc) | power (mW) | model_agreement (%) | CPU min |
|---|---|---|---|---|---|---|---|
| ss_105C_1v71, -40 C, 800 MHz | 0.938 | -0.057 / 0.065 | 0.006 | -57.2 | 6.82 | 7.52 | 28.2 |
| ff_n40C_1v89, 105 C, 800 MHz | 0.780 | +0.017 / 0.025 | 0.002 | -64.3 | 8.26 | 7.90 | 26.4 |
| ff_n40C_1v89, 800 MHz | 0.855 | -0.657 / 0.742 | 0.112 | -72.3 | 7.51 | 6.90 | 37.1 |
| ss_105C_1v71, -40 C, 640 MHz | 1.000 (the bound) | +0.013 / 0.015 | 0.003 | -76.8 | 5.41 | 6.42 | 33.3 |
| ff_n40C_1v89, 105 C, 640 MHz | 0.955 | +0.003 / 0.012 | 0.001 | -68.9 | 6.89 | 7.59 | 38.8 |

Every run settled in its first lock run. At ff, 105 C, 640 MHz the lock range reached past the
+/-2.5 % ramp on its high side, and the ramp of +/-4 % found it: -0.875 / +1.330 %.

**Not built.** The preset's creep correction (the preset is still read at 58-70 ns; the longer
run absorbs it); a run length from the loop gain at lock. The design's share of the slow
settling, the pump's up/down mismatch at the high bands that lowers the loop gain at the lock
point to 0.78 of the bench's figures at band 14, is not mended (signoff/pending
cp_up_down_match).
