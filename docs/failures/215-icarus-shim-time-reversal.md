# 215 The integrator in d_cosim through Icarus loses events when ngspice steps back

**Seen.** The first run of the quadrature bench at tt_025C_1v80 (the integrator
rtl/ugari_qcal.sv built with Icarus, `simulation="ivlng"`, as model/model_run.py builds the logic
where Verilator is missing) printed 38 lines `Error: time reversal (1.22071e-07->1.220634636e-07)
in Icarus Shim VPI!` from 122 ns on, each a few picoseconds after one of REF's rising edges,
and the bench refused the run (ngspice's error lines void it).

**Cause.** After a time point that it rejects, ngspice steps back and solves again from an
earlier time; the adc_bridge on REF has by then handed REF's edge to the Icarus thread, which
can't go back, so its events would be out of order. The transistor deck rejects time points
at the output edges near REF's edges (the pulse switch, the buffers), which the loop model of
model/model_run.py, of behavioural blocks only, hardly does.

**Fix.** The bench builds the integrator with Verilator through ngspice's vlnggen script (the
library loaded by d_cosim in ngspice's own thread), as model/model_run.py prefers where
Verilator is on the PATH, and fails when it is not. The same deck with the Verilator build ran
200 ns past four REF edges after the start with no such line (scratch run, tt_025C_1v80,
extracted rings, behavioural stand-ins for the detector and comparator).
