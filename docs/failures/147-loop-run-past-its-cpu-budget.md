# 147 The closed-loop transistor run cost 27 to 38 CPU minutes a corner

**Seen.** The CI run of 44a7fca (schematic): the loop bench's one closed-loop transistor run
took 26.6, 27.6 and 38.2 single-core CPU minutes at tt_025C_1v80, ss_105C_1v71 and
ff_n40C_1v89 for 1.72, 1.81 and 1.92 us of circuit time, and the whole bench 181.1 minutes over
the three corners; the row loop_run_minutes asks one loop run within 15 minutes.

**Cause.** The run's length, not its rate (ugari_core's 661 kit FETs cost 0.93 to 1.20 CPU s a
simulated ns; no tolerance or step setting gains much, Known here, "Run time of the loop"). It
was: the loop's closing at about 58 ns, the linear loop's settling for the replica's start to
within 1 degree, the 50-cycle hold window and 40 cycles after REF's step. The replica's start
was chosen from 55 to 235 output degrees so that the main ring, kicked as the replica, started
87 degrees from one of its lock points (failure note 66), and the settling to 1 degree from
such a start was 0.75-0.95 us (model/loop_design.py's linear loop). The settling is set by the
loop's complex pair (time constant about 0.13 us at tt, 0.11 us at ff), so it grows with the
logarithm of start / tolerance: a factor of ten in that ratio costs about 0.3 us.

**Fix.** Three changes to the run (benches/loop.py), none to the circuit or the rows:
- The replica starts 20 to 25 output degrees (either sign) from its lock phase, and that lock
  phase includes the pump's static offset, predicted from the own pump deck (REF ahead of FB
  by -q0 / I_CP: -14.3 degrees at tt, -10.9 at ff). The pump deck now runs beside the first
  open-loop run so that its figures are there before the loop run starts. REF's placement
  still sets both rings' starts; the least replica start that puts the main ring 25 to 85
  degrees from the nearer of its two lock points is taken (ugari_meas.presets.start_choice),
  and any main-ring phase is reached within 25 degrees of either sign. The PFD starts with the
  leading input's edge pending (UP where REF leads FB, DN where FB leads), so that a start of
  either sign pairs each edge with the right one (failure note 121).
- The lock run lasts the linear loop's settling to 2 degrees (under half the rows' 5), with the
  measured K_VCO and I_CP: 0.356 us at tt, 0.346 us at ff.
- 20 reference cycles after REF's step, not 40: they hold the step's own cycle, where the
  largest difference of the main ring's responses falls (at every corner in the CI run of
  647a695, and at tt here), the main ring's return to its other lock point and the loop's push
  on it until the replica reaches its overshoot peak; by the 20th cycle both main-ring
  responses stand at their settled value (tt: -32.4 % model, -32.1 % transistors).

**Run.** signoff sim of the loop bench at tt_025C_1v80 and then at ff_n40C_1v89, one corner a
run, on the code of commit 65ede75 (schematic; the model's figures from the model; the machine
shared with other runs, so that CPU figures may read a few percent high):

| figure | tt_025C_1v80 | ff_n40C_1v89 |
|---|---|---|
| band; K_VCO; I_CP; zero-offset charge | 7; 211.4 MHz/V; 40.4 uA; 2.01 fC | 4; 272.6 MHz/V; 32.2 uA; 1.22 fC |
| replica's static offset (REF ahead of FB at lock, from the pump) | -14.3 deg | -10.9 deg |
| replica start: aimed; set; measured against its hold mean | 20.0; 5.7; 20.35 deg | 20.0; 9.1; 19.19 deg |
| main ring from the nearer lock point: predicted; measured | 65.7; 69.4 deg | 61.5; 60.9 deg |
| settling given; REF's step at; run length | 0.356 us; 921 ns; 1122 ns | 0.346 us; 911 ns; 1112 ns |
| closed-loop run: CPU (the kernel's account of the ngspice run) | 930 s = 15.5 min (0.83 s a ns) | 1355 s = 22.6 min (1.22 s a ns) |
| its accepted / rejected time points; Newton iterations a point | 46334 / 180; 4.70 | 48382 / 5298; 6.07 |
| lock_replica / lock_main (at most 5 deg) | 1.28 / 0.19 deg | 3.38 / 0.70 deg |
| ref_spur; power | -54.1 dBc; 6.14 mW | -55.6 dBc; 6.31 mW |
| model_agreement: step_err_pct (at most 20 %), where; replica's | 7.20 % (the step's own cycle); 11.5 % | 7.88 % (the step's own cycle); 12.2 % |
| the other blocks and presets; the injection lock range | 4.9; 8.9 min | 6.1; 13.0 min |
| the whole bench (its cpu_minutes) | 29.4 min | 41.9 min |

Before (the CI run of 44a7fca): closed-loop runs of 26.6 / 27.6 / 38.2 minutes at tt / ss / ff
and lock_replica 0.32 / 1.77 / 0.78, lock_main 0.04 / 0.05 / 0.27 deg, step_err_pct 7.5 / 8.7 /
7.8 %. The replica's wander over the hold window is larger now (1.28 and 3.38 deg): at
ff_n40C_1v89 it left its undershoot of about -4 degrees more slowly than the linear loop does
and crept through its hold mean to +1.5 degrees 0.27 us into the window, a tail that the
linear loop's settling to 2 degrees does not hold; ss_105C_1v71, where the longer run read the
largest wander (1.77 deg), is not run with this change.

Both runs above took a positive start (REF ahead, UP pending). The negative one (FB ahead, DN
pending) was run on a copy of the tt_025C_1v80 loop deck of that run, started 20 degrees on
the other side (set -34.3 degrees against REF, lock phase -14.3), for 260 ns with the same
header and ngspice start-up file (a scratch driver outside the project, schematic): the
replica stood at -34.3 degrees at the first REF edge after the loop closed, as set, and was
pulled in with no slip (-8.9 degrees, past its lock phase in the overshoot, at 251 ns).
