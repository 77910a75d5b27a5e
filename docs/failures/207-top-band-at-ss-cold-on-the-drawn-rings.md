# 207 The drawn rings' top band reached 800 MHz at ss, -40 C only by 0.6 MHz

**Seen.** With the drawn block's extraction in every bench, signoff sim of the tuning bench at
ss_105C_1v71 read band_high 800.60 MHz at -40 C (VCTRL 1.4 V, band 15) against the
specification's at least 800, and 974.6 / 881.4 MHz at 25 / 105 C (extracted rings, the bias cell
with its filtered reference, MNR 6 units); band_low 136.8 to 158.0 MHz, far under its 640 MHz
bound. Scratch runs of the block alone at tt, one VBNR, read the extraction 16-17 % slower than
the schematic (931 against 1122 MHz at VBNR 0.70 V), of which about 4.5 % was the schematic's
nf = 4 sink binned by its whole width (failure note 174; wnflag=1 now bins every finger alike).

**Cause.** The band plan had been sized on the schematic with estimated wire loads (14 fF a tap);
the drawn taps carry 16.3 to 22.9 fF (the block's tap capacitances, layout/check.sh), so every band
runs slower, and the coldest slow corner lost the top band's margin first.

**Fix.** The bias cell's diode MNR 5 units in place of 6: the sinks (24 units each) carry 4.8 x the
bias cell's sum instead of 4 x, every band and the fine range 20 % more current. Signoff sim of the
tuning bench on the extraction: band_high 926.1 MHz at ss_105C_1v71, -40 C (1112.7 at 105 C),
band_low 184.1 MHz there and 378.1 MHz at ff_n40C_1v89, 105 C, least overlap 8.52 % (ss, -40 C)
and 18.0 % (ff).
