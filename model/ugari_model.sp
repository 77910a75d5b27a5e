* Ugari loop, behavioural model (the model, not the IP).  model/model_run.py writes the
* .param lines, the ring models' parameters and the control sources ahead of this body:
* every parameter comes from the block measurements of benches/model.py at one corner.
* It steps at the loop's pace: no edge of the ring's or the divider's sets the time step.
*
* Reference: REF's source REFA (a pulse, or a PWL of its edges when it moves or stops), its
*   phase PHR (reference cycles against FREF t; 0 but where REF moves) and REFON (1 while REF
*   runs) come from model_run.py (the REFERENCE line below is replaced).
* Rings (model/ring_phase.va, OpenVAF): replica TR and main TM, phases theta against REF's
*   grid (FNOM t + N PHR, FNOM = N FREF), each integrating f(band, VCTRL, trim) - WK - FNOM; the
*   main ring is pulled to the reference by Adler's equation with the measured asymmetric lock
*   range (a half sine on each side of the lock point) while INJ_EN is high and REF runs. The
*   replica's trim is code 64 (T6 high) and its offset 0; the main ring's trim MT0..MT6 comes
*   from the control sources or the logic's mtrim, its offset MOFF from its model line.
* PFD, in the phase domain:
*     E = FREF (T_DIV - TREF0) - (theta_r - T_DIV DF_r) / N
*   is REF's phase less FB's (reference cycles; FB's edge is the divided replica's, late by
*   the divider delay T_DIV, over which the replica runs DF_r = f_r - FNOM off the grid), and
*     Y = E - PB, wrapped into [-1, 1)
*   this cycle's phase difference: UP is high for Y T_REF (Y > 0, REF led) or DN for -Y T_REF
*   (FB led). PB (0 or 1, two toggle flip-flops through an XOR) is the tristate PFD's memory
*   of which input led. At a rising edge of REF with |Y| at or past Y_MAX = 1 - FREF T_RST
*   it toggles: there an edge falls into the reset overlap T_RST after the other input's and
*   is lost (the PFD's range), and Y steps by one cycle to the other side (the sawtooth of a
*   frequency error), the cycle's charge before the edge delivered. With REF stopped DN is
*   held (FB's edges, none of REF's: Y kept in (-1, 0] at once, as the PFD leaves it when REF
*   returns), with the ring stopped UP (Y kept in [0, 1)).
* Charge pump: each cycle's charge I_CP Y T_REF, UP's while REF is high (the half cycle after
*   its rising edge, where UP's pulse lies), DN's while REF is low (the half cycle before it):
*     I = CP_EN (I_CP 2 (max(Y, 0) REF S_UP C_UP + min(Y, 0) (1 - REF) S_DN C_DN) + Q0 FREF)
*   with REF running, I = CP_EN (-I_CP S_DN C_DN + Q0 FREF) with REF stopped; Q0 the measured
*   zero-offset charge a cycle. S_UP falls from 1 to 0 over the last V_SAT below VDD and S_DN
*   over the last V_SAT above 0 (the pump's output leaving saturation; V_SAT = 0.1 V is
*   assumed, not measured: it acts only where VCTRL runs to a rail). REF's edges are the
*   time steps' breakpoints, so each half cycle's charge is integrated exactly.
* Filter: R from VCTRL to VC1, C1 on VC1, C2 on VCTRL (values fitted to the cell's
*   admittance); LF_PRE pulls VC1 to the measured preset voltage through the measured preset
*   resistance (VCTRL follows through R).
* Dividers, for the logic: FB = sin(2 pi phi_FB) > 0 while EN is high (low while the ring is
*   stopped), phi_FB = FREF (t - T_DIV) + PHR + (theta_r - T_DIV DF_r) / N, the divided
*   replica late by the divider delay (so that E above is REF's phase less phi_FB); MFB the
*   same from theta_m (DF_m its free-running offset: the injection's pull, at most the lock
*   range, moves MFB's edge by under 3 ps over the delay and is left out). An adc_bridge puts
*   each edge at the first time point past its crossing: at most T_MAX_STEP late, and never
*   past a REF edge that it precedes, since REF's edges are time points; the logic counts
*   FB and MFB in REF's windows, which only that order decides.
* Wake (the WAKE line below is replaced by model_run.py wake_lines): after EN rises the bias
*   cell's mirrors come back over some 100 ns (their filtered gate line; its start-up switch);
*   WK (MHz) is the rings' frequency deficit and C_UP, C_DN (nodes CWU, CWD) the pump's up and
*   down currents over their steady values, each a PWL of the time since EN's last rise (node
*   TW, us), measured on transistors at the corner (benches/model.py, the bias cell's wake):
*   one profile for EN's first rise (the cold wake) and one for its rise after the run's
*   standby (node WSEL, toggled at EN's fall). Without them WK = 0 and C_UP = C_DN = 1.
* Controls EN, CP_EN, INJ_EN, LF_PRE (0..1), BAND0..3 and MT0..MT6 (0 or VDD) come from the
*   control sources that model_run.py writes (a sequence set by the bench) or from the logic,
*   rtl/ugari_ctrl.sv through model/ugari_ctrl_cosim.sv in d_cosim, clocked by REF and
*   counting FB and MFB (the CONTROL line below is replaced by model_run.py).
* I/Q detector (with the logic only; model_run.py detector_lines, among the control lines): the
*   logic's Q and QB trim codes (qtrim, qbtrim: dac_bridges to QT0..QT4, QBT0..QBT4, summed
*   into QCODE and QBCODE) set the quadrature errors, degrees (> 0: the edge late),
*     EQ  = IQ_E0  + IQ_STEP  (QCODE  - 16)   Q's rising edge against I's, less 90
*     EQB = IQB_E0 + IQB_STEP (QBCODE - 16)   QB's rising edge against IB's, less 90
*   with IQ_E0, IQ_STEP, IQB_E0, IQB_STEP measured on transistors at the corner
*   (benches/model.py, the I/Q errors); each sign (1 = late, an adc_bridge at 0) is latched at
*   the rising edge of the logic's iq_clk by a flip-flop, iq_out and iqb_out, as the two
*   clocked comparators decide and hold their decisions (the convention of rtl/ugari_quad.sv:
*   1 = late, a higher code later). The error follows a code change at once (the detector's RC
*   average and the comparators' offsets are not modelled). Without the logic QCODE, QBCODE,
*   QDONE and QLIM (the searches' done and qtrim_limit, for the record) stay at 0.

* --- reference -----------------------------------------------------------------------
* REFERENCE
AREF [REFA] [REFD] adch
RREFA REFA 0 1e6
RPHR PHR 0 1e6
RREFON REFON 0 1e6
* --- rings -----------------------------------------------------------------------------
VTHI TRHI 0 {VDD}
NTR VCTRL B0 B1 B2 B3 0 0 0 0 0 0 TRHI EN 0 PHR WK THR DFR ringr
BINJ INJX 0 V={V(INJ)*V(REFON)}
NTM VCTRL B0 B1 B2 B3 MT0 MT1 MT2 MT3 MT4 MT5 MT6 EN INJX PHR WK THM DFM ringm
RTR THR 0 1e12
RTM THM 0 1e12
RDR DFR 0 1e6
RDM DFM 0 1e6
RLOCKED LOCKED 0 1e6
RQCODE QCODE 0 1e6
RQBCODE QBCODE 0 1e6
RQDONE QDONE 0 1e6
RQLIM QLIM 0 1e6
* --- PFD, phase domain ------------------------------------------------------------------
BE E 0 V={FREF*(T_DIV - TREF0) - (V(THR) - T_DIV*1e6*V(DFR))/N}
BY Y 0 V={V(E) - V(PB) - 2*floor(0.5*(V(E) - V(PB) + 1))}
BSLIPR SLIPR 0 V={V(REFON) > 0.5 && V(EN) > 0.5 && abs(V(Y)) >= Y_MAX ? 1 : 0}
BSLIPF SLIPF 0 V={V(REFON) < 0.5 ? (V(Y) > 0 ? 1 : 0) : (V(EN) < 0.5 ? (V(Y) < 0 ? 1 : 0) : 0)}
AHI HI pullup
ALO LO pulldown
ASLIP [SLIPR SLIPF] [SLIPRD SLIPFD] adch
ARANGE SLIPRD REFD LO LO PBR PBRN tff
AFORCE HI SLIPFD LO LO PBF PBFN tff
ASIDE [PBR PBF] PBD side
ASIDEA [PBD] [PB] dacb
* --- charge pump and filter ------------------------------------------------------------
BSU SU 0 V={min(1, max(0, (VDD - V(VCTRL))/V_SAT))}
BSD SD 0 V={min(1, max(0, V(VCTRL)/V_SAT))}
BCP 0 VCTRL I={V(CPEN)*(CP_I*(V(REFON) > 0.5 ? 2*(max(V(Y), 0)*V(REFA)*V(SU)*V(CWU) + min(V(Y), 0)*(1 - V(REFA))*V(SD)*V(CWD)) : -V(SD)*V(CWD)) + Q0*FREF)}
RLF VCTRL VC1 {R_LF}
CLF1 VC1 0 {C1_LF}
CLF2 VCTRL 0 {C2_LF}
BPRE 0 VC1 I={V(LFPRE)*(V_PRE - V(VC1))/R_PRE}
* --- dividers (the logic's FB and MFB), late by the divider delay ----------------------
BFB FBA 0 V={V(EN) > 0.5 ? sin(2*pi*(FREF*(time - T_DIV) + V(PHR) + (V(THR) - T_DIV*1e6*V(DFR))/N)) : -1}
AFB [FBA] [FBD] adcb
BMFB MFBA 0 V={V(EN) > 0.5 ? sin(2*pi*(FREF*(time - T_DIV) + V(PHR) + (V(THM) - T_DIV*1e6*V(DFM))/N)) : -1}
AMFB [MFBA] [MFBD] adcb
* --- the bias cell's wake ---------------------------------------------------------------
* WAKE
* --- controls ----------------------------------------------------------------------------
* CONTROL

.model adch adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
.model adcb adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model dacb dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12 input_load=0
.model tff d_tff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
+ t_load=0 clk_load=0 set_load=0 reset_load=0
.model side d_xor rise_delay=1e-12 fall_delay=1e-12 input_load=0
.model dff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12
+ fall_delay=1e-12 data_load=0 clk_load=0 set_load=0 reset_load=0
.model pullup d_pullup load=0
.model dacv dac_bridge out_low=0 out_high={VDD} t_rise=1e-12 t_fall=1e-12 input_load=0
.model pulldown d_pulldown load=0
.model invw d_inverter rise_delay=1e-12 fall_delay=1e-12 input_load=0

.options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-9 interp
* internal steps of at most T_MAX_STEP; the record is interpolated onto a TOUT grid
.tran {TOUT} {TSTOP} 0 {T_MAX_STEP} uic

.control
set num_threads=1
run
wrdata model.dat v(THR) v(THM) v(DFM) v(VCTRL) v(INJ) v(CPEN) v(EN) v(LFPRE) v(B0) v(B1) v(B2) v(B3) v(MT0) v(MT1) v(MT2) v(MT3) v(MT4) v(MT5) v(MT6) v(LOCKED) v(REFON) v(PHR) v(QCODE) v(QBCODE) v(QDONE) v(QLIM)
.endc
.end
