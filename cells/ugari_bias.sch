v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_bias: reference current, starve biases of both rings, charge-pump bias (schematic sizes in um).
TOPOLOGY
- Reference: VDD -> MPEN (EN switch) -> RREF (res_xhigh_po_0p35, L 2.85) -> MNREF (NMOS diode, 2 units of 1/0.3) = VBNC.
  A resistor-referenced mirror, not a beta multiplier: I = (VDD - Vgs)/R rises with VDD and so cancels part of the ring's own fall of
  frequency with supply (f ~ I/(C VDD)); it needs no start-up circuit and has no second operating point. CDN (MIM 20x20) filters VBNC.
- VBPC: MNMC (copy of MNREF) into the PMOS diode MPDC (2 units of 2/0.3); CDP (MIM 20x20, to VDD) filters it.
  One band unit of the ring (1/0.3 NMOS on VBNC, 2/0.3 PMOS on VBPC) then carries half the reference current, about 18 uA at tt.
- CPB: MPCP (PMOS 0.86/0.3 on VBPC) feeds the NMOS diode MNCPB (2/1): 10 uA at tt_025C_1v80, the charge pump mirrors CPB (W/L ratio to 2/1).
- Fine: source-degenerated V-to-I. MNVI (8/1, gate VCTRL) with RVI (res_xhigh_po_0p35, L 5.9) in its source: I = (VCTRL - Vgs)/RVI,
  linear above about 0.55 V (below, MNVI is in weak inversion and the fine current is near zero); through MNENF into the PMOS diode MPDF
  (1 unit 2/0.3) = VBPF, copied by MPMF into the NMOS diode MNDF (1 unit 1/0.3) = VBNF. The ring's fine devices are 2 units: 2 x 11.5 uA
  at VCTRL = 1.4 V at tt. No filter capacitor on VBNF/VBPF: their pole stays far above the 2 MHz loop bandwidth.
- EN low: ENB = VDD; MPEN and MNENF open the reference and V-to-I branches; MNOFFC, MNOFFF, MNOFFCP pull VBNC, VBNF, CPB to VSS;
  MPOFFC, MPOFFF pull VBPC, VBPF to VDD. No current flows in standby but leakage.
SIZES AND WHY
- Diodes are the same unit devices as the ring's starve devices (L 0.3) so the currents follow by device count.
- MNVI 8/1: long and wide for low flicker noise (its noise is the VCTRL-referred noise of the ring) and a Vgs near threshold.
- Resistors 0.35 um wide xhigh poly: the densest kit resistor; RREF about 26 kohm, RVI about 50 kohm.
- EN switches minimum size (0.42/0.84); MPEN 2/0.15 and MNENF 2/0.15 with a small drop.
- The outputs drive 2 rings x 4 stages: VBNC/VBPC about 19 unit gates each per stage.
} -1400 -1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -620 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -580 -370 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} -580 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -280 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -310 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -620 -280 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -580 -250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -580 -280 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPEN L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 20 -470 0 0 {name=l11 lab=RTOP}
C {lab_pin.sym} 20 -500 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 -380 0 0 {name=RREF L=2.85 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -410 0 0 {name=l13 lab=RTOP}
C {lab_pin.sym} 20 -350 0 0 {name=l14 lab=VBNC}
C {lab_pin.sym} 0 -380 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MNREF L=0.3 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l16 lab=VBNC}
C {lab_pin.sym} -20 -250 0 0 {name=l17 lab=VBNC}
C {lab_pin.sym} 20 -220 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 -250 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=MNOFFC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l20 lab=VBNC}
C {lab_pin.sym} -220 -250 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} -180 -220 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -180 -250 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -250 0 0 {name=CDN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -280 0 0 {name=l24 lab=VBNC}
C {lab_pin.sym} 150 -220 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MNMC L=0.3 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 280 -250 0 0 {name=l27 lab=VBNC}
C {lab_pin.sym} 320 -220 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 320 -250 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MPDC L=0.3 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 280 -450 0 0 {name=l31 lab=VBPC}
C {lab_pin.sym} 320 -420 0 0 {name=l32 lab=VBPC}
C {lab_pin.sym} 320 -450 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -450 0 0 {name=MPOFFC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -480 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 480 -450 0 0 {name=l35 lab=EN}
C {lab_pin.sym} 520 -420 0 0 {name=l36 lab=VBPC}
C {lab_pin.sym} 520 -450 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -300 0 0 {name=CDP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -330 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 450 -270 0 0 {name=l39 lab=VBPC}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=MPCP L=0.3 W=0.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -480 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 680 -450 0 0 {name=l41 lab=VBPC}
C {lab_pin.sym} 720 -420 0 0 {name=l42 lab=CPB}
C {lab_pin.sym} 720 -450 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MNCPB L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 0 {name=l44 lab=CPB}
C {lab_pin.sym} 680 -250 0 0 {name=l45 lab=CPB}
C {lab_pin.sym} 720 -220 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 720 -250 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MNOFFCP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l48 lab=CPB}
C {lab_pin.sym} 880 -250 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 920 -220 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 920 -250 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPDF L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l53 lab=VBPF}
C {lab_pin.sym} 20 130 0 0 {name=l54 lab=VBPF}
C {lab_pin.sym} 20 100 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MPOFFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} -220 100 0 0 {name=l57 lab=EN}
C {lab_pin.sym} -180 130 0 0 {name=l58 lab=VBPF}
C {lab_pin.sym} -180 100 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNENF L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l60 lab=VBPF}
C {lab_pin.sym} -20 250 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 20 280 0 0 {name=l62 lab=XVI}
C {lab_pin.sym} 20 250 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNVI L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l64 lab=XVI}
C {lab_pin.sym} -20 400 0 0 {name=l65 lab=VCTRL}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=SVI}
C {lab_pin.sym} 20 400 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 530 0 0 {name=RVI L=5.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=SVI}
C {lab_pin.sym} 20 560 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 0 530 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPMF L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l72 lab=VBPF}
C {lab_pin.sym} 320 130 0 0 {name=l73 lab=VBNF}
C {lab_pin.sym} 320 100 0 0 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNDF L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l75 lab=VBNF}
C {lab_pin.sym} 280 300 0 0 {name=l76 lab=VBNF}
C {lab_pin.sym} 320 330 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNOFFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l79 lab=VBNF}
C {lab_pin.sym} 480 300 0 0 {name=l80 lab=ENB}
C {lab_pin.sym} 520 330 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 520 300 0 0 {name=l82 lab=VSS}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -900 -760 0 0 {name=p2 lab=EN}
C {opin.sym} -800 -720 0 0 {name=p3 lab=VBNF}
C {opin.sym} -800 -680 0 0 {name=p4 lab=VBPF}
C {opin.sym} -800 -640 0 0 {name=p5 lab=VBNC}
C {opin.sym} -800 -600 0 0 {name=p6 lab=VBPC}
C {opin.sym} -800 -560 0 0 {name=p7 lab=CPB}
C {iopin.sym} -800 -520 0 0 {name=p8 lab=VDD}
C {iopin.sym} -800 -480 0 0 {name=p9 lab=VSS}
