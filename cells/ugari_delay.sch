v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_delay: one differential current-starved stage of the Ugari ring (schematic sizes in um).
TOPOLOGY
- Two current-starved CMOS inverters: MP1/MN1 (INP -> OUTN) and MP2/MN2 (INN -> OUTP); NMOS sources on NS, PMOS sources on PS.
  OUTP-OUTN follows INP-INN: the stage is differentially non-inverting, the ring closes with one crossed connection.
- Cross-coupled pair MP3/MN3 (OUTN -> OUTP), MP4/MN4 (OUTP -> OUTN) on PS/NS: keeps OUTP and OUTN complementary (negative differential conductance).
- Diode-connected inverters MP5/MN5 (on OUTP), MP6/MN6 (on OUTN) on PS/NS: the COMMON-MODE load. For the common mode the pair and the diodes
  are both diodes (together 2.1/4.2 against the 2/4 main inverter: common-mode gain below 1 per stage); for the differential mode the pair
  cancels half of the diodes (net 0.7/1.4 of positive conductance), so the stage keeps a differential gain near 3.
  Why: for the common mode every stage is an inverter and the crossed connection does not invert it, so four stages form a bistable
  common-mode loop. With a weak pair only, the ring held a static common-mode latched state (P0=N0 low, P1=N1 high, ...) at ss_105C_1v71;
  with common-mode load below the main inverter it oscillated with the stage common modes alternating by up to 240 mV, history dependent.
- Starve current into NS (NMOS, to VSS) and out of PS (PMOS, from VDD), equal by construction: offset MNO/MPO (1 unit, always on, gate
  VBNC/VBPC) + band MNBk/MPBk (2^k units, gate VBNC/VBPC) switched by MNSk (gate BANDk) / MPSk (gate BANDBk, local complement MPIk/MNIk),
  BAND0 = LSB + fine MNF/MPF (3 units of the fine gates VBNF/VBPF that the bias cell makes from VCTRL).
- CWP, CWN: estimated wire load on each output net (3 fF each, an ESTIMATE of the route of one tap to the next stage and its buffer).
SIZES AND WHY
- Main inverters NMOS 2/0.15, PMOS 4/0.15 (nfet_01v8, pfet_01v8): minimum length for speed, 2:1 for equal edges; large enough that the
  buffer input (0.42/1.2) and the wire estimate are not the dominant load. No lvt device: the top band exceeds 1.2 GHz at ss_105C_1v71 without.
- Cross-coupled pair 0.7/1.4, diodes 1.4/2.8 (L 0.15): the smallest diodes with which the stage common modes stayed equal (within 10 mV)
  at tt, ss and ff; a stronger pair (0.9/1.8) gave more swing but cut the top band; 1.2/2.4 diodes left a 110 mV common-mode pattern.
  The price is the swing: about 0.5 V peak-to-peak on each output around 0.82 V at tt (the buffer restores it to CMOS levels).
- Starve devices L = 0.3 (2x minimum): lower flicker noise and better matching; unit NMOS 1/0.3, unit PMOS 2/0.3; the bias cell's diodes
  are the same units, so all ratios are device counts (mult). Offset 1 unit: the lowest band stays below 600 MHz at ff_n40C_1v89.
  Fine 3 units (about 1.9 band units over VCTRL 0.4-1.4 V at tt): well above the band step, for overlap of adjacent bands in
  640-800 MHz also where that range falls in band 10 (ss at -40 C: 2 units gave 2.8 %).
