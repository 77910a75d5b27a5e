# 02 PMOS drain and source swapped in the first schematic text

**Seen.** The first netlist of the delay stage had `XMP1 PS INP OUTN VDD`: the PMOS drain on the
starve node PS and its source on the output, for every PMOS.

**Cause.** In the kit's pfet_01v8 symbol the source pin is the upper one (+20,-30) and the drain
the lower one (+20,+30), the other way round from the nfet_01v8 symbol; the labels were placed
as for an NMOS.

**Fix.** Labels for PMOS devices placed with S at (+20,-30) and D at (+20,+30); every PMOS line
of build/ugari_delay.spice, build/ugari_bias.spice and build/ugari_injsw.spice checked to read
D G S B with the source on VDD or the starve node.

**Run.** `xschem -n -s -q -x ... -o build cells/ugari_delay.sch`, reading the netlist.
