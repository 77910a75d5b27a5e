# 26: charge-pump unit unlike the bias cell's CPB diode

**Seen.** The charge pump's NMOS unit had been sized W 16 L 4 nf 4 against a bench diode of
the same size; the bias cell's CPB diode is an nfet W 2 L 1. With the bias cell's device the
ratio would not be 1:1 per unit. Moving the CP's mirror to W 2 L 1 first gave 32.8 uA from
4 units at tt (18 % low) (transistor-level simulation of the schematic).

**Cause.** A mirror copies a current only between equal devices; and with W 2 L 1 the
overdrive is larger, so with the old cascode bias the mirror's drain (NC = 0.185 V) sat in
triode.

**Fix.** Mirror units equal to the CPB diode (W 2 L 1, x4 on the output, x1 in the PMOS
reference), cascode-bias diode narrowed to W 1 L 2 so that NC sits near 0.3 V: 36.6 uA up
and down at 0.9 V, tt.

**Run.** /tmp/run_loopctl/cp_dc_{tt,ss,ff}.sp with the bench diode W 2 L 1.
