# 172 The sink's decoder rows were twice as tall as their devices needed

**Seen.** ugari_sink at 23.88 x 157.92 um (commit c32f246) and, with failure note 170's fix, at
23.88 x 139.04 um (commit 2e9d855; both DRCs 0, LVS a unique match): the decoder's three rows of
PMOS over NMOS (draw_cell, 9 devices of 0.84/0.15 and 0.42/0.15 each and their dummies) took
about 14 um each, 6 or 7 track slots in each of their two middle channels, against the 120 um
aimed at for the whole cell.

**Cause.** The decoder's joins keep MINX (0.8 um) from the metal3 lanes over it, and the 18
lanes (T0..T6, VBNR, VDD, X1, X2, H1..H7) lay in the pads' order rather than over the devices they
serve: a row's own joins (x1n, h1n, ...) found free x only at the left edge or beside VBNR, 5 to
10 um from their devices, and each input's tracks ran from its gates to a lane at the far side of
the row. On c32f246 every lane was avoided in every row, whether it passed that row or not; on
2e9d855 only those that pass it, which left the lanes' order as the cause.

**Fix.** In each row only the lanes that pass it or start in it are avoided, and the lanes lie beside
the gates and outputs they join, with free x next to each gate's devices for its own join; the
switch row follows its gate lanes' order (HS1 HS5 HS2 HS6 HS4 HS3 HS7 TS3..TS0): rows of 11.1,
12.1 and 12.6 um (4 to 6 slots), 133.54 um. Then row B upside down between A and C (A's and B's
VDD tracks on one line under one n-well, B's and C's VSS tracks on one line), the rows abutted,
tap strips 0.25 um from their rows, 0.21 um between trim rows and a 0.45 um track pitch over
them, one tap strip among the MNS rows and the NS bar over the top MNS row: 23.88 x 121.04 um
(commit d1a347b) and 23.88 x 119.85 um (commit dff6aae), both DRCs 0 and a unique LVS match
(`sh layout/check.sh` on each). MNS redrawn in the schematic's 5 um fingers (failure note 174)
added 2.4 um (122.27 um, commit 4a8fdcc); the trim rows in facing pairs with one gate bar between
them then took 5.0 um off: 23.88 x 117.31 um (commit b9dc42d).
