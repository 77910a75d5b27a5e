# 245 A new draw of the mismatch samples put the trimmed I/Q error over 3 degrees

**Seen.** In the CI run of a0e5fdd quad_error_mismatch failed: after the Q and QB trims' searches
the rising-edge I/Q error read 3.68 degrees in sample 1 and 3.89 in sample 2 at tt_025C_1v80,
against 3, and 0.20 to 2.56 in samples 3 to 10. Untrimmed, samples 1 and 2 read 2.08 and 0.11:
the trims made both worse, and samples 3 and 9 too (0.13 untrimmed, 2.56 trimmed; 0.31,
1.34). The nominal
corners read as in the CI run of 87d2ac2 to the last digit (0.467 / 0.124 / 0.047 degree, codes
14/14, 13/13, 17/16), whose ten samples read 0.28 to 2.39. The quadrature circuit is the same.

**Cause.** The samples are another draw. The bias cell gained a device (MNDR, failure note 243),
and the quadrature deck (as the rings bench's) instantiates the bias cell first: with one
device more, every later device takes the next one's random values (a scratch deck of two kit FETs at
tt_mm, seed 20003: with a third FET before them, the first drew what the second had drawn
before). In the new draw the trims still end where the detector reads balance, but the detector
in mismatch does not read the edges' balance: its own offset and the I buffer's pair skew
(failure note 237) are what the trims leave, and in two samples of ten that exceeds 3 degrees.
The draw before passed with 0.6 degree of margin; this one shows the margin was the draw's.

**Fix.** Not built. The trims would need a reading free of the detector's own offset, such as a
detector whose inputs are swapped on alternate decisions (chopping) or an offset trim of the
detector itself, measured in the same mismatch run. The row stands in signoff/pending
(ugari:spec:quad_error_mismatch) with these figures.
