* Ugari replica loop, behavioural model (the seed of the loop model; not part of the IP).
*
* Ring:    a phase that integrates its frequency, f = f0 + K_VCO*(VCTRL - V0).  The ring's
*          phase in cycles is PHI_RING = N*FREF*time + TH, where node TH integrates the
*          frequency offset f - N*FREF (a 1 F capacitor charged by that current).
* Divider: PHI_FB = PHI_RING / N (reference cycles).
* PFD/CP:  tristate PFD from the edge counts of REF and FB: the state is
*          floor(PHI_REF) - floor(PHI_FB), held to -1..+1; UP for +1, DN for -1.  Exact while
*          the phase error stays within one reference cycle (the step response here); it
*          does not forget edges the way a real PFD does at large frequency errors.  The CP
*          delivers ICP * state into VCTRL, ICP being the effective charge gain measured on
*          the transistor PFD + CP.
* Filter:  R + C1 (node VC1) from VCTRL to ground, C2 across.
* Step:    the reference phase steps by 90 output degrees (1/32 of a reference cycle) at
*          TSTEP; lock time = time until the output phase error stays within 5 degrees.
*
* Values: model/loop_design.py (I_CP, R, C1, C2) and the measured K_VCO (model/README.md).

.param FREF=100e6 N=8
.param KVCO=411e6 V0=0.84 F0={N*FREF}
.param ICP=17.7u R=14.893k C1=20.097p C2=1.5225p
.param TSTEP=1u STEP_OUT_DEG=90 TOL_DEG=5 TSTOP=4u

* reference phase offset, reference cycles
VS S 0 PWL(0 0 {TSTEP} 0 {TSTEP+1p} {STEP_OUT_DEG/360/N})
* ring phase offset TH, output cycles
CTH TH 0 1 IC=0
BTH 0 TH I={F0 - N*FREF + KVCO*(V(VCTRL) - V0)}
* PFD state and charge pump
BPFD ST 0 V={max(-1, min(1, floor(FREF*time + V(S)) - floor(FREF*time + V(TH)/N)))}
BCP 0 VCTRL I={ICP*V(ST)}
* loop filter
RLF VCTRL VC1 {R}
CLF1 VC1 0 {C1} IC={V0}
CLF2 VCTRL 0 {C2} IC={V0}
* output phase error, output degrees, and its magnitude
BERR ERR 0 V={360*(N*V(S) - V(TH))}
BABS ABSERR 0 V={abs(V(ERR))}

.options method=trap reltol=1e-4
.control
set num_threads=1
tran 2p 4u 0 2p uic
meas tran t_last when v(abserr)=5 cross=last
meas tran err_end find v(err) at=3.99u
let lock_time_us = (t_last - 1u)*1e6
print lock_time_us
print err_end
meas tran vctrl_end find v(vctrl) at=3.99u
meas tran err_peak max v(abserr) from=1u to=3.99u
.endc
.end
