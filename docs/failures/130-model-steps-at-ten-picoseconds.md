# 130 The loop model stepped at 10 ps so that an FB edge fell within a step

**Seen.** The CI run of 44a7fca: the model bench cost 116.3 single-core minutes over three
corners (56.4 at tt_025C_1v80). In signoff sim of the model bench at tt each logic run of
45.4 us took 211 to 216 CPU s and each disturbance run 326 to 335, about 4.5 million time
points a run at the largest step of 10 ps: two thirds of the bench were the model's nine runs,
the rest its transistor block measurements.

**Cause.** The model's PFD was two XSPICE flip-flops clocked by REF and by FB, and FB's edge
came from an adc_bridge on the sine of the replica's phase, which places the edge at the
first time point past its crossing. The pump's charge a cycle was I_CP times the flip-flops'
UP or DN time, so an edge's placement error was a charge error (10 ps at 40 uA: 0.4 fC, a
fifth of the pump's zero-offset charge), and the step was held at 10 ps for the whole run,
about a thousand points a reference cycle, although the phases and the filter move at the
loop's pace (2 MHz).

**Fix.** The PFD and pump in the phase domain (model/ugari_model.sp, model/README.md): Y, REF's
phase less FB's wrapped with the PFD's memory of which input led (a toggle at REF's edge where
an edge is lost in the reset overlap: the tristate PFD's range and sawtooth), and each
cycle's charge I_CP Y T_REF delivered in REF's half cycle after its rising edge (UP) or before
it (DN), whose edges are breakpoints; DN held while REF is stopped. FB and MFB still drive the
logic's counters through adc_bridges, with the divider delay in their phase (failure note 131),
and the PFD toggles at REF's edges (failure note 132). Largest time step 1 ns: about 198
thousand time points in a logic run at tt (scratch). Signoff sim of the model bench at
tt_025C_1v80 on commit f8d3d9f (block parameters from the schematic, lock times from the
model): logic runs 12.8 to 13.0 CPU s and disturbance runs 4.4 to 4.8 CPU s (failure note 133),
the bench 15.7 single-core minutes (cpu_minutes), 1.2 of them the model's nine runs; the same
trim codes (42, 84, 44, 86), relock_us 1.379 and cold_lock_us 21.05 as before. Signoff sim of
the loop bench at tt on the same commit (transistor run on the schematic, the model's step
beside it): step_err_pct 6.60 (7.5 in the CI run of 44a7fca), replica_step_err_pct 8.85.
