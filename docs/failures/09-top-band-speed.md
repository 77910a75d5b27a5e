# 09 Top band below 1.2 GHz when the stage was made heavier

**Seen.** Main inverter 3/6 um: top band 1.18 GHz at tt; pair 1.1/2.2 um with diodes 1.1/2.2 um:
top band 0.97 GHz at ss_105C_1v71; pair 0.8/1.6 with diodes 0.5/1.0: 1.07 GHz at ss.

**Cause.** At the top bands the starve devices are in triode and the ring runs at the speed of its
own inverters, set by the on-resistance of inverter plus starve device against the node
capacitance; a stronger cross-coupled pair also fights every transition.

**Fix.** Main inverter 2/4 um, a pair of 0.7/1.4 um (weak against the main inverter) and the
common-mode load made up by diodes (which help the transition near the trip point): top band
1.30 GHz at ss_105C_1v71 in the scratch run.

**Run.** Scratch tuning runs (bands 0 and 15, VCTRL 0.4 and 1.4 V) at tt_025C_1v80 and
ss_105C_1v71 (schematic).
