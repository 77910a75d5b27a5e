# 93: buffers bench: the band search read a ring that had not started at band 0

**Seen.** In the clean-clone CI run named in the README, mismatch sample 6 of the buffers bench
at tt_025C_1v80 was measured at 944.6 MHz. `signoff sim signoff/ugari.toml buffers --corner
tt_025C_1v80 -j 2` with the deck as it was (band 0 from the kick for 150 ns, then the band code
counting up, 6 ns a band; schematic) gave the same: sample 6 read 0 Hz at bands 0 and 1 and
1081.0, 938.2, 913.0 MHz at bands 2 to 4, the search took band 4, the VCTRL search stopped at
its limit (0.600 V, vdd/2 - 0.3 V) and the free run read 944.56 MHz; its duty figure
(0.82 points) was not the one at 800 MHz. Sample 1 read 0 Hz at bands 0 to 2 and 1021.2,
878.0, 917.9 MHz at bands 3 to 5; it took band 4 and landed at 805.76 MHz only because the
VCTRL search reached down to 0.635 V (its 2.13 points are the worst figure in the README's
mismatch row). The nominal run and samples 2 to 5 and 7 read in order.

**Cause.** The ring was started by the kick on tap 0 at band 0, the lowest current, and in
samples 1 and 6 it had not started by the end of the 150 ns at band 0 (as at ss in the
failure note on the forced latch at the lowest current); the search then read the start-up
of a ring whose swing was still growing (fast and falling) in the next bands and chose from
those figures. Band 0 also fails to hold sample 6 running once started: started at band 15
and switched to band 0 at 10 ns, its swing (P0 - N0 peak to peak) rose to 990 mV at
30-35 ns, then fell to 428 mV at 55-60 ns while its frequency rose from 437 to 625 MHz, and
band 1 from 60 ns started it again from that state (939.1 MHz read at band 1, 681.3 MHz at
band 2). At band 2 the kick alone starts the same sample at once (975 mV at 25-30 ns,
795.9 MHz from 90 ns).

**Fix.** The deck (benches/buffers.sp, header and band search) starts every transient at
band 15, where the ring runs from the first nanosecond: the band search holds band 15 until
40 ns (settled to 0.1 % within 30 ns at tt_025C_1v80 and ff_n40C_1v89, 40 ns at ss_105C_1v71)
and then counts the band code down, 14 to 0, 6 ns a band, so that the ring never has to start
at a low band and a band that cannot hold it comes last; the other three transients hold
band 15 for 10 ns before their band. The search refuses the run (exit 1, no presets, a line
`buffers: error:` for each fault) when band 15 reads no period or the figures do not fall with
the band code: a band not below every higher one, a band at 444 MHz or more below one that
read 0, or a 0 below a band read at 666 MHz or more (the ring stopped). The stepped figures
only rank the bands and may lie on the wrong side of 800 MHz (sample 5, band 3: 870.3 MHz
stepped, 784.6 MHz settled at vdd/2); the VCTRL search then put its second point at 0.8 V,
extrapolated to 1.009 V and the free run read 807.94 MHz. The VCTRL search now runs again
with the second point mirrored about vdd/2 when the settled figure at vdd/2 lies on the other
side of 800 MHz, so that the VCTRL is interpolated.

With the fix every run reads its bands in order and ends near 800 MHz:

