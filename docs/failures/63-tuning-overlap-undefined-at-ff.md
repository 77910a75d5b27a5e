# 63 No band edge within 640-800 MHz at ff

**Seen.** Tuning bench at ff_n40C_1v89: band 0 alone spans 547-966 MHz, so no pair of
adjacent bands shares an edge within 640-800 MHz, and the first measure of overlap_min_pct
stopped with an error (the band_overlap row would have failed with no figure).

**Cause.** The row asks for the least overlap of adjacent bands within 640-800 MHz; where one
band holds the whole range there is no such edge, and the measure had no rule for it.

**Fix.** Where one band holds all of 640-800 MHz, the pairs it makes with its neighbours count
(ugari_meas.tuning, with a test). ff then reads 25.5 % (band 0 against band 1).

**Run.** signoff sim signoff/ugari.toml tuning --corner ff_n40C_1v89, schematic.
