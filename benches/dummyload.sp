Ugari dummy-load bench: a ring loaded by ugari_bufdum against the same ring loaded by whole buffers
* What it does (sign-off bench "dummyload"; post script ugari_meas.dummyload)
*   The dummy tap load ugari_bufdum (the input half of ugari_buf) stands in ugari_core for the
*   four buffers that drive nothing (main ring tap 3, replica taps 1-3). It may do so
*   only while a ring loaded by it runs at the frequency of the ring loaded by whole buffers,
*   within 0.1 %, at every corner and in the mismatch run (row dummy_load).
*   Circuit: as the replica in ugari_core (and the search deck of the loop bench). One
*   ugari_bias feeding one ugari_ring, whose ugari_injsw gets no pulse (PULSE held at VSS:
*   injection off); the tap-0 ugari_buf drives 5 fF (the divider input's estimate). Each of
*   taps 1-3 is wired to two loads, a whole ugari_buf (its outputs driving nothing, as the
*   dummies did) and a ugari_bufdum, each through its own pair of resistors: 1 ohm to the load
*   in use and 1 Tohm to the other (a 1 ohm resistor into the 40 fF coupling capacitor is a
*   40 fs time constant; through 1 Tohm the idle load sits at its own self-biased point and
*   draws no charge from the tap). The parameter dum picks the load: 0 the whole buffers, 1 the
*   dummies. Both transients run in one deck with alterparam and reset, so that they share the
*   netlist and, in a mismatch sample, every device's draw (a run keeps its sample across
*   alterparam and reset): what differs is only which load the taps see.
*   Stimulus (the band-code bench's): VCTRL at vdd/2 through 14.9 kohm, band 15 until 40 ns,
*   then the band code counts down 14..0, 12 ns a code (band bits through 1 kohm; each code
*   with 100 ps edges), EN high through 1 kohm; the ring starts from a kick on tap 0 (0.2 V
*   either side of vdd/2). Each transient writes tap 0 (P0, N0) to its own file:
*   dummyload_a.dat (whole buffers) and dummyload_b.dat (dummies); ugari_meas.dummyload reads
*   each band over the last 4.5 ns of its segment (band 15 over 20-40 ns), picks the bands
*   nearest 800 and 640 MHz from the whole buffers' figures, and prints the larger of the two
*   frequency differences as err_pct (and the largest over every band read as err_all_pct).
* Time step at most 25 ps (about 50 steps a cycle at 800 MHz), trap; crossings interpolated.
* Supply {vdd} and the temperature come from the sign-off header of each corner.

.include $ROOT/spice/ugari_ring.spice

.param dum=0
.param rwhole={dum > 0.5 ? 1e12 : 1} rdummy={dum > 0.5 ? 1 : 1e12}

VDDA VDD 0 {vdd}
VENS ENS 0 {vdd}
REN ENS EN 1k
VCS VCS 0 {vdd/2}
RVC VCS VCTRL 14.9k

* band bits: band 15 until 40 ns, then a binary count down 14..0, 12 ns a code
VB0 B0S 0 PULSE({vdd} 0 40n 100p 100p 11.9n 24n)
VB1 B1S 0 PULSE({vdd} 0 52n 100p 100p 23.9n 48n)
VB2 B2S 0 PULSE({vdd} 0 76n 100p 100p 47.9n 96n)
VB3 B3S 0 PULSE({vdd} 0 124n 100p 100p 95.9n 192n)
RB0 B0S BAND0 1k
RB1 B1S BAND1 1k
RB2 B2S BAND2 1k
RB3 B3S BAND3 1k
VPUL PULSE 0 0

XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD 0 ugari_bias
XRING P0 N0 P1 N1 P2 N2 P3 N3 PULSE VBNR 0 0 0 0 0 0 VDD VDD 0 ugari_ring
XB0 P0 N0 O0 OB0 VDD VDD 0 ugari_buf
CL0 O0 0 5f

RW1P P1 W1P {rwhole}
RW1N N1 W1N {rwhole}
XW1 W1P W1N WO1 WOB1 VDD VDD 0 ugari_buf
RW2P P2 W2P {rwhole}
RW2N N2 W2N {rwhole}
XW2 W2P W2N WO2 WOB2 VDD VDD 0 ugari_buf
RW3P P3 W3P {rwhole}
RW3N N3 W3N {rwhole}
XW3 W3P W3N WO3 WOB3 VDD VDD 0 ugari_buf

RD1P P1 D1P {rdummy}
RD1N N1 D1N {rdummy}
XD1 D1P D1N VDD VDD 0 ugari_bufdum
RD2P P2 D2P {rdummy}
RD2N N2 D2N {rdummy}
XD2 D2P D2N VDD VDD 0 ugari_bufdum
RD3P P3 D3P {rdummy}
RD3N N3 D3N {rdummy}
XD3 D3P D3N VDD VDD 0 ugari_bufdum

.ic v(P0)={vdd/2+0.2} v(N0)={vdd/2-0.2}

.control
set num_threads=1
shell rm -f dummyload_a.dat dummyload_b.dat
save P0 N0
tran 25p 220.5n 0 25p
wrdata dummyload_a.dat v(P0) v(N0)
alterparam dum=1
rusage time
reset
save P0 N0
tran 25p 220.5n 0 25p
wrdata dummyload_b.dat v(P0) v(N0)
rusage all
.endc
.end
