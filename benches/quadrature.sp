* Ugari quadrature bench: the four rising edges I, Q, IB, QB before and after the logic's two trim searches
*
* Run by benches/quadrature.py (bench "quadrature"), which puts the kit header, the leaf cells
* and the SPICE levels above them (ugari_ring, ugari_rings) ahead of this deck, sets the .param
* line below and replaces the line "* STIMULUS" with the run's sources: VCTRL and the band bits
* (constants at the 800 MHz preset that its searches measure at this corner), REF's source (a
* pulse train at 800 MHz / 8), the logic's reset and start, and the d_cosim model line of the
* quadrature logic (its Verilator build).
*
* Circuit: as ugari_core without the loop. One ugari_bias feeding ugari_rings (the main ring and
* the replica on one VBNR; the replica's switch held off and its trim at code 64 inside the
* block), the main ring's trim at code 64 (MT6 high); ugari_pulse makes PULSE from REF (through
* 50 ohm, 100 ps edges) with INJ_EN high from the start (through 1 kohm) and drives the main
* ring's ugari_injsw. Every tap pair loaded as in ugari_core: ugari_buf on main ring taps 0, 1
* and 2 (I/IB and Q/QB with 50 fF on each output, the distribution load; tap 1's clock into
* 5 fF, the estimate of the divider's input) and on replica tap 0 (its clock into 5 fF), the
* dummy tap load ugari_bufdum on main ring tap 3 and replica taps 1-3. The quadrature stage in
* transistors as in ugari_core: ugari_iqdet on I, IB, Q, QB; two ugari_cmp clocked by IQ_CLK,
* QP/QN into IQ_OUT and BP/BN into IQB_OUT (each into 5 fF, the estimate of a synchroniser's
* input); on the Q buffer's drivers' gates ugari_qtrim on YB at the logic's code QT0..QT4
* (Q's rising edge) and on YA at QBT0..QBT4 (QB's rising edge); on the I buffer's YA and YB
* the same cell at the fixed code icode (.param line), tied to the rails as in ugari_core.
* The quadrature logic rtl/ugari_quad.sv (its two synchronisers and two integrators) runs in
* d_cosim, clocked by REF through an adc_bridge, with its register inputs held at the values
* that quadrature.py writes into its wrapper: its iq_clk, qtrim[4:0], qbtrim[4:0], done and
* qtrim_limit leave through dac_bridges (0 to vdd, 100 ps edges) and 1 kohm each (logic
* outputs); IQ_OUT and IQB_OUT enter through the adc_bridge at vdd/2. Delays (XSPICE's default
* is 1 ns): 10 ps in the adc_bridge and 100 ps in d_cosim, about a flip-flop's clock to output.
* Both rings start from a kick on tap 0 (.ic 0.2 V either side of vdd/2, set by the script).
* The search run (the band and VCTRL searches in one transient) and the preset's checks run on
* this deck too (the same transistors in the same order, so that a mismatch sample draws the
* same devices in every run of the bench: failure note 218), with the logic's lines replaced by
* ties (both Q codes at 16 through 1 kohm, IQ_CLK low), injection off, and the control block
* below replaced by the search run's (stop / alter / resume between its segments) or the
* check's, which write the main ring's tap 0 in place of quad.dat.
*
* Time step: trap, at most tmax a step (.param line): 16.667 ps (75 steps a cycle at 800 MHz)
* in the transient and the preset's checks, 25 ps (50) in the search run, which reads
* frequencies only. The four edges need the finer step: the injection pulse (about 175 ps
* wide, from about 0.22 ns after REF's edge at tt) displaces the edges of the output period it
* falls in by up to 3 degrees, and at 25 ps a step that period's edges read up to 1.3 degrees
* short of a run at chgtol 1e-15 (157 time points a nanosecond), the window's mean I/Q error
* 0.12 degree high; at 16.7 ps 0.6 and 0.03, at 12.5 ps 0.3 and 0.03 (scratch runs of this deck at
* tt_025C_1v80, 180 ns). The rows read the window's means: at tt_025C_1v80 the bench at
* 16.667 ps read every code pair it shares with the run at 12.5 ps within 0.07 degree (I/Q
* rising +0.814 against +0.811 untrimmed, -0.469 against -0.436 at codes 14, 14; IB/QB +0.624
* against +0.691; signoff sim of the bench against the CI run of 22b181a). chgtol: with an XSPICE event-driven
* instance in a deck (even a lone d_pulldown) ngspice's step control at the default charge
* tolerance (1e-14) takes steps of 7 to 25 ps here, a third of its time points rejected, where
* the same transistors without one step at the limit; chgtol 1e-13 gives both decks the same
* steps and the same waveform (failure note 217), so the step is the limit set here, not the
* XSPICE parts, in every run of the bench.
*
* Output: quad.dat (time, I, Q, IB, QB, QP, QN, BP, BN, QT0..QT4, QBT0..QBT4, IQ_CLK, IQ_OUT,
* IQB_OUT, DONE, LIMIT, REF); quadrature.py reads the four rising edges' times
* (ugari_meas.quadrature) in each span of one pair of codes.

.param tstop=600n icode=8 tmax=16.667p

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
XBI MP0 MN0 I IB IYA IYB VDD VDD 0 ugari_buf
XBM1 MP1 MN1 MCK MCKB MYA1 MYB1 VDD VDD 0 ugari_buf
XBQ MP2 MN2 Q QB QYA QYB VDD VDD 0 ugari_buf
XBM3 MP3 MN3 VDD VDD 0 ugari_bufdum
CLI I 0 50f
CLIB IB 0 50f
CLQ Q 0 50f
CLQB QB 0 50f
CMCK MCK 0 5f
* replica: its clock into 5 fF, dummies on taps 1-3
XBR0 RP0 RN0 RCK RCKB RYA0 RYB0 VDD VDD 0 ugari_buf
XBR1 RP1 RN1 VDD VDD 0 ugari_bufdum
XBR2 RP2 RN2 VDD VDD 0 ugari_bufdum
XBR3 RP3 RN3 VDD VDD 0 ugari_bufdum
CRCK RCK 0 5f

* quadrature stage, as in ugari_core
XIQDET I IB Q QB QP QN BP BN VDD 0 ugari_iqdet
XIQCMP QP QN IQ_CLK IQ_OUT VDD 0 ugari_cmp
XIBCMP BP BN IQ_CLK IQB_OUT VDD 0 ugari_cmp
XQTQ QYB QT0 QT1 QT2 QT3 QT4 VDD 0 ugari_qtrim
XQTQB QYA QBT0 QBT1 QBT2 QBT3 QBT4 VDD 0 ugari_qtrim
XQTIB IYB IC0 IC1 IC2 IC3 IC4 VDD 0 ugari_qtrim
XQTIA IYA IC0 IC1 IC2 IC3 IC4 VDD 0 ugari_qtrim
CIQO IQ_OUT 0 5f
CIQBO IQB_OUT 0 5f
* the I buffer's fixed code: bit k of icode at VDD or VSS
VIC0 IC0 0 {vdd*(icode-2*floor(icode/2))}
VIC1 IC1 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
VIC2 IC2 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
VIC3 IC3 0 {vdd*(floor(icode/8)-2*floor(icode/16))}
VIC4 IC4 0 {vdd*(floor(icode/16)-2*floor(icode/32))}

* INTEGRATOR (to the line END INTEGRATOR; quadrature.py's search decks put ties in its place)
* the quadrature logic: din = {clk, rst_n, start, iq_out, iqb_out}, dout = {iq_clk,
* qtrim[4:0], qbtrim[4:0], done, qtrim_limit} (the wrapper ugari_quad_cosim that quadrature.py
* writes beside the deck); reset released at RSTS's edge, start at STS's (both in the stimulus)
AREFD [REF RSTS STS IQ_OUT IQB_OUT] [REFD RSTD STD IQOD IQBOD] adcq
AQUAD [REFD RSTD STD IQOD IQBOD] [IQCD QT4D QT3D QT2D QT1D QT0D QBT4D QBT3D QBT2D QBT1D QBT0D
+ DOND LIMD] null quad
AQOUT [IQCD QT4D QT3D QT2D QT1D QT0D QBT4D QBT3D QBT2D QBT1D QBT0D DOND LIMD]
+ [IQCS QT4S QT3S QT2S QT1S QT0S QBT4S QBT3S QBT2S QBT1S QBT0S DONE LIMIT] dacq
RIQC IQCS IQ_CLK 1k
RQT0 QT0S QT0 1k
RQT1 QT1S QT1 1k
RQT2 QT2S QT2 1k
RQT3 QT3S QT3 1k
RQT4 QT4S QT4 1k
RQBT0 QBT0S QBT0 1k
RQBT1 QBT1S QBT1 1k
RQBT2 QBT2S QBT2 1k
RQBT3 QBT3S QBT3 1k
RQBT4 QBT4S QBT4 1k
RDONE DONE 0 1e6
RLIMIT LIMIT 0 1e6
.model adcq adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10e-12 fall_delay=10e-12
.model dacq dac_bridge out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12 input_load=0
* END INTEGRATOR

.options method=trap chgtol=1e-13
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
save I Q IB QB QP QN BP BN QT0 QT1 QT2 QT3 QT4 QBT0 QBT1 QBT2 QBT3 QBT4 IQ_CLK IQ_OUT IQB_OUT DONE LIMIT REF
run
wrdata quad.dat v(I) v(Q) v(IB) v(QB) v(QP) v(QN) v(BP) v(BN) v(QT0) v(QT1) v(QT2) v(QT3) v(QT4) v(QBT0) v(QBT1) v(QBT2) v(QBT3) v(QBT4) v(IQ_CLK) v(IQ_OUT) v(IQB_OUT) v(DONE) v(LIMIT) v(REF)
.endc
.end
