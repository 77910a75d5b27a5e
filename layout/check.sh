#!/bin/sh
# Checks of the drawn cells of the rings, the sink-fed delay stage (ugari_delay), the injection
# switch (ugari_injsw) and the current sink (ugari_sink); every output goes to build/layout/. Run
# from anywhere, after `make netlists`:
#   sh layout/check.sh
# 1 draw the cells (layout/ugari_rings.tcl); for each cell 2 Magic DRC drc(full) and extraction
# (no resistance): for LVS the cell as drawn, for the capacitances a flattened copy with every
# coupling kept (cthresh 0), 3 netgen LVS against build/CELL.spice (the stage's without its
# estimated wire loads CWP/CWN/CPN), 4 the kit's KLayout DRC deck (feol, beol, offgrid) on the GDS;
# 5 the stage's tap capacitances (layout/tapcap.py), 6 the switch's off-state terminal capacitances:
# one ngspice AC run of its flat extraction (devices with their extracted junctions, and the wire
# capacitors) at 800 MHz, tt models, 1.8 V, P and N at 0.8 V, PULSE at VSS, read with the wire
# capacitors by layout/tapcap.py --switch, which adds them to the stage's taps; 7 the sink's NS node:
# its wire capacitance from the flat extraction, and two ngspice runs (an op, then AC at 1.6 GHz,
# twice 800 MHz, as NS moves at twice the ring's frequency) of the flat extraction and of the
# schematic's netlist, tt models, 25 C, VDD 1.8 V, VBNR 0.7 V, NS 0.45 V, code 64 (T6 high, the
# replica's code): the sink's current and NS's whole capacitance, read by layout/sinkcap.py.
# netgen keeps shorted dummies (drain, gate
# and source on one net) as devices: they are dropped before the comparison. One summary line per
# check at the end; exit status non-zero unless every DRC count is 0, every LVS run matches
# uniquely and the capacitances were read.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/layout
CELLS="ugari_delay ugari_injsw ugari_sink"
mkdir -p "$OUT"
cd "$OUT"
for cell in $CELLS; do
  rm -f $cell.mag $cell.gds $cell.magic_drc.txt $cell.lvs.spice $cell.cext.spice $cell.lvs_report.txt \
    $cell.klayout_drc.lyrdb
done
rm -f draw.log tap_caps.txt switch_caps.txt ugari_injsw.ac.log sink_caps.txt ugari_sink.ac_lay.log ugari_sink.ac_sch.log
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC="nice -n 19 magic -dnull -noconsole -rcfile $RC"
PY=${PYTHON:-python3}

# 1 draw
$MAGIC "$ROOT/layout/ugari_rings.tcl" > draw.log 2>&1

# 2-4 for each cell: Magic DRC (full rules) on the saved cell, extraction, LVS, the KLayout deck.
# Every file of a cell is named after it (CELL.magic_drc.txt, CELL.lvs_report.txt, ...).
check_cell() {
  cell=$1
  # 2 Magic DRC and extraction: the cell as drawn for LVS, a flattened copy with every
  # coupling kept (cthresh 0) for the capacitances
  cat > $cell.check.tcl <<TCL
load $cell
select top cell
expand
drc style drc(full)
drc check
drc catchup
puts "MAGIC_DRC_COUNT [drc list count total]"
set f [open $cell.magic_drc.txt w]
foreach {why boxes} [drc listall why] { puts \$f "[llength \$boxes] \$why" }
close \$f
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $cell.lvs.spice
flatten ${cell}_flat
load ${cell}_flat
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.cext.spice
quit -noprompt
TCL
  $MAGIC $cell.check.tcl > $cell.check.log 2>&1
  NDRC=$(awk '/^MAGIC_DRC_COUNT/ {print $2}' $cell.check.log)
  # 3 LVS against the xschem netlist without the estimated wire loads (the drawn wires replace
  # them). netgen keeps shorted dummies (drain, gate and source on one net: the stage's and the
  # switch's on their rail, the sink's dummy fingers on their outer strip's net) as devices: they
  # are dropped first.
  grep -v -E '^C(WP|WN|PN) ' "$ROOT/build/$cell.spice" > $cell.ref.spice
  if [ -s $cell.lvs.spice ]; then
    awk '!($1 ~ /^X/ && $2 == $3 && $3 == $4)' $cell.lvs.spice > $cell.lvs.nodummy.spice
    NDUMMY=$(( $(grep -c '^X' $cell.lvs.spice) - $(grep -c '^X' $cell.lvs.nodummy.spice) ))
    nice -n 19 netgen -batch lvs "$cell.lvs.nodummy.spice $cell" "$cell.ref.spice $cell" \
      $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $cell.lvs_report.txt > $cell.netgen.log 2>&1
  else NDUMMY=missing; fi
  if [ -f $cell.lvs_report.txt ] && grep -q "Netlists match uniquely" $cell.lvs_report.txt; then LVS="match uniquely"
  elif [ -f $cell.lvs_report.txt ] && grep -q "Netlists match" $cell.lvs_report.txt; then LVS="match (not uniquely)"
  else LVS="NO MATCH (see build/layout/$cell.lvs_report.txt)"; fi
  # 4 the kit's KLayout deck
  nice -n 19 klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$cell.gds \
    -rd top_cell=$cell -rd report=$cell.klayout_drc.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 > $cell.klayout_drc.log 2>&1
  if [ -f $cell.klayout_drc.lyrdb ]; then NKL=$(grep -c '<item>' $cell.klayout_drc.lyrdb); else NKL=missing; fi
  SUMMARY="$SUMMARY
SUMMARY $cell size: $(grep "^SIZE $cell:" draw.log | sed 's/^SIZE [^:]*: //' || true)
SUMMARY $cell magic_drc_full = ${NDRC:-missing}
SUMMARY $cell lvs (netgen, $NDUMMY shorted dummies dropped): $LVS
SUMMARY $cell klayout_drc_items = $NKL"
  [ "${NDRC:-missing}" = 0 ] && [ "$NKL" = 0 ] && [ "$LVS" = "match uniquely" ] || FAIL=1
}
SUMMARY=""; FAIL=0
for cell in $CELLS; do
  [ -s "$ROOT/build/$cell.spice" ] || { echo "layout: error: no build/$cell.spice (run make netlists)" >&2; exit 1; }
  [ -s $cell.gds ] && [ -s $cell.mag ] || { echo "layout: error: the script drew no $cell (see build/layout/draw.log)" >&2; exit 1; }
  check_cell $cell
