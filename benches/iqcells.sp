Ugari iqcells bench: the I/Q detector ugari_iqdet and the clocked comparator ugari_cmp alone
* What it does (sign-off bench "iqcells"; post script ugari_meas.iqcells). No row reads it: its
* figures are the two cells' characterisation for the datasheet and docs/quadrature.md.
*   Circuit: one ugari_iqdet, its DP and DN into one ugari_cmp as in ugari_core (INP = DP,
*   INN = DN). The comparator's inputs reach, through 1 ohm or 1 Tohm resistors set by the
*   mode, either the detector (mode 0), a replica of the detector's output network (mode 1)
*   or stiff sources (mode 2). CLK from a pulse source (50 ps edges) through 50 ohm, 50 MHz
*   (IQ_CLK is REF / 2 at REF 100 MHz), held low in mode 0; OUT into 5 fF (the logic's
*   synchroniser input and its wire).
*   The detector's inputs I, IB, Q, QB: each a trapezoid of 50 ps edges (0 to 100 %) at
*   800 MHz from a behavioural source through 50 ohm, loaded by 50 fF as the buffers' outputs
*   are (the buffer's own output edge is 40-60 ps). IB = vdd - I and QB = vdd - Q exactly, so
*   the four edges of a pair coincide. Q lags I by 90 + e degrees, e(t) from a PWL source (1 V
*   = 1 degree) stepped within the run; the source computes each output from its phase, so that
*   a step of e moves the next edges without a glitch (0.5 ns ramps between levels).
*   Three transients, one netlist (a mismatch sample keeps its draw across alterparam/reset):
*   0. detector: e = 0 from 0 to 60 ns (DP and DN start equal at vcm0, so the reading at e = 0
*      holds no step's tail), then -6, -3, +3, +6 degrees (steps of 6, 3, 6 and 3 degrees,
*      65 ns after a 6-degree step and 50 ns after a 3-degree one, so that each level is read
*      settled at ss_105C_1v71 too); the comparator on DP/DN with CLK low (its idle load); the
*      current into the detector's I and Q inputs through 0 V sources (its input load). Time step at most
*      10 ps (about 120 steps an input period): DP - DN at e = 0 moved 0.42 mV (0.016 degree)
*      against 2 ps in a scratch run at tt_025C_1v80; 20 ps moved the offset by 0.09 degree.
*   1. comparator ramp: the detector's sources stopped (run = 0; static, leakage only); the
*      comparator's inputs through a replica of the detector's output network (2 kohm for the
*      gates' resistance, about 1.2 kohm down and 3.2 up at tt, then the kit's resistors and
*      MIM capacitors of the cell's sizes: R1 high_po 1.8 um, C1 18 x 18 um, R2 xhigh_po 2.7 um,
*      C2 10 x 10 um), so that its kickback lands on what the detector presents; a differential ramp about vcm (the detector's common mode read in
*      transient 0): -vr held to t_up, up to +vr over tramp, held, down to -vr over tramp,
*      held; 0.25 mV a decision at 50 MHz. Time step at most 0.2 ns: with 1 ns one mismatch
*      sample's run left the solution during a decision (INN at -23 V, then -8.6 kV).
*   2. comparator delay: stiff inputs (50 ohm sources, no network), the difference at the
*      offset read from transient 1 plus and minus 2 mV, switched every 40 ns (two decisions
*      each), 9 ns before a rising CLK edge.
*   Output: iqcells_seg.txt (the deck's settings and each transient's segment times),
*   iqcells_det.dat (DP, DN, the currents into I and Q), iqcells_cmp.dat (the comparator's
*   inputs, CLK, OUT) and iqcells_dly.dat (the same for transient 2), each with the currents of
*   the detector's supply VDDD and the comparator's VDDC. The deck prints no figure;
*   ugari_meas.iqcells reads the files and prints them.
* Supply {vdd} and the temperature come from the sign-off header of each corner.
* ngspice's statistics (rusage) are printed before every reset and at the end.

.csparam vddc={vdd}
* mode: 0 detector, 1 comparator ramp, 2 comparator delay; vcm: the ramp's common mode;
* ofs: the delay run's centre (the offset read in the ramp)
.param mode=0 vcm={vdd/2} ofs=0
.param fin=800e6 wedge=0.04 vcm0={0.49*vdd}
.param vr=10m tup=100n tramp=1.6u thold=100n
.csparam tupc={tup}
.csparam trampc={tramp}
.csparam tholdc={thold}
.csparam vrc={vr}
.param run={mode < 0.5 ? 1 : 0} ck={mode < 0.5 ? 0 : 1}
.param rdet={mode < 0.5 ? 1 : 1e12} rrep={mode > 0.5 && mode < 1.5 ? 1 : 1e12} rdir={mode > 1.5 ? 1 : 1e12}
.param kr={mode > 0.5 && mode < 1.5 ? 1 : 0} ks={mode > 1.5 ? 2m : 0}

* the detector and the comparator on supplies of their own (VDDD, VDDC): their currents
VDDD VDD 0 {vdd}
VDDC VDDCM 0 {vdd}
VRUN RUN 0 {run}

* e(t), degrees as volts: 0 to 60 ns, then -6, -3, +3, +6: 65 ns after a 6-degree step, 50 ns
* after a 3-degree one
VE EDEG 0 PWL(0 0 60n 0 60.5n -6 125n -6 125.5n -3 175n -3 175.5n 3 240n 3 240.5n 6)
* a trapezoid of phase p (periods): high over p in [0, 1/2), edges of wedge periods centred
* on p = 0 and 1/2; u = p + 1/4 - floor(p + 1/4) - 1/4 lies in [-1/4, 3/4)
BI IS 0 V = v(run)*{vdd}*min(1, max(0, 0.5 + min(time*{fin}+0.25-floor(time*{fin}+0.25)-0.25,
+ 0.75-(time*{fin}+0.25-floor(time*{fin}+0.25)))/{wedge}))
BIB IBS 0 V = v(run)*({vdd} - v(is))
BQ QS 0 V = v(run)*{vdd}*min(1, max(0, 0.5 + min(time*{fin}-(90+v(edeg))/360+0.25-floor(time*{fin}-(90+v(edeg))/360+0.25)-0.25,
+ 0.75-(time*{fin}-(90+v(edeg))/360+0.25-floor(time*{fin}-(90+v(edeg))/360+0.25)))/{wedge}))
BQB QBS 0 V = v(run)*({vdd} - v(qs))
RI IS I 50
RIB IBS IB 50
RQ QS Q 50
RQB QBS QB 50
CI I 0 50f
CIB IB 0 50f
CQ Q 0 50f
CQB QB 0 50f

* 0 V sources in series with the detector's I and Q inputs: the charge it draws (its input load)
VMI I IDI 0
VMQ Q IDQ 0
XDET IDI IB IDQ QB DP DN VDD 0 ugari_iqdet

* the comparator's inputs: from the detector, the replica network or the stiff sources
RDP DP CINP {rdet}
RDN DN CINN {rdet}
RRP RPP CINP {rrep}
RRN RPN CINN {rrep}
RSP SDP CINP {rdir}
RSN SDN CINN {rdir}

* differential sources about vcm: the ramp (mode 1) and the +/-2 mV square about ofs (mode 2)
VRMP RMP 0 PWL(0 {-1} {tup} {-1} {tup+tramp} 1 {tup+tramp+thold} 1 {tup+2*tramp+thold} -1)
VSQ SQ 0 PULSE(1 -1 41n 10p 10p 40n 80n)
BSP SPS 0 V = {vcm} + 0.5*({kr}*{vr}*v(rmp) + {ks}*v(sq) + {ofs})
BSN SNS 0 V = {vcm} - 0.5*({kr}*{vr}*v(rmp) + {ks}*v(sq) + {ofs})
* mode 1: the replica of the detector's output network: the gates' resistance, then the kit's
* devices at the cell's sizes
RGP SPS SPG 2k
XRP1 SPG RPA 0 sky130_fd_pr__res_high_po_0p35 L=1.8 mult=1
XCP1 RPA 0 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XRP2 RPA RPP 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.7 mult=1
XCP2 RPP 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
RGN SNS SNG 2k
XRN1 SNG RNA 0 sky130_fd_pr__res_high_po_0p35 L=1.8 mult=1
XCN1 RNA 0 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XRN2 RNA RPN 0 sky130_fd_pr__res_xhigh_po_0p35 L=2.7 mult=1
XCN2 RPN 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* mode 2: 50 ohm sources
RDSP SPS SDP 50
RDSN SNS SDN 50

* CLK: 50 MHz, rising from 10 ns, 50 ps edges, through 50 ohm; low in mode 0
VCK CKS 0 PULSE(0 {ck*vdd} 10n 50p 50p 9.95n 20n)
RCK CKS CLK 50
XCMP CINP CINN CLK OUT VDDCM 0 ugari_cmp
COUT OUT 0 5f

.ic v(DP)={vcm0} v(DN)={vcm0} v(xdet.AP)={vcm0} v(xdet.AN)={vcm0}

.control
set num_threads=1
shell rm -f iqcells_seg.txt iqcells_det.dat iqcells_cmp.dat iqcells_dly.dat
echo "fin 800e6 edge 50e-12 clk_t0 10.025e-9 clk_period 20e-9 vdd $&vddc" >> iqcells_seg.txt
echo "detseg 0 60e-9 0" >> iqcells_seg.txt
echo "detseg 60.5e-9 125e-9 -6" >> iqcells_seg.txt
echo "detseg 125.5e-9 175e-9 -3" >> iqcells_seg.txt
echo "detseg 175.5e-9 240e-9 3" >> iqcells_seg.txt
echo "detseg 240.5e-9 290e-9 6" >> iqcells_seg.txt
* ---- 0. the detector ----
save DP DN I Q i(VMI) i(VMQ) i(VDDD) i(VDDC)
tran 10p 290n 0 10p
wrdata iqcells_det.dat v(DP) v(DN) i(VMI) i(VMQ) i(VDDD) i(VDDC)
* the common mode at e = 0 (last 5 ns of the first segment) for the ramp
let dcmv = (v(DP) + v(DN))/2
meas tran dcm avg dcmv from=55n to=60n > /dev/null
let cm = dcm
set cmv = "$&cm"
echo "detcm $cmv" >> iqcells_seg.txt
* ---- 1. the comparator ramp about that common mode ----
alterparam mode=1
alterparam vcm=$cmv
rusage time
reset
save CINP CINN CLK OUT i(VDDD) i(VDDC)
let tend = tupc + 2*trampc + 2*tholdc
set tendv = "$&tend"
tran 20p $tendv 0 0.2n
wrdata iqcells_cmp.dat v(CINP) v(CINN) v(CLK) v(OUT) i(VDDD) i(VDDC)
let t1 = tupc
let t2 = tupc + trampc + tholdc
set t1v = "$&t1"
set t2v = "$&t2"
echo "ramp $t1v $&trampc $&tholdc $&vrc" >> iqcells_seg.txt
* the first rise of OUT on the way up that holds 5 ns, and its first such fall on the way down
* (OUT may pulse for a nanosecond while the latch resolves a decision within about 0.2 mV of
* its flip); each decision is taken at the last rising CLK edge before it, the flip between
* that and the one before
let half = vddc/2
set halfv = "$&half"
let r = 1
let found = 0
while found < 0.5
  set rv = "$&r"
  meas tran tu when v(OUT)=$halfv rise=$rv from=$t1v > /dev/null
  let tuh = tu + 5n
  meas tran ouh find v(OUT) at=$&tuh > /dev/null
  if ouh > half
    let found = 1
  end
  let r = r + 1
  if r > 20
    echo "iqcells: error: OUT never holds high on the ramp up"
    quit 1
  end
end
let r = 1
let found = 0
while found < 0.5
  set rv = "$&r"
  meas tran td when v(OUT)=$halfv fall=$rv from=$t2v > /dev/null
  let tdh = td + 5n
  meas tran odh find v(OUT) at=$&tdh > /dev/null
  if odh < half
    let found = 1
  end
  let r = r + 1
  if r > 20
    echo "iqcells: error: OUT never holds low on the ramp down"
    quit 1
  end
end
let ku = floor((tu - 10.025n)/20n)
let kd = floor((td - 10.025n)/20n)
let tku = 10.025n + 20n*ku - 20p
let tkd = 10.025n + 20n*kd - 20p
let tku0 = tku - 20n
let tkd0 = tkd - 20n
let cdif = v(CINP) - v(CINN)
meas tran vu1 find cdif at=$&tku > /dev/null
meas tran vu0 find cdif at=$&tku0 > /dev/null
meas tran vd1 find cdif at=$&tkd > /dev/null
meas tran vd0 find cdif at=$&tkd0 > /dev/null
let off = (vu1 + vu0 + vd1 + vd0)/4
echo "iqcells: ramp: OUT rises at $&tu s (inputs $&vu0 and $&vu1 V), falls at $&td s (inputs $&vd0 and $&vd1 V)"
set offv = "$&off"
echo "delayofs $offv" >> iqcells_seg.txt
* ---- 2. the comparator's delay at the offset +/- 2 mV ----
alterparam mode=2
alterparam ofs=$offv
rusage time
reset
save CINP CINN CLK OUT i(VDDD) i(VDDC)
tran 10p 200n 0 200p
wrdata iqcells_dly.dat v(CINP) v(CINN) v(CLK) v(OUT) i(VDDD) i(VDDC)
echo "dly 41e-9 40e-9 2e-3" >> iqcells_seg.txt
rusage all
.endc
.end
