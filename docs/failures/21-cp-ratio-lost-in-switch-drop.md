# 21: charge-pump mirror ratio lost in the switch drop

**Seen.** DC bench of the first charge pump (up/down current into a source swept over
VCTRL, tt): 36.9 to 37.7 uA from four 10 uA units instead of 40 uA, the same shortfall in
both directions (transistor-level simulation of the schematic).

**Cause.** The replica switch in the unit reference branch (NMOS W 2 um) dropped 5.2 mV;
with 0.15 V of overdrive that is 7 % less current in the copy, while the bias cell's CPB
diode has its source on VSS.

**Fix.** Switches moved out of the mirrors' source (current steering, note 20); the only
series devices of a mirror are now in its drain, where they do not change the current.

**Run.** /tmp/run_loopctl/cp_dc_tt.sp (tt, 1.8 V, 25 C; also -40 and 105 C).
