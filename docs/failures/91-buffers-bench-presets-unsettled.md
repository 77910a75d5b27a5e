# 91: buffers bench: presets read from an unsettled ring left it unlocked at ff

**Seen.** First version of the buffers bench (band search, then a two-point VCTRL search read
over 50-56 ns and 66-72 ns of its run and one secant step read over 50-56 ns, then the duty run
at REF = 100 MHz), `signoff sim signoff/ugari.toml buffers --corner ss_105C_1v71,ff_n40C_1v89
--samples 0` with the ring cells as netlisted at 09:56 UTC (schematic): at ff_n40C_1v89 the
search set band 0 and VCTRL 0.788 V for 798 MHz, but in the duty run the ring ran at about
839 MHz, not locked to 8 x REF; the post script refused the run. While the ring slipped against
REF, the Q and QB buffers also missed one edge in every eight cycles (periods of 2254-2270 ps
among 1192 ps ones), I and IB none.

**Cause.** The ring takes far longer to settle than the search allowed: free-running at band 0,
VCTRL 0.788 V, ff, its frequency rose from 744 MHz over 20-30 ns to 794 MHz at 40-50 ns,
824 MHz at 70-80 ns and 838 MHz at 150-200 ns (0.01 % over the last 20 ns). A preset read at
50 ns was 5 % off the settled ring, far outside its injection lock range.

**Fix.** The search reads only a settled ring: the band search still ranks the bands early (it
needs only the nearest band), then the VCTRL search holds vdd/2 for 200 ns and the second
point for 100 ns, each read over its last 20 ns, a free run at the interpolated VCTRL reads
the settled frequency f_ring over 180-200 ns, and the duty run uses REF = f_ring/8, so that the
ring locks with no frequency offset. With the ring locked the Q buffers missed no edge (a scratch
run of the earlier version at VCTRL = vdd/2, 968 MHz, REF from the settled ring: 0.17 points,
locked within 16 ppm).

**Later.** In the first mismatch run of that version (`signoff sim ... buffers --corner
tt_025C_1v80 -j 2`, the buffer with driver Wp=8.6 and a 2 fF output wire load), sample 2's band
search, read at 35-130 ns, chose band 1, whose settled frequency at vdd/2 was only 676 MHz; the
VCTRL search then stopped at its limit, vdd/2 + 0.3 V, the free run read 761.5 MHz, and the duty
run at REF = 761.5/8 MHz was not locked (I at 764.9 MHz); the post script refused the run. The
nominal run and samples 1 and 3 to 7 gave 0.26, 1.26, 0.98, 1.21, 1.25, 1.29 and 0.57 points.
The band search now holds band 0 for the first 150 ns and steps the bands from there, so that
it ranks them on the settled ring.

**Runs.** /tmp/work/buf/so_corners/spec/buffers/ff_n40C_1v89/ (the failing sign-off run);
/tmp/work/buf/quick/n2free_ff/quick.sp (free-running ring, 210 ns);
/tmp/work/buf/duty/v2/ff/buffers_ff.sp (REF from the settled ring); ff_n40C_1v89, schematic.
The mismatch run's logs: /tmp/work/buf/so_tt_v3/ (tt_025C_1v80, schematic).
