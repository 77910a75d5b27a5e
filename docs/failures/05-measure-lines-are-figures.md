# 05 Measure results printed as figures

**Seen.** `meas tran ...` in a control block prints `tp = 5.000000e-09`; such a line would be
read by sign-off as a figure named tp.

**Cause.** ngspice prints every control-block measure result as `name = value`.

**Fix.** Every measure in the benches is redirected (`meas ... > /dev/null`); results are
written with `echo` as plain words, or to tuning.dat.

**Run.** A two-line test deck with one passing and one failing measure: the redirect works,
and a failed measure leaves a variable that was set to 0 before it at 0.
