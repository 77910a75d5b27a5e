# 242 The quadrature bench's presets in one search run: the check can't share it, the start can't move, and 0.1 % was too loose

**Seen.** The quadrature bench's presets (three search runs at 25 ps and one or two constant
checks) cost about 300 CPU seconds a run against 421 for its 600 ns transient (the CI run of
3553e58). They are now one search run steered by stop / alter / resume and constant checks
(benches/quadrature.py): about 140 CPU seconds at tt (signoff sim of the bench at the three
corners and two samples at tt, the drawn rings' extraction, every other block's schematic).
Three things did not work or moved figures on the way:
1. *The check as the search run's last segment.* At tt, band 7 at 0.78767 V read 799.50 MHz
   there, while a constant run from t = 0 at the same point reads 801.31 MHz over 40-56 ns and
   holds within 0.004 % to 200 ns: the search run carries 0.23 % of its history (the bands
   visited before). The transient at that preset moved: tt trimmed four-edge 0.28 to 0.86
   degree, its worst period 0.55 to 2.75, and the codes at ff changed.
2. *A shorter wait before the logic starts* (START_NS 100 ns). The untrimmed window still
   drifts with the buffers' AC coupling: over 7 REF periods ending at 142 against 182 ns the
   rising-edge I/Q error read 1.03 against 0.81 degree at tt, 3.18 against 2.50 at ss, -0.42
   against -0.47 at ff.
3. *The preset's tolerance of 0.1 %.* The CI run's preset at ff_n40C_1v89 passed its first check
   at +0.058 %; at 0.008 % the codes at ff are 17 / 16 against 16 / 17, trimmed_err_deg 0.047
   against 0.432, the untrimmed four-edge error 0.295 against 0.480 and the injection's
   sawtooth 0.17 against 1.56 degrees. The main ring's offset from 8 x REF moves its phase
   against the injection within the REF period, and the edges with it.

**Cause.** (1) The tuning curve's slow part (the bias's filtered nodes after band steps; the
tuning bench's tuning_sweep_bias) is history a settled segment of 24 ns does not shed. (2) The
coupling's time constant, not the ring, sets the start. (3) The quadrature figures follow the
preset's offset at the 0.05 % level.

**Fix.** The checks stay constant runs from t = 0, refined to within PRESET_TOL_PCT = 0.02 %
(two checks a run, three in one sample); START_NS stays 100 ns; a failed `meas` (no crossing in
a slow probe's window) is avoided by counting crossings first, as ngspice's error line fails
the run.

**Run.** `signoff sim signoff/ugari.toml quadrature --corner C --samples 0` at the three corners
and `--corner tt_025C_1v80 --samples 2`, on the working tree before its commit; the constant
run in a scratch deck from that run's header and cells.
