* Ugari loop-bench preset search: one ring with its bias, tap buffers and pulse generator
*
* Run by benches/loop.py (bench "loop") ahead of the loop run at the same corner, three times:
* with the band code stepped 0..15 at mid-range VCTRL (as the band search does with LF_PRE),
* then with VCTRL stepped inside the chosen band, and last as the main ring injection-locked to
* REF at the preset (the lock-point run: where the main ring's taps sit against REF when
* locked, so that loop.py can start the main ring in the loop run between its two lock points).
* loop.py puts the kit header, the leaf cells and ugari_ring ahead of this deck and replaces
* the line "* STIMULUS" with the piecewise-linear VCTRL and band-bit sources of its segments
* and with REF's source (held low in the two searches, so that no pulse comes).
*
* Circuit: as either ring in ugari_core. One ugari_bias feeding one ugari_ring, its
* ugari_injsw driven by one ugari_pulse from REF (REF through 50 ohm with 100 ps edges, as in
* the loop bench; INJ_EN high through 1 kohm), a ugari_buf on tap 0 and the dummy tap load
* ugari_bufdum on taps 1-3, as the replica; the tap-0 buffer drives the divider's input (5 fF,
* the estimate used in the loop bench for the logic's input). VCTRL through
* 14.9 kohm (the loop filter's resistor) into the bias cell's gate; the band bits through
* 1 kohm, as in the loop bench. EN high. The ring starts from a kick on tap 0 (.ic 0.2 V
* either side of vdd/2), as in the loop bench.
*
* Output: search.dat (time, P0 and N0 tap voltages, REF); loop.py measures the frequency in each
* segment (ugari_meas.presets) or, in the lock-point run, the taps' phase against REF.
* Trap, at most 25 ps a step (50 steps a cycle at 800 MHz).

.param tstop=100n

VDDA VDD 0 {vdd}
VEN ENS 0 {vdd}
REN ENS EN 1k

* STIMULUS

RVC VCS VCTRL 14.9k
RB0 B0S BAND0 1k
RB1 B1S BAND1 1k
RB2 B2S BAND2 1k
RB3 B3S BAND3 1k

XBIAS VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD 0 ugari_bias
VINJ INJS 0 {vdd}
RINJ INJS INJ_EN 1k
RREF REFS REF 50
XPUL REF INJ_EN PULSE VDD 0 ugari_pulse
XRING P0 N0 P1 N1 P2 N2 P3 N3 PULSE VBNR 0 0 0 0 0 0 VDD VDD 0 ugari_ring
XB0 P0 N0 O0 OB0 VDD VDD 0 ugari_buf
XB1 P1 N1 VDD VDD 0 ugari_bufdum
XB2 P2 N2 VDD VDD 0 ugari_bufdum
XB3 P3 N3 VDD VDD 0 ugari_bufdum
CL0 O0 0 5f

.options method=trap
.tran 25p {tstop} 0 25p

.control
set num_threads=1
save P0 N0 REF
run
wrdata search.dat v(P0) v(N0) v(REF)
.endc
.end
