v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_pulse: a narrow pulse at each rising REF edge, gated by INJ_EN.
TOPOLOGY: REF -> inverter IN -> REFB -> inverter BU -> R1 (REF squared and buffered: REF sees two
small gates only). R1 -> 3 slightly long (L=0.18 um) inverters D1..D3 -> RDB (R1 inverted and delayed).
PB = NAND3(R1, RDB, INJ_EN); inverter OUT drives PULSE = R1 AND NOT RDB AND INJ_EN: high from each
rising REF edge for the delay of D1..D3. INJ_EN low holds PB high and PULSE low. The input of NAND3
nearest the output (R1) starts the pulse, so the REF-to-PULSE delay is short; RDB ends it.
INJ_EN is meant to change away from the rising REF edge (at least the pulse width after it).
SIZES (L = 0.15 um unless given):
 IN Wn=0.42 Wp=1, BU Wn=0.42 Wp=1: small, to keep the load on the reference net low.
 D1..D3 Wn=0.42 Wp=0.84 L=0.18: the three inverter delays set the pulse width. L=0.5 gave
   510 ps and L=0.15 130 ps at tt; L=0.18 gives about 150 ps. Wp=2 Wn balances rise and fall. The
   width follows the corners as an inverter delay does (about 120 ps at ff, 200 ps at ss) and
   hardly moves with temperature; no capacitor is needed.
 NAND3 Wn=2 (three in series) Wp=2; OUT Wn=2.5 Wp=6 drives the drawn block's PULSE net: the
   injection switch gate (NMOS W=4 um nf=2 and its local inverter's input) and about 13 fF of drawn
   wire (the extraction of ugari_rings). With the earlier OUT Wn=1 Wp=2.4 and NAND3 1/1 (sized for 5 fF
   of wire) the pulse peaked at 1.45 V, above VDD/2 for about 75 ps, into the drawn load at tt, and
   the switch no longer shorted stage 3 (failure note 206); these sizes give a full-swing pulse there
   (1.82 V peak, above 0.9 V for about 175 ps; scratch transient of the injection bench's deck).
 CW*: estimated wire loads (0.5 fF each), plain capacitors by intent.} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l1 lab=REFB}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -40 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=REFB}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -40 0 0 {name=MPBU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -10 0 0 {name=l9 lab=R1}
C {lab_pin.sym} 140 -40 0 0 {name=l10 lab=REFB}
C {lab_pin.sym} 180 -70 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 180 -40 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 40 0 0 {name=MNBU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 10 0 0 {name=l13 lab=R1}
C {lab_pin.sym} 140 40 0 0 {name=l14 lab=REFB}
C {lab_pin.sym} 180 70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 180 40 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -40 0 0 {name=MPD1 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -10 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 300 -40 0 0 {name=l18 lab=R1}
C {lab_pin.sym} 340 -70 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 340 -40 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 0 {name=MND1 L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 10 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 300 40 0 0 {name=l22 lab=R1}
C {lab_pin.sym} 340 70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 340 40 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -40 0 0 {name=MPD2 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -10 0 0 {name=l25 lab=D2}
C {lab_pin.sym} 460 -40 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 500 -70 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 500 -40 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 40 0 0 {name=MND2 L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 10 0 0 {name=l29 lab=D2}
C {lab_pin.sym} 460 40 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 500 70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 500 40 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -40 0 0 {name=MPD3 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -10 0 0 {name=l33 lab=RDB}
C {lab_pin.sym} 620 -40 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 660 -70 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 660 -40 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 40 0 0 {name=MND3 L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 10 0 0 {name=l37 lab=RDB}
C {lab_pin.sym} 620 40 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 660 70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 660 40 0 0 {name=l40 lab=VSS}
C {capa.sym} 0 200 0 0 {name=CWREFB m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 0 170 0 0 {name=l41 lab=REFB}
C {lab_pin.sym} 0 230 0 0 {name=l42 lab=VSS}
C {capa.sym} 120 200 0 0 {name=CWR1 m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 120 170 0 0 {name=l43 lab=R1}
C {lab_pin.sym} 120 230 0 0 {name=l44 lab=VSS}
C {capa.sym} 240 200 0 0 {name=CWD1 m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 240 170 0 0 {name=l45 lab=D1}
C {lab_pin.sym} 240 230 0 0 {name=l46 lab=VSS}
C {capa.sym} 360 200 0 0 {name=CWD2 m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 360 170 0 0 {name=l47 lab=D2}
C {lab_pin.sym} 360 230 0 0 {name=l48 lab=VSS}
C {capa.sym} 480 200 0 0 {name=CWRDB m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 480 170 0 0 {name=l49 lab=RDB}
C {lab_pin.sym} 480 230 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 -80 0 0 {name=MPN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -50 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 820 -80 0 0 {name=l52 lab=R1}
C {lab_pin.sym} 860 -110 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 860 -80 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -80 0 0 {name=MPN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -50 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 940 -80 0 0 {name=l56 lab=RDB}
C {lab_pin.sym} 980 -110 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 980 -80 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -80 0 0 {name=MPN3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -50 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 1060 -80 0 0 {name=l60 lab=INJ_EN}
C {lab_pin.sym} 1100 -110 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1100 -80 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 40 0 0 {name=MNN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 10 0 0 {name=l63 lab=PB}
C {lab_pin.sym} 820 40 0 0 {name=l64 lab=R1}
C {lab_pin.sym} 860 70 0 0 {name=l65 lab=NS1}
C {lab_pin.sym} 860 40 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 140 0 0 {name=MNN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 110 0 0 {name=l67 lab=NS1}
C {lab_pin.sym} 820 140 0 0 {name=l68 lab=RDB}
C {lab_pin.sym} 860 170 0 0 {name=l69 lab=NS2}
C {lab_pin.sym} 860 140 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MNN3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 210 0 0 {name=l71 lab=NS2}
C {lab_pin.sym} 820 240 0 0 {name=l72 lab=INJ_EN}
C {lab_pin.sym} 860 270 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 860 240 0 0 {name=l74 lab=VSS}
C {capa.sym} 960 200 0 0 {name=CWPB m=1 value=0.5f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 960 170 0 0 {name=l75 lab=PB}
C {lab_pin.sym} 960 230 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -40 0 0 {name=MPOUT L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -10 0 0 {name=l77 lab=PULSE}
C {lab_pin.sym} 1220 -40 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 1260 -70 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1260 -40 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 40 0 0 {name=MNOUT L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 10 0 0 {name=l81 lab=PULSE}
C {lab_pin.sym} 1220 40 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 1260 70 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1260 40 0 0 {name=l84 lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=REF}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=INJ_EN}
C {opin.sym} 1600 -400 0 0 {name=p3 lab=PULSE}
C {iopin.sym} 1600 -370 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1600 -340 0 0 {name=p5 lab=VSS}
