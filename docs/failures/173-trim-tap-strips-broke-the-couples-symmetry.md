# 173 The trim array's tap strips moved half of its couples off the array's centre

**Seen.** In ugari_sink as drawn on commit dff6aae (the trim array's p-tap strips after every
sixth of its 22 rows, counted from the bottom: after rows 2, 8, 14 and 20), reading the rows'
y back from the plan: the couples of unit pairs (row r, 20 - r) that give every bit and segment
its centroid at the array's centre were centred 10.5 row pitches plus two strips up for rows
0/20, 3/17, 9/11, but plus 1.5 strips for rows 1/19, 2/18, 8/12: half a strip (about 0.48 um)
apart. A linear gradient along y would then move the segments whose pairs lie on those rows
differently from the others. No figure was measured: it is read from the geometry.

**Cause.** The strips were placed by a count from the bottom, and the centre of the array lies
between the centre row and T0's row, so a strip after row k has no mirror strip after row 20 - k.

**Fix.** The strips after rows 2, 7, 13 and 18 (counted from 0; 3, 8, 14 and 19 from 1), mirror
images about the centre: every row k and its partner 21 - k (T0's row counted) are the same
distance from the centre, so every couple's centroid is the array's centre; T1's pair and T2's
couple (the centre row) lie half a row pitch below it and T0's unit half a pitch above it,
0.43 um left of the centre line. The same size, both DRCs 0 and a unique LVS match (commit
bd0c329).
