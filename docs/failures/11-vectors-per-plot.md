# 11 Start-up bench lost its reference period after the first run

**Seen.** In benches/ring_startup.sp the injection runs printed empty values
(`f_over_8fref` with nothing after it, `err_130ns_pct` empty).

**Cause.** A `let` vector belongs to the plot of the run that was current when it was made;
after the next `tran` the new plot is current and the old vector (the reference period
computed from run 1) is not found.

**Fix.** The reference periods are kept as `set` variables (`set tr0v = "$&tr0"`), which live
outside the plots, and used as `$tr0v`.

**Run.** benches/ring_startup.sp at tt_025C_1v80 (schematic).
