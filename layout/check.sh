#!/bin/sh
# Checks of the ugari_rings layout; every output goes to build/layout/. Run from anywhere:
#   sh layout/check.sh
# 1 draw (layout/ugari_rings.tcl), 2 Magic DRC drc(full) + extraction (no resistance; for LVS the cells as
# drawn, for the capacitances a flattened copy, every coupling kept: cthresh 0),
# 3 netgen LVS against spice/ugari_rings.spice with its leaves (without the CWP/CWN wire-load estimates),
# 4 the kit's KLayout DRC deck (feol, beol, offgrid) on the GDS, 5 wiring capacitance of every tap net.
# One summary line per check at the end.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/layout
mkdir -p "$OUT"
cd "$OUT"
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC="nice -n 19 magic -dnull -noconsole -rcfile $RC"

# 1 draw
$MAGIC "$ROOT/layout/ugari_rings.tcl" > draw.log 2>&1
SIZE=$(grep '^SIZE:' draw.log)

# 2 Magic DRC (full rules) on the saved cell, then extraction
cat > check.tcl <<'TCL'
load ugari_rings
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
ext2spice -o ugari_rings.lvs.spice
# capacitances from a flattened copy: Magic's hierarchical extraction leaves main/replica differences
# of up to about 1 % on the bottom stages (coupling at cell boundaries) that a flat extraction does not
flatten ugari_rings_flat
load ugari_rings_flat
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ugari_rings.cext.spice
quit -noprompt
TCL
$MAGIC check.tcl > check.log 2>&1
NDRC=$(awk '/^MAGIC_DRC_COUNT/ {print $2}' check.log)

# 3 LVS. Reference: the two hand-written levels and the xschem leaves, the delay stage without its
# two estimated wire loads (a drawn block has its own wires). netgen keeps shorted dummies (every
# terminal on one net) as devices: they are dropped from the extracted netlist first.
{ cat "$ROOT/spice/ugari_rings.spice" "$ROOT/spice/ugari_ring.spice"
  grep -v -E '^C(WP|WN) ' "$ROOT/build/ugari_delay.spice"
  cat "$ROOT/build/ugari_injsw.spice"; } > ugari_rings.ref.spice
awk '!($1 ~ /^X/ && $2 == $3 && $3 == $4 && $4 == $5)' ugari_rings.lvs.spice > ugari_rings.lvs.nodummy.spice
NDUMMY=$(( $(grep -c '^X' ugari_rings.lvs.spice) - $(grep -c '^X' ugari_rings.lvs.nodummy.spice) ))
nice -n 19 netgen -batch lvs "ugari_rings.lvs.nodummy.spice ugari_rings" "ugari_rings.ref.spice ugari_rings" \
  $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_report.txt > netgen.log 2>&1
if grep -q "Netlists match uniquely" lvs_report.txt; then LVS="match uniquely"
elif grep -q "Netlists match" lvs_report.txt; then LVS="match (not uniquely)"
else LVS="NO MATCH (see build/layout/lvs_report.txt)"; fi

# 4 the kit's KLayout deck
nice -n 19 klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=ugari_rings.gds \
  -rd top_cell=ugari_rings -rd report=klayout_drc.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 > klayout_drc.log 2>&1
if [ -f klayout_drc.lyrdb ]; then NKL=$(grep -c '<item>' klayout_drc.lyrdb); else NKL=missing; fi

# 5 wiring capacitance: every capacitor on the net in the capacitance-only netlist, summed (fF)
awk '
  function ff(v,  u, x) { u = substr(v, length(v)); x = substr(v, 1, length(v)-1) + 0
    if (u == "f") return x; if (u == "p") return 1000*x; if (u == "a") return x/1000; return v*1e15 }
  $1 ~ /^C/ { c[$2] += ff($4); c[$3] += ff($4) }
  END {
    for (k = 0; k < 4; k++) for (s = 0; s < 2; s++) {
      t = (s ? "N" : "P") k; m = c["M" t]; r = c["R" t]
      printf "tap %s: main %.2f fF, replica %.2f fF, replica/main - 1 = %+.2f %%\n", t, m, r, 100*(r/m-1)
    }
  }' ugari_rings.cext.spice > tap_caps.txt
cat tap_caps.txt

echo "SUMMARY size: ${SIZE#SIZE: }"
echo "SUMMARY magic_drc_full = ${NDRC:-missing}"
echo "SUMMARY lvs (netgen, $NDUMMY shorted dummies dropped): $LVS"
echo "SUMMARY klayout_drc_items = $NKL"
echo "SUMMARY tap capacitance: largest replica/main difference $(awk '{v=$NF; sub(/%/,"",$(NF-1)); d=$(NF-1); if (d<0) d=-d; if (d>m) m=d} END {printf "%.2f %%", m}' tap_caps.txt)"

# exit status: non-zero unless both DRCs are clean and LVS matches uniquely (a count that is
# missing fails too)
[ "${NDRC:-missing}" = 0 ] && [ "$NKL" = 0 ] && [ "$LVS" = "match uniquely" ] || {
  echo "layout: error: a check failed or did not run (see the SUMMARY lines above)" >&2; exit 1; }
