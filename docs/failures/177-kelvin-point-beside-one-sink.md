# 177 The block's first Kelvin point sat beside the main ring's sink

**Seen.** The first drawing of the block ugari_rings (commit d8dcdbd): the sinks' VSS bus, their
own strap to the block's VSS pin, ran 1.5 um wide under both sinks and met the pin 4.7 um from
the main sink's VSS pad and 50 um from the replica's. By the tech LEF's 0.047 ohm a square for
metal3, at 3 mA a sink that is 0.15 and 1.56 ohm, 0.4 and 4.7 mV: the replica's sink source about
4 mV above the main's, where Known here (Rings, loops and noise) puts 1 mV of ground between MNR
and a sink at about 1 % of ring frequency. (Resistance from the drawn lengths and the LEF, not
extracted.)

**Cause.** The pin was placed in the first free space right of the main ring, the way the other
bottom pins were, without regard to the two sinks' paths.

**Fix.** The VSS pin halfway between the two sinks' VSS pads and the strap 3 um wide: each sink
reaches it through 26 um, about 0.4 ohm, 1.2 mV at 3 mA, the same for both (commit 142e707; `sh
layout/check.sh`, both DRCs 0, LVS unique). The two sinks differ then only by their currents
(the main ring's trim).
