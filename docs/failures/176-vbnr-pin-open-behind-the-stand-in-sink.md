# 176 The block's VBNR pin was left open, and LVS with the stand-in sink matched

**Seen.** The first extraction of the block ugari_rings (layout/ugari_rings.tcl on the working
tree of 3fd10fa, run by hand: Magic, flattened, ext2spice cthresh 0; netgen against the block's
reference with an empty ugari_sink): netgen reported a unique match, yet the capacitance-only
netlist held a node `ugari_ring_1/ugari_sink_0.VBNR` apart from the port VBNR: the bus joining
both sinks' VBNR pads was not on the block's pin.

**Cause.** The metal4 stub from the VBNR bus down to the pin had no via3 onto the bus (metal3).
The stand-in sink has no devices, so VBNR, like MT0..MT6, reaches no device on either side of
the comparison, and netgen counts such nets as disconnected pins, not as an error.

**Fix.** The via3 at the stub's top, and a check in `layout/check.sh` that holds with the
stand-in: the flat netlist must keep no node named after a sink's port other than NS
(`ugari_sink_N.VBNR`, `.T0` .. `.T6`, `.VDD`, `.VSS`), since a sink port on a block port takes the
port's name (`sh layout/check.sh` on commit d8dcdbd: none).
