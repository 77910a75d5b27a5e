# 170 The first drawing of the current sink was 25.03 um wide against the 24.0 um interface

**Seen.** The first drawing of ugari_sink (layout/ugari_rings.tcl, `sh layout/check.sh` on
commit c32f246, extracted layout): both DRCs 0 and a unique netgen LVS match, but 25.03 x
157.92 um, over the 24.0 um width the block's column of stages (19.96 um at a pitch of about
24 um) leaves it, and 38 um over the 120 um aimed at.

**Cause.** The width was the switch row: HS1..HS7 as 3.36/0.15 x 2 fingers, TS2 and TS3 as two
fingers too, 0.36 um between the devices' boxes (the stage's spacing) and shorted dummies at
both ends came to 23.6 um from x = 1.2 um, and its p-tap strip one GAP further. Of the height,
MNS's four rows of 12 fingers (W 10, 10.6 um each with a tap strip under every row) took 47 um.

**Fix.** TS2 and TS3 as one finger (1.68 and 3.36 um), 0.27 um between the switch row's devices
(the diffusion spacing), the row from x = 0.95 um; MNS as three rows of 16 fingers (18 with the
dummies, 23.5 um long), its finger 12 on VBNR's metal1 vertical: 23.88 x 139.04 um (commit
2e9d855, both DRCs 0, LVS a unique match). The height is failure note 172.
