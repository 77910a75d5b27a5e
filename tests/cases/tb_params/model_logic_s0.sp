* a test deck of the model bench's form (tests/test_tb_params.py)
.param FREF=100000000
.model ringr ugari_ring_phase F0=330000000 F1=400000000 F2=470000000 F3=540000000 F4=610000000 F5=680000000 F6=750000000 F7=820000000 F8=890000000 F9=960000000 F10=1030000000 F11=1100000000 F12=1170000000 F13=1240000000 F14=1310000000 F15=1380000000 V1=0.66 R1=0.94 V2=0.78 R2=0.97 V3=0.9 R3=1 V4=1.02 R4=1.03 V5=1.14 R5=1.065 FNOM=800000000 VDD=1.8 VMID=0.9 F_OFF=0
.model ringm ugari_ring_phase F0=330000000 F1=400000000 F2=470000000 F3=540000000 F4=610000000 F5=680000000 F6=750000000 F7=820000000 F8=890000000 F9=960000000 F10=1030000000 F11=1100000000 F12=1170000000 F13=1240000000 F14=1310000000 F15=1380000000 V1=0.66 R1=0.94 V2=0.78 R2=0.97 V3=0.9 R3=1 V4=1.02 R4=1.03 V5=1.14 R5=1.065 FNOM=800000000 VDD=1.8 VMID=0.9 F_OFF=0 K_LOW=1e7 K_HIGH=7e6
