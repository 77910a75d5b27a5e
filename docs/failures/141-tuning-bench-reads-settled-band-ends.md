# 141 The tuning bench reads each band's ends settled, for little over half its cost

**Seen.** The tuning bench of failure note 68 read each VCTRL point 3 ns after its step: inner
points up to 14 % off, and its band ends off too. In a signoff sim of that bench at
tt_025C_1v80, 25 C (commit 9eaba3f, schematic) band 0 read 232.43 MHz at 0.4 V, band 15
1341.93 MHz at 1.4 V and the least overlap 12.70 %, where the settled ring reads 231.80 MHz,
1345.82 MHz and 14.85 % (below); it cost 3.96 single-core minutes a run (236.4 + 2.8 s, GNU time of
the signoff sim), 58.5 over its nine runs in the CI run of 44a7fca.

**Cause.** Two settlings, both longest where the current is least. After a step of VCTRL near
0.4 V, where the fine branch of ugari_bias is nearly off, VCTRL's bias takes about 30 ns (failure
note 68). After a band step, VBNR (the gates of the ring's sink and the bias cell's MNR, about
600 um2) and the ring settle: at tt_025C_1v80, 25 C, 0.4 V the frequency after the step from
band 0 to band 1 was 0.35 % below its end value 25 ns after the step and halved its distance
every 3.2 ns (a time constant of 4.6 ns); band 8 settled with about 1.9 ns and band 15 with
about 1.3 ns, from 4 and 3 % below at their first period (the first version of the new bench
below, its waveform read period by period).

