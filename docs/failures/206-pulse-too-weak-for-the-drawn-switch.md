# 206 The injection pulse too weak for the drawn PULSE net

**Seen.** With the drawn block's extraction in place of the schematic rings, signoff sim of the
injection bench at tt_025C_1v80 read the main ring's injection lock range as -0.030 / +0.058 % at
800 MHz and -0.033 / +0.062 % at 640 MHz, against -0.861 / +1.268 % on the schematic pair before:
the pulses hardly moved the ring. A scratch transient of the bench's 800 MHz deck showed PULSE
peaking at 1.45 V, above VDD/2 for about 75 ps, and stage 3's outputs still 0.6 to 0.9 V apart
at the pulse's peak; the same deck with the schematic rings (no wire estimates) had PULSE at
1.85 V and the taps pulled together.

**Cause.** ugari_pulse's output inverter (NMOS 1, PMOS 2.4 um) and its NAND3 (1 um) were sized for
the switch's gate and 5 fF of wire, with 30-55 ps edges. The drawn PULSE net carries about 13 fF of
wire to the main ring's switch (the extraction's capacitance on PULSE), and into that load the
150 ps pulse's edges took most of its width, so it never reached full swing.

**Fix.** NAND3 2 / 2 um, output inverter NMOS 2.5, PMOS 6 um (cells/ugari_pulse.sch): in the same
scratch deck PULSE peaks at 1.82 V and stays above 0.9 V for about 175 ps. Tried beside it: NAND3
1.5 um with the output at 2 / 4.8 um (1.78 V, 150 ps), and the same as the fix with the delay
inverters at L 0.2 um (1.83 V, 200 ps). The model bench's pulse deck loads the pulse with the
switch's schematic netlist, so the PULSE wire is not in its pulse width.
