# 210 The comparator's SR latch loaded its latch nodes by the stored state

**Seen.** The first ugari_cmp (StrongARM latch, a NAND SR latch driven by its nodes ON and OP
directly) in a scratch ramp at tt_025C_1v80 (schematic; 50 ohm sources, CM 0.877 V, +/-10 mV
over 1.6 us each way, 0.25 mV a decision at 50 MHz): the decision flipped at +5.4 mV on the way
up and -5.4 mV on the way down, 10.76 mV of hysteresis; in the bench iqcells' first run (the
same comparator behind the detector's output network) 9.25 mV. A comparator that holds its last
decision over +/-5 mV (0.2 degree of the detector) keeps the integrator's votes from reading the
sign of a small error.

**Cause.** Each NAND2 input's gate capacitance depends on the other input: with the other input
high the NMOS below it conducts and its channel is tied to VSS, with it low the channel floats.
So ON saw more capacitance than OP after one decision and less after the other: the latch's
regeneration started unbalanced by the previous decision.

**Fix.** ON and OP each drive one equal inverter (skewed low, Wn 1 / Wp 0.42 um, so that the
common dip of ON and OP before they part does not raise both outputs), whose input capacitance
does not depend on the stored state, and the inverters set and reset a NOR2 SR latch: the same
scratch ramp read -0.30 mV of hysteresis (one ramp step), and signoff sim of the bench iqcells at
tt_025C_1v80 on commit cce5a29 (schematic) read cmp_hyst_mv 0.32.