- Band switches NMOS 1/0.15 x 2^k, PMOS 2/0.15 x 2^k: full gate drive, small drop against the unit's saturation voltage.
- Band complement inverters 0.42/0.84: static, minimum size.
} -1400 -1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=PS}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=NS}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l9 lab=PS}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 220 -370 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -310 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 180 -280 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 220 -250 0 0 {name=l15 lab=NS}
C {lab_pin.sym} 220 -280 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP3 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l17 lab=PS}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 420 -370 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 420 -400 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MN3 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -310 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 380 -280 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} 420 -250 0 0 {name=l23 lab=NS}
C {lab_pin.sym} 420 -280 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP4 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l25 lab=PS}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 620 -370 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 620 -400 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MN4 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 580 -280 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 620 -250 0 0 {name=l31 lab=NS}
C {lab_pin.sym} 620 -280 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -550 0 0 {name=MP5 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -580 0 0 {name=l33 lab=PS}
C {lab_pin.sym} 380 -550 0 0 {name=l34 lab=OUTP}
C {lab_pin.sym} 420 -520 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 420 -550 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -130 0 0 {name=MN5 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -160 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 380 -130 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 420 -100 0 0 {name=l39 lab=NS}
C {lab_pin.sym} 420 -130 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=MP6 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -580 0 0 {name=l41 lab=PS}
C {lab_pin.sym} 580 -550 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 620 -520 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 620 -550 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -130 0 0 {name=MN6 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -160 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 580 -130 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 620 -100 0 0 {name=l47 lab=NS}
C {lab_pin.sym} 620 -130 0 0 {name=l48 lab=VSS}
C {capa.sym} 800 -340 0 0 {name=CWP m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 -370 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 800 -310 0 0 {name=l50 lab=VSS}
C {capa.sym} 900 -340 0 0 {name=CWN m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 -370 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 900 -310 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=MPO L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -730 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -220 -700 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} -180 -670 0 0 {name=l55 lab=PS}
C {lab_pin.sym} -180 -700 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MPS0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -20 -850 0 0 {name=l58 lab=BANDB0}
C {lab_pin.sym} 20 -820 0 0 {name=l59 lab=XP0}
C {lab_pin.sym} 20 -850 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPB0 L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l61 lab=XP0}
C {lab_pin.sym} -20 -700 0 0 {name=l62 lab=VBPC}
C {lab_pin.sym} 20 -670 0 0 {name=l63 lab=PS}
C {lab_pin.sym} 20 -700 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -850 0 0 {name=MPS1 L=0.15 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -880 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 180 -850 0 0 {name=l66 lab=BANDB1}
C {lab_pin.sym} 220 -820 0 0 {name=l67 lab=XP1}
C {lab_pin.sym} 220 -850 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MPB1 L=0.3 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l69 lab=XP1}
C {lab_pin.sym} 180 -700 0 0 {name=l70 lab=VBPC}
C {lab_pin.sym} 220 -670 0 0 {name=l71 lab=PS}
C {lab_pin.sym} 220 -700 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -850 0 0 {name=MPS2 L=0.15 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -880 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 380 -850 0 0 {name=l74 lab=BANDB2}
C {lab_pin.sym} 420 -820 0 0 {name=l75 lab=XP2}
C {lab_pin.sym} 420 -850 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MPB2 L=0.3 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l77 lab=XP2}
C {lab_pin.sym} 380 -700 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 420 -670 0 0 {name=l79 lab=PS}
C {lab_pin.sym} 420 -700 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -850 0 0 {name=MPS3 L=0.15 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -880 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 580 -850 0 0 {name=l82 lab=BANDB3}
C {lab_pin.sym} 620 -820 0 0 {name=l83 lab=XP3}
C {lab_pin.sym} 620 -850 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MPB3 L=0.3 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l85 lab=XP3}
C {lab_pin.sym} 580 -700 0 0 {name=l86 lab=VBPC}
C {lab_pin.sym} 620 -670 0 0 {name=l87 lab=PS}
C {lab_pin.sym} 620 -700 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MPF L=0.3 W=2.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=l90 lab=VBPF}
C {lab_pin.sym} 820 -670 0 0 {name=l91 lab=PS}
C {lab_pin.sym} 820 -700 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=MNO L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -10 0 0 {name=l93 lab=NS}
C {lab_pin.sym} -220 20 0 0 {name=l94 lab=VBNC}
C {lab_pin.sym} -180 50 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} -180 20 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MNB0 L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l97 lab=NS}
C {lab_pin.sym} -20 20 0 0 {name=l98 lab=VBNC}
C {lab_pin.sym} 20 50 0 0 {name=l99 lab=XN0}
C {lab_pin.sym} 20 20 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 170 0 0 {name=MNS0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 140 0 0 {name=l101 lab=XN0}
C {lab_pin.sym} -20 170 0 0 {name=l102 lab=BAND0}
C {lab_pin.sym} 20 200 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=MNB1 L=0.3 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l105 lab=NS}
C {lab_pin.sym} 180 20 0 0 {name=l106 lab=VBNC}
C {lab_pin.sym} 220 50 0 0 {name=l107 lab=XN1}
C {lab_pin.sym} 220 20 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 170 0 0 {name=MNS1 L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 140 0 0 {name=l109 lab=XN1}
C {lab_pin.sym} 180 170 0 0 {name=l110 lab=BAND1}
C {lab_pin.sym} 220 200 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 220 170 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=MNB2 L=0.3 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l113 lab=NS}
C {lab_pin.sym} 380 20 0 0 {name=l114 lab=VBNC}
C {lab_pin.sym} 420 50 0 0 {name=l115 lab=XN2}
C {lab_pin.sym} 420 20 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 170 0 0 {name=MNS2 L=0.15 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 140 0 0 {name=l117 lab=XN2}
C {lab_pin.sym} 380 170 0 0 {name=l118 lab=BAND2}
C {lab_pin.sym} 420 200 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 420 170 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=MNB3 L=0.3 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -10 0 0 {name=l121 lab=NS}
C {lab_pin.sym} 580 20 0 0 {name=l122 lab=VBNC}
C {lab_pin.sym} 620 50 0 0 {name=l123 lab=XN3}
C {lab_pin.sym} 620 20 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 170 0 0 {name=MNS3 L=0.15 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 140 0 0 {name=l125 lab=XN3}
C {lab_pin.sym} 580 170 0 0 {name=l126 lab=BAND3}
C {lab_pin.sym} 620 200 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 620 170 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 20 0 0 {name=MNF L=0.3 W=1.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -10 0 0 {name=l129 lab=NS}
C {lab_pin.sym} 780 20 0 0 {name=l130 lab=VBNF}
C {lab_pin.sym} 820 50 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 820 20 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} -20 420 0 0 {name=l134 lab=BAND0}
C {lab_pin.sym} 20 450 0 0 {name=l135 lab=BANDB0}
C {lab_pin.sym} 20 420 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l137 lab=BANDB0}
C {lab_pin.sym} -20 540 0 0 {name=l138 lab=BAND0}
C {lab_pin.sym} 20 570 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 180 420 0 0 {name=l142 lab=BAND1}
C {lab_pin.sym} 220 450 0 0 {name=l143 lab=BANDB1}
C {lab_pin.sym} 220 420 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l145 lab=BANDB1}
C {lab_pin.sym} 180 540 0 0 {name=l146 lab=BAND1}
C {lab_pin.sym} 220 570 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 220 540 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 380 420 0 0 {name=l150 lab=BAND2}
C {lab_pin.sym} 420 450 0 0 {name=l151 lab=BANDB2}
C {lab_pin.sym} 420 420 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l153 lab=BANDB2}
C {lab_pin.sym} 380 540 0 0 {name=l154 lab=BAND2}
C {lab_pin.sym} 420 570 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 420 540 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 580 420 0 0 {name=l158 lab=BAND3}
C {lab_pin.sym} 620 450 0 0 {name=l159 lab=BANDB3}
C {lab_pin.sym} 620 420 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l161 lab=BANDB3}
C {lab_pin.sym} 580 540 0 0 {name=l162 lab=BAND3}
C {lab_pin.sym} 620 570 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 620 540 0 0 {name=l164 lab=VSS}
C {ipin.sym} -700 -800 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -760 0 0 {name=p2 lab=INN}
C {opin.sym} -500 -720 0 0 {name=p3 lab=OUTP}
C {opin.sym} -500 -680 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -700 -640 0 0 {name=p5 lab=BAND0}
C {ipin.sym} -700 -600 0 0 {name=p6 lab=BAND1}
C {ipin.sym} -700 -560 0 0 {name=p7 lab=BAND2}
C {ipin.sym} -700 -520 0 0 {name=p8 lab=BAND3}
C {ipin.sym} -700 -480 0 0 {name=p9 lab=VBNF}
C {ipin.sym} -700 -440 0 0 {name=p10 lab=VBPF}
C {ipin.sym} -700 -400 0 0 {name=p11 lab=VBNC}
C {ipin.sym} -700 -360 0 0 {name=p12 lab=VBPC}
C {iopin.sym} -500 -320 0 0 {name=p13 lab=VDD}
C {iopin.sym} -500 -280 0 0 {name=p14 lab=VSS}
