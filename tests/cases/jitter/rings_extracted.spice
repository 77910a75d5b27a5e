* a flat extraction of ugari_rings with the replica's NS labelled NSR (written for tests/test_jitter_bench.py)
.subckt ugari_rings MP0 MN0 RP0 RN0 PULSE VBNR VDD VSS
X8 NSR VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 M=96
X9 NSM VBNR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 M=96
.ends
