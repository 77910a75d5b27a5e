# 62 Open-loop first run too short at ff

**Seen.** `signoff run`, loop bench at ff_n40C_1v89: "the divider gave no FB edge between 20
and 40 ns with the loop open"; the ring oscillated (0.24 V peak-to-peak per side) but the
replica's buffer first toggled at about 41 ns.

**Cause.** At ff and -40 C the ring's swing is smallest and the buffers' series-capacitor
bias takes longest to settle after the start.

**Fix.** First run 70 ns long, REF placed against the first FB edge after 50 ns.

**Run.** build/signoff/ugari/spec/loop/ff_n40C_1v89 (signoff run, schematic) and a copy with
the ring taps saved in /tmp/run_ff.
