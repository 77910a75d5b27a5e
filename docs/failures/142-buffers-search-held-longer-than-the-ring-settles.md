# 142 The buffers bench held its search points far longer than the ring takes to settle

**Seen.** The buffers bench cost 51.4 single-core minutes over its thirteen runs in the CI run
of 44a7fca (ngspice's own statistics, which on a loaded machine read more than the CPU). In a
signoff sim at tt_025C_1v80 with no mismatch samples (commit 9eaba3f, schematic) it took 133.6
s of CPU (GNU time): its band search 19.0 s, VCTRL search 47.4 s, free run 35.2 s and duty run
33.1 s of analysis. The VCTRL search held each point 200 and 100 ns, the free run 200 ns: holds
set for the starved rings before (failure note 91, where the ring at ff rose 5 % over 150 ns).

**Cause.** The sink-fed ring settles much faster. A scratch copy of the bench's deck with every
transient written out (the same header, cells and start-up file as the signoff run), read in
10 ns windows: at tt_025C_1v80 (band 6) the ring at vdd/2 read 753.53 MHz over 30-40 ns,
753.39 over 40-50 and 753.12 over 180-190 ns; after the 0.1 V step of VCTRL 775.74 MHz over
its 20-30 ns against 775.79 60 ns later; the free run 800.67 MHz over 40-50 ns against 800.39
over 180-190 ns. At ff_n40C_1v89 (band 3): 742.04 against 741.86 MHz, 770.80 against 770.84 and
800.51 against 800.38 MHz. Within 0.04 % after 40 ns and within 0.01 % 20 ns after a VCTRL
step, against an injection lock range of about -0.9 to +1.2 %.

The duty run is another matter: the duty cycle follows the buffers' AC coupling, which settles
for far longer after the ring starts. Read over 40 ns windows of the same scratch duty run, the
largest error was 1.30, 0.69, 0.41 and 0.28 points over 60-100, 80-120, 100-140 and 120-160 ns
and 0.19 over the bench's 160-210 ns at tt (0.43, 0.36, 0.34 and 0.33 at ff from 80-120 ns on).
A shorter duty run would read a larger error than the settled one.

**Fix.** The VCTRL search holds vdd/2 to 60 ns and the second point to 110 ns (read over 40-60
and 90-110 ns), the free run lasts 60 ns (read over 40-60 ns); the band search and the duty run
are as they were. Four transients of 0.51 us in all (0.62 us where the VCTRL search runs twice)
against 0.84 to 1.14 us. signoff sim of commit ebcfa85 (schematic), duty_err_pct and f_ring
against the bench before (commit 9eaba3f):

| run | duty_err_pct before | after | f_ring before / after (MHz) |
|---|---:|---:|---:|
| tt_025C_1v80 | 0.191 | 0.187 | 800.41 / 800.82 |
| tt_025C_1v80 sample 1 | 0.651 | 0.657 | |
| tt_025C_1v80 sample 2 | 1.106 | 1.095 | |
| ss_105C_1v71 | 0.48 (CI run of 44a7fca) | 0.468 | 800.81 after |
| ff_n40C_1v89 | 0.33 (CI run of 44a7fca) | 0.330 | 800.65 after |

The samples' f_ring 800.83-801.05 MHz after, 800.29-800.65 before; every run locked (lock_err_ppm
18 to 56). All ten samples at tt after (a second signoff sim, `--samples 10`): duty_err_pct 0.319
to 1.095 (the worst sample 2; 1.11 in the CI run of 44a7fca), f_ring 799.95-801.05 MHz, bands 5
to 8, samples 4 and 6 running the VCTRL search twice.

**Cost.** Single-core minutes (GNU time, user + system), on a machine shared by other designers'
runs (load 7 to 20 on 8 cores): the nominal run and samples 1 and 2 at tt, one after another,
5.36 minutes after (318.4 + 1.7 s) and 9.48 before (566.7 + 2.4 s), 1.78 and 3.16 a run; the
nominal run and all ten samples after, two at a time, 19.06 minutes (1137.3 + 6.1 s), 1.73 a
run; ss_105C_1v71 1.95 and ff_n40C_1v89 2.39 after. The thirteen runs of a sign-off: 19.06 +
1.95 + 2.39 = 23.4 minutes, eleven of them measured together (about 41 before at the rate of
the three runs above; 51.4 in the CI run of 44a7fca, read from ngspice's statistics).

**Runs.** `signoff sim signoff/ugari.toml buffers --corner C --samples N` (schematic; `-j 1`
for the samples), the bench before through a scratch configuration; the scratch copies of the
deck in build/scratch (not kept).