| run | band, VCTRL, f_ring | stepped / settled at vdd/2 (MHz) | VCTRL search again | I / IB / Q / QB (%) | duty_err_pct | lock (ppm) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2, 0.911 V, 800.03 MHz | 799.2 / 796.4 | no | 49.66 / 49.64 / 49.65 / 49.65 | 0.36 | 20 |
| sample 1 | 3, 0.970 V, 799.94 MHz | 800.7 / 780.1 | yes | 52.01 / 48.74 / 50.07 / 49.90 | 2.01 | 80 |
| sample 2 | 2, 0.928 V, 800.35 MHz | 794.1 / 790.2 | no | 49.06 / 50.39 / 49.01 / 50.49 | 0.99 | 30 |
| sample 3 | 2, 0.875 V, 799.95 MHz | 817.9 / 808.3 | no | 49.60 / 50.02 / 48.28 / 51.06 | 1.72 | 21 |
| sample 4 | 3, 0.759 V, 800.72 MHz | 852.5 / 836.9 | no | 50.00 / 48.43 / 50.14 / 49.19 | 1.57 | 222 |
| sample 5 | 3, 0.973 V, 799.35 MHz | 870.3 / 784.6 | yes | 50.19 / 49.42 / 49.75 / 50.24 | 0.58 | 123 |
| sample 6 | 2, 0.914 V, 800.01 MHz | 801.9 / 796.0 | yes | 50.01 / 49.54 / 49.26 / 49.58 | 0.74 | 6 |
| sample 7 | 2, 1.020 V, 799.90 MHz | 761.4 / 757.4 | no | 49.34 / 50.26 / 48.86 / 49.51 | 1.15 | 101 |
| sample 8 | 3, 0.838 V, 800.15 MHz | 824.9 / 820.5 | no | 48.94 / 50.52 / 49.39 / 50.44 | 1.06 | 18 |
| sample 9 | 2, 0.857 V, 799.95 MHz | 826.6 / 811.5 | no | 49.37 / 50.82 / 49.99 / 49.37 | 0.82 | 20 |
| sample 10 | 2, 0.878 V, 799.92 MHz | 810.8 / 806.4 | no | 49.09 / 50.70 / 49.23 / 50.74 | 0.91 | 20 |
| ss_105C_1v71 | 5, 0.960 V, 799.99 MHz | 783.0 / 779.3 | no | 50.14 / 50.11 / 50.11 / 50.12 | 0.14 | 5 |
| ff_n40C_1v89 | 0, 0.930 V, 800.07 MHz | 812.1 / 809.6 | no | 49.78 / 49.77 / 49.76 / 49.76 | 0.24 | 7 |

Sample 6 now reads 1653.4 MHz at band 15 down to 650.6 and 475.4 MHz at bands 1 and 0.
Cost: the band search simulates 130.5 ns in place of 240.5 ns, and a run 841.5 ns of circuit
time in place of 951.5 ns, or 1142 ns where the VCTRL search runs again (3 of the 11 runs at
tt). ngspice's elapsed time a run, beside other runs on the machine (load about 10 on 8
cores): 4.1 to 6.0 minutes, 52.8 single-core minutes for the eleven runs at tt, 4.4 and
5.5 minutes at ss_105C_1v71 and ff_n40C_1v89; the deck as it was took 5.5 to 5.8 minutes a
run at tt (eight runs) at a lower load.

A scratch run needs signoff's start-up file (`SPICE_USERINIT_DIR` set to the `spice/` folder
of a signoff run, which sets `ngbehavior=hsa`): the same deck of sample 6 run without it kept
the ring running at band 0 (419 to 458 MHz over 400 ns) and read band 1 at 578.6 MHz, where
under signoff it stopped.

**Run.** `signoff sim signoff/ugari.toml buffers --corner tt_025C_1v80 -j 2` with the deck as
it was: /tmp/work/buf/base_tt/ (the nominal run and samples 1 to 7; stopped there). The first
version of the fix (band 15 to 10 ns, band 0 to 60 ns, the count up, the check):
/tmp/work/buf/new_tt/ (sample 6 refused: 463.0, 939.1, 681.3 MHz at bands 0 to 2; the other
ten runs met). The count down without the second VCTRL search: /tmp/work/buf/v2_tt/ (sample 5
at 807.94 MHz). The deck with the fix: /tmp/work/buf/v3_tt/ (tt_025C_1v80, nominal and ten
samples) and /tmp/work/buf/v3_ssff/ (`--corner ss_105C_1v71,ff_n40C_1v89 --samples 0`).
Scratch runs with signoff's start-up file, in /tmp/work/buf/scratch/: so6a (sample 6 at band 0
after band 15), s6_b2_k0_hsa (sample 6 at band 2 from the kick alone), desc_0, desc_6,
desc_ss, desc_ff (band 15 held 100 ns, then the count down), d3_refuse and d3_stop (the
refusals, forced); without it: s6_long (sample 6 at band 0 for 400 ns) and s6_new (the first
version of the fix, sample 6). All schematic.
