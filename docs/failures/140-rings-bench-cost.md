# 140 The rings bench took 109 single-core minutes a sign-off

**Seen.** The CI run of 44a7fca: the rings bench's 13 runs (the nominal run at tt, ss and ff,
ten mismatch samples at tt) took 109.1 single-core minutes by the cost table (ngspice's
analysis time, which it counts as elapsed time on a loaded machine), each run 492-521 ns of
transient. A signoff sim of the same deck at tt_025C_1v80 with two mismatch samples on commit
9eaba3f (schematic) simulated 508-512 ns a run, about 20,500 time points each (the 25 ps limit
set every step), in 354-372 s of ngspice's analysis time.

**Cause.** Every run, sample or not, read 25 codes: 16 for the trim's range and carries, held
12 ns each (about 300 ns, 59 % of a run), and the trim search held each bit 6 to 12 ns; each
reading took 3 periods of each ring from its second rising crossing after the hold. The holds
were sized for each ring's own figure, while a trim step moves both rings through VBNR by up to
2.7 % (the replica 3 ns after the step from code 64 to 32), relaxing with about 5 ns: even 12 ns
left the replica 650 ppm high after a step of 15 codes.

**Fix.** Both rings are read over one window with their phase interpolated at both ends (failure
note 138), so that what they share drops out of their ratio within 2-3 ns of a trim step; the
trim search decides on the main ring's settled frequency, its ratio to the replica times the
replica's figure at the VCTRL search's last point (each bit held 3 ns, for a decision that needs
half a trim step, about 450 ppm); a 5 ns reading at the final code gives the rows' figure; the
range and carries are read in the nominal runs only (MC_MM_SWITCH = 0 in the run's header), 2 or
3 ns a code; the band count-down starts from band 15's lower bound (failure note 139); the VCTRL
search ends within 0.1 %; the trim search's windows are 2 ns, the VCTRL search's and the range's
2.5 ns. Signoff sim of the bench on commit a9d5747 (schematic; the machine shared, at a load of
10 to 15 on 8 cores): 226 ns, 44,962 Newton iterations and 168 CPU s (user + system) for the
nominal run at tt_025C_1v80 (511.7 ns and 99,321 iterations before), 243 ns and 158 s at
ss_105C_1v71, 241 ns and 191 s at ff_n40C_1v89; mismatch samples 1-6 at tt 131-137 ns and 91-113
s of ngspice's analysis (508-512 ns and 368-372 s in samples 1 and 2 before), 772 CPU s for the
seven runs of that signoff sim. Rows: main_free_run 0.040 / 0.024 / 0.082 % at tt / ss / ff
(0.039 / 0.038 / 0.072 % in the CI run of 44a7fca), samples 1-6 0.018 to 0.092 % with the codes
the earlier bench found in the CI run of 647a695 but in sample 3 (56 against 57). At ff the
range's carries read coarser than before (the ring notes' section on the main ring against the
replica).