**Fix.** The rows judge only each band's ends (a band's frequency rises with VCTRL): the lowest
band at 0.4 V, the highest at 1.4 V, and the top of band k at 1.4 V against the bottom of band
k+1 at 0.4 V. The bench now holds VCTRL at 0.4 V in one deck and 1.4 V in another (never
stepped), steps the band code up 0..15 in each, with BAND and EN through 1 kohm, and holds each
code 120 / u ns to settle and then 42 / u + 1.5 ns to read (two and a half periods at
ss_105C_1v71, -40 C, the slowest), u = 2 + band (+ 2.6 at 1.4 V, the fine branch's current) in
band units; band 0 starts from the DC operating point and settles 40 ns. The deck writes
P0 - N0; ugari_meas.tuning reads each band over its window in whole periods (between zero
crossings of the same direction, both directions counted) and compares the later half of those
periods with the earlier half: a point whose halves differ by more than 0.1 % is refused and
the run fails.
0.1 % is the reading's resolution where the overlap is judged: the 25 ps time step reads
0.07 % low at 816 MHz and 0.3 % low at 1346 MHz against 12.5 ps (DC-started single points at
tt, 25 C, 60 ns). The bench no longer prints a K_VCO: the loop and model benches read their own
at their presets.

**How it was shown settled** (this bench, commit 0b0453b, schematic).
- Each point read again after a longer hold, by scratch copies of benches/tuning.py with the
  same header, cells and start-up file. At tt_025C_1v80, 25 C, against a copy that settles
  200 / u ns (band 0 40 ns): all 32 points within 0.020 %; f_low 231.78 against 231.77 MHz, f_high
  1345.82 against 1345.86 MHz, overlap 14.850 % in both. At ss_105C_1v71, -40 C, against the
  same copy: within 0.048 %.
  At ss_105C_1v71, 105 C, the slowest, against a copy with every settling time doubled (240 / u,
  band 0 80 ns): within 0.073 % but for band 0 at 0.4 V, 186.05 against 185.84 MHz (-0.108 %):
  there the first point after the start still creeps down with the buffers' AC coupling, about
  0.16 % from 40 to 100 ns and slowing, which the half-window check (-0.039 % at that point)
  is too short to see. That point is f_low (at most 640 MHz); f_high read 1112.12 against
  1112.44 MHz, the overlap 12.271 against 12.262 %.
- DC-started runs of single points (60 ns, the bench's circuit and start-up file, tt, 25 C):
  band 0 at 0.4 V 231.79 MHz (the bench 231.78), band 15 at 1.4 V 1345.96 MHz (the bench 1345.82).
- The bench's own check, the largest drift between a window's halves: 0.017 % at tt, 25 C,
  0.051 % at ss, 105 C, 0.029 % at ss, -40 C, 0.015 % at ff_n40C_1v89, -40 C.

**Attempts.**
1. Holds of 40 ns (band 0), 36 ns (bands 1-3), 28 ns (4-7) and 22 ns (8-15) at both levels:
   the check refused band 1 at 0.4 V (+0.116 %) at tt, 25 C.
2. Settling 100 / (2 + band) ns, windows of 14 / 10 / 8 ns: settled (0.032 %) at tt, 25 C.
3. Settling 100 / u and windows of three periods at each level, band 0 settling 20 ns: settled
   at tt, 25 C, ss, -40 C and ff, -40 C, but band 0 at 1.4 V at ss, -40 C moved 0.106 % with a
   longer hold.
4. Band 0 settling 40 ns: settled at tt, 25 C (0.039 %) and ss, -40 C (0.066 %); at
   ss_105C_1v71, 105 C the check refused band 1 at 0.4 V (+0.110 %), and every other point
   there drifted +0.04 to +0.09 %: after each step the ring settles there about 1.5 times as
   slowly as at tt (band 8 at 0.4 V: 0.26 % below its end value at the start of its window).
5. Settling 120 / u, windows of two and a half periods at ss, -40 C (both directions of zero
   crossing counted, so that two whole periods fit): this bench.

**The rows** (band_low / band_high / band_overlap, this bench against the CI run of 44a7fca,
schematic), met in all nine runs:

| corner | temperature | this bench | CI run of 44a7fca |
|---|---:|---|---|
| tt_025C_1v80 | -40 C | 235.62 / 1257.8 MHz / 12.84 % | 236.1 / 1254.4 / 11.8 |
| tt_025C_1v80 | 25 C | 231.78 / 1345.8 / 14.85 | 232.4 / 1341.9 / 12.7 |
| tt_025C_1v80 | 105 C | 257.21 / 1445.2 / 16.14 | 258.3 / 1440.7 / 14.8 |
| ss_105C_1v71 | -40 C | 158.43 / 926.41 / 8.55 | 159.6 / 925.0 / 7.6 |
| ss_105C_1v71 | 25 C | 162.77 / 1013.6 / 10.46 | 163.8 / 1010.1 / 9.1 |
| ss_105C_1v71 | 105 C | 186.05 / 1112.1 / 12.27 | 187.9 / 1108.3 / 11.2 |
| ff_n40C_1v89 | -40 C | 356.46 / 1701.8 / 17.73 | 356.8 / 1699.4 / 16.4 |
| ff_n40C_1v89 | 25 C | 339.09 / 1784.4 / 18.80 | 339.4 / 1781.3 / 17.7 |
| ff_n40C_1v89 | 105 C | 367.95 / 1875.2 / 21.45 | 368.6 / 1871.7 / 18.2 |

The settled overlap reads 0.9 to 3.3 points wider than the unsettled bench read it; the
bench's own check, the largest drift of a point, was 0.015 to 0.051 % over the nine runs.

**Cost.** Single-core minutes of each of the nine runs (the bench's cpu_minutes: its process
and both decks, user + system), in signoff sim on a machine shared by other designers' runs
(load 4 to 20 on 8 cores, which inflates the CPU time of a run by up to about 1.6): tt 3.12,
2.79, 3.08; ss 1.81, 1.98, 2.63; ff 3.10, 2.00, 2.11 at -40, 25 and 105 C: 22.6 minutes in all.
The old bench and attempt 4 run side by side at tt, 25 C (the same load): 5.60 and 3.17
minutes (GNU time); this bench holds 4.5 % more simulated time than attempt 4 (705 against
674.5 ns in its two decks), so about 3.3 there, 30 over nine runs at that load, against 50.4
for the old bench (58.5 in the CI run of 44a7fca).

**Runs.** `signoff sim signoff/ugari.toml tuning --corner C --at temp=T` at tt_025C_1v80,
ss_105C_1v71 and ff_n40C_1v89, each at -40, 25 and 105 C, schematic, of commit 0b0453b
(this bench), ebcfa85 (attempt 4) and the working tree before (attempts 1-3); the old bench
from commit 9eaba3f through a scratch configuration; the doubled holds and the single points
in scratch folders (not kept).
