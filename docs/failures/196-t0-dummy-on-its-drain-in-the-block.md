# 196 The block's LVS found two devices more than its schematic: T0's dummy on TD0

**Seen.** `sh layout/check.sh` on commit 1aa8373: netgen LVS of the block's flat extraction
against spice/ugari_rings.spice, NO MATCH, 254 devices against 252 after parallel merging; the
two extra were 1.15/2.5 NMOS with drain, gate and source on one net (a_6512_n13339# in the main
sink, a_16690_n13339# in the replica's), the net netgen paired with TD0 of each sink; the merged
netlist's LVS failed the same way. The sink alone matched uniquely.

**Cause.** T0's trim row (its single unit) was drawn as three fingers, a dummy at each end, on
strips VSS, VSS, TD0, TD0: the right dummy shared the unit's drain strip, so its drain, gate and
source were all on TD0 and its body on VSS. check.sh drops a shorted dummy in a cell alone when
its drain, gate and source are one net, but in the block only when its body is that net too (the
dummies of a rail), so the cell check passed and the block check kept it. The device was real in
the drawing: a 2.9 um2 gate on TD0 that the schematic does not have.

**Fix.** T0's row is drawn with its dummy on the source side only (two fingers, strips VSS, VSS,
TD0; layout/ugari_rings.tcl, the sink's section, `rowcell` with DUM 2), so every dummy of the
sink is on VSS. The sink alone: 69 shorted dummies dropped instead of 70, LVS unique, both DRCs
0, its size and its NS and current figures the same to the digits printed; the block: LVS a
unique match, 252 devices and 105 nets on both sides, for the flat extraction and the merged
netlist (`sh layout/check.sh` on commit b760893). The unit's drain side has no dummy finger; T0
is the least bit (one unit of 127). check.sh now drops a cell's shorted dummies only when their
body is on the same net too, as in the block, so such a device fails the cell's own LVS.
