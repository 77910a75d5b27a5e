* Ugari charge-pump gain bench: charge per reference cycle into the loop filter against a
* fixed REF-to-FB offset, and VCTRL in the first cycles after CP_EN rises.
*
* Run by ugari_meas/pump.py (charge_gain): it puts the kit header, the leaf-cell netlists,
* `.param vdd` and the .ic line of the preset ahead of this deck and rewrites the .param lines
* marked below (band code, VCTRL preset, offset, timing); it then reads cp_gain.dat.
*
* What it holds: three slices, each ugari_bias + ugari_pfd + ugari_cp + ugari_lf connected
* as in spice/ugari_core.spice (the bias cell's CPB into the pump, the pump's output into the
* filter and the bias cell's VCTRL input), with its own bias cell so that the slices do not
* share a VCTRL. Slice 0 gets FB on REF, slice P FB lagging REF by toff (up charge), slice M
* FB leading REF by toff (down charge).
*
* Sources: REF and each FB from a 0..vdd pulse source with 100 ps edges through 50 ohm into
* a two-inverter driver of kit devices (P 2 um, N 1 um), the reference buffer's stand-in;
* EN high from the start and BAND0..3 static, each through 1 kohm; CP_EN rises at t_cp with a
* 200 ps edge through 1 kohm (the logic's output). LF_PRE low: VCTRL and C1 start at
* vctrl_pre through .ic (no uic: the operating point is solved with only VCTRL and C1 held,
* so every bias node starts settled, failure note 28).
* Measured: the current from the pump into each filter (an ammeter between the pump's output
* and the filter node), each filter's VCTRL, and REF at the source. ugari_meas/pump.py
* integrates the current over each reference cycle (from 1 ns before each REF edge), takes
* the charge gain I_CP = (q_P - q_M) / (2 toff) over the steady cycles and the VCTRL of slice 0
* over the first cycles after t_cp.
* Trap integration, time step at most 5 ps (the 50 ps offset is ten steps).

.param fref=100e6
.param tref={1/fref}
* ugari_meas/pump.py rewrites each of these lines
.param b0=0
.param b1=0
.param b2=0
.param b3=0
.param vctrl_pre=0.9
.param toff=50p
.param t_cp=20n
.param tstop=120n
.param tedge0=5n

* supplies: the cells on VDDA, the drivers of REF and FB on their own source
VDDA VDD 0 {vdd}
VDDX VDDX 0 {vdd}

* static controls through 1 kohm
VENS ENS 0 {vdd}
REN ENS EN 1k
VB0S B0S 0 {b0*vdd}
RB0 B0S BAND0 1k
VB1S B1S 0 {b1*vdd}
RB1 B1S BAND1 1k
VB2S B2S 0 {b2*vdd}
RB2 B2S BAND2 1k
VB3S B3S 0 {b3*vdd}
RB3 B3S BAND3 1k
VLFP LFPS 0 0
RLFP LFPS LF_PRE 1k
VCPS CPS 0 PULSE(0 {vdd} {t_cp} 200p 200p 1 2)
RCP CPS CP_EN 1k

* REF and FB: 0..vdd, 100 ps edges, 50 ohm, into a two-inverter driver
.subckt drv IN OUT VDD VSS
XP1 M IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XN1 M IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XP2 OUT M VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XN2 OUT M VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends drv

VREFS REFS 0 PULSE(0 {vdd} {tedge0} 100p 100p {tref/2-100p} {tref})
VFB0S FB0S 0 PULSE(0 {vdd} {tedge0} 100p 100p {tref/2-100p} {tref})
VFBPS FBPS 0 PULSE(0 {vdd} {tedge0+toff} 100p 100p {tref/2-100p} {tref})
VFBMS FBMS 0 PULSE(0 {vdd} {tedge0-toff} 100p 100p {tref/2-100p} {tref})

* one slice: bias, PFD, pump, filter as in ugari_core; the pump's output VCP and the filter
* node VCTRL are ports, so that an ammeter can sit between them
.subckt slice REFS FBS VCP VCTRL EN CP_EN LF_PRE BAND0 BAND1 BAND2 BAND3 VDD VDDX VSS
RREFS REFS REFR 50
RFBS FBS FBR 50
XDR REFR REF VDDX VSS drv
XDF FBR FB VDDX VSS drv
xpfd  REF FB UP UPB DN DNB VDD VSS ugari_pfd
xcp   UP UPB DN DNB VCP CP_EN CPB BAND0 BAND1 BAND2 BAND3 VDD VSS ugari_cp
xlf   VCTRL LF_PRE VDD VSS ugari_lf
xbias VCTRL EN BAND0 BAND1 BAND2 BAND3 VBNR CPB VDD VSS ugari_bias
.ends slice

* the ammeters VM0, VMP, VMM: i(VMx) is the pump's current into filter x (positive: up)
X0 REFS FB0S IP0 VC0 EN CP_EN LF_PRE BAND0 BAND1 BAND2 BAND3 VDD VDDX 0 slice
XP REFS FBPS IPP VCP EN CP_EN LF_PRE BAND0 BAND1 BAND2 BAND3 VDD VDDX 0 slice
XM REFS FBMS IPM VCM EN CP_EN LF_PRE BAND0 BAND1 BAND2 BAND3 VDD VDDX 0 slice
VM0 IP0 VC0 0
VMP IPP VCP 0
VMM IPM VCM 0

.options method=trap
.tran 5p {tstop} 0 5p
.control
set num_threads=1
shell rm -f cp_gain.dat
save v(REFS) i(VM0) i(VMP) i(VMM) v(VC0) v(VCP) v(VCM) v(CP_EN)
run
wrdata cp_gain.dat v(REFS) i(VM0) i(VMP) i(VMM) v(VC0) v(VCP) v(VCM) v(CP_EN)
.endc
.end
