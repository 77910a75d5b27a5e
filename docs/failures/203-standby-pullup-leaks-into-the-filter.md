# 203 The standby pull-up's leakage at 105 C offset the filtered gate line

**Seen.** In the scratch transients of note 202 at ff, 105 C, 1.89 V (RF at L 90 um), after the
start-up switch opened VBPC crept up from 0.8114 to 0.8212 V over 3 us while VBPD, the diode,
stayed at 0.8113 V, and the sink current fell from 976 to 933 uA (-4.5 %; -3.1 % with RF at L 60
um); at ss, 105 C, 1.71 V it ended 0.5 % low. At -40 C it did not.

**Cause.** MPOFFC, the PMOS that pulls the mirrors' gate line to VDD in standby, still sat on
VBPC, now the filtered node behind RF (about 660 kohm at L 90 um). Off, with 1.1 V across it,
its leakage at 105 C (about 15 nA at ff) flows through RF and offsets VBPC from VBPD by about 10
mV.

**Fix.** MPOFFC pulls VBPD, the diode's low-impedance node, and VBPC follows it in standby
through RF and the start-up switch MNSU, which is on while EN is low. Then the sink current at
ff, 105 C stays at 976.6 uA after the switch opens (within 1 % 104 ns after EN, within 0.2 %
after 119 ns), and the cell's operating point is that of the cell before the filter (at ss, -40
C, 1.71 V, band 15: VBNR 0.7456 / 0.7496 / 0.7553 V at VCTRL 0.4 / 0.9 / 1.4 V before and after,
to 0.1 uV; scratch operating points of the cell with both sinks).
