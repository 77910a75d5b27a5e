# 131 With a coarse time step the model's FB edges fell on the wrong side of REF's

**Seen.** The model with its PFD and pump in the phase domain (failure note 130) and the
divider's delay still an XSPICE buffer after FB's adc_bridge, the four logic runs at
tt_025C_1v80 (block parameters of a scratch signoff sim of the model bench, schematic; model)
at largest time steps of 1, 0.5 and 0.25 ns: run s0 chose trim 44, 42 and 44 and read a cold
lock of 17.88, 21.05 and 18.07 us; the worst cold lock of the four read 21.71 us at 0.5 ns
and 21.11 us at 0.25 ns (s2 and s1). The disturbance ref_early (REF half a cycle earlier, trim 84) read `locked` falling
34 ns after the disturbance and a slip of -720 output degrees at 0.25 and 0.5 ns, `locked`
high and +180 degrees at 0.1 and 1 ns.

**Cause.** An adc_bridge puts an edge at the first time point past its crossing. In lock FB's
edge lies Q0 / I_CP, about 50 ps, before REF's, so its crossing (T_DIV, 280 ps, before that)
fell in the step before REF's edge, and with steps of up to 1 ns the bridge saw it at any time
point up to REF's edge: FB's edge then came T_DIV later, after REF's. The logic counts FB and
MFB in windows of REF cycles through synchronisers, where only an edge's order against REF's
decides a count, so the trim search's undecided spans and the lock windows after a half-cycle
jump of REF (FB's edge at REF's) turned on the time step.

**Fix.** The divider's delay is in FB's and MFB's analog phase (phi_FB = f_REF (t - T_DIV) +
phi_ref + (theta_r - T_DIV DF_r) / N), and the bridge's output is FB. REF's edges are
breakpoints, so a crossing before REF's edge is seen at or before that edge's time point and
its event (1 ps after) precedes REF's (2 ps after the edge). At 1 and 0.25 ns the four logic
runs then gave the earlier model's figures at its 10 ps step (s0..s3: trim 42, 84, 44, 86;
cold lock 21.047, 18.109, 18.896, 20.887 us; relock 1.351, 1.379, 1.360, 1.352 us; the earlier
model 21.046, 18.107, 18.898, 20.888 and 1.351, 1.379, 1.359, 1.352), s0 the same at 2 ns, and
ref_early the same figures at 0.1, 0.25, 0.5 and 1 ns (recovered 0.862 us, `locked` high,
+180 degrees). The model's largest step is 1 ns.
