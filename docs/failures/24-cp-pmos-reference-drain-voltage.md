# 24: up current 2 % low, PMOS reference diode at another drain voltage

**Seen.** DC bench of the steering charge pump: up current 2 % below down current over the
whole control range at every corner (-2.2 % tt, -3.0 % ss at 1.4 V) (transistor-level
simulation of the schematic).

**Cause.** The PMOS diode sat at a source-drain voltage of 1.17 V, the output mirror at
0.31 V (below its cascode); channel-length modulation made the copy smaller.

**Fix.** The reference diode got the same switch and cascode as an up unit (wide-swing
cascode mirror, diode taken from the cascode's drain): mismatch -0.4 .. +0.2 % at tt.

**Run.** /tmp/run_loopctl/cp_dc_{tt,ss,ff}.sp.
