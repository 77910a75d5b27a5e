# 208 The loopgain bench's 640 MHz band missed its target at ff on the drawn pair

**Seen.** After the re-centring for the drawn rings (failure note 207), signoff sim of the
loopgain bench at ff_n40C_1v89 printed no bw_640_mhz or pm_640_deg: "the 640 MHz point is not
reached in band 3: 640.0 MHz lies outside the measured curve (683.5-822.9 MHz over
0.705-1.185 V)", so loop_bandwidth_640 and loop_phase_margin_640 had no value there; the 800 MHz
figures and tt, ss were read (2.21 / 2.37 / 2.52 MHz at 800 MHz, ff / ss / tt).

**Cause.** The band search of the model, loopgain, loop and bands benches steps the codes 6 ns a
code and reads the pair a few per cent under its settled frequency (failure note 191); at ff the
band steps are wide, and the code it judged nearest 640 MHz at mid-range VCTRL ran, settled, so
high that 640 MHz lay below its VCTRL points (mid-range +/-0.24 V).

**Fix.** model.settled_band: when the settled VCTRL points of the chosen band do not reach the
target (presets.vctrl_for fails), the next band towards the target is read in one more deck
(24 ns a point, as the VCTRL points) and used; a band that reaches the target is kept and costs
nothing more. The stepped search is kept as it is, its segments unchanged.
