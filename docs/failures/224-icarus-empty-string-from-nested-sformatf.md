# 224 A case line printed an empty description from a $sformatf inside a conditional

**Seen.** The same first runs of the Q trim range cases (note 223): each case's line began
"pass, : code 0 after the search ..." where it should have named the error or the stuck
comparator ("e0 12.0 deg", "comparator stuck at 1"); no check depends on it.

**Cause.** The description was passed to the line's `%s` as a conditional expression whose two
branches were each a `$sformatf` call; Icarus 13.0 gave the `%s` an empty string.

**Fix.** The description is formatted into a string variable first, by an if / else, and that
variable passed to `%s`: the lines read "e0 12.0 deg: code 0 ...", "comparator stuck at 1:
code 0 ..." (signoff sim of the logic bench at tt_025C_1v80 on commit 3fc0346, RTL).
