# Reference spur of the worst mismatch sample

The specification's ref_spur row (at most -30 dBc) is run by the loop bench on the nominal
devices at each corner. The spur grows with the main ring's free-running offset from the
replica: with injection on, the pulses correct once a reference cycle the phase that the main
ring has drifted over the eight output cycles since the last pulse. `make spur-worst` finds the
mismatch sample whose main ring sits farthest from its replica and runs the loop bench on it
(benches/spur.toml, benches/spur.py).

## Method

- **The draw.** A mismatch sample's draw follows the order of the devices in the deck, so
  sample k of another bench (the rings bench, the loop bench's own search deck) is another
  circuit. The ranking bench `spur_rank` therefore runs the loop run's own deck of ugari_core
  (benches/loop.py's `loop_deck`, with its per-block supply split), open loop: REF held low,
  CP_EN and INJ_EN low, both rings free-running for 80 ns at the band and VCTRL of the loop
  bench's own tuning points (benches/model.py's `tuning`, as the loop bench presets itself).
  The figure is `main_vs_replica_pct` = 100 (f_main / f_replica - 1), both read over the run's
  last 12 ns; `main_vs_replica_drift_pct` (the same less that over the 12 ns before) stays
  under 0.005 points in every sample.
- **The trim.** The loop deck holds the main ring's trim at `.param mtrim=64` (benches/loop.sp),
  which benches/loop.py never rewrites: in the loop run every sample's main ring keeps the
  middle code, untrimmed. The ranking reads the deck's code and prints it (`main_trim_code`).
- **Samples.** signoff gives sample j of `--seed S` the seed S x 10000 + j + 1 and takes two
  samples a row at the least, so one chosen sample cannot be run alone. The ranking is drawn
  as five pairs (`--seed 0` to `4`, samples 1 and 2 of each); the worst sample's loop run is
  `--seed S` of its pair, two loop runs.
- **Corner.** `mm_tt_025C_1v80`: the typical corner's process, supply and temperature under a
  name of its own, since benches/loop.py copies its agreement plot into the docs at a corner
  named `tt_...`.
- **Check of the draw.** The loop bench's own open-loop runs of the two samples it ran (its
  deck without the supply split, at the same band and VCTRL) read the same frequencies to
  0.001 MHz as the ranking: the split adds no device to the draw, and seed S x 10000 + j + 1
  is the same circuit in both.

## Results

signoff sim of the benches spur_rank and loop in benches/spur.toml on the tree of ce4d22c with
the changes not yet committed on 22 December 2026 (the drawn rings' merged extraction, every
other block's schematic), one core.

| seed | --seed, sample | band | main vs replica (%) |
|---|---|---|---|
| 40001 | 4, 1 | 8 | -5.762 |
| 10001 | 1, 1 | 7 | +4.556 |
| 20001 | 2, 1 | 7 | +2.360 |
| 40002 | 4, 2 | 8 | -2.069 |
| 30002 | 3, 2 | 7 | -1.985 |
| 1 | 0, 1 | 7 | +1.196 |
| 2 | 0, 2 | 7 | +0.815 |
| 10002 | 1, 2 | 7 | -0.600 |
| 20002 | 2, 2 | 7 | +0.405 |
| 30001 | 3, 1 | 7 | -0.114 |

The untrimmed offsets spread as the rings bench's untrimmed readings do (-1.80 to +4.43 % in
its ten samples at tt in the CI run of 3553e58, which its trim search brought within
0.103 %). Five of the ten lie outside the main ring's nominal injection lock range (-0.86 /
+1.20 % at 800 MHz).

The loop bench on `--seed 4`:

- sample 40002 (-2.07 %; -2.11 % at the corrected preset) ended at its lock-point run
  (`loop: error: the ring is not injection-locked: its phase moves 322.3 degrees over the
  last 4 reference cycles`): the search deck's main ring, another draw, also untrimmed, did not
  lock. No closed-loop run, no spur.
- sample 40001 (-5.76 %; -5.78 % at the corrected preset), the worst: presets band 8, VCTRL
  0.482 V (the replica at 804.3 MHz open loop there), the lock point found on the search
  deck's ring, then the closed-loop run (1.77 us) and the bench's longer rerun (2.17 us; the
  replica had moved -208 degrees over the first run's hold window). Neither ring locked. The
  main ring ran free at 750.1 MHz, 6.2 % under 8 x REF, far past its injection range (-0.81 /
  +1.22 % in the sample's lock-range run, on the ring pair's deck). The replica ran at 801.4
  to 802.9 MHz with VCTRL driven down to 0.03 V: in the loop deck this draw's band 8 does not
  come down to 800 MHz (about 7 MHz/V left below 0.5 V), and the band and VCTRL came from the
  search deck's draw, where band 8 read 800 MHz at 0.550 V and the loop deck's replica 810.5.
  The spur is not measured: `spur: the window of 50 reference cycles holds 375 rising and 375
  falling edges; a clock at 8 x REF has 400 of each`, in the rerun as in the first run (the
  rerun: the replica at 801.4 MHz with VCTRL at 0.02 to 0.07 V over its last 0.56 us, the main
  ring at 750.1 MHz). The row ref_spur_worst_sample has no value, and fails.

## What this shows

The loop bench's closed-loop run of a mismatch sample is not a run of the calibrated IP:

- the main ring keeps the middle trim code, while the logic trims it with injection off before
  it enables injection; five of the ten untrimmed offsets lie past the injection range;
- its band and VCTRL presets, and the lock-point run that places REF, come from the search
  deck, another draw of another circuit: in the ten samples the loop deck's replica ran -2.1 to
  +11.7 % from the search deck's at the searched VCTRL (0.06 % in the nominal run at tt of the CI run of 3553e58).

A spur of the worst calibrated sample needs the loop bench to find its band, VCTRL and the main
ring's trim code on the loop deck itself (injection off: the main ring against the replica at
the lock preset, as `spur_rank` reads it), and to place REF from that deck too; `make
spur-worst` then ranks and runs the samples as it does now.

## Cost

GNU time of the whole `make spur-worst` on one core: 105.0 single-core minutes (106.2 of wall
time). spur_rank: 2.5 to 4.1 a sample, 30.2 over the ten. The loop bench: 13.5 for sample
40002 (ended at its lock-point run) and 60.6 for sample 40001, of which 24.0 and 25.1 for the
closed-loop run and its rerun (ngspice's own CPU counts). A run of a sample that locks costs
about 30, as the nominal's.
