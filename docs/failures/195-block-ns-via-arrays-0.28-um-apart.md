# 195 With the drawn sink the block had 12 metal3 and 12 metal4 spacing errors at the NS strap

**Seen.** `sh layout/check.sh` on commit 1aa8373 (the drawn ugari_sink, 23.88 x 117.31 um, put
in place of the stand-in): the block ugari_rings had 4 Magic drc(full) errors, 12 boxes of
metal3 spacing (met3.2) and 12 of metal4 spacing (met4.2), and the KLayout deck 2 items (m3.2,
m4.2). Every box lay in a 0.28 um wide strip at x 21.97 to 22.25 um (and 50.89 um to the right,
in the replica), y -10.51 to -9.94 um, on the bottom row's NS strap.

**Cause.** Two via2 + via3 arrays on that strap: the one of the rows' NS join between the
columns (x 19.01 to 21.91 um, its metal3 and metal4 0.06 um beyond) and the one of the sink's
first NS pad (its centre 4.0 um from the sink's left edge, the array 1.1 um either side of it).
With the stand-in's pads the two were apart; with the drawn sink's first pad at 23.41 um they
came 0.28 um apart, under the 0.3 um spacing of metal3 and metal4.

**Fix.** The arrays on the bottom row's NS strap are collected and any two closer than 0.5 um
drawn as one array (layout/ugari_rings.tcl, block section): with the sink now 0.5 um right of
the switch (1.0 um further left) the first pad's array overlaps the join's, and the two are one
array of 11 via2 and 11 via3 from 19.01 to 23.51 um. Both DRCs 0 (`sh layout/check.sh` on commit b760893).
