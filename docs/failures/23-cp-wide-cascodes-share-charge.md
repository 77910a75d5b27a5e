# 23: wide cascodes shared their charge with the steering node

**Seen.** First current-steering charge pump with wide cascodes (W 16 L 0.5 nf 2, x4): the
PFD + CP bench at tt, 0.9 V gave a charge slope of 24 uA (65 % of the DC current) and a net
7.7 fC of down charge per reference cycle at zero phase offset, that is about 300 ps of
static phase offset; the steering node PC dropped 0.12 V at each pulse and took 3 ns to
recover (transistor-level simulation of the schematic).

**Cause.** When a branch is off, its cascode's source node drifts until the cascode cuts
off; at turn-on it shares its charge (dominated by the cascode's 180 fF gate-source
capacitance) with the steering node, and off it keeps pulling current from VCTRL.

**Fix.** Cascodes cut to N W 4 L 0.5 and P W 8 L 0.5 per four units, switches to W 1:
charge slope 28 uA, zero-offset charge 0.04 fC at tt (0.09 fC ss, -0.34 fC ff). The loop
design uses the measured slope as the charge pump's gain.

**Run.** /tmp/run_loopctl/dztest_tt_25_0.9.sp (before), /tmp/run_loopctl/dzb_*_0.9.sp
(after; tt, ss, ff).
