* ugari_core: the whole Ugari receive-clock PLL (every analog block), hand-written SPICE.
*
* Topology (blocks and ports as in the block list of the project):
*   REF -> ugari_pfd <- FB;  UP/DN -> ugari_cp -> VCTRL (ugari_lf: R + C1 || C2, LF_PRE preset)
*   VCTRL, BAND0..3 -> ugari_bias -> VBNR, the gate of both rings' sinks (the sum of the
*   offset, band and fine currents, made once for both rings) and CPB (charge-pump reference);
*   EN low is standby (bias, rings, pump and buffers draw leakage only).
*   ugari_rings: the replica ring (dummy switch held off, trim at its fixed code) and the
*   matched main ring (pulse switch on PULSE, trim MT0..MT6 from calibration), on one VBNR.
*   Replica: tap 0 -> ugari_buf -> ugari_div8 -> FB, closing the loop at the PFD.
*   Main: REF -> ugari_pulse (INJ_EN gated) -> PULSE; tap 0 -> ugari_buf -> I/IB, tap 2 (90
*   degrees later in a four-stage differential ring) -> ugari_buf -> Q/QB; tap 1 -> ugari_buf ->
*   a second ugari_div8 -> MFB, the main ring's divided clock, which the logic counts against
*   REF to calibrate the trim with injection off (and to watch the main ring's lock).
*   Every ring tap pair carries the same load, so that all eight stages of both rings match:
*   a ugari_buf on the taps whose outputs are used (main ring taps 0, 1 and 2, replica tap 0),
*   and on every other tap (main ring tap 3, replica taps 1-3) ugari_bufdum, the
*   buffer without its outputs (its drivers' drains on their own sources): a tap sees the same
*   devices, and a whole buffer's output edges on a tap that drives nothing cost Newton
*   iterations at ff_n40C_1v89 (failure note on the ff rejected time points). The dummy gives
*   the ring the frequency of a whole buffer within 0.1 % at every corner and in the mismatch
*   run (bench dummyload, row dummy_load).
*
*   Quadrature stage: ugari_iqdet reads I, IB, Q and QB (each input loaded alike) and gives
*   IQDP - IQDN (its DP - DN; the names keep clear of the PFD's DN), which rises with the I/Q
*   error e (Q's lag behind I less 90 degrees); ugari_cmp decides IQDP > IQDN at each rising
*   IQ_CLK (from the logic's integrator) and holds it on IQ_OUT (1: Q late). ugari_qtrim on
*   the Q buffer's outputs Q/QB takes the logic's code QT0..QT4 (a higher code makes Q later);
*   the same cell on the I buffer's outputs I/IB stands at the fixed code 16, mid-range, tied
*   here, so that I and Q carry equal loads at mid-code and their outputs' edges match
*   (ugari_qtrim's notes: why the buffers' outputs and those sizes).
.subckt ugari_core REF I IB Q QB FB MFB EN CP_EN INJ_EN LF_PRE BAND0 BAND1 BAND2 BAND3
+ MT0 MT1 MT2 MT3 MT4 MT5 MT6 QT0 QT1 QT2 QT3 QT4 IQ_CLK IQ_OUT VDD VSS

* replica loop
xpfd   REF FB UP UPB DN DNB VDD VSS ugari_pfd
* the pump's current follows the band code: 2 + 0.75 BAND units (ugari_cp)
xcp    UP UPB DN DNB VCTRL CP_EN CPB BAND0 BAND1 BAND2 BAND3 VDD VSS ugari_cp
xlf    VCTRL LF_PRE VDD VSS ugari_lf
xbias  VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD VSS ugari_bias

* the two rings, drawn together later so that their parasitics match
xrings MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 PULSE
+      VBNR MT0 MT1 MT2 MT3 MT4 MT5 MT6 VDD VSS ugari_rings

* replica: buffer and divider close the loop; dummy buffers on the other taps
xbr0   RP0 RN0 RCK RCKB EN VDD VSS ugari_buf
xbr1   RP1 RN1 EN VDD VSS ugari_bufdum
xbr2   RP2 RN2 EN VDD VSS ugari_bufdum
xbr3   RP3 RN3 EN VDD VSS ugari_bufdum
xdiv   RCK FB VDD VSS ugari_div8

* main: injection pulse, I and Q buffers, the divided clock from tap 1, a dummy on tap 3
xpulse REF INJ_EN PULSE VDD VSS ugari_pulse
xbi    MP0 MN0 I IB EN VDD VSS ugari_buf
xbm1   MP1 MN1 MCK MCKB EN VDD VSS ugari_buf
xmdiv  MCK MFB VDD VSS ugari_div8
xbq    MP2 MN2 Q QB EN VDD VSS ugari_buf
xbm3   MP3 MN3 EN VDD VSS ugari_bufdum

* quadrature stage: detector on the four outputs, comparator, the Q trim from QT0..QT4 and the
* I buffer's trim at code 16 (QT4 high)
xiqdet I IB Q QB IQDP IQDN VDD VSS ugari_iqdet
xiqcmp IQDP IQDN IQ_CLK IQ_OUT VDD VSS ugari_cmp
xqtq   Q QB QT0 QT1 QT2 QT3 QT4 VDD VSS ugari_qtrim
xqti   I IB VSS VSS VSS VSS VDD VDD VSS ugari_qtrim
.ends ugari_core
