#!/bin/sh
# Checks of the drawn delay stage (ugari_delay, sink-fed); every output goes to build/layout/.
# Run from anywhere, after `make netlists`:
#   sh layout/check.sh
# 1 draw (layout/ugari_rings.tcl), 2 Magic DRC drc(full) and extraction (no resistance): for LVS the
# cell as drawn, for the capacitances a flattened copy with every coupling kept (cthresh 0),
# 3 netgen LVS against build/ugari_delay.spice without its estimated wire loads CWP/CWN/CPN,
# 4 the kit's KLayout DRC deck (feol, beol, offgrid) on the GDS, 5 the tap nets' capacitances
# (layout/tapcap.py). One summary line per check at the end; exit status non-zero unless both DRC
# counts are 0, LVS matches uniquely and the capacitances were read.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/layout
REF=$ROOT/build/ugari_delay.spice
[ -s "$REF" ] || { echo "layout: error: no $REF (run make netlists)" >&2; exit 1; }
mkdir -p "$OUT"
cd "$OUT"
rm -f draw.log check.log magic_drc.txt ugari_delay.lvs.spice ugari_delay.cext.spice lvs_report.txt \
  klayout_drc.lyrdb tap_caps.txt
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC="nice -n 19 magic -dnull -noconsole -rcfile $RC"
PY=${PYTHON:-python3}

# 1 draw
$MAGIC "$ROOT/layout/ugari_rings.tcl" > draw.log 2>&1
SIZE=$(grep '^SIZE:' draw.log)

# 2 Magic DRC (full rules) on the saved cell, then extraction
cat > check.tcl <<'TCL'
load ugari_delay
select top cell
expand
drc style drc(full)
drc check
drc catchup
puts "MAGIC_DRC_COUNT [drc list count total]"
set f [open magic_drc.txt w]
foreach {why boxes} [drc listall why] { puts $f "[llength $boxes] $why" }
close $f
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o ugari_delay.lvs.spice
# capacitances from a flattened copy (every device cell's wiring and the stage's in one extraction)
flatten ugari_delay_flat
load ugari_delay_flat
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ugari_delay.cext.spice
quit -noprompt
TCL
$MAGIC check.tcl > check.log 2>&1
NDRC=$(awk '/^MAGIC_DRC_COUNT/ {print $2}' check.log)

# 3 LVS against the xschem netlist without the estimated wire loads (the drawn wires replace them).
# netgen keeps shorted dummies (every terminal on one net) as devices: they are dropped first.
grep -v -E '^C(WP|WN|PN) ' "$REF" > ugari_delay.ref.spice
if [ -s ugari_delay.lvs.spice ]; then
  awk '!($1 ~ /^X/ && $2 == $3 && $3 == $4 && $4 == $5)' ugari_delay.lvs.spice > ugari_delay.lvs.nodummy.spice
  NDUMMY=$(( $(grep -c '^X' ugari_delay.lvs.spice) - $(grep -c '^X' ugari_delay.lvs.nodummy.spice) ))
  nice -n 19 netgen -batch lvs "ugari_delay.lvs.nodummy.spice ugari_delay" "ugari_delay.ref.spice ugari_delay" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_report.txt > netgen.log 2>&1
else NDUMMY=missing; fi
if [ -f lvs_report.txt ] && grep -q "Netlists match uniquely" lvs_report.txt; then LVS="match uniquely"
elif [ -f lvs_report.txt ] && grep -q "Netlists match" lvs_report.txt; then LVS="match (not uniquely)"
else LVS="NO MATCH (see build/layout/lvs_report.txt)"; fi

# 4 the kit's KLayout deck
nice -n 19 klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=ugari_delay.gds \
  -rd top_cell=ugari_delay -rd report=klayout_drc.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 > klayout_drc.log 2>&1
if [ -f klayout_drc.lyrdb ]; then NKL=$(grep -c '<item>' klayout_drc.lyrdb); else NKL=missing; fi

# 5 the tap nets' capacitances from the capacitance-only netlist
$PY "$ROOT/layout/tapcap.py" ugari_delay.cext.spice > tap_caps.txt 2> tapcap.err
CAPRC=$?
cat tap_caps.txt tapcap.err

echo "SUMMARY size: ${SIZE#SIZE: }"
echo "SUMMARY magic_drc_full = ${NDRC:-missing}"
echo "SUMMARY lvs (netgen, $NDUMMY shorted dummies dropped): $LVS"
echo "SUMMARY klayout_drc_items = $NKL"
echo "SUMMARY tap capacitance: $(grep '^effective' tap_caps.txt || echo missing)"

[ "${NDRC:-missing}" = 0 ] && [ "$NKL" = 0 ] && [ "$LVS" = "match uniquely" ] && [ "$CAPRC" = 0 ] || {
  echo "layout: error: a check failed or did not run (see the SUMMARY lines above)" >&2; exit 1; }
