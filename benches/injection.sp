* Ugari ring injection bench: the main ring with its loads, the real pulse cell and a reference
*
* Run by benches/injection.py (bench "injection", and the model and loop benches' block
* measurement through it). injection.py puts the kit header, the leaf cells and ugari_ring
* ahead of this deck, sets the .param line below and replaces the line "* STIMULUS" with the
* run's sources: VCTRL and the band bits (piecewise-linear steps for the band and VCTRL
* searches, constants for the lock-range run), REF's source (a pulse train for the searches, a
* piecewise-linear train whose every edge injection.py places for the lock-range run) and
* INJ_EN's (low, or rising once between two REF edges).
*
* Circuit: as the main ring in ugari_core. One ugari_bias feeding one ugari_ring, a ugari_buf
* on taps 0 and 2 (I and Q) with 50 fF on each buffer output (the distribution load) and the
* dummy tap load ugari_bufdum on taps 1 and 3, as in the core; ugari_pulse makes
* PULSE from REF and INJ_EN and drives the ring's ugari_injsw (the short across stage 3).
* REF comes from its source through 50 ohm with 100 ps edges; INJ_EN through 1 kohm (a logic
* output). VCTRL through 14.9 kohm (the loop filter's resistor), band bits through 1 kohm.
* The ring starts from a kick on tap 0 (.ic 0.2 V either side of vdd/2, set by injection.py).
*
* Output: inj.dat (time, P0, N0, REF); injection.py measures it (ugari_meas.presets for the
* searches, ugari_meas.injection for the lock range). Trap, at most 25 ps a step (50 steps a cycle at
* 800 MHz, 62 at 640 MHz).

.param tstop=100n

VDDA VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k
* injection enable (source VIE at IES, in the stimulus): through 1 kohm
RIE IES INJ_EN 1k

* reference (source VREF at REFS, in the stimulus): through 50 ohm
RREF REFS REF 50

* STIMULUS

RVC VCS VCTRL 14.9k
RB0 B0S BAND0 1k
RB1 B1S BAND1 1k
RB2 B2S BAND2 1k
RB3 B3S BAND3 1k

XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD 0 ugari_bias
XPUL REF INJ_EN PULSE VDD 0 ugari_pulse
XRING P0 N0 P1 N1 P2 N2 P3 N3 PULSE VBNR 0 0 0 0 0 0 VDD VDD 0 ugari_ring
XB0 P0 N0 O0 OB0 VDD VDD 0 ugari_buf
XB1 P1 N1 VDD VDD 0 ugari_bufdum
XB2 P2 N2 O2 OB2 VDD VDD 0 ugari_buf
XB3 P3 N3 VDD VDD 0 ugari_bufdum
CL0 O0 0 50f
CLB0 OB0 0 50f
CL2 O2 0 50f
CLB2 OB2 0 50f

.options method=trap
.tran 25p {tstop} 0 25p

.control
set num_threads=1
save P0 N0 REF
run
wrdata inj.dat v(P0) v(N0) v(REF)
.endc
.end
