* a schematic ugari_rings: two ugari_ring instances (written for tests/test_jitter_bench.py)
.subckt ugari_rings MP0 MN0 RP0 RN0 PULSE VBNR VDD VSS
XMAIN MP0 MN0 PULSE VBNR VDD VSS ugari_ring
XREPL RP0 RN0 VSS VBNR VDD VSS ugari_ring
.ends ugari_rings
