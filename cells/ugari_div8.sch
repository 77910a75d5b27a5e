v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_div8: true-single-phase-clock divide-by-8.
TOPOLOGY: three divide-by-2 stages in a chain. Each is a positive-edge TSPC flip-flop (Yuan-Svensson,
9 transistors): a clocked PMOS input stage (MPA/MPB/MNA -> X), a precharged NMOS evaluation stage
(MPC/MNB/MNC -> Y) and a clocked output stage (MPD/MND/MNE -> Q), whose output Q is the inverse of D
and is fed back to D, so Q toggles at every rising clock edge. There is no reset and no static
forbidden state: any start state toggles, so the divider starts by itself from a supply ramp.
Inverters I1, I2 square up Q1 and Q2 into the clocks C2 and C3 of the next stage; I3 drives FB
(the PFD input and about 10 fF of wire). FB toggles at every 4th rising edge of C3: duty cycle
near 50 % since both FB edges follow the same (rising) clock edge type.
SIZES (L = 0.15 um): stage 1 runs at the full input rate (1.6 GHz needed at ss 1.71 V 105 C). Its NMOS
are nfet_01v8: no low-threshold NMOS is needed, since the schematic divides correctly up to 5.6 GHz at ss
(more than 3 times the need, a margin kept for the extracted layout). MPA=1 MPB=1 MNA=0.5 MPC=1 MNB=1 MNC=1 MPD=2 MND=1
MNE=1 um: stacked PMOS in the input stage twice as wide as the NMOS, evaluation stack equal to its
precharge PMOS, output PMOS twice the stack. Stages 2 and 3 run at 1/2 and 1/4 of the rate and are
scaled by 1 and 1 (min 0.42 um). I1: Wn=0.84 Wp=2, I2: Wn=0.6 Wp=1.4,
I3: Wn=0.84 Wp=2 (FB 20-80 % edges of 55-85 ps into 10 fF of wire and the PFD input).
CWQ*, CWC2, CWC3, CWFB: estimated wire loads (1 fF each), plain capacitors by intent.} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=U1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=Q1}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=X1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=U1}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=Q1}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MPC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -170 0 0 {name=l13 lab=Y1}
C {lab_pin.sym} 140 -200 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 180 -230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=MNB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -130 0 0 {name=l17 lab=Y1}
C {lab_pin.sym} 140 -100 0 0 {name=l18 lab=X1}
C {lab_pin.sym} 180 -70 0 0 {name=l19 lab=S1}
C {lab_pin.sym} 180 -100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MNC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l21 lab=S1}
C {lab_pin.sym} 140 0 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 180 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=MPD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l25 lab=Q1}
C {lab_pin.sym} 300 -200 0 0 {name=l26 lab=Y1}
C {lab_pin.sym} 340 -230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 340 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 0 {name=l29 lab=Q1}
C {lab_pin.sym} 300 -100 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 340 -70 0 0 {name=l31 lab=T1}
C {lab_pin.sym} 340 -100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNE1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l33 lab=T1}
C {lab_pin.sym} 300 0 0 0 {name=l34 lab=Y1}
C {lab_pin.sym} 340 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l36 lab=VSS}
C {capa.sym} 320 120 0 0 {name=CWQ1 m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 320 90 0 0 {name=l37 lab=Q1}
C {lab_pin.sym} 320 150 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=MPI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -170 0 0 {name=l39 lab=C2}
C {lab_pin.sym} 500 -200 0 0 {name=l40 lab=Q1}
C {lab_pin.sym} 540 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 540 -200 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MNI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -130 0 0 {name=l43 lab=C2}
C {lab_pin.sym} 500 -100 0 0 {name=l44 lab=Q1}
C {lab_pin.sym} 540 -70 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 540 -100 0 0 {name=l46 lab=VSS}
C {capa.sym} 520 0 0 0 {name=CWC2 m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 520 -30 0 0 {name=l47 lab=C2}
C {lab_pin.sym} 520 30 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -170 0 0 {name=l49 lab=U2}
C {lab_pin.sym} 680 -200 0 0 {name=l50 lab=Q2}
C {lab_pin.sym} 720 -230 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 720 -200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l53 lab=X2}
C {lab_pin.sym} 680 -100 0 0 {name=l54 lab=C2}
C {lab_pin.sym} 720 -130 0 0 {name=l55 lab=U2}
C {lab_pin.sym} 720 -100 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNA2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l57 lab=X2}
C {lab_pin.sym} 680 0 0 0 {name=l58 lab=Q2}
C {lab_pin.sym} 720 30 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 -200 0 0 {name=MPC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -170 0 0 {name=l61 lab=Y2}
C {lab_pin.sym} 840 -200 0 0 {name=l62 lab=C2}
C {lab_pin.sym} 880 -230 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 -100 0 0 {name=MNB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -130 0 0 {name=l65 lab=Y2}
C {lab_pin.sym} 840 -100 0 0 {name=l66 lab=X2}
C {lab_pin.sym} 880 -70 0 0 {name=l67 lab=S2}
C {lab_pin.sym} 880 -100 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MNC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l69 lab=S2}
C {lab_pin.sym} 840 0 0 0 {name=l70 lab=C2}
C {lab_pin.sym} 880 30 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -200 0 0 {name=MPD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -170 0 0 {name=l73 lab=Q2}
C {lab_pin.sym} 1000 -200 0 0 {name=l74 lab=Y2}
C {lab_pin.sym} 1040 -230 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1040 -200 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -100 0 0 {name=MND2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -130 0 0 {name=l77 lab=Q2}
C {lab_pin.sym} 1000 -100 0 0 {name=l78 lab=C2}
C {lab_pin.sym} 1040 -70 0 0 {name=l79 lab=T2}
C {lab_pin.sym} 1040 -100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MNE2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l81 lab=T2}
C {lab_pin.sym} 1000 0 0 0 {name=l82 lab=Y2}
C {lab_pin.sym} 1040 30 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1040 0 0 0 {name=l84 lab=VSS}
C {capa.sym} 1020 120 0 0 {name=CWQ2 m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1020 90 0 0 {name=l85 lab=Q2}
C {lab_pin.sym} 1020 150 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -200 0 0 {name=MPI2 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -170 0 0 {name=l87 lab=C3}
C {lab_pin.sym} 1200 -200 0 0 {name=l88 lab=Q2}
C {lab_pin.sym} 1240 -230 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1240 -200 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -100 0 0 {name=MNI2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -130 0 0 {name=l91 lab=C3}
C {lab_pin.sym} 1200 -100 0 0 {name=l92 lab=Q2}
C {lab_pin.sym} 1240 -70 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1240 -100 0 0 {name=l94 lab=VSS}
C {capa.sym} 1220 0 0 0 {name=CWC3 m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1220 -30 0 0 {name=l95 lab=C3}
C {lab_pin.sym} 1220 30 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPA3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l97 lab=U3}
C {lab_pin.sym} 1380 -200 0 0 {name=l98 lab=Q3}
C {lab_pin.sym} 1420 -230 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1420 -200 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MPB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l101 lab=X3}
C {lab_pin.sym} 1380 -100 0 0 {name=l102 lab=C3}
C {lab_pin.sym} 1420 -130 0 0 {name=l103 lab=U3}
C {lab_pin.sym} 1420 -100 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNA3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l105 lab=X3}
C {lab_pin.sym} 1380 0 0 0 {name=l106 lab=Q3}
C {lab_pin.sym} 1420 30 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -200 0 0 {name=MPC3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -170 0 0 {name=l109 lab=Y3}
C {lab_pin.sym} 1540 -200 0 0 {name=l110 lab=C3}
C {lab_pin.sym} 1580 -230 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -100 0 0 {name=MNB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 0 {name=l113 lab=Y3}
C {lab_pin.sym} 1540 -100 0 0 {name=l114 lab=X3}
C {lab_pin.sym} 1580 -70 0 0 {name=l115 lab=S3}
C {lab_pin.sym} 1580 -100 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNC3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l117 lab=S3}
C {lab_pin.sym} 1540 0 0 0 {name=l118 lab=C3}
C {lab_pin.sym} 1580 30 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -200 0 0 {name=MPD3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -170 0 0 {name=l121 lab=Q3}
C {lab_pin.sym} 1700 -200 0 0 {name=l122 lab=Y3}
C {lab_pin.sym} 1740 -230 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1740 -200 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -100 0 0 {name=MND3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -130 0 0 {name=l125 lab=Q3}
C {lab_pin.sym} 1700 -100 0 0 {name=l126 lab=C3}
C {lab_pin.sym} 1740 -70 0 0 {name=l127 lab=T3}
C {lab_pin.sym} 1740 -100 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=MNE3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 0 {name=l129 lab=T3}
C {lab_pin.sym} 1700 0 0 0 {name=l130 lab=Y3}
C {lab_pin.sym} 1740 30 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1740 0 0 0 {name=l132 lab=VSS}
C {capa.sym} 1720 120 0 0 {name=CWQ3 m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1720 90 0 0 {name=l133 lab=Q3}
C {lab_pin.sym} 1720 150 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -200 0 0 {name=MPI3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -170 0 0 {name=l135 lab=FB}
C {lab_pin.sym} 1900 -200 0 0 {name=l136 lab=Q3}
C {lab_pin.sym} 1940 -230 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1940 -200 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -100 0 0 {name=MNI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -130 0 0 {name=l139 lab=FB}
C {lab_pin.sym} 1900 -100 0 0 {name=l140 lab=Q3}
C {lab_pin.sym} 1940 -70 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1940 -100 0 0 {name=l142 lab=VSS}
C {capa.sym} 1920 0 0 0 {name=CWFB m=1 value=1f footprint=1206 device="estimated wire load: estimated wire load"}
C {lab_pin.sym} 1920 -30 0 0 {name=l143 lab=FB}
C {lab_pin.sym} 1920 30 0 0 {name=l144 lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=CLK}
C {opin.sym} 2200 -400 0 0 {name=p2 lab=FB}
C {iopin.sym} 2200 -370 0 0 {name=p3 lab=VDD}
C {iopin.sym} 2200 -340 0 0 {name=p4 lab=VSS}
