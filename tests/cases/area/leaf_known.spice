* test case of tests/test_area.py (hand-written): two leaves and a level above them, with
* known device areas (um2):
*   leaf_a: MN 1 x 0.5 x 2 = 1.0, MP (W = 4 over nf = 2) 4 x 0.15 x 1 = 0.6, C1 10 x 10 = 100,
*           R1 0.35 x 20 = 7.0, CW (a wire load) 0: 108.6
*   leaf_b: MN 2 x 1 x 3 = 6.0, R2 (W given) 1 x 5 x 2 = 10: 16.0
*   top: leaf_a twice (m = 2) and leaf_b once: 2 x 108.6 + 16.0 = 233.2
.subckt leaf_a A B VDD VSS
*.PININFO A:I B:O
XMN B A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=2 m=2
XMP B A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 mult=1 m=1
XC1 B VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1
CW B VSS 2f m=1
.ends
.subckt leaf_b A B VDD VSS
XMN B A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=3 m=3
XR2 A B VSS sky130_fd_pr__res_high_po W=1 L=5 mult=2 m=2
.ends
.subckt top IN OUT VDD VSS
xa1 IN MID VDD VSS leaf_a m=2
xb1 MID OUT VDD VSS leaf_b
.ends
