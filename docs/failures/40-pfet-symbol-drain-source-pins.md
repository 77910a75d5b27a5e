# 40: PMOS drain and source swapped by taking the NMOS pin positions for the pfet symbol

**Seen.** The first text-written ugari_buf schematic netlisted every PMOS as
`XMP1A VDD INP XA VDD ...`: drain on VDD, source on the output net. The circuit still
simulated (the kit's model is symmetric in drain and source), but the netlist and any layout
versus schematic comparison would read the devices the wrong way round.

**Cause.** The kit's `pfet_01v8.sym` has its source pin at (+20,-30) and its drain at
(+20,+30), the reverse of `nfet_01v8.sym` (drain at (+20,-30), source at (+20,+30)). Net labels
were placed with the NMOS pin positions for both device types.

**Fix.** PMOS labels: source (the supply side) at (+20,-30), drain at (+20,+30). Every PMOS line
in build/ugari_buf.spice, build/ugari_div8.spice and build/ugari_pulse.spice now reads
`XMP.. <drain> <gate> <source> VDD`, checked in the netlists.

**Run.** Netlist of the first ugari_buf schematic (xschem, in /tmp/run_clk/build/); no
simulation needed.
