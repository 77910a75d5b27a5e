# 08 Band unit current half of the intended value

**Seen.** The first bias cell gave 8.7 uA per band unit and 7.2 uA of fine current at VCTRL = 1.4 V
(tt_025C_1v80) where 15 uA was intended; the ring's top band reached only 1.28 GHz.

**Cause.** The resistors were sized for 2 kohm per square of xhigh poly; with its end
resistance a 0.35 um resistor of a few um gives close to 3 kohm per square, and the starve
diodes (1/0.3 um) need about 0.85 V of Vgs, not 0.65 V.

**Fix.** RREF and RVI re-sized from a DC run of the bias cell with unit copies of the ring's
starve devices as probes: RREF L = 2.85 um (17.9 uA per NMOS unit at tt), RVI L = 5.9 um
(11.5 uA per fine diode at 1.4 V); CPB mirror 0.86/0.3 um for 10.0 uA.

**Run.** Scratch DC run of ugari_bias with probe devices (tt_025C_1v80, schematic).
