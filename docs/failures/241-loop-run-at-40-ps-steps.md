# 241 The loop run at 40 ps steps: 30 % less CPU, and the lock figures read its numerical error

**Seen.** The loop bench's closed-loop run (benches/loop.sp, `.tran 25p {tstop} 0 25p`: at
most 25 ps a step, 50 a period at 800 MHz) is most of the bench's cost: 1204 CPU seconds of
ngspice at tt_025C_1v80 for its 1.62 us (signoff sim of the loop bench, the drawn rings'
extraction, every other block's schematic, a machine loaded by 5 to 9 runs on 8 cores). The
same bench on a copy of the tree with `.tran 40p {tstop} 0 40p` took 842 CPU seconds for the
same run, and read:

| figure at tt_025C_1v80 | 25 ps | 40 ps |
|---|---|---|
| replica_wander_deg | 0.156 | 1.858 |
| main_wander_deg | 0.009 | 0.292 |
| ref_spur_dbc | -62.0 | -56.3 |
| power_mw | 7.215 | 7.232 |
| model_agreement (step_err_pct) | 6.40 | 6.42 |
| replica_drift_deg (settling) | +0.114 | -0.281 |

**Cause.** The lock figures are peak-to-peak phases of single edges against REF, in hundredths
of a degree (0.01 degree is 35 fs at 800 MHz). With 32 points a period each edge's crossing
time carries the truncation error of the steps around it, which varies from edge to edge as the
steps fall differently against the edges: a numerical wander of the edges ten to thirty times
the circuit's own. The step response (model_agreement) and the power are averages and do not
move.

**Fix.** None: the run keeps 25 ps steps. A cheaper loop run needs fewer devices a nanosecond,
not coarser steps (signoff/pending loop_run_minutes).

**Run.** `signoff sim signoff/ugari.toml loop --corner tt_025C_1v80 --samples 0` on the working
tree and on a copy of it that differed in that one line of benches/loop.sp.
