# 145 The dummy-load bench read all sixteen band codes with each load: 38.5 single-core minutes a sign-off run

**Seen.** In the CI run of 44a7fca the bench `dummyload` took 38.5 single-core CPU minutes
over its 13 runs (tt_025C_1v80 with ten mismatch samples, ss_105C_1v71, ff_n40C_1v89;
signoff's cost table in the README), about 3 minutes a run, for rows that read two bands. A
signoff sim of the bench at tt_025C_1v80 on 9eaba3f (mismatch samples left out) took 141.8 s
user and 1.2 s system (GNU time, load average about 7): two transients of 220.5 ns, ngspice's
analysis time 78.5 s for the first and 62.5 s for the second (37708 Newton iterations and 9067
time points in the second).

**Cause.** The deck counted the band code down from 15 to 0 with each load, 40 ns at band 15
and then 12 ns a code (the settling that failure note 125 asks for), and the post read every
code, while the rows judge only the codes nearest 800 and 640 MHz. Each code's 12 ns were paid
twice, and most codes run well above 800 MHz, where a nanosecond costs the most time points.

**Fix.** benches/dummyload.sp reads only the two bands the rows need, found by the deck's own
search: a bisection of short probes on the whole buffers (each a transient from the operating
point at one code, read as one period 2 to 4 ns in; five to seven probes a run), then for each
of the two bands and each load a transient from the operating point, held 20 ns and read over
four periods (the two loads' readings of the nominal runs agree within 0.006 %, a sixteenth
of the 0.1 % limit; a reading's halves differ by 0.01 to 0.02 % at tt); the loads
are swapped by `alter` in one run, so that ngspice's statistics cover the whole run, and the
idle set is held in standby. ugari_meas.dummyload recomputes the probes and readings from the
records and checks the picks and each reading's settling.

`signoff sim signoff/ugari.toml dummyload --corner tt_025C_1v80 -j 1` on 103c15f (eleven runs,
schematic) took 542.4 s user and 5.7 s system, 49.8 s a run with signoff and the post script;
ngspice counted 22.9 to 24.5 thousand Newton iterations a run (5.4 to 5.9 thousand time points:
about 0.6 of the old deck's time points for one of its two loads). The run at ff_n40C_1v89
(`--samples 0`) took 65.5 + 0.7 s (28.5 thousand iterations). Both ran beside other designers'
runs on the eight cores (load average about 15), which raises CPU seconds a run; ss_105C_1v71
was not run and is counted as a tt run. A sign-off run's 13 runs: 548.1 + 66.2 + 49.8 s, about
11.1 single-core minutes, against 38.5.

**Run.** build/signoff/base_tt (the deck as it was), build/signoff/v8_tt and v8_ff (the deck as
committed), in the worktree of that branch; schematic.
