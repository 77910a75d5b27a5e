* Ugari loop, behavioural model (the model, not the IP).  model/model_run.py writes the
* .param lines, the ring models' parameters and the control sources ahead of this body:
* every parameter comes from the block measurements of benches/model.py at one corner.
*
* Rings (model/ring_phase.va, OpenVAF): replica TR and main TM, phases against the grid
*   FNOM * t (FNOM = N * FREF), each integrating f(band, VCTRL); the main ring is pulled to
*   the reference by Adler's equation with the measured asymmetric lock range (a half sine on
*   each side of the lock point, model/ring_phase.va).
* Divider: FB's analog phase is sin(2 pi (FREF t + theta_r / N)) while EN is high (held low
*   while the ring is stopped); an adc_bridge makes its edge, a buffer with the measured
*   divider delay gives FB.
* PFD: two D flip-flops (data high, clocked by REF and FB) reset by their AND after the
*   measured reset overlap (UP's width at zero offset on the transistor PFD).
* CP: I_CP * (UP - DN) * CP_EN into VCTRL, plus the measured zero-offset charge per cycle
*   as a steady current, while CP_EN is high.
* Filter: R from VCTRL to VC1, C1 on VC1, C2 on VCTRL (values fitted to the cell's
*   admittance); LF_PRE pulls VC1 to the measured preset voltage through the measured
*   preset resistance (VCTRL follows through R).
* Controls EN, CP_EN, INJ_EN, LF_PRE (0..1) and BAND0..3 (0 or VDD) come from the control
*   sources that model_run.py writes (a sequence set by the bench) or from the logic,
*   rtl/ugari_ctrl.sv through model/ugari_ctrl_cosim.sv in d_cosim (Icarus), clocked by
*   REF and counting FB (the CONTROL line below is replaced by model_run.py).

* --- reference -----------------------------------------------------------------------
VREF REFA 0 PULSE(0 1 {TREF0} 1p 1p {0.5/FREF - 1p} {1/FREF})
AREF [REFA] [REFD] adch
* --- rings -----------------------------------------------------------------------------
NTR VCTRL B0 B1 B2 B3 EN 0 THR DFR ringr
NTM VCTRL B0 B1 B2 B3 EN INJ THM DFM ringm
RTR THR 0 1e12
RTM THM 0 1e12
RDR DFR 0 1e6
RDM DFM 0 1e6
* --- divider ---------------------------------------------------------------------------
BFB FBA 0 V={V(EN) > 0.5 ? sin(2*pi*(FREF*time + V(THR)/N)) : -1}
AFB [FBA] [FBU] adcb
ADIV FBU FBD divdel
* --- PFD ---------------------------------------------------------------------------------
AHI HI pullup
ALO LO pulldown
AUP HI REFD LO RST UPD UPN dff
ADN HI FBD LO RST DND DNN dff
ARST [UPD DND] RST rstand
ADAC [UPD DND] [UP DN] dacb
* --- charge pump and filter ------------------------------------------------------------
BCP 0 VCTRL I={CP_I*(V(UP) - V(DN))*V(CPEN) + Q0*FREF*V(CPEN)}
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
* internal steps of at most TSTEP; the record is interpolated onto a TOUT grid
.tran {TOUT} {TSTOP} 0 {TSTEP} uic

.control
set num_threads=1
run
wrdata model.dat v(THR) v(THM) v(DFM) v(VCTRL) v(INJ) v(CPEN) v(EN) v(LFPRE) v(B0) v(B1) v(B2) v(B3)
.endc
.end