done

# 5 the stage's tap nets' capacitances from its capacitance-only netlist
$PY "$ROOT/layout/tapcap.py" ugari_delay.cext.spice > tap_caps.txt 2> tapcap.err
CAPRC=$?
cat tap_caps.txt tapcap.err

# 6 the switch's off-state capacitances: AC runs of its flat extraction, P driven with N held and
# N driven with P held (each terminal's total and the pair's coupling)
SUBCKT=$(awk 'tolower($1) == ".subckt" {print $2; exit}' ugari_injsw.cext.spice 2>/dev/null)
cat > ugari_injsw.ac.sp <<SP
* Off-state terminal capacitances of the drawn ugari_injsw (written by layout/check.sh)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ugari_injsw.cext.spice
.param vcm=0.8
X1 P N PULSE VDD VSS ${SUBCKT:-missing}
VDD VDD 0 1.8
VSS VSS 0 0
VPU PULSE 0 0
VP P 0 DC {vcm} AC 1
VN N 0 DC {vcm} AC 0
.temp 25
.control
set num_threads=1
ac lin 1 800e6 800e6
let c_pp = -imag(i(vp))/(2*pi*800e6)
let c_np = -imag(i(vn))/(2*pi*800e6)
print c_pp c_np
alter vp acmag=0
alter vn acmag=1
ac lin 1 800e6 800e6
let c_nn = -imag(i(vn))/(2*pi*800e6)
let c_pn = -imag(i(vp))/(2*pi*800e6)
print c_nn c_pn
quit
.endc
.end
SP
nice -n 19 ngspice -b ugari_injsw.ac.sp > ugari_injsw.ac.log 2>&1
$PY "$ROOT/layout/tapcap.py" --switch ugari_injsw.cext.spice ugari_injsw.ac.log ugari_delay.cext.spice \
  > switch_caps.txt 2> switchcap.err
SWRC=$?
cat switch_caps.txt switchcap.err

# 7 the sink's NS node: its wire capacitance from the flat extraction; its current and whole
# capacitance from an op and an AC run of the extraction and of the schematic's netlist
SKSUB=$(awk 'tolower($1) == ".subckt" {print $2; exit}' ugari_sink.cext.spice 2>/dev/null)
for view in lay sch; do
  if [ $view = lay ]; then NET=ugari_sink.cext.spice; SUB=${SKSUB:-missing}; else NET="$ROOT/build/ugari_sink.spice"; SUB=ugari_sink; fi
  cat > ugari_sink.ac_$view.sp <<SP
* The sink's current and NS's capacitance (written by layout/check.sh): $NET
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $NET
X1 NS VBNR T0 T1 T2 T3 T4 T5 T6 VDD VSS $SUB
VDD VDD 0 1.8
VSS VSS 0 0
VB VBNR 0 0.7
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
VT5 T5 0 0
VT6 T6 0 1.8
VNS NS 0 DC 0.45 AC 1
.temp 25
.control
set num_threads=1
op
print i(vns)
ac lin 1 1.6e9 1.6e9
let c_ns = -imag(i(vns))/(2*pi*1.6e9)
print c_ns
quit
.endc
.end
SP
  nice -n 19 ngspice -b ugari_sink.ac_$view.sp > ugari_sink.ac_$view.log 2>&1
done
$PY "$ROOT/layout/sinkcap.py" ugari_sink.cext.spice ugari_sink.ac_lay.log ugari_sink.ac_sch.log > sink_caps.txt 2> sinkcap.err
SKRC=$?
cat sink_caps.txt sinkcap.err

echo "$SUMMARY" | sed '/^$/d'
echo "SUMMARY ugari_delay tap capacitance: $(grep '^effective' tap_caps.txt || echo missing)"
grep '^stage 3' switch_caps.txt | sed 's/^/SUMMARY ugari_injsw on /' | grep . || echo "SUMMARY ugari_injsw on stage 3: missing"
grep . sink_caps.txt | sed 's/^/SUMMARY ugari_sink NS: /' | grep . || echo "SUMMARY ugari_sink NS: missing"

[ "$FAIL" = 0 ] && [ "$CAPRC" = 0 ] && [ "$SWRC" = 0 ] && [ "$SKRC" = 0 ] || {
  echo "layout: error: a check failed or did not run (see the SUMMARY lines above)" >&2; exit 1; }
