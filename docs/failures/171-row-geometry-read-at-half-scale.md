# 171 The sink's trim rows were read at half their size and their gate tap missed the bar

**Seen.** Drawing ugari_sink's trim rows (one generated nfet 1.15/2.5 with 8 fingers a row, an li
bar over the gate contacts and an mcon on it for VBNR): Magic drc(full) on the first full drawing
reported 25 li.1 (li width) error boxes in the trim rows, and the rows' cells held an li and metal1
shape at y = 0.18 to 0.44 um, between the diffusion and the gate contacts at 0.61 to 0.78 um.

**Cause.** devgeom, which reads a generated device's contacts back from its .mag file, took every
coordinate in units of 0.005 um. Magic writes a cell whose shapes all lie on the 0.01 um grid
without "magscale 1 2", in units of 0.01 um: the kit's generator output of the L = 2.5 and
L = 1 devices is such a cell when it is read (the stage's and the switch's devices need the
0.005 um grid and were written with magscale 1 2). The contacts were read at half their
coordinates, so the tap went to y = 0.35 instead of 0.695 um.

**Fix.** devgeom reads the file's magscale line (0.01 um x n / d, 0.01 um without it). The
stage's and the switch's cells are unchanged by it (their .mag files the same as before but for
the timestamps); the sink's trim and MNS rows then drew clean (commit c32f246, both DRCs 0).
