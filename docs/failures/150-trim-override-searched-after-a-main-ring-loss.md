# 150 A main-ring loss with the trim override on started a search that could not change the code

**Seen.** Read in ugari_seq (commit 9eaba3f): LOCKCHK honoured the trim override (LOCKED
without a search), but LOCKED's main-ring loss of lock went to TSET whatever the override.
With the override on, `mtrim` is the override's code, so no trial code of that search reached
the ring: every trial read the same md, the search ran to code 0 or 127, set trim_fail and
cal_fail and ended in FAIL, which only a restart leaves. The logic bench's new case (the
override written 64 or more steps from the searched code while locked) run against the
ugari_seq of 9eaba3f, with the bench and loop model of this change: 10 failed checks (one
trim search, FAIL and cal_fail, INJ_EN and CP_EN low, no relock after the override was
cleared). A second new case (the override written during the trim search, then cleared)
against the same ugari_seq: 2 failed checks (the trim marked valid from a search that read
the override's code, and no new search once the override was cleared).

**Cause.** The main-ring loss branch of LOCKED did not test the override; the search it
started can't act through an overridden `mtrim`. TSET and TRIM did not test it either: an
override written during a search left the search running on readings of the override's code.

**Fix.** With the override on, a main-ring loss makes no search: the new state MHOLD (14)
keeps INJ_EN and CP_EN high, drops locked, sets main_loss (not trim_fail or cal_fail), reads
the main ring's windows on, and returns to LOCKED after lock_n good windows in a row; the
override cleared with no searched code kept starts the search (from LOCKED or MHOLD), and the
override set during a search ends it (LOCKED, the trim not valid). Logic
bench case trim_override_far_off_while_locked (signoff sim at tt_025C_1v80, RTL, run named in
rtl/README.md): searched code 52, override 127 written while locked: locked low 0.20 us later,
no search, no FAIL, MHOLD for 10 us with the override on `mtrim`; the override cleared: code
52 back and locked again 0.68 us later with the main ring held. Case
trim_override_during_search: locked with the override's code 31; the override cleared: a new
search, code 32, locked 5.67 us later.
