# 244 The quadrature bench's re-reading refused a crossing at its window's edge

**Seen.** In the CI run of 1c01f96 the quadrature bench failed at tt_025C_1v80, mismatch sample
7 (so quad_error_mismatch had no value there): its search run's start segment, band 15 read from
2 ns with three periods, gave 1255.77 MHz in the control block's log and 1257.56 MHz when
benches/quadrature.py read the same segment again from the record, 0.14 % apart against the
0.1 % (READ_AGREE) that the re-reading allows. The bias cell's added device (failure note 243)
moved every later device's draw of that sample, so sample 7 was a new circuit.

**Cause.** The record's first rising crossing in the window lay 9.9 ps after its start (2.0099
ns), on samples 25 ps apart. A rerun of that sample's deck, with the vectors written at the
first stop, held the same samples as the record, and ngspice's meas on them, inside the run,
put that crossing at 2.0065 ns; meas on a PWL of the same samples in a separate deck put it at
2.0099 ns, as the re-reading does. The placement of a crossing in the first sample after meas's
`from` is meas's own; the re-reading's bound assumed the two always read the same line.

**Fix.** benches/quadrature.py read_tolerance: where the first or the last crossing that a
reading uses lies within one sample of its window's start or end, the re-reading agrees within
that sample's length over the read span (about 1 % for the start segment's three periods at
1.26 GHz on 25 ps samples), elsewhere within READ_AGREE as before. Re-read with it, the
record of that sample's search run gives band 7 at 0.78739 V, as the control block chose
(tests/test_quadrature.py, test_read_tolerance_widens_only_at_a_windows_edge).
