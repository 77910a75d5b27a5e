# 201 A PMOS start-up switch across the VBPC filter never conducted

**Seen.** A PMOS (1/0.15 um) across the filter resistor, its gate ENDL, EN delayed by a
res_xhigh_po_0p35 (L 40 um) into a 20x20 um MIM, was meant to short the resistor while ENDL is
still low after EN. In the scratch transient of note 200 (tt, band 7 to 8) the sink current was
still 22 % low 2.9 us after EN, no faster than without the switch.

**Cause.** VBPC and VBPD sit at about 0.61 V at tt (0.43 V at ss, -40 C, 1.71 V; an operating
point of the cell): the PMOS mirror units' |Vgs| is about 1.2 V. A PMOS switch whose source is
at 0.6 V needs its gate near or below 0 V minus a threshold to conduct: with ENDL rising from 0
V it was off from the start.

**Fix.** An NMOS switch MNSU (1/0.15 um), its gate SUX from an inverter (MPSI/MNSI) on ENDL: SUX
is high while ENDL is low, and an NMOS at 0.4 to 0.8 V conducts with its gate at VDD.
