Ugari tuning bench: one ring with its tap loads as the main ring's, every band at one end of the control range
* What it does
*   One ugari_ring (four ugari_delay stages, its ugari_injsw held off), loaded as the
*   main ring in ugari_core: a ugari_buf on tap pairs 0 and 2 (each buffer output with the
*   50 fF distribution load) and the dummy tap load ugari_bufdum on taps 1 and 3, biased
*   by ugari_bias. VCTRL is held at one end of the control range (vc: 0.4 or 1.4 V) through
*   10 kohm, the order of the loop filter's resistor; the band bits and EN come through
*   1 kohm each. One transient steps the band code upward 0..15 (100 ps edges); the
*   transient starts from the DC operating point at band 0 with tap 0 kicked 0.2 V either
*   side of vdd/2.
*   Why the ends only: the rows judge the lowest band's lowest frequency, the highest
*   band's highest and the overlap of adjacent bands (the top of band k at 1.4 V against
*   the bottom of band k+1 at 0.4 V); a band's frequency rises with VCTRL, so its ends are
*   its range. VCTRL is never stepped: near 0.4 V, where the fine branch of ugari_bias is
*   nearly off, a VCTRL step takes about 30 ns to settle.
*   Holds: after a band step VBNR (the gates of the ring's sink and of the bias cell's MNR,
*   about 600 um2) and the ring settle with a time constant about inversely proportional
*   to the ring's current, so the holds are longest at the low codes and at 0.4 V
*   (benches/tuning.py's hold_ns: 55.5 ns at band 1, 11.5 ns at band 15, at 0.4 V). The deck
*   writes P0 - N0 (tuning_wave.dat); ugari_meas.tuning reads each band over the end of its
*   hold, in whole periods, and refuses a point whose two halves of that window differ by
*   more than the reading's resolution.
*   benches/tuning.py (the bench's command) writes the band sources (the line
*   "* BAND SOURCES") and the transient's stop time from hold_ns, sets vc and the data file's
*   name, and runs the two decks (0.4 and 1.4 V) side by side: keep those lines as they are.
* Time step at most 25 ps: 50 to 62 steps a cycle in the 640-800 MHz output range that the
*   overlap is judged in (the frequency reads 0.07 % low at 816 MHz and 0.3 % low at
*   1346 MHz against 12.5 ps: scratch runs at tt, 25 C, schematic).
* Supply {vdd} and the temperature come from the sign-off header of each corner.

.include $ROOT/spice/ugari_ring.spice

.param vc=0.4

* supplies: ring, bias and buffers on separate sources so that each can be read
VDDR VDDR 0 {vdd}
VDDB VDDB 0 {vdd}
VDDO VDDO 0 {vdd}
VENS ENS 0 {vdd}
REN ENS EN 1k

* VCTRL held at vc through 10 kohm (the loop filter's R)
VCS VCS 0 {vc}
RVC VCS VCTRL 10k

* band code: BAND0 (LSB) .. BAND3 from PWL sources through 1 kohm, counting up
* BAND SOURCES
RB0 B0S BAND0 1k
RB1 B1S BAND1 1k
RB2 B2S BAND2 1k
RB3 B3S BAND3 1k

XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDDB 0 ugari_bias
* CPB loaded by nothing here (the charge pump's mirror gate only)

* the ring, injection switch off (PULSE at VSS)
XRING P0 N0 P1 N1 P2 N2 P3 N3 0 VBNR 0 0 0 0 0 0 VDDR VDDR 0 ugari_ring

* as the main ring in ugari_core: a buffer on taps 0 and 2, each output with the 50 fF
* distribution load, and the dummy tap load ugari_bufdum on taps 1 and 3
XB0 P0 N0 O0 OB0 VDDO VDDO 0 ugari_buf
XB1 P1 N1 VDDO VDDO 0 ugari_bufdum
XB2 P2 N2 O2 OB2 VDDO VDDO 0 ugari_buf
XB3 P3 N3 VDDO VDDO 0 ugari_bufdum
CL0 O0 0 50f
CLB0 OB0 0 50f
CL2 O2 0 50f
CLB2 OB2 0 50f

* the start: tap 0 kicked 0.2 V either side of vdd/2 (a rail-to-rail kick holds the
* AC-coupled buffers off for tens of ns)
.ic v(P0)={vdd/2+0.2} v(N0)={vdd/2-0.2}

.options method=trap
.control
set num_threads=1
shell rm -f tuning_wave.dat
save P0 N0
tran 25p 403.5n 0 25p
let d = v(p0) - v(n0)
wrdata tuning_wave.dat d
.endc
.end
