# 197 The replica ring moved closer loaded the main ring's P2 and not its twin

**Seen.** The block made narrower (a scratch run of `sh layout/check.sh` on the working tree of
1aa8373 with the replica ring's offset cut from the ring cell's width + 4.5 um to + 0.4 um and
the VBNR pin moved under the main sink): 91.38 x 155.41 um, both DRCs 0, both LVS runs unique,
but the twins no longer equal: main P2 20.25 fF, replica P2 20.32 fF (the flat extraction read
by `layout/tapcap.py --block`), every other tap equal to 0.00 fF.

**Cause.** The kit's Magic extraction style couples each wire to every other within its side
halo, 8 um (the tech file's `sidehalo 8`). The main ring's rightmost tap metal is P2's branch up
(x 38.13 um); the replica's left trunks (VDD and the stages' VSS, and their metal2 and metal3 at
each row) came within 4.7 um of it, so the main P2 saw metal that its twin, the rightmost tap of
the rightmost ring, does not.

**Fix.** The replica's offset is the larger of the ring cell's width + 0.4 um and the main ring's
rightmost tap metal + 8.3 um (less the ring's left edge): 49.53 um, the block 95.12 x 155.41 um,
every twin difference 0.00 fF (`sh layout/check.sh` on commit b760893).
