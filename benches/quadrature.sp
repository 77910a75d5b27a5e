* Ugari quadrature bench: the main ring's I/Q error before and after the trim search of the logic
*
* Run by benches/quadrature.py (bench "quadrature"), which puts the kit header, the leaf cells
* and the SPICE levels above them (ugari_ring, ugari_rings) ahead of this deck, sets the .param
* line below and replaces the line "* STIMULUS" with the run's sources: VCTRL and the band bits
* (constants at the 800 MHz preset that benches/injection.py's searches find at this corner),
* REF's source (a pulse train at 800 MHz / 8), the integrator's reset and start, and the
* d_cosim model line of the integrator (its Verilator build).
*
* Circuit: as ugari_core without the loop. One ugari_bias feeding ugari_rings (the main ring and
* the replica on one VBNR; the replica's switch held off and its trim at code 64 inside the
* block), the main ring's trim at code 64 (MT6 high); ugari_pulse makes PULSE from REF (through
* 50 ohm, 100 ps edges) with INJ_EN high from the start (through 1 kohm) and drives the main
* ring's ugari_injsw. Every tap pair loaded as in ugari_core: ugari_buf on main ring taps 0, 1
* and 2 (I/IB and Q/QB with 50 fF on each output, the distribution load; tap 1's clock into
* 5 fF, the estimate of the divider's input) and on replica tap 0 (its clock into 5 fF), the
* dummy tap load ugari_bufdum on main ring tap 3 and replica taps 1-3. The quadrature stage in
* transistors as in ugari_core: ugari_iqdet on I, IB, Q, QB; ugari_cmp from DP/DN clocked by
* IQ_CLK, its decision on IQ_OUT (into 5 fF, the estimate of the synchroniser's input);
* ugari_qtrim on Q/QB at the integrator's code and on I/IB at the fixed code 16.
* The integrator rtl/ugari_qcal.sv runs in d_cosim, clocked by REF through an adc_bridge: its
* iq_clk and qtrim[4:0] leave through dac_bridges (0 to vdd, 100 ps edges) and 1 kohm each
* (logic outputs) into IQ_CLK and QT0..QT4; IQ_OUT enters its iq_out through an adc_bridge at
* vdd/2. Every bridge and the d_cosim instance have a delay of their own (10 ps; XSPICE's
* default is 1 ns). ovr low; SETTLE and VOTES from the .param line (settle_log2, votes_log2).
* Both rings start from a kick on tap 0 (.ic 0.2 V either side of vdd/2, set by the script).
* The band and VCTRL searches run on this deck too (the same transistors in the same order, so
* that a mismatch sample draws the same devices in every run of the bench: failure note 218),
* with the integrator's lines replaced by ties (the Q trim at code 16 through 1 kohm, IQ_CLK
* low), injection off and the main ring's taps written in place of quad.dat.
*
* Output: quad.dat (time, I, Q, IB, QB, DP, DN, QT0..QT4, IQ_CLK, IQ_OUT, DONE, LIMIT, REF); quadrature.py
* reads the I/Q error from I's and Q's edge times (ugari_meas.quadrature) in each span of one
* code. Trap, at most 25 ps a step (50 steps a cycle at 800 MHz).

.param tstop=600n settle_log2=2 votes_log2=2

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
XRINGS MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 PULSE VBNR
+ 0 0 0 0 0 0 VDD VDD 0 ugari_rings
* main ring: I/IB and Q/QB into 50 fF each, tap 1's clock into 5 fF, a dummy on tap 3
XBI MP0 MN0 I IB VDD VDD 0 ugari_buf
XBM1 MP1 MN1 MCK MCKB VDD VDD 0 ugari_buf
XBQ MP2 MN2 Q QB VDD VDD 0 ugari_buf
XBM3 MP3 MN3 VDD VDD 0 ugari_bufdum
CLI I 0 50f
CLIB IB 0 50f
CLQ Q 0 50f
CLQB QB 0 50f
CMCK MCK 0 5f
* replica: its clock into 5 fF, dummies on taps 1-3
XBR0 RP0 RN0 RCK RCKB VDD VDD 0 ugari_buf
XBR1 RP1 RN1 VDD VDD 0 ugari_bufdum
XBR2 RP2 RN2 VDD VDD 0 ugari_bufdum
XBR3 RP3 RN3 VDD VDD 0 ugari_bufdum
CRCK RCK 0 5f

* quadrature stage, as in ugari_core
XIQDET I IB Q QB DP DN VDD 0 ugari_iqdet
XIQCMP DP DN IQ_CLK IQ_OUT VDD 0 ugari_cmp
XQTQ Q QB QT0 QT1 QT2 QT3 QT4 VDD 0 ugari_qtrim
XQTI I IB 0 0 0 0 VDD VDD 0 ugari_qtrim
CIQO IQ_OUT 0 5f

* INTEGRATOR (to the line END INTEGRATOR; quadrature.py's search decks put ties in its place)
* the integrator: din = {clk, rst_n, start, iq_out, ovr, ovr_code[4:0], settle_log2[1:0],
* votes_log2[1:0]}, dout = {iq_clk, qtrim[4:0], done, qtrim_limit} (the wrapper
* ugari_qcal_cosim that quadrature.py writes beside the deck); reset released at RSTS's edge,
* start at STS's (both in the stimulus)
AREFD [REF RSTS STS IQ_OUT] [REFD RSTD STD IQOD] adcq
AHI HI qhi
ALO LO qlo
BSL1 SL1A 0 V={floor(settle_log2/2)}
BSL0 SL0A 0 V={settle_log2-2*floor(settle_log2/2)}
BVL1 VL1A 0 V={floor(votes_log2/2)}
BVL0 VL0A 0 V={votes_log2-2*floor(votes_log2/2)}
RSL1 SL1A 0 1e6
RSL0 SL0A 0 1e6
RVL1 VL1A 0 1e6
RVL0 VL0A 0 1e6
ACFG [SL1A SL0A VL1A VL0A] [SL1 SL0 VL1 VL0] adch
AQCAL [REFD RSTD STD IQOD LO LO LO LO LO LO SL1 SL0 VL1 VL0] [IQCD QT4D QT3D QT2D QT1D QT0D DOND LIMD] null qcal
AQOUT [IQCD QT4D QT3D QT2D QT1D QT0D] [IQCS QT4S QT3S QT2S QT1S QT0S] dacq
ADONE [DOND LIMD] [DONE LIMIT] dacq
RIQC IQCS IQ_CLK 1k
RQT0 QT0S QT0 1k
RQT1 QT1S QT1 1k
RQT2 QT2S QT2 1k
RQT3 QT3S QT3 1k
RQT4 QT4S QT4 1k
RDONE DONE 0 1e6
RLIMIT LIMIT 0 1e6
.model adcq adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10e-12 fall_delay=10e-12
.model adch adc_bridge in_low=0.5 in_high=0.5 rise_delay=10e-12 fall_delay=10e-12
.model dacq dac_bridge out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12 input_load=0
.model qhi d_pullup load=0
.model qlo d_pulldown load=0
* END INTEGRATOR

.options method=trap
.tran 25p {tstop} 0 25p

.control
set num_threads=1
save I Q IB QB DP DN QT0 QT1 QT2 QT3 QT4 IQ_CLK IQ_OUT DONE LIMIT REF
run
wrdata quad.dat v(I) v(Q) v(IB) v(QB) v(DP) v(DN) v(QT0) v(QT1) v(QT2) v(QT3) v(QT4) v(IQ_CLK) v(IQ_OUT) v(DONE) v(LIMIT) v(REF)
.endc
.end
