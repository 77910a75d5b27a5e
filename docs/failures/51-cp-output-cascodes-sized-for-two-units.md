# 51 Up and down currents of the band-weighted pump 4 to 6 % apart at ss, band 5

**Seen.** DC up and down currents of ugari_cp (UP or DN held on, CP_EN high, VCTRL from a
source, ugari_bias for CPB; schematic) at ss_105C_1v71, band 5: with the (0.75 + BAND)
weights 38.33 / 35.90 uA at 0.4 V, 38.21 / 36.44 uA at 0.9 V, 34.43 / 36.63 uA at 1.4 V
(+6.5, +4.7, -6.2 %); with the (1 + 0.75 BAND) weights and the same cascodes 32.31 / 30.70,
32.26 / 31.07, 30.18 / 31.19 uA (+5.1, +3.8, -3.3 %). At tt bands 1 and 2 and at ff band 0
the same pump matched within 1.3 %.

**Cause.** The output cascodes and steering switches were still sized for the 2-unit pump
(mult 2), while the reference branch that sets the PMOS side (MNR, MNRS, MNRC into MPD) carries
one unit through one cascode. At 4.75 units the output cascode runs at 2.4 times the reference
cascode's current density: its larger Vgs put the mirrors' drain node NC at 0.204 V against
the reference's NRC at 0.267 V (operating point, ss band 5, VCTRL 0.9 V), and the W 2 L 1
mirror, near the edge of saturation there, gives a few per cent less (a single unit gives
8.24 uA at 0.2 V drain against 8.70 uA at 0.3 V at tt). The PMOS side loses less. At the top
of the range the PMOS side's headroom takes over (1.4 V: up below down).

**Fix.** Output cascodes (MNCO, MNCD, MPCO, MPCD) and steering switches (MNSO, MNSD, MPSO,
MPSD) at mult 3: ss band 5 32.76 / 31.94, 32.74 / 32.18, 31.91 / 32.25 uA (+2.5, +1.7,
-1.1 %); every band in use within 2.5 % over 0.4 .. 1.4 V (docs/loopctl.md). Mult 4 gave
+1.2 % at ss band 5 but -1.9 % at ff band 0 and -2.1 % at ss band 3 (1.4 V), with more charge
shared at each switching event (failure note 23); mult 3 costs 3 to 8 % of the charge gain
against mult 2 (tt band 2 20.50 -> 18.90 uA, benches/cp_gain.sp) and raises the zero-offset
charge (tt band 2 +1.18 -> +1.41 fC a cycle), which the filter's re-centring takes up. Not
done: cascodes switched with the band, which would hold the current density equal in every band.

**Run.** Scratch DC decks /tmp/work/pumpw/dc/{old,w1,c3,c4}_{tt,ss,ff}.sp (writer gen.py,
summary summ.py), operating point /tmp/work/pumpw/dc/op_ss.sp; tt_025C_1v80, ss_105C_1v71,
ff_n40C_1v89 models with the corner's temperature; schematic. Charge gain:
benches/cp_gain.sp through ugari_meas/pump.py, /tmp/work/pumpw/cpg/{w1,d}/ (schematic).
