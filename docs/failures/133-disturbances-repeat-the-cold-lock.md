# 133 Each disturbance run of the model repeated the whole cold lock

**Seen.** The model bench's five runs of REF's disturbances (REF half a cycle late and early,
1 % up and down, stopped for 2 us) cost 326 to 335 CPU s each at tt_025C_1v80 (signoff sim of
the model bench, the model at its 10 ps step), more than each logic run (211 to 216 CPU s), and
ran at tt only (model_run.DISTURB_CORNERS): at every corner they would have added about 55
single-core minutes to a CI run. Each run reset the logic and waited until 40.5 us for the
disturbance, although the cold lock with its trim search ended by about 21 us.

**Cause.** Each disturbance run went through the cold lock from reset (band search, loop
closing, the main ring's trim search over up to 512 REF cycles a bit, INJ_EN), the same cold
lock that the bench's four logic runs already make and measure, so that the disturbance was
applied to a locked loop; 40.5 us left room for the slowest cold lock.

**Fix.** A disturbance run starts from lock: the rings at their lock phases, VCTRL and C1 at
the tuning search's VCTRL, and the band and trim code that the logic chose in the bench's own
cold lock with the same MOFF (run s0 for +2 %, s1 for -2 %) written to its override registers
(BAND_OVR and TRIM, bit 7) at REF's rising edges at 85 and 95 ns, after reset. The logic goes from PRE to
CLOSE and from its lock windows to LOCKED without a band or trim search (INJ_EN at 3.46 us at
tt), and the disturbance comes at 6 us. The register port is driven through
model/ugari_ctrl_cosim.sv's input vector (19 bits). With the model's PFD in the phase domain
(failure note 130) a disturbance run of 12 to 14 us costs about 5 CPU s, and the five run at
every corner.
