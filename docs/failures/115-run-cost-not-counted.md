# 115 The sign-off's CPU time was not counted, and a deck's own statistics covered a quarter of it

**Seen.** The README's named run of ad2f7dd gave its wall time (104.8 minutes on 8 cores) but
no single-core minutes: the counter of the run's CPU time read 0, so the cost on a machine of
two cores could only be estimated from rates and bench times (about 650-700 single-core
minutes). Reading each deck's own ngspice statistics instead undercounts a deck that restarts
them: in `signoff sim signoff/ugari.toml buffers --corner tt_025C_1v80 --samples 0`
(schematic) the buffers deck's last "Total analysis time" read 60.9 s, while ngspice had run
for 273.0 s (its "Total elapsed time"), with no other run on its core.

**Cause.** The count of the run must see every ngspice process, and those of the command
benches are grandchildren of signoff, run on threads of the bench scripts. In the buffers
deck, each `reset` (which the deck needs: `alterparam` takes effect only after one) starts
ngspice's statistics afresh, so the figure at the end covers only the last of its four
transients.

**Fix.**
- The whole run: `.ci/run` runs `make test` under GNU time (`/usr/bin/time -f "%e %U %S"`),
  whose user and system times are those of make and of every process it waited for, ngspice
  runs included (signoff, the bench scripts and ugari_meas.spice.run_deck wait for each child).
- Each command bench prints `cpu_minutes`: its own CPU time and that of every child it waited
  for (os.times; ugari_meas.spice.cpu_minutes), and each deck run's log ends with that run's
  CPU seconds from the kernel's account of the finished process (os.wait4).
- The buffers deck prints ngspice's statistics (`rusage time`) right before each `reset` and at
  its end (`rusage all`); the pieces add up. They are ngspice's analysis time, which it reads as
  elapsed time: on the shared machine of the CI run of 823d9ac the loop run at tt read 2702 s
  of analysis against 2154 s of CPU by the kernel's account, so the buffers bench's 85.9 minutes
  there are more than its CPU, and the benches' counts add up to 494.7 minutes against GNU
  time's 466.3 for the whole run. A command bench for the buffers deck would count it exactly;
  it is not built.
- scripts/ci_cost.py reads them from signoff's run folders (each bench and each fault's reruns,
  wall minutes from the logs' times) and GNU time's file, and `.ci/run` prints the table. A run
  whose cost can't be read is listed, and the script then fails: a count that can't be made is
  never a zero. A deck that restarts the statistics without printing them first is not counted.

**Run.** `.ci/run` on a clean clone of 823d9ac (the README's cost table); `signoff sim
signoff/ugari.toml logic --corner tt_025C_1v80` under GNU time: 1.94
CPU minutes in all, 1.90 of them in the bench's own figure (98.4 %); the buffers run above;
tests/test_ci_cost.py (made-up run folders in tests/cases/ci_cost/).
