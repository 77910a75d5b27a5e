# 200 A low-pass on VBPC alone took microseconds to settle after EN

**Seen.** The bias cell's part of the jitter estimate, 14.33 ps of 14.66 at tt_025C_1v80
(signoff sim of the jitter bench on commit b7b5c8e, schematic; 84 % flicker, 51 % from MNMC and
39 % from MNREF), comes from the reference branch: MNREF's and MNMC's noise reaches the PMOS
diode MPDC and through VBPC every offset, band and pump mirror. A first filter, a resistor
(res_xhigh_po_0p35, L 20 or 40 um) from the diode, now VBPD, to the mirrors' gate line VBPC and
the MIM CDP enlarged to 40x40 um on VBPC, brought the bias cell's part to 4.02 and 3.79 ps
(scratch runs, not in the repository: the tt run's sink deck of benches/jitter.py on the changed
netlist, weighted by that run's transfer from sink current to output phase). But a scratch
transient of the cell with both rings' sinks on VBNR (NS held, the sink current read) took 1.7
us (L 10 um) to more than 2.9 us (L 20 um) after EN to come within 1 % of its final current at
tt, against 75 ns before; the sequencer's T_EN is 16 REF cycles (0.16 to 0.2 us), after which,
on a wake from standby, the loop closes.

**Cause.** At EN, VBPC starts at VDD (pulled there in standby) and must fall by about 1.2 V.
Only MNMC, the reference's copy (about 36 uA), pulls it down, through the resistor: first a slew
of 3.2 pF, then the RC time constant itself (about 1 us with L 40 um), which is what a pole well
below the loop's 2 MHz means.

**Fix.** A start-up switch across the resistor, on for a short time after EN (notes 201 and
202), and the standby pull-up moved (note 203).
