# 22: self-biased cascode bias found its zero-current state

**Seen.** DC bench, tt at 105 C: the charge pump delivered 0 uA up and down at every
VCTRL, while the same deck at -40 and 25 C gave 37 uA (transistor-level simulation of the
schematic).

**Cause.** The NMOS cascode gate VNC came from a PMOS copy of VBP, and VBP came from a
reference branch that itself runs through a cascode gated by VNC: a loop with a stable
state at zero current, which the operating-point solver found at 105 C.

**Fix.** VNC (and later VBPC) from a kit resistor into a diode-connected device, switched
by CP_EN: no loop, no second state.

**Run.** /tmp/run_loopctl/cp_dc_tt.sp at 105 C (tt, 1.8 V).
