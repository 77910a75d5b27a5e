* Ugari loop, behavioural model (the model, not the IP).  model/model_run.py writes the
* .param lines, the ring models' parameters and the control sources ahead of this body:
* every parameter comes from the block measurements of benches/model.py at one corner.
*
* Reference: REF's source REFA (a pulse, or the edges of a disturbed REF as a PWL), its phase
*   PHR (reference cycles against FREF t; 0 but in the disturbance runs) and REFON (1 while
*   REF runs) come from model_run.py (the REFERENCE line below is replaced).
* Rings (model/ring_phase.va, OpenVAF): replica TR and main TM, phases against REF's grid
*   (FNOM t + N PHR, FNOM = N * FREF), each integrating f(band, VCTRL, trim); the main ring is
*   pulled to the reference by Adler's equation with the measured asymmetric lock range (a
*   half sine on each side of the lock point, model/ring_phase.va) while INJ_EN is high and
*   REF runs. The replica's trim is code 64 (T6 high) and its offset 0; the main ring's trim
*   MT0..MT6 comes from the control sources or the logic's mtrim, its offset MOFF from its
*   model line.
* Dividers: FB's analog phase is sin(2 pi (FREF t + PHR + theta_r / N)) while EN is high
*   (held low while the ring is stopped); an adc_bridge makes its edge, a buffer with the
*   measured divider delay gives FB. MFB, the main ring's, is made from theta_m the same way
*   with the same delay.
* PFD: two D flip-flops (data high, clocked by REF and FB) reset by their AND after the
*   measured reset overlap (UP's width at zero offset on the transistor PFD).
* CP: I_CP * (UP - DN) * CP_EN into VCTRL, plus the measured zero-offset charge per cycle
*   as a steady current, while CP_EN is high. UP's current falls to zero over the last
*   V_SAT below VDD and DN's over the last V_SAT above 0 (the pump's output leaving
*   saturation; V_SAT = 0.1 V is assumed, not measured: it matters only where VCTRL runs to
*   a rail).
* Filter: R from VCTRL to VC1, C1 on VC1, C2 on VCTRL (values fitted to the cell's
*   admittance); LF_PRE pulls VC1 to the measured preset voltage through the measured
*   preset resistance (VCTRL follows through R).
* Controls EN, CP_EN, INJ_EN, LF_PRE (0..1), BAND0..3 and MT0..MT6 (0 or VDD) come from the control
*   sources that model_run.py writes (a sequence set by the bench) or from the logic,
*   rtl/ugari_ctrl.sv through model/ugari_ctrl_cosim.sv in d_cosim (Icarus), clocked by
*   REF and counting FB and MFB (the CONTROL line below is replaced by model_run.py).

* --- reference -----------------------------------------------------------------------
* REFERENCE
AREF [REFA] [REFD] adch
RPHR PHR 0 1e6
RREFON REFON 0 1e6
* --- rings -----------------------------------------------------------------------------
VTHI TRHI 0 {VDD}
NTR VCTRL B0 B1 B2 B3 0 0 0 0 0 0 TRHI EN 0 PHR THR DFR ringr
BINJ INJX 0 V={V(INJ)*V(REFON)}
NTM VCTRL B0 B1 B2 B3 MT0 MT1 MT2 MT3 MT4 MT5 MT6 EN INJX PHR THM DFM ringm
RTR THR 0 1e12
RTM THM 0 1e12
RDR DFR 0 1e6
RDM DFM 0 1e6
RLOCKED LOCKED 0 1e6
* --- dividers --------------------------------------------------------------------------
BFB FBA 0 V={V(EN) > 0.5 ? sin(2*pi*(FREF*time + V(PHR) + V(THR)/N)) : -1}
AFB [FBA] [FBU] adcb
ADIV FBU FBD divdel
BMFB MFBA 0 V={V(EN) > 0.5 ? sin(2*pi*(FREF*time + V(PHR) + V(THM)/N)) : -1}
AMFB [MFBA] [MFBU] adcb
AMDIV MFBU MFBD divdel
* --- PFD ---------------------------------------------------------------------------------
AHI HI pullup
ALO LO pulldown
AUP HI REFD LO RST UPD UPN dff
ADN HI FBD LO RST DND DNN dff
ARST [UPD DND] RST rstand
ADAC [UPD DND] [UP DN] dacb
* --- charge pump and filter ------------------------------------------------------------
BCP 0 VCTRL I={CP_I*(V(UP)*min(1, max(0, (VDD - V(VCTRL))/V_SAT)) - V(DN)*min(1, max(0, V(VCTRL)/V_SAT)))*V(CPEN) + Q0*FREF*V(CPEN)}
RLF VCTRL VC1 {R_LF}
CLF1 VC1 0 {C1_LF}
CLF2 VCTRL 0 {C2_LF}
BPRE 0 VC1 I={V(LFPRE)*(V_PRE - V(VC1))/R_PRE}
* --- controls ----------------------------------------------------------------------------
* CONTROL

.model adch adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
.model adcb adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model dacb dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12 input_load=0
.model divdel d_buffer rise_delay={T_DIV} fall_delay={T_DIV} input_load=0
.model dff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
+ data_load=0 clk_load=0 set_load=0 reset_load=0
.model rstand d_and rise_delay={T_RST} fall_delay=1e-12 input_load=0
.model pullup d_pullup load=0
.model dacv dac_bridge out_low=0 out_high={VDD} t_rise=1e-12 t_fall=1e-12 input_load=0
.model pulldown d_pulldown load=0

.options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-9 interp
* internal steps of at most T_MAX_STEP; the record is interpolated onto a TOUT grid
.tran {TOUT} {TSTOP} 0 {T_MAX_STEP} uic

.control
set num_threads=1
run
wrdata model.dat v(THR) v(THM) v(DFM) v(VCTRL) v(INJ) v(CPEN) v(EN) v(LFPRE) v(B0) v(B1) v(B2) v(B3) v(MT0) v(MT1) v(MT2) v(MT3) v(MT4) v(MT5) v(MT6) v(LOCKED) v(REFON) v(PHR)
.endc
.end
