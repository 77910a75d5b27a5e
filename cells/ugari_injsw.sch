v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ugari_injsw: the pulse switch that shorts P and N while PULSE is high (schematic sizes in um).
TOPOLOGY
- Transmission gate MNSW (NMOS, gate PULSE) parallel MPSW (PMOS, gate PULSEB) between P and N, with the local inverter MPI/MNI making
  PULSEB. The transmission gate conducts at any common mode of P and N (the ring's outputs sit near 0.8 V, where a lone NMOS would be weak
  at ss and a lone PMOS at ff).
- In the replica ring the same cell sits on the same stage with PULSE tied to VSS: the same junction load, never conducting.
SIZES AND WHY
- MNSW 4/0.15 (nf 2), MPSW 8/0.15 (nf 2), twice the switch of the starved stage before, as the stage's main devices are twice as
  wide: on the sink-fed stage the 2/4 switch held 640 MHz injection-locked from -0.625 % to at least +1 % at tt, the 4/8 switch from
  -0.75 % to at least +1 % (injection bench, signoff sim at tt_025C_1v80, schematic); it adds junction load to stage 3 of both rings.
- Inverter 0.5/1.0: drives the PMOS gate in a few tens of ps.
} -900 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNSW L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=P}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PULSE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPSW L=0.15 W=8.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=P}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PULSEB}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=N}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -60 0 0 {name=MPI L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -320 -60 0 0 {name=l10 lab=PULSE}
C {lab_pin.sym} -280 -30 0 0 {name=l11 lab=PULSEB}
C {lab_pin.sym} -280 -60 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 60 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l13 lab=PULSEB}
C {lab_pin.sym} -320 60 0 0 {name=l14 lab=PULSE}
C {lab_pin.sym} -280 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -280 60 0 0 {name=l16 lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=P}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=N}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=PULSE}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
