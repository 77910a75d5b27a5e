# Test inputs of tests/test_flow.py (hand-written)

- `figures_*.rpt`: reports in the form of flow/final_figures.tcl's ugari_figures.rpt: known
  figures, the same with the corners' worst slacks swapped, negative slacks, a corner missing,
  a report cut short and a garbled number.
- `drc_*.rpt`: the detailed router's DRC report (`detailed_route -output_drc`): empty (a
  clean route), three records, and a record without its bbox line.
- `route_log_known.log`: the detailed router's iteration counts, as in its log.
