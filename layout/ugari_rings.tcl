# ugari_rings.tcl: layout of the Ugari rings on SKY130 (sky130A), Magic batch script.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ugari_rings.tcl
# Writes build/layout/ugari_delay.mag, .gds, ugari_injsw.mag, .gds, ugari_sink.mag, .gds (and one
# .mag per generated device and per decoder row of the sink), and the block: ugari_ring.mag,
# ugari_rings.mag, .gds.
#
# This script draws the sink-fed delay stage, ugari_delay (cells/ugari_delay.sch), the injection
# switch, ugari_injsw (cells/ugari_injsw.sch), and the ring's current sink with its trim and
# decoder, ugari_sink (cells/ugari_sink.sch), each alone, with the same procedures, so that the
# load each puts on the ring is measured on its own; then the block ugari_rings
# (spice/ugari_rings.spice: two rings of four stages, a switch and a sink each), whose plan is given
# in its own section at the end. The stage's plan follows; the switch's is given with its device
# list, the sink's in its own section, which sets SINK_PIN(NET) (pad centres, um) and SINK_SIZE
# {w h} for the block.
#
# Devices come from the kit's generators (sky130::sky130_fd_pr__{pfet_01v8,nfet_01v8_lvt}_draw, no
# guard rings), each device one multi-finger instance with the schematic's W, L and nf, so that
# fingers share diffusion and the drains are the inner strips (the schematic's ad/as: outer strips
# are sources). Below L = 0.26 um the generator alternates a multi-finger device's gate contacts
# between its top and bottom ends; every device therefore gets an li bar over its gate contacts on
# each end, an li strap beside its last diffusion strip joining the two bars, and one mcon + metal1
# gate tap on that strap, on the end facing the stage's middle.
#
# Stage plan (y grows upwards):
#   top channel   : metal2 track of VDD (PMOS sources, n-tap strip)
#   PMOS row      : dummy, MP6 MP1 MP4 | MP3 MP2 MP5, dummy   (mirrored about the middle)
#   middle        : metal2 tracks of OUTP OUTN INP INN under the PMOS row (PMOS drains and gates) and
#                   over the NMOS row (NMOS drains and gates), joined by short metal3 verticals
#   NMOS row      : dummy, MN6 MN1 MN4 | MN3 MN2 MN5, dummy   (centred under the PMOS row)
#   bottom channel: metal2 tracks of NS (NMOS sources) and VSS (p-tap strip, dummies)
# OUTN is driven by the left half (MP1/MN1, MP4/MN4, MP6/MN6), OUTP by the right half. The
# cross-coupled pair sits at the middle with its gate taps on its inner ends, so that OUTP's and
# OUTN's middle tracks (each spanning its own half and the other's gate tap) overlap only there;
# the inverters (INP, INN) are one device from the middle. The generator's mcon and metal1 cover
# only the half of each S/D column on its track's side, so that a drain's metal1 does not run
# beside its neighbouring source's over the whole finger. Only the signal nets cross the middle,
# and no device row runs past OUTP and OUTN: every terminal reaches
# its track by one metal1 vertical with a via1 (no router; every wire is drawn at coordinates
# computed here). Every port (INP INN OUTP OUTN NS VDD VSS) gets a pin: a via2 + via3 stack on one
# of its tracks with a metal4 pad, labelled on metal4.

set outdir [file normalize [file join [file dirname [file normalize [info script]]] .. build layout]]
file mkdir $outdir
cd $outdir

# ---------------------------------------------------------------- devices (cells/ugari_delay.sch)
# name type W L nf drain gate source tap-side (type p = pfet_01v8, nl = nfet_01v8_lvt; W total,
# W/nf a finger; tap side: the end of the device that carries its gate tap, towards the middle)
set DELAY_P {
  DUMP p  1.4 0.15 1 VDD  VDD  VDD L
  MP6  p  2.8 0.15 2 OUTN OUTN VDD R
  MP1  p  8   0.15 4 OUTN INP  VDD R
  MP4  p  2.8 0.15 2 OUTN OUTP VDD R
  MP3  p  2.8 0.15 2 OUTP OUTN VDD L
  MP2  p  8   0.15 4 OUTP INN  VDD L
  MP5  p  2.8 0.15 2 OUTP OUTP VDD L
  DUMP p  1.4 0.15 1 VDD  VDD  VDD R
}
set DELAY_N {
  DUMN nl 1.4 0.15 1 VSS  VSS  VSS L
  MN6  nl 1.4 0.15 1 OUTN OUTN NS  R
  MN1  nl 4   0.15 2 OUTN INP  NS  R
  MN4  nl 1.4 0.15 1 OUTN OUTP NS  R
  MN3  nl 1.4 0.15 1 OUTP OUTN NS  L
  MN2  nl 4   0.15 2 OUTP INN  NS  L
  MN5  nl 1.4 0.15 1 OUTP OUTP NS  L
  DUMN nl 1.4 0.15 1 VSS  VSS  VSS R
}
# nets of the outer channels, by row (P: the top channel of the PMOS row, N: the bottom channel of
# the NMOS row; OUTER is set to the cell's lists before it is drawn); every other net is wired in
# the middle
# pins: key net channel x-target (mid = middle of the net's span on that channel)
set DELAY_PINS {INP INP PSD mid  INN INN PSD mid  OUTP OUTP NSD mid  OUTN OUTN NSD mid
  VDD VDD PG mid  NS NS NG mid  VSS VSS NG mid}
set DELAY_PORTS {INP INN OUTP OUTN NS VDD VSS}
set DELAY_OUTER {P {VDD VSS NS} N {VDD VSS NS}}
set OUTER $DELAY_OUTER
set DELAY_NEAR {}

# ---------------------------------------------------------------- devices (cells/ugari_injsw.sch)
# The injection switch: the transmission gate MNSW 4/0.15 (nf 2, gate PULSE, drain P, source N) and
# MPSW 8/0.15 (nf 2, gate PULSEB, drain N, source P), the inverter MPI 1/0.15 and MNI 0.5/0.15 making
# PULSEB (build/ugari_injsw.spice). The switch pair sits at the left end of its rows, next to the
# stage it shorts, the inverter at the right; shorted dummies of the row's own type at both ends.
# The outer strips of MNSW are N, of MPSW P, so each terminal has one inner and two outer strips of
# the pair's columns. P and N do not share a channel: P takes the top channel of the PMOS row (its
# MPSW strips) and the middle channel over the NMOS row (MNSW's drain), N the middle channel under
# the PMOS row (MPSW's drain) and the bottom channel (MNSW's sources), each pair of channels joined
# by a metal3 vertical. Their metal2 tracks never run side by side, and every device keeps a source
# column's metal on one half and a drain's on the other, as in the stage: the pair's coupling,
# which counts twice in a tap, stays in the devices.
set INJSW_P {
  DUMP p  1.4 0.15 1 VDD    VDD    VDD L
  MPSW p  8   0.15 2 N      PULSEB P   R
  MPI  p  1   0.15 1 PULSEB PULSE  VDD L
  DUMP p  1.4 0.15 1 VDD    VDD    VDD R
}
set INJSW_N {
  DUMN n  1.4 0.15 1 VSS    VSS    VSS L
  MNSW n  4   0.15 2 P      PULSE  N   R
  MNI  n  0.5 0.15 1 PULSEB PULSE  VSS L
  DUMN n  1.4 0.15 1 VSS    VSS    VSS R
}
# P and N pins at the left end (the side the stage lies on), P on the middle channel over the NMOS
# row (the channel of the stage's OUTP and OUTN pins), N on the one under the PMOS row
set INJSW_PINS {P P NSD 0.6  N N PSD 0.6  PULSE PULSE PSD mid  VDD VDD PG mid  VSS VSS NG mid}
set INJSW_PORTS {P N PULSE VDD VSS}
set INJSW_OUTER {P {VDD VSS P} N {VDD VSS N}}
set INJSW_EXTRA 1.5
# P and N take the slot next to their row in every channel, inside the rails' tracks (VDD's on top,
# VSS's at the bottom), so that their columns' metal1 does not cross a rail's metal2 track
set INJSW_NEAR {P N}
# the switch pair's gate straps 0.74 um from their last S/D column instead of the stage's 0.34: the
# strap (PULSE on MNSW, PULSEB on MPSW) runs the finger's whole height beside the outer strip (N,
# P), and PULSE and PULSEB are AC ground between pulses, so its coupling loads the tap (0.4 um
# further: 0.39 fF less on N3, 0.13 fF on P3 in the block; failure note 198)
set INJSW_STRAP {MPSW 0.74 MNSW 0.74}

# ---------------------------------------------------------------- drawing procs (um)
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }   ;# snap to the 0.005 um grid
proc rect {layer x1 y1 x2 y2} {
  box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
  paint $layer
}
proc cbox {layer x y hw hh} { rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}] }
# via1 for a metal1 vertical landing on a horizontal metal2 track
proc via1_at {x y} { cbox via1 $x $y 0.13 0.13; cbox m1 $x $y 0.13 0.18; cbox m2 $x $y 0.18 0.13 }
# via2 (the kit's enclosures, turned for a horizontal metal2 track)
proc via2_at {x y} { cbox via2 $x $y 0.14 0.14; cbox m2 $x $y 0.19 0.14; cbox m3 $x $y 0.19 0.165 }
# via3 between a horizontal metal3 line and a vertical metal4 line
proc via3_at {x y} { cbox via3 $x $y 0.16 0.16; cbox m3 $x $y 0.21 0.17; cbox m4 $x $y 0.17 0.17 }
# pin of a cell: via2 on the net's track, via3 on it; metal3 and metal4 pads grown to the least
# area (0.24 um2), so that an unused pin is clean too
proc pin_at {x y} { via2_at $x $y; via3_at $x $y; cbox m3 $x $y 0.22 0.28; cbox m4 $x $y 0.17 0.36 }
proc m3h {x1 x2 y} { rect m3 [expr {min($x1,$x2)-0.21}] [expr {$y-0.15}] [expr {max($x1,$x2)+0.21}] [expr {$y+0.15}] }
proc m4v {x y1 y2}  { rect m4 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}] }
proc putlabel {name layer x y} {
  box values [q [expr {$x-0.1}]]um [q [expr {$y-0.1}]]um [q [expr {$x+0.1}]]um [q [expr {$y+0.1}]]um
  label $name c $layer
}

# Read a generated device cell back: gate contacts, S/D contact columns, bounding box (um, cell coordinates)
proc devgeom {name} {
  set f [open $name.mag]; set txt [read $f]; close $f
  set sec ""; set gate {}; set sd {}; set all {}
  set u 0.01   ;# the file's unit: 0.01 um, or 0.01 * n / d under "magscale n d"
  foreach line [split $txt \n] {
    if {[regexp {^magscale (\d+) (\d+)} $line -> mn md]} { set u [expr {0.01 * $mn / $md}]; continue }
    if {[regexp {^<< (\S+) >>} $line -> sec]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
      set r [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
      if {$sec eq "polycont"} { lappend gate $r }
      if {$sec eq "pdiffc" || $sec eq "ndiffc"} { lappend sd $r }
      if {$sec ne "checkpaint"} { lappend all $r }
    }
  }
  set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
  foreach r $all {
    set x1 [expr {min($x1,[lindex $r 0])}]; set y1 [expr {min($y1,[lindex $r 1])}]
    set x2 [expr {max($x2,[lindex $r 2])}]; set y2 [expr {max($y2,[lindex $r 3])}]
  }
  return [dict create gates $gate sd [lsort -real -index 0 $sd] bbox [list $x1 $y1 $x2 $y2]]
}

# One generated cell per device size and tap side: the kit's generator, then the gate straps (li
# bars over the gate contacts of each end, an li strap 0.255 um beside the last S/D contact column
# joining them, an mcon with its metal1 pad on the strap at the end facing the middle: the bottom
# end of a PMOS, the top end of an NMOS). The pad is 0.195 um from the S/D metal1 column. STRAP
# (um, 0.34 unless given) is the strap's centre from the last S/D contact column's outer edge.
set cells {}
proc devcell {type w l nf side {full 0} {strap 0.34}} {
  global cells
  set name [string map {. p} "ugd_${type}_w${w}_l${l}_nf${nf}_$side[expr {$full ? {_f} : {}}][expr {$strap != 0.34 ? "_s$strap" : {}}]"]
  if {[dict exists $cells $name]} { return $name }
  set gen [dict get {p pfet_01v8 n nfet_01v8 nl nfet_01v8_lvt} $type]
  if {$type eq "p"} { set tc 0; set bc 1 } else { set tc 1; set bc 0 }
  # mcon and metal1 over the half of each S/D column on its track's side only (+ lower half, - upper
  # half): PMOS sources up, drains down; NMOS sources down, drains up. The generator's drain
  # columns are the outer ones (our sources) except on a single-finger device tapped on the left.
  if {$type eq "p"} { set vs -50; set vd +50 } else { set vs +50; set vd -50 }
  if {!($nf % 2 == 1 && $side eq "L")} { lassign [list $vs $vd] vd vs }
  if {$full} { set vs 100; set vd 100 }   ;# full columns (the sink's rows: tracks over the devices)
  set p [dict merge [sky130::sky130_fd_pr__${gen}_defaults] \
         [dict create w $w l $l nf $nf m 1 guard 0 topc $tc botc $bc viagate 0 viadrn $vd viasrc $vs]]
  cellname create $name
  load $name
  sky130::sky130_fd_pr__${gen}_draw $p
  save $name
  set geo [devgeom $name]
  set sd [dict get $geo sd]
  if {$side eq "R"} { set xc [expr {[lindex $sd end 2] + $strap}] } else { set xc [expr {[lindex $sd 0 0] - $strap}] }
  set face [expr {$type eq "p" ? -1 : 1}]
  set ys {}; set yface 0
  foreach end {-1 1} {
    set xs {}; set yb {}
    foreach g [dict get $geo gates] {
      lassign $g gx1 gy1 gx2 gy2
      if {($gy1 + $gy2) * $end > 0} { lappend xs $gx1 $gx2; set yb [list $gy1 $gy2] }
    }
    if {$xs eq {}} continue
    lassign $yb gy1 gy2
    rect li [expr {min([tcl::mathfunc::min {*}$xs] - 0.08, $xc - 0.085)}] $gy1 \
            [expr {max([tcl::mathfunc::max {*}$xs] + 0.08, $xc + 0.085)}] $gy2
    lappend ys $gy1 $gy2
    if {$end == $face} { set yface [expr {($gy1 + $gy2) / 2.0}] }
  }
  rect li [expr {$xc - 0.085}] [tcl::mathfunc::min {*}$ys] [expr {$xc + 0.085}] [tcl::mathfunc::max {*}$ys]
  cbox mcon $xc $yface 0.085 0.085
  cbox m1 $xc $yface 0.115 0.145
  save $name
  set geo [devgeom $name]
  dict set geo tap [list $xc $yface]
  dict set cells $name $geo
  return $name
}

# ---------------------------------------------------------------- leaf cell from its device rows
set GAP 0.36     ;# space between device bounding boxes in a row (diffusion spacing 0.27)
set TP 0.50      ;# metal2 track pitch
set X0 1.5       ;# left end of the rows (room for the tap strips' contacts)
set TRGAP 0.70   ;# least distance between the end points of two nets sharing a track slot
set MINX 0.8     ;# least distance between two metal3/metal4 verticals (pins, joins)
set DC_AVOID {}; set DC_FORCE {}; set DC_M4 1   ;# see draw_cell (set by the sink's decoder only)

# 1 when a device's drain and source both go to the middle channel
proc row_len {devs} {
  global cells GAP STRAP
  set x 0
  foreach {nm t w l nf d g s side} $devs {
    set cell [devcell $t [expr {$w / $nf}] $l $nf $side 0 [expr {[dict exists $STRAP $nm] ? [dict get $STRAP $nm] : 0.34}]]
    lassign [dict get $cells $cell bbox] bx1 by1 bx2 by2
    set x [expr {$x + $bx2 - $bx1 + $GAP}]
  }
  return $x
}
# places a row from x0; a terminal on an OUTER net goes to the row's outer channel, every other to
# its middle channel. S/D columns alternate source, drain from the left (outer strips are sources),
# a single-finger device with its tap on the left has its drain on the left.
proc plan_row {devs row midch outch x0} {
  global cells GAP terms insts OUTER STRAP
  set outer [dict get $OUTER $row]
  set x $x0
  foreach {nm t w l nf d g s side} $devs {
    set cell [devcell $t [expr {$w / $nf}] $l $nf $side 0 [expr {[dict exists $STRAP $nm] ? [dict get $STRAP $nm] : 0.34}]]
    set geo [dict get $cells $cell]
    lassign [dict get $geo bbox] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    lappend insts [list $cell $ox $row]
    lassign [dict get $geo tap] tx ty
    lappend terms [list $g [expr {$g in $outer ? $outch : $midch}] [expr {$ox+$tx}] $ty 0.23 $row]
    set j [expr {$nf % 2 == 1 && $side eq "L" ? 1 : 0}]
    foreach r [dict get $geo sd] {
      lassign $r dx1 dy1 dx2 dy2
      set net [expr {$j % 2 == 0 ? $s : $d}]
      lappend terms [list $net [expr {$net in $outer ? $outch : $midch}] [expr {$ox+($dx1+$dx2)/2}] [expr {($dy1+$dy2)/2}] [expr {$dx2-$dx1+0.06}] $row]
      incr j
    }
    set x [expr {$ox + $bx2 + $GAP}]
  }
  return $x
}
proc span_add {net ch x} {
  global span chans
  if {[dict exists $span $net/$ch]} {
    lassign [dict get $span $net/$ch] a b
    dict set span $net/$ch [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
  } else { dict set span $net/$ch [list $x $x]; dict lappend chans $net $ch }
}
# first x on a 0.05 um grid, nearest to target, at least MINX from every x in avoid, at least 0.4 from
# every x in own (the net's own via1s), within lo..hi
proc free_x {target avoid own lo hi} {
  global MINX
  for {set k 0} {$k < 8000} {incr k} {
    set x [q [expr {$target + ($k % 2 ? -1 : 1) * ($k/2) * 0.05}]]
    if {$x < $lo || $x > $hi} continue
    set ok 1
    foreach u $avoid { if {abs($u-$x) < $MINX} { set ok 0; break } }
    if {$ok} { foreach u $own { if {abs($u-$x) < 0.40} { set ok 0; break } } }
    if {$ok} { return $x }
  }
  error "no free x near $target"
}

# draws cell NAME (pins and joins may lie up to EXTRA um right of the rows); returns {bbox {x1 y1 x2 y2} pins {net {x y}}} in um, cell coordinates
proc draw_cell {name pdevs ndevs pinspec ports {extra 0}} {
  global terms insts span chans slot cells TP TRGAP yPG0 yPSD0 yNSD0 yNG0 X0 yN NEAR
  set terms {}; set insts {}; set span {}; set chans {}; set slot {}; set termx {}
  set lenP [row_len $pdevs]; set lenN [row_len $ndevs]
  set xendP [plan_row $pdevs P PSD PG $X0]
  set xendN [plan_row $ndevs N NSD NG [expr {$X0 + ($lenP - $lenN) / 2.0}]]
  set xend [expr {max($xendP, $xendN)}]
  lappend terms [list VDD PG 0.585 TAP 0.29 P] [list VSS NG 0.585 TAP 0.29 N]   ;# tap strips
  foreach t $terms { span_add [lindex $t 0] [lindex $t 1] [lindex $t 2]; dict lappend termx [lindex $t 0] [lindex $t 2] }
  # metal3 joins of the nets with tracks in several channels, inside the overlap of their spans
  set jl {}
  dict for {net chs} $chans {
    if {[llength $chs] < 2} continue
    set lo -1e9; set hi 1e9
    foreach ch $chs { lassign [dict get $span $net/$ch] a b; set lo [expr {max($lo,$a)}]; set hi [expr {min($hi,$b)}] }
    lappend jl [list $net $lo $hi]
  }
  # DC_AVOID: x of the parent's metal3 lanes over the cell; DC_FORCE: net -> x of its join or pin
  # (on the parent's lane of that net); both empty for the cells drawn alone
  global DC_AVOID DC_FORCE DC_M4
  set used $DC_AVOID; set joined {}
  foreach it [lsort -real -index 1 $jl] {
    lassign $it net lo hi
    if {[dict exists $DC_FORCE $net]} { set xm [dict get $DC_FORCE $net] } else {
    set xm [free_x [expr {($lo+$hi)/2.0}] $used [dict get $termx $net] 0.6 [expr {$xend+$extra}]] }
    lappend used $xm; dict set joined $net $xm
    foreach ch [dict get $chans $net] { span_add $net $ch $xm }
  }
  # pins: a via2+via3 stack on one track of the net, clear of every join and other pin
  set pins {}; set pinch {}; set pinnet {}; set avoid $used
  foreach {key net mode target} $pinspec {
    if {$mode eq "none"} { set ch ""; set own {} } else {
      set chs [dict get $chans $net]
      switch $mode {
        top  { set ch [lindex [lsort -command {apply {{a b} {expr {[lsearch {PG PSD NSD NG} $a] - [lsearch {PG PSD NSD NG} $b]}}}} $chs] 0] }
        wide { set ch [lindex $chs 0]; foreach c $chs { lassign [dict get $span $net/$c] a b; lassign [dict get $span $net/$ch] a0 b0
                 if {$b-$a > $b0-$a0} { set ch $c } } }
        default { set ch $mode }
      }
      set own {}
      foreach t $terms { if {[lindex $t 0] eq $net && [lindex $t 1] eq $ch} { lappend own [lindex $t 2] } }
    }
    if {$target eq "mid"} { lassign [dict get $span $net/$ch] a b; set target [expr {($a+$b)/2.0}] } \
    elseif {![string is double $target]} { set target [lindex [dict get $pins $target] 0] }
    if {[dict exists $DC_FORCE $key]} { set x [dict get $DC_FORCE $key] } else {
    set x [free_x $target $avoid $own 0.6 [expr {$xend-0.3+$extra}]] }
    lappend avoid $x
    dict set pins $key [list $x 0]; dict set pinch $key $ch; dict set pinnet $key $net
    if {$ch ne ""} { span_add $net $ch $x }
  }
  # left-edge packing of each channel into track slots; slot 0 is next to the row. The nets of
  # NEAR are packed first, so that they take slot 0 (their terminals' metal1 does not cross
  # another net's track)
  set nslots {PG 0 PSD 0 NSD 0 NG 0}
  foreach ch {PG PSD NSD NG} {
    set list {}
    dict for {key sp} $span { if {[lindex [split $key /] 1] eq $ch} { lappend list [list $key {*}$sp] } }
    set ends {}
    set first {}; set rest {}
    foreach it [lsort -real -index 1 $list] {
      if {[lindex [split [lindex $it 0] /] 0] in $NEAR} { lappend first $it } else { lappend rest $it }
    }
    foreach it [concat $first $rest] {
      lassign $it key a b
      set k 0
      while {$k < [llength $ends] && [lindex $ends $k] + $TRGAP > $a} { incr k }
      if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
      dict set slot $key $k
    }
    dict set nslots $ch [llength $ends]
  }
  # vertical plan; PMOS row origin at y = 0
  set p_top -1e9; set p_bot 1e9; set n_top -1e9; set n_bot 1e9
  foreach i $insts {
    lassign $i cell ox row
    lassign [dict get $cells $cell bbox] bx1 by1 bx2 by2
    if {$row eq "P"} { set p_top [expr {max($p_top,$by2)}]; set p_bot [expr {min($p_bot,$by1)}] } \
    else { set n_top [expr {max($n_top,$by2)}]; set n_bot [expr {min($n_bot,$by1)}] }
  }
  set ytapP [expr {$p_top + 0.40}]
  set yPG0  [expr {$ytapP + 0.41 + 0.60}]
  set yPSD0 [expr {$p_bot - 0.60}]
  set yNSD0 [expr {$yPSD0 - [dict get $nslots PSD]*$TP - 0.40}]
  set yN    [expr {$yNSD0 - ([dict get $nslots NSD]-1)*$TP - 0.60 - $n_top}]
  set ytapN [expr {$yN + $n_bot - 0.40 - 0.41}]
  set yNG0  [expr {$ytapN - 0.60}]

  cellname create $name
  load $name
  box values 0 0 0 0
  foreach i $insts {
    lassign $i cell ox row
    box position [q $ox]um [q [expr {$row eq "P" ? 0.0 : $yN}]]um
    getcell $cell child 0 0
  }
  # taps: li strips over n-tap (in the well) and p-tap, an mcon and metal1 at the left end
  foreach {difft cont y} [list nsd nsc $ytapP psd psc $ytapN] {
    set x2 [expr {$xend-0.3}]
    rect $difft 0.28 [expr {$y-0.12}] [expr {$x2+0.12}] [expr {$y+0.29}]
    rect $cont 0.4 $y $x2 [expr {$y+0.17}]
    rect li 0.32 $y [expr {$x2+0.08}] [expr {$y+0.17}]
    rect mcon 0.5 $y 0.67 [expr {$y+0.17}]
    rect m1 0.44 [expr {$y-0.06}] 0.73 [expr {$y+0.23}]
  }
  rect nwell 0.0 [expr {$p_bot - 0.2}] [expr {$xend+0.1}] [expr {$ytapP + 0.47}]   ;# one well over the row
  # metal1 verticals and via1 from each terminal to its track
  foreach t $terms {
    lassign $t net ch x y wd row
    if {$y eq "TAP"} { set y [expr {($row eq "P" ? $ytapP : $ytapN) + 0.085}] } \
    elseif {$row eq "N"} { set y [expr {$y + $yN}] }
    set ty [track_y $net $ch]
    rect m1 [expr {$x-$wd/2.0}] [expr {min($y,$ty)}] [expr {$x+$wd/2.0}] [expr {max($y,$ty)}]
    via1_at $x $ty
  }
  # metal3 joins
  dict for {net xm} $joined {
    set ys {}
    foreach ch [dict get $chans $net] { set ty [track_y $net $ch]; lappend ys $ty; via2_at $xm $ty }
    rect m3 [expr {$xm-0.15}] [tcl::mathfunc::min {*}$ys] [expr {$xm+0.15}] [tcl::mathfunc::max {*}$ys]
  }
  # metal2 tracks
  dict for {key sp} $span {
    lassign [split $key /] net ch; lassign $sp a b
    set ty [track_y $net $ch]
    rect m2 [expr {$a-0.18}] [expr {$ty-0.13}] [expr {$b+0.18}] [expr {$ty+0.13}]
  }
  # pins: via2 + via3 stacked, metal4 pad
  set first {}
  dict for {key p} $pins {
    set ch [dict get $pinch $key]
    if {$ch eq ""} continue
    set net [dict get $pinnet $key]
    set x [lindex $p 0]; set y [track_y $net $ch]
    dict set pins $key [list $x $y]
    if {$DC_M4} { pin_at $x $y } else { via2_at $x $y; cbox m3 $x $y 0.19 0.28 }
    if {![dict exists $first $net]} { dict set first $net [list $x $y] }
  }
  # port labels: on the net's first pin (metal4 pad), else on metal2 at the left end of its first track
  set idx 1
  foreach net $ports {
    if {[dict exists $first $net]} {
      putlabel $net [expr {$DC_M4 ? "met4" : "met3"}] {*}[dict get $first $net]
      port make $idx; incr idx
      continue
    }
    foreach ch {PG PSD NSD NG} {
      if {![dict exists $span $net/$ch]} continue
      putlabel $net met2 [lindex [dict get $span $net/$ch] 0] [track_y $net $ch]
      port make $idx; incr idx
      break
    }
  }
  select top cell
  set bb {}; foreach v [box values] { lappend bb [expr {$v*0.005}] }
  save $name
  puts "CELL $name: slots $nslots, bbox $bb"
  puts "PINS $name: [lsort -real -index 1 [lmap {k p} $pins {list $k [lindex $p 0]}]]"
  return [dict create bbox $bb pins $pins]
}
proc track_y {net ch} {
  global slot yPG0 yPSD0 yNSD0 yNG0 TP
  set k [dict get $slot $net/$ch]
  switch $ch {
    PG  { return [expr {$yPG0  + $k*$TP}] }
    PSD { return [expr {$yPSD0 - $k*$TP}] }
    NSD { return [expr {$yNSD0 - $k*$TP}] }
    NG  { return [expr {$yNG0  - $k*$TP}] }
  }
}


# the switch's rows are short for its four metal3 joins and five pins: EXTRA um more to the right
foreach {cell pdevs ndevs pins ports outer extra near strap} [list \
    ugari_delay $DELAY_P $DELAY_N $DELAY_PINS $DELAY_PORTS $DELAY_OUTER 0 $DELAY_NEAR {} \
    ugari_injsw $INJSW_P $INJSW_N $INJSW_PINS $INJSW_PORTS $INJSW_OUTER $INJSW_EXTRA $INJSW_NEAR $INJSW_STRAP] {
  set OUTER $outer; set NEAR $near; set STRAP $strap
  set D [draw_cell $cell $pdevs $ndevs $pins $ports $extra]
  set CELLD($cell) $D; set CELLT($cell) $terms   ;# pins and terminals, for the block below
  save $cell
  gds write $cell.gds
  lassign [dict get $D bbox] x1 y1 x2 y2
  puts [format "BBOX_UM %s = %.3f %.3f %.3f %.3f" $cell $x1 $y1 $x2 $y2]
  puts [format "SIZE %s: %.2f x %.2f um, area %.1f um2" $cell [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
}

set STRAP {}   ;# the sink's rows keep the stage's gate straps

# ================================================================ ugari_sink (cells/ugari_sink.sch)
# The current sink of one ring: MNS (24 x 20/1 nf 4, 480/1 in all, gate VBNR, drain NS, source
# VSS), the 127 trim units 1.15/2.5 on VBNR (MNT0..MNT3: 1, 2, 4, 8 units, drains TD0..TD3;
# MNH1..MNH7: 16 units each, drains HD1..HD7), their switches 0.42/0.15 a unit between NS and the
# unit drains (gates T0..T3, H1..H7), and the static CMOS decoder of T6..T4 into H1..H7 (NMOS
# 0.42/0.15, PMOS 0.84/0.15), from build/ugari_sink.spice.
#
# Sink plan (y grows upwards; the cell is 24 um wide at most and sits under a column of stages):
#   top edge      : metal3 NS bar over the top MNS row with three NS pads (metal4, three via3 each)
#   MNS           : six rows of one 18-finger device W 5 / L 1 (16 fingers of MNS, the
#                   schematic's 5 um finger, and a dummy finger at each end: 96 x 5 = 480 um),
#                   p-tap strips under the third and the fifth row; over each row two NS and two
#                   VSS metal2 tracks 0.8 um wide, alternating
#   trim array    : 22 rows of one device W 1.15 / L 2.5 (unit fingers and a dummy finger at each
#                   end): 21 rows of 6 units (three drain columns, each shared by two units of one
#                   bit or segment) and, next to the centre row, one row with T0's single unit
#                   (its dummy on the source side only, its drain the row's right end strip);
#                   rows in facing pairs with one gate bar between them (a flat pair cell), drains
#                   on three tracks over each row's diffusion, VSS on one track between pairs;
#                   p-tap strips on the VSS lines after the third and the eighth pair
#   switch row    : the switches, one device per bit or segment (HS1..HS7 3.36 x 2 fingers, TS3
#                   3.36, TS2 1.68, TS1 0.84, TS0 0.42: the schematic's 0.42 a unit in total; in
#                   the order of their gate lanes HS1 HS5 HS2 HS6 HS4 HS3 HS7 TS3 TS2 TS1 TS0),
#                   shorted dummies 1.4/0.15 at the ends, a p-tap strip under the row
#   decoder       : three rows of PMOS over NMOS drawn by draw_cell, each with shorted dummies of
#                   its own sizes at its ends: A (X1 X2 H4) as drawn, B (H1 H2 H3) upside down on A
#                   (one VDD track and one n-well for both), C (H5 H6 H7) as drawn on B (one VSS
#                   track for both)
#   bottom edge   : pads of VBNR, VDD, T4, T5, T6, T3, T2, T1, T0 and VSS (metal4 on the bottom end
#                   of each lane, centres 1.0 um apart or more)
# Wiring: metal1 within the rows (each S/D column or gate tap reaches its track by one metal1
# vertical and a via1), metal2 horizontal tracks over the rows, metal3 vertical lanes at fixed x
# joining the rows' tracks (a via2 where a track meets its lane), metal4 only at the pads. The
# lanes' x are chosen so that each lies near the devices it serves (LANE below), and the decoder's
# joins keep MINX from the lanes that pass over its rows (DC_AVOID; a lane net's join is its lane).
# VSS is one metal3 strap 2.0 um wide at the right edge from its pad to the top MNS row: every
# source of MNS, of the trim units and of the decoder's NMOS (and every p-tap) reaches it by its
# row's VSS track, so the sink's ground is the one strap to its pad (the Kelvin ground of MNR and
# both sinks is joined at that pad). NS is a metal3 strap 2.0 um wide over the MNS rows (from the
# NS bar) that goes on, 0.5 um wide, to the switch row (the trim current only). VBNR is one metal1
# vertical over a finger centre of every MNS and trim row (an mcon on each row's gate bar), fed
# by its metal3 lane from the pad through a via1 + via2 and a metal2 jog under the trim array.
# Current: MNS carries up to 3 mA. The kit's technology LEF (sky130_fd_sc_hd, nominal) gives
# 2.8 mA/um for metal1 and metal2 and 6.8 mA/um for metal3 (average, Tj 90 C), 0.29 mA a via1,
# 0.48 mA a via2 or via3: the NS and VSS straps (2.0 um of metal3) carry 13.6 mA at that density,
# 4.5 times 3 mA; each MNS row (0.5 mA) has two 0.8 um NS and two 0.8 um VSS tracks (4.5 mA each
# way), a via1 on every column at every track of its net (a drain column carries 1/8 of a row's
# current, 0.0625 mA, over two via1) and six via2 at each track's strap (12 a row and net); the
# NS pads carry 3 mA over nine via3, the VSS pad over eight or more.
# Matching: every trim unit is one finger 1.15/2.5 of a row of identical fingers, with a dummy
# finger (same L, gate and diffusion tied to its outer strip) at each end of every row (T0's row:
# at its source end only, so that no dummy shares T0's drain); MNS's rows likewise. The 63 unit pairs (a drain column and its two fingers) lie on 21 rows x 3 columns in
# point-symmetric couples: the pair at (row r, column c) has its partner of the same bit or
# segment at (20 - r, 2 - c), and the rows' pitch, pairs and tap strips included, is symmetric
# about the centre, so that a linear gradient in x or y moves every bit's and segment's current alike
# (every couple's centroid at the array's centre). The lower half's 30 pairs are dealt round
# robin over the segments (H1..H7, T3, H1..H7, T3, H1..H7, H1..H7), so each segment's pairs
# spread over the rows; T2 takes the centre row's outer couple and T1 its centre pair (half a row
# pitch below the array's centre); T0's unit is the one unit finger of the row above the centre
# row (half a row pitch above the centre, 0.43 um left of the centre line).

# -------------------------------------------------------------- devices
# a row of one generated multi-finger NMOS: gate contacts on the top end (BOT: the bottom end),
# full S/D contact columns; an li bar over the gate contacts of the inner fingers (the gate), an mcon and metal1
# pad on the bar over the centre of finger TAPF; with DUM 1, the end fingers are dummies, their gate
# contact tied by li to their outer strip; with DUM 2, the left end finger only (a row whose right
# end strip is a drain: a dummy there would have its inner strip on that drain)
proc rowcell {w l nf dum tapf {bot 0}} {
  global cells
  set name [string map {. p} "ugs_row_w${w}_l${l}_nf${nf}_d${dum}_t${tapf}[expr {$bot ? {_b} : {}}]"]
  if {[dict exists $cells $name]} { return $name }
  set p [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
         [dict create w $w l $l nf $nf m 1 guard 0 topc [expr {!$bot}] botc $bot viagate 0 viadrn 100 viasrc 100]]
  cellname create $name
  load $name
  sky130::sky130_fd_pr__nfet_01v8_draw $p
  save $name
  set geo [devgeom $name]
  set sd [dict get $geo sd]
  set gates [lsort -real -index 0 [dict get $geo gates]]
  if {[llength $gates] != $nf} { error "rowcell $name: [llength $gates] gate contacts, $nf fingers" }
  lassign [lindex $gates 0] gx1 gy1 gx2 gy2
  set f0 [expr {$dum ? 1 : 0}]; set f1 [expr {$dum == 1 ? $nf - 2 : $nf - 1}]
  rect li [lindex $gates $f0 0] $gy1 [lindex $gates $f1 2] $gy2
  if {$dum} {
    foreach {g c} [expr {$dum == 1 ? [list 0 0 [expr {$nf-1}] $nf] : [list 0 0]}] {
      lassign [lindex $gates $g] ax1 ay1 ax2 ay2
      lassign [lindex $sd $c] cx1 cy1 cx2 cy2
      rect li [expr {min($ax1,$cx1)}] $ay1 [expr {max($ax2,$cx2)}] $ay2
      if {$ay1 > $cy2} { rect li $cx1 $cy2 $cx2 $ay2 } else { rect li $cx1 $ay1 $cx2 $cy1 }
    }
  }
  set fx [expr {([lindex $sd $tapf 2] + [lindex $sd [expr {$tapf+1}] 0]) / 2.0}]
  set gy [expr {($gy1 + $gy2) / 2.0}]
  cbox mcon $fx $gy 0.085 0.085
  cbox m1 $fx $gy 0.145 0.115
  save $name
  set geo [devgeom $name]
  dict set geo tap [list $fx $gy]
  dict set cells $name $geo
  return $name
}

# -------------------------------------------------------------- routing of one band of rows
# TERMS: {net x y wd} in the sink's um; SLOTS: track centres (y); LANES: net -> {x hw} (hw > 0: a
# strap of that half-width, via2 over all of it); FIXED: net -> slot index; TW: net -> track width.
# Each net's metal2 track spans its terminals and its lane; tracks are packed left edge first into
# the slots. Records the lanes' y in LANEY.
proc band_route {terms slots lanes {fixed {}} {tw {}}} {
  global LANEY TRGAP
  set span {}
  foreach t $terms {
    lassign $t net x
    if {[dict exists $span $net]} { lassign [dict get $span $net] a b; dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]] } \
    else { dict set span $net [list $x $x] }
  }
  dict for {net sp} $span {
    if {![dict exists $lanes $net]} continue
    lassign $sp a b; lassign [dict get $lanes $net] lx hw
    dict set span $net [list [expr {min($a,$lx-$hw)}] [expr {max($b,$lx+$hw)}]]
  }
  set ends [lrepeat [llength $slots] -1e9]
  set slotof {}
  dict for {net k} $fixed { if {[dict exists $span $net]} { dict set slotof $net $k; lset ends $k 1e9 } }
  foreach it [lsort -real -index 1 [lmap {n sp} $span {list $n [lindex $sp 0]}]] {
    set net [lindex $it 0]
    if {[dict exists $slotof $net]} continue
    lassign [dict get $span $net] a b
    set k 0
    while {$k < [llength $slots] && [lindex $ends $k] + $TRGAP > $a} { incr k }
    if {$k == [llength $slots]} { error "band_route: no slot for $net ([llength $slots] slots)" }
    lset ends $k $b; dict set slotof $net $k
  }
  foreach t $terms {
    lassign $t net x y wd
    set ty [lindex $slots [dict get $slotof $net]]
    rect m1 [expr {$x-$wd/2.0}] [expr {min($y,$ty)}] [expr {$x+$wd/2.0}] [expr {max($y,$ty)}]
    via1_at $x $ty
  }
  dict for {net k} $slotof {
    set ty [lindex $slots $k]
    lassign [dict get $span $net] a b
    set hw [expr {[dict exists $tw $net] ? [dict get $tw $net] / 2.0 : 0.13}]
    rect m2 [expr {$a-0.18}] [expr {$ty-$hw}] [expr {$b+0.18}] [expr {$ty+$hw}]
    if {[dict exists $lanes $net]} {
      lassign [dict get $lanes $net] lx lhw
      if {$lhw > 0} {
        set nv [expr {int(($lhw*2 - 0.38) / 0.56) + 1}]
        set rows [expr {$hw > 0.3 ? 2 : 1}]
        for {set i 0} {$i < $nv} {incr i} {
          set vx [expr {$lx - ($nv-1)*0.28 + $i*0.56}]
          for {set j 0} {$j < $rows} {incr j} { via2_at $vx [expr {$ty + ($rows > 1 ? ($j - 0.5) * 0.5 : 0)}] }
        }
      } else { via2_at $lx $ty }
      dict lappend LANEY $net $ty
    }
  }
  return $slotof
}
# a p-tap strip (VSS) from x1 to x2 with its bottom at y: p+ tap, contact bar and li
proc ptap {x1 x2 y} {
  rect psd $x1 [expr {$y-0.12}] $x2 [expr {$y+0.29}]
  rect psc [expr {$x1+0.12}] $y [expr {$x2-0.12}] [expr {$y+0.17}]
  rect li [expr {$x1+0.04}] $y [expr {$x2-0.04}] [expr {$y+0.17}]
}

# -------------------------------------------------------------- lanes (metal3, x in um)
# lanes: the pads' 1.0 um apart or more, the others 0.8 (MINX); the decoder's where its rows use
# them (inputs T4..T6, X1, X2 and outputs H1..H7, with free x beside them for its own joins), the
# unit drains' (TD, HD) above the decoder near their switches; x of lanes whose spans do not meet
# may repeat or lie closer (T4 and H5, T5 and HD7, X2 and TD2, T6 and TD1; VDD and HD5, X1 and HD2)
set SK_W 24.0
set LANE [dict create T0 20.8 T1 19.8 T2 18.8 T3 17.8 VBNR 2.6 VDD 3.6 T4 7.8 T5 9.4 T6 13.4 \
  X1 4.6 H1 7.0 H5 7.8 H2 11.0 H6 11.8 X2 12.6 H4 15.0 H3 15.8 H7 16.6 \
  HD1 1.45 HD5 3.4 HD2 4.2 HD6 5.0 HD4 5.8 HD3 8.6 HD7 9.4 TD3 10.2 TD2 12.6 TD1 13.4 TD0 14.2 \
  NS 0.65]
set VSSX 22.7; set VSSHW 1.0       ;# the VSS strap: 21.7 .. 23.7
set NSX 1.4; set NSHW 1.0          ;# the NS strap over the MNS rows: 0.4 .. 2.4
set VBNR_M1X 16.515                ;# VBNR's metal1 vertical: a finger centre of every trim and MNS row
set TAPCL 0.25                      ;# a p-tap strip to the box of the device row beside it
set LANEY {}

# -------------------------------------------------------------- decoder (build/ugari_sink.spice)
set DEC_A_P {
  DUMP  p 0.84 0.15 1 VDD  VDD  VDD  L
  MPDX1NA p 0.84 0.15 1 X1Nm T5 VDD R
  MPDX1NB p 0.84 0.15 1 x1n  T4 X1Nm R
  MPDX1 p 0.84 0.15 1 X1   x1n  VDD  R
  MPDX2NA p 0.84 0.15 1 x2n T5 VDD R
  MPDX2NB p 0.84 0.15 1 x2n T4 VDD R
  MPDX2 p 0.84 0.15 1 X2   x2n  VDD  R
  MPDH4N p 0.84 0.15 1 h4n T6 VDD R
  MPDH4 p 0.84 0.15 1 H4   h4n  VDD  R
  DUMP  p 0.84 0.15 1 VDD  VDD  VDD  R
}
set DEC_A_N {
  DUMN  n 0.42 0.15 1 VSS  VSS  VSS  L
  MNDX1NA n 0.42 0.15 1 x1n T5 VSS R
  MNDX1NB n 0.42 0.15 1 x1n T4 VSS R
  MNDX1 n 0.42 0.15 1 X1   x1n  VSS  R
  MNDX2NA n 0.42 0.15 1 x2n T5 X2Nm R
  MNDX2NB n 0.42 0.15 1 X2Nm T4 VSS R
  MNDX2 n 0.42 0.15 1 X2   x2n  VSS  R
  MNDH4N n 0.42 0.15 1 h4n T6 VSS R
  MNDH4 n 0.42 0.15 1 H4   h4n  VSS  R
  DUMN  n 0.42 0.15 1 VSS  VSS  VSS  R
}
# an OR (NOR2 of a = T6 and B, then an inverter) or an AND (NAND2, then an inverter)
proc dec_gate {kind k b} {
  set p {}; set n {}
  if {$kind eq "or"} {
    lappend p MPDH${k}NA p 0.84 0.15 1 H${k}Nm T6 VDD R  MPDH${k}NB p 0.84 0.15 1 h${k}n $b H${k}Nm R
    lappend n MNDH${k}NA n 0.42 0.15 1 h${k}n T6 VSS R  MNDH${k}NB n 0.42 0.15 1 h${k}n $b VSS R
  } else {
    lappend p MPDH${k}NA p 0.84 0.15 1 h${k}n T6 VDD R  MPDH${k}NB p 0.84 0.15 1 h${k}n $b VDD R
    lappend n MNDH${k}NA n 0.42 0.15 1 h${k}n T6 H${k}Nm R  MNDH${k}NB n 0.42 0.15 1 H${k}Nm $b VSS R
  }
  lappend p MPDH$k p 0.84 0.15 1 H$k h${k}n VDD R
  lappend n MNDH$k n 0.42 0.15 1 H$k h${k}n VSS R
  return [list $p $n]
}
set DEC_B_P {DUMP p 0.84 0.15 1 VDD VDD VDD L}; set DEC_B_N {DUMN n 0.42 0.15 1 VSS VSS VSS L}
set DEC_C_P $DEC_B_P; set DEC_C_N $DEC_B_N
foreach {k b} {1 X1 2 T5 3 X2} { lassign [dec_gate or $k $b] p n; lappend DEC_B_P {*}$p; lappend DEC_B_N {*}$n }
foreach {k b} {5 X1 6 T5 7 X2} { lassign [dec_gate and $k $b] p n; lappend DEC_C_P {*}$p; lappend DEC_C_N {*}$n }
lappend DEC_B_P DUMP p 0.84 0.15 1 VDD VDD VDD R; lappend DEC_B_N DUMN n 0.42 0.15 1 VSS VSS VSS R
lappend DEC_C_P DUMP p 0.84 0.15 1 VDD VDD VDD R; lappend DEC_C_N DUMN n 0.42 0.15 1 VSS VSS VSS R

# lanes over the decoder: its joins and pins keep MINX from them; each lane net's join lies on its lane
# the lanes over each decoder row (those that pass it or start in it)
set DEC_LANES [dict create \
  ugs_dec_a {T0 T1 T2 T3 VBNR T4 T5 T6 VDD X1 X2 H4} \
  ugs_dec_b {T0 T1 T2 T3 VBNR T5 T6 VDD X1 X2 H4 H1 H2 H3} \
  ugs_dec_c {T0 T1 T2 T3 VBNR T5 T6 VDD X1 X2 H1 H2 H3 H4 H5 H6 H7}]
set DC_FORCE {}
foreach net {T4 T5 T6 VDD H7 H6 H5 H4 H3 H2 H1 X2 X1} { dict set DC_FORCE $net [dict get $LANE $net] }
dict set DC_FORCE VSS $VSSX
set DC_M4 0
set OUTER {P {VDD} N {VSS}}; set NEAR {}
set DEC {}
foreach {sub pd nd ports} [list \
    ugs_dec_a $DEC_A_P $DEC_A_N {T4 T5 T6 X1 X2 H4 VDD VSS} \
    ugs_dec_b $DEC_B_P $DEC_B_N {T5 T6 X1 X2 H1 H2 H3 VDD VSS} \
    ugs_dec_c $DEC_C_P $DEC_C_N {T5 T6 X1 X2 H5 H6 H7 VDD VSS}] {
  set DC_AVOID {}
  foreach net [dict get $DEC_LANES $sub] { lappend DC_AVOID [dict get $LANE $net] }
  for {set x 21.7} {$x <= 23.71} {set x [expr {$x + 0.4}]} { lappend DC_AVOID $x }
  set D [draw_cell $sub $pd $nd {VDD VDD PG 0 VSS VSS NG 0} $ports [expr {$SK_W - 20.0}]]
  # the y of each lane net's metal2 tracks in this cell (cell coordinates)
  set ty {}
  dict for {key sl} $slot { lassign [split $key /] net ch; dict lappend ty $net [track_y $net $ch] }
  dict set DEC $sub [dict create bbox [dict get $D bbox] ty $ty]
}
set DC_AVOID {}; set DC_FORCE {}; set DC_M4 1

# -------------------------------------------------------------- the trim array's assignment
# lower half: 30 pairs round robin; couples (r, c) <-> (20 - r, 2 - c); centre row 10: T2 T1 T2
set deal {}
foreach round {{H1 H2 H3 H4 H5 H6 H7 T3} {H1 H2 H3 H4 H5 H6 H7 T3} {H1 H2 H3 H4 H5 H6 H7} {H1 H2 H3 H4 H5 H6 H7}} { lappend deal {*}$round }
set TRIM {}
for {set k 0} {$k < 30} {incr k} {
  set r [expr {$k / 3}]; set c [expr {$k % 3}]
  dict set TRIM $r,$c [lindex $deal $k]; dict set TRIM [expr {20-$r}],[expr {2-$c}] [lindex $deal $k]
}
dict set TRIM 10,0 T2; dict set TRIM 10,1 T1; dict set TRIM 10,2 T2
proc drain_net {seg} { return [expr {[string index $seg 0] eq "H" ? "HD[string index $seg 1]" : "TD[string index $seg 1]"}] }

# the switch row: name W nf drain gate source tap-side (a multi-finger device a bit or segment)
set SW {
  DUMN  1.4  1 VSS VSS  VSS L
  HS1   3.36 2 NS  H1   HD1 R
  HS5   3.36 2 NS  H5   HD5 R
  HS2   3.36 2 NS  H2   HD2 R
  HS6   3.36 2 NS  H6   HD6 R
  HS4   3.36 2 NS  H4   HD4 R
  HS3   3.36 2 NS  H3   HD3 R
  HS7   3.36 2 NS  H7   HD7 R
  TS3   3.36 1 NS  T3   TD3 R
  TS2   1.68 1 NS  T2   TD2 R
  TS1   0.84 1 NS  T1   TD1 R
  TS0   0.42 1 NS  T0   TD0 R
  DUMN  1.4  1 VSS VSS  VSS R
}

# -------------------------------------------------------------- draw ugari_sink
# the rows' device cells first (each generator call loads its own cell)
set TRC [rowcell 1.15 2.5 8 1 5]
set TRCB [rowcell 1.15 2.5 8 1 5 1]
set TRTP 0.42                      ;# trim rows: track pitch over a row's diffusion
# T0's row: its one unit with a dummy on its source side only (strips VSS, VSS, TD0): a dummy
# beside its drain would share the drain strip and sit on TD0, a device the schematic does not have
set T0C [rowcell 1.15 2.5 2 2 1 1]
# a pair of trim rows in one flat cell: the lower row's gate contacts on its top end, the upper
# row's on its bottom end, on the same shapes (one gate bar for both rows)
set PAIRDY [expr {[lindex [dict get $cells $TRC tap] 1] - [lindex [dict get $cells $TRCB tap] 1]}]
cellname create ugs_trim_pair_h
load ugs_trim_pair_h
box values 0 0 0 0
getcell $TRC child 0 0
box position 0 [q $PAIRDY]um
getcell $TRCB child 0 0
flatten ugs_trim_pair
load ugs_trim_pair
save ugs_trim_pair
set MNC [rowcell 5 1 18 1 12]
foreach {nm w nf d g s side} $SW { devcell n $w 0.15 $nf $side 1 }
cellname create ugari_sink
load ugari_sink
box values 0 0 0 0
proc place {cell x y} { box position [q $x]um [q $y]um; getcell $cell child 0 0 }

# decoder, from y = 0.9 (room for the pads below): row A as drawn, row B upside down on it (their
# VDD tracks on one line, one n-well), row C as drawn on B (their VSS tracks on one line)
proc place_flip {cell x y} { box position [q $x]um [q $y]um; getcell $cell child 0 0; upsidedown }
# the n-well's box of a drawn cell (um)
proc well_box {cell} {
  set f [open $cell.mag]; set t [read $f]; close $f
  set u 0.01; regexp {magscale (\d+) (\d+)} $t -> mn md; set u [expr {0.01 * $mn / $md}]
  set sec ""; set b {1e9 1e9 -1e9 -1e9}
  foreach line [split $t \n] {
    if {[regexp {^<< (\S+) >>} $line -> sec]} continue
    if {$sec eq "nwell" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a c d e]} {
      set b [list [expr {min([lindex $b 0],$a*$u)}] [expr {min([lindex $b 1],$c*$u)}] [expr {max([lindex $b 2],$d*$u)}] [expr {max([lindex $b 3],$e*$u)}]]
    }
  }
  return $b
}
set y 0.9
set yline {}
foreach sub {ugs_dec_a ugs_dec_b ugs_dec_c} flip {0 1 0} {
  lassign [dict get $DEC $sub bbox] bx1 by1 bx2 by2
  set ty [dict get $DEC $sub ty]
  set ypg [lindex [dict get $ty VDD] 0]; set yng [lindex [dict get $ty VSS] 0]
  if {$sub eq "ugs_dec_a"} { set oy [expr {$y - $by1}] } \
  elseif {$flip} { set oy [expr {$yline - $by1 - $by2 + $ypg}] } \
  else { set oy [expr {$yline - $yng}] }
  if {$flip} {
    place_flip $sub 0 $oy
    # a cell turned upside down within its box: y -> oy + by1 + by2 - y
    set map [list $oy [expr {-1}] [expr {$by1 + $by2}]]
    set yline [expr {$oy + $by1 + $by2 - $yng}]
    set top [expr {$oy + $by2}]
  } else {
    place $sub 0 $oy
    set map [list $oy 1 0]
    set yline [expr {$oy + $ypg}]
    set top [expr {$oy + $by2}]
  }
  lassign $map o sg k
  dict for {net ys} $ty {
    if {$net eq "VSS" || [dict exists $LANE $net]} { foreach t $ys { dict lappend LANEY $net [expr {$o + $sg * $t + $k}] } }
  }
  dict set DEC $sub wellmap [list $map [well_box $sub]]
  set y $top
}
# one n-well over A's and B's shared VDD line
lassign [dict get $DEC ugs_dec_a wellmap] mapa wa
lassign [dict get $DEC ugs_dec_b wellmap] mapb wb
set wtop_a [expr {[lindex $mapa 0] + [lindex $wa 3]}]
set wbot_b [expr {[lindex $mapb 0] - [lindex $wb 3] + [lindex $mapb 2]}]
rect nwell 0.0 [expr {$wtop_a - 0.2}] [expr {min([lindex $wa 2], [lindex $wb 2])}] [expr {$wbot_b + 0.2}]

set SWGAP 0.27   ;# between the switch row's devices (diffusion spacing 0.27)
set x 0.95; set swi {}; set top -1e9; set bot 1e9
foreach {nm w nf d g s side} $SW {
  set cell [devcell n $w 0.15 $nf $side 1]
  lassign [dict get $cells $cell bbox] bx1 by1 bx2 by2
  lappend swi [list $cell [expr {$x - $bx1}] $d $g $s $side $nf]
  set top [expr {max($top,$by2)}]; set bot [expr {min($bot,$by1)}]
  set x [expr {$x - $bx1 + $bx2 + $SWGAP}]
}
set ytap [expr {$y + 0.12}]
ptap 0.3 [expr {$x - $SWGAP + 0.2}] $ytap
set swy [expr {$ytap + 0.29 + $TAPCL - $bot}]
set terms [list [list VSS 0.585 [expr {$ytap + 0.085}] 0.23]]
rect mcon 0.5 $ytap 0.67 [expr {$ytap+0.17}]
rect m1 0.44 [expr {$ytap-0.06}] 0.73 [expr {$ytap+0.23}]
foreach i $swi {
  lassign $i cell ox d g s side nf
  place $cell $ox $swy
  lassign [dict get $cells $cell tap] tx ty
  lappend terms [list $g [expr {$ox+$tx}] [expr {$swy+$ty}] 0.23]
  set j [expr {$nf % 2 == 1 && $side eq "L" ? 1 : 0}]
  foreach r [dict get $cells $cell sd] {
    lassign $r dx1 dy1 dx2 dy2
    lappend terms [list [expr {$j % 2 == 0 ? $s : $d}] [expr {$ox+($dx1+$dx2)/2}] [expr {$swy+($dy1+$dy2)/2}] [expr {$dx2-$dx1+0.06}]]
    incr j
  }
}
set nsl 12
set slots {}
for {set k 0} {$k < $nsl} {incr k} { lappend slots [expr {$swy + $bot + 0.13 + $k * 0.5}] }
set lanes {}
foreach net {T0 T1 T2 T3 H1 H2 H3 H4 H5 H6 H7 TD0 TD1 TD2 TD3 HD1 HD2 HD3 HD4 HD5 HD6 HD7 NS} { dict set lanes $net [list [dict get $LANE $net] 0] }
dict set lanes VSS [list $VSSX $VSSHW]
set used [band_route $terms $slots $lanes]
set nused [expr {[tcl::mathfunc::max {*}[dict values $used]] + 1}]
puts "SWITCH ROW: $nused of $nsl track slots"
set y [expr {max([lindex $slots [expr {$nused-1}]] + 0.13, $swy + $top) + 0.3}]

# trim rows: k = 0..21 bottom up, row r of the plan at k = r up to 10, T0's row at k = 11, row r at
# k = r + 1 above; rows 2p and 2p + 1 are a pair facing each other with their gate contacts: one
# flat pair cell (one gate bar), but for the centre pair (row 10 and T0's row, two cells 0.21 um
# apart). Each row's drain columns reach three tracks over its own diffusion; its VSS columns
# reach a VSS track on its outer side, one track for the two rows beside it. p-tap strips on the
# VSS lines between pairs 2 and 3 and between pairs 7 and 8 (symmetric about the centre).
set trx [expr {$VBNR_M1X - [lindex [dict get $cells $TRC tap] 0]}]
# T0's unit 0.43 um left of the array's centre line (its outer strip clear of VBNR's metal1
# vertical), its gate tap joined to that vertical by metal1 along its bar
set T0X [expr {$trx + ([lindex [dict get $cells $TRC bbox] 0] + [lindex [dict get $cells $TRC bbox] 2]) / 2.0 - 0.43}]
set t0x [expr {$T0X - [lindex [dict get $cells $T0C tap] 0]}]
set lanes [dict create VSS [list $VSSX $VSSHW]]
foreach net {TD0 TD1 TD2 TD3 HD1 HD2 HD3 HD4 HD5 HD6 HD7} { dict set lanes $net [list [dict get $LANE $net] 0] }
proc trim_nets {k} {
  global TRIM
  if {$k == 11} { return {VSS VSS TD0} }
  set r [expr {$k < 11 ? $k : $k - 1}]
  set nets {VSS VSS}
  foreach c {0 1 2} { lappend nets [drain_net [dict get $TRIM $r,$c]] VSS }
  lappend nets VSS
  return $nets
}
# one row's routing: drains to the slots over its diffusion (the slot on its outer side first),
# VSS to the track at yv
proc trim_route {cell ox oy k yv} {
  global cells lanes TRTP
  set terms {}
  foreach col [dict get $cells $cell sd] net [trim_nets $k] {
    lassign $col dx1 dy1 dx2 dy2
    lappend terms [list $net [expr {$ox+($dx1+$dx2)/2}] [expr {$oy+($dy1+$dy2)/2}] [expr {$dx2-$dx1+0.06}]]
  }
  lassign [lindex [dict get $cells $cell sd] 0] dx1 dy1 dx2 dy2
  set yd [expr {$oy + ($dy1+$dy2)/2.0}]
  if {$yv < $yd} { set sl [list $yv [expr {$yd-$TRTP}] $yd [expr {$yd+$TRTP}]] } \
  else { set sl [list $yv [expr {$yd+$TRTP}] $yd [expr {$yd-$TRTP}]] }
  band_route $terms $sl $lanes [dict create VSS 0]
  return $yd
}
# the diffusion's centre and half height of a trim row (cell coordinates)
lassign [lindex [dict get $cells $TRC sd] 0] dx1 dy1 dx2 dy2
set dcA [expr {($dy1+$dy2)/2.0}]
lassign [lindex [dict get $cells $TRCB sd] 0] dx1 dy1 dx2 dy2
set dcB [expr {($dy1+$dy2)/2.0}]
set DH 0.575                        ;# half of W 1.15
set VSSD 0.84                       ;# a VSS track's centre from the diffusion centre beside it
set vbnr_y0 [expr {$y + 0.1}]
set vbnr_taps {}
set yv [expr {$vbnr_y0 + 0.45}]     ;# the VSS track under the first row
for {set p 0} {$p <= 10} {incr p} {
  set kA [expr {2*$p}]; set kB [expr {2*$p + 1}]
  if {[info exists ydA_next]} { set ydA $ydA_next; unset ydA_next } else { set ydA [expr {$yv + $VSSD}] }
  set oyA [expr {$ydA - $dcA}]
  if {$p != 5} {
    place ugs_trim_pair $trx $oyA
    set cB $TRCB; set oxB $trx; set oyB [expr {$oyA + $PAIRDY}]
  } else {
    place $TRC $trx $oyA
    set cB $T0C; set oxB $t0x
    set oyB [expr {$oyA + [lindex [dict get $cells $TRC bbox] 3] + 0.21 - [lindex [dict get $cells $T0C bbox] 1]}]
    place $T0C $oxB $oyB
    lassign [dict get $cells $T0C tap] tx ty
    rect m1 [expr {$oxB + $tx}] [expr {$oyB + $ty - 0.115}] [expr {$VBNR_M1X + 0.115}] [expr {$oyB + $ty + 0.115}]
    lappend vbnr_taps [expr {$oyB + $ty}]
  }
  lappend vbnr_taps [expr {$oyA + [lindex [dict get $cells $TRC tap] 1]}]
  trim_route $TRC $trx $oyA $kA $yv
  set ydB [expr {$oyB + $dcB}]
  if {$p == 2 || $p == 7} {
    # a p-tap strip on the VSS line above this pair, an mcon on it under each VSS column's metal1
    set yt [expr {$ydB + $DH + 0.13 + $TAPCL + 0.12}]
    ptap [expr {$trx + [lindex [dict get $cells $TRC bbox] 0]}] [expr {$trx + [lindex [dict get $cells $TRC bbox] 2]}] $yt
    set yv [expr {$yt + 0.085}]
    foreach col [dict get $cells $TRCB sd] net [trim_nets $kB] {
      if {$net ne "VSS"} continue
      lassign $col dx1 dy1 dx2 dy2
      cbox mcon [expr {$trx + ($dx1+$dx2)/2}] $yv 0.085 0.085
    }
    trim_route $cB $oxB $oyB $kB $yv
    # the next pair's VSS columns come down to the same track, over the strip
    set ydA_next [expr {$yt + 0.29 + $TAPCL + 0.13 + $DH}]
  } else {
    set yv [expr {$ydB + $VSSD}]
    trim_route $cB $oxB $oyB $kB $yv
  }
}
set y [expr {$yv + 0.45}]

# MNS: six rows of 18 fingers (a dummy at each end), finger 12's centre on VBNR's metal1
# vertical; p-tap strips under the third and fifth rows, tied by li to their outer strips (every
# n-diffusion within 15 um of a p-tap: Magic's LU.2)
lassign [dict get $cells $MNC bbox] bx1 by1 bx2 by2
set sd [dict get $cells $MNC sd]
set mnx [expr {$VBNR_M1X - [lindex [dict get $cells $MNC tap] 0]}]
set y [expr {$y + 0.2}]
set nets {}
for {set c 0} {$c <= 18} {incr c} { lappend nets [expr {$c % 2 == 0 && $c > 0 && $c < 18 ? "NS" : "VSS"}] }
set ns_lo 1e9
for {set r 0} {$r < 6} {incr r} {
  if {$r == 2 || $r == 4} {
    set yt [expr {$y + 0.12}]
    ptap [expr {$mnx + $bx1}] [expr {$mnx + $bx2}] $yt
    set oy [expr {$yt + 0.29 + $TAPCL - $by1}]
  } else { set oy [expr {$y - $by1}] }
  place $MNC $mnx $oy
  if {$r == 2 || $r == 4} {
    foreach col [list [lindex $sd 0] [lindex $sd end]] {
      lassign $col dx1 dy1 dx2 dy2
      rect li [expr {$mnx+$dx1}] $yt [expr {$mnx+$dx2}] [expr {$oy+$dy1}]
    }
  }
  lassign [lindex $sd 0] dx1 dy1 dx2 dy2
  set yc [expr {$oy + ($dy1+$dy2)/2.0}]
  foreach {sv sn} {-1.8 -0.6 0.6 1.8} {
    set terms {}
    foreach col $sd net $nets {
      lassign $col dx1 dy1 dx2 dy2
      lappend terms [list $net [expr {$mnx+($dx1+$dx2)/2}] [expr {$oy+($dy1+$dy2)/2}] [expr {$dx2-$dx1+0.06}]]
    }
    band_route $terms [list [expr {$yc+$sv}] [expr {$yc+$sn}]] \
      [dict create NS [list $NSX $NSHW] VSS [list $VSSX $VSSHW]] [dict create VSS 0 NS 1] [dict create NS 0.8 VSS 0.8]
    set ns_lo [expr {min($ns_lo, $yc+$sn)}]
    set vss_hi [expr {$yc+$sv}]
  }
  lassign [dict get $cells $MNC tap] tx tyy
  lappend vbnr_taps [expr {$oy + $tyy}]
  set y [expr {$oy + $by2 + $TAPCL}]
}
set mns_top [expr {$y - $TAPCL}]

# VBNR: metal3 lane from its pad to a via2 + via1 stack under the trim array, then one metal1
# vertical over the finger centres of every trim and MNS row (an mcon on each row's bar)
set vx [dict get $LANE VBNR]
via2_at $vx $vbnr_y0
via1_at $VBNR_M1X $vbnr_y0
rect m2 [expr {$vx-0.19}] [expr {$vbnr_y0-0.14}] [expr {$VBNR_M1X+0.18}] [expr {$vbnr_y0+0.14}]
dict lappend LANEY VBNR $vbnr_y0
rect m1 [expr {$VBNR_M1X-0.115}] [expr {$vbnr_y0-0.18}] [expr {$VBNR_M1X+0.115}] [tcl::mathfunc::max {*}$vbnr_taps]

# NS: the bar along the top edge and the strap down over the MNS rows
# the bar lies over the top MNS row, above its top VSS track and on its top NS track
set ybar [expr {$vss_hi + 0.8}]
rect m3 0.4 $ybar 23.6 [expr {$ybar + 1.4}]
rect m3 [expr {$NSX-$NSHW}] [expr {$ns_lo - 0.5}] [expr {$NSX+$NSHW}] [expr {$ybar + 0.1}]

# pads: the pin stack (pin_at) with more via3 where the current needs them
set PADY 0.6
set PADS {}
foreach net {VBNR T0 T1 T2 T3 T4 T5 T6 VDD} {
  set x [dict get $LANE $net]
  pin_at $x $PADY
  dict lappend LANEY $net $PADY
  dict set PADS $net [list $x $PADY]
}
# VSS: eight via3 (4 x 2 at 0.55 um) on the strap's foot
set vy [expr {$PADY + 0.275}]
pin_at $VSSX $PADY
foreach dx {-0.79 -0.265 0.265 0.79} { foreach dy {-0.275 0.275} { via3_at [expr {$VSSX+$dx}] [expr {$vy+$dy}] } }
rect m4 [expr {$VSSX-0.96}] [expr {$PADY-0.36}] [expr {$VSSX+0.96}] [expr {$vy+0.445}]
dict set PADS VSS [list $VSSX $vy]
rect m3 [expr {$VSSX-$VSSHW}] [expr {$PADY-0.2}] [expr {$VSSX+$VSSHW}] [expr {$vss_hi + 0.45}]
# NS: three pads on the bar, three via3 each
set nsy [expr {$ybar + 0.7}]
set NSPADS {}
foreach x {4.0 12.0 20.0} {
  pin_at $x $nsy
  foreach dx {-0.55 0.55} { via3_at [expr {$x+$dx}] $nsy }
  rect m4 [expr {$x-0.72}] [expr {$nsy-0.36}] [expr {$x+0.72}] [expr {$nsy+0.36}]
  lappend NSPADS $x $nsy
}

# lanes
dict for {net ys} $LANEY {
  if {$net eq "VSS"} continue
  set x [dict get $LANE $net]
  set hw [expr {$net eq "NS" ? 0.25 : 0.15}]
  rect m3 [expr {$x-$hw}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {$x+$hw}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
}

# the cell's lower-left corner to (0, 0)
select top cell
set bb {}; foreach v [box values] { lappend bb [expr {$v*0.005}] }
lassign $bb sx1 sy1 sx2 sy2
box values [q $sx1]um [q $sy1]um [q $sx2]um [q $sy2]um
select area
move to 0 0
select clear
# labels and ports on the metal4 pads, in the subcircuit's order
array set SINK_PIN {}
set idx 1
foreach net {NS VBNR T0 T1 T2 T3 T4 T5 T6 VDD VSS} {
  if {$net eq "NS"} {
    set SINK_PIN(NS) {}
    foreach {x y} $NSPADS { lappend SINK_PIN(NS) [q [expr {$x-$sx1}]] [q [expr {$y-$sy1}]] }
    set first 1
    foreach {x y} $SINK_PIN(NS) { putlabel NS met4 $x $y; if {$first} { port make $idx; set first 0 } }
  } else {
    lassign [dict get $PADS $net] x y
    set SINK_PIN($net) [list [q [expr {$x-$sx1}]] [q [expr {$y-$sy1}]]]
    putlabel $net met4 {*}$SINK_PIN($net)
    port make $idx
  }
  incr idx
}
select top cell
set bb {}; foreach v [box values] { lappend bb [expr {$v*0.005}] }
lassign $bb x1 y1 x2 y2
set SINK_SIZE [list [expr {$x2-$x1}] [expr {$y2-$y1}]]
save ugari_sink
gds write ugari_sink.gds
puts [format "BBOX_UM %s = %.3f %.3f %.3f %.3f" ugari_sink $x1 $y1 $x2 $y2]
puts [format "SIZE %s: %.2f x %.2f um, area %.1f um2" ugari_sink [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
puts "PINS ugari_sink: [lmap n {NS VBNR T0 T1 T2 T3 T4 T5 T6 VDD VSS} {list $n $SINK_PIN($n)}]"

# ================================================================ the block ugari_rings
# The block of spice/ugari_rings.spice: the main ring and the replica ring, each the layout cell
# ugari_ring (spice/ugari_ring.spice: four ugari_delay, one ugari_injsw across stage 3's outputs,
# one ugari_sink), placed twice as translations of one drawing, so that every tap of the replica
# has the same wires as its main twin. Block-level wiring, all at coordinates computed here:
#
# Ring plan (ring coordinates, um; stage k is Sk, "m" a stage mirrored left to right):
#     row 1:   S0          | S1 (m)          taps P0/N0 cross between the columns over the PMOS rows
#     row 0:   S3          | S2              taps P2/N2 cross between the columns over the NMOS rows
#     below:   switch (turned, under S3)  | ugari_sink (under S2)
#   The crossed return (S3 -> S0) is a column's vertical tap: S3's OUTP sits under S0's INN and
#   S3's OUTN under S0's INP when both have the same orientation, so stage 3 sits next to stage 0
#   and the return is as short as a straight tap. The straight vertical tap S1 -> S2 needs S1
#   mirrored. The switch is turned (90 degrees and mirrored) so that its P and N pins, at the end
#   of the cell that faces the stage, lie under stage 3's OUTP pin and between it and OUTN: its
#   branch of the tap is a short vertical (N3's with a jog under the stage).
#   Vertical segments are metal4, the horizontal taps' runs metal3 (via3 at each corner), so that
#   two taps cross without a bridge; the vertical taps' short jogs, which cross nothing, stay on
#   metal4. P and N of a tap run on opposite sides (the vertical taps jog apart right after they
#   leave a stage, the horizontal ones run over the two halves of a device row's height).
# Supplies: over every row metal2 straps merged with the stages' VDD tracks (top) and NS tracks
#   (bottom), so that a stage's 0.75 mA does not go through its pin's single via and the taps'
#   metal4 cross the rails two layers down; the stages' VSS tracks (the body ties, no DC current)
#   joined across the column gap. The two rows' NS straps are joined by a metal4 vertical between
#   the columns, the bottom row's NS strap goes to the sink's NS pads by 1 um metal4 verticals
#   (the tech LEF's limits at 90 C: metal2 2.8 mA/um, metal3/4 6.8 mA/um, via2/via3 0.48 mA a
#   cut). VDD and the stages' VSS leave each ring by metal4 trunks on its left side.
# Below the rings (top level): metal3 buses for VBNR, the sinks' VSS (Kelvin: their own strap),
#   VDD and the stages' VSS; the two VSS buses meet only at the block's VSS pin. The main ring's
#   trim and PULSE go straight down to pins; the replica's switch gate goes to VSS (its ring's VSS
#   line under the switch), its trim T0..T5 to the sinks' VSS and T6 to VDD (code 64).
# Ports: the 16 taps on metal4 pads along the block's top edge (the side of the tap buffers),
#   PULSE, VBNR, MT0..MT6, VDD and VSS on metal4 pads along its bottom edge.

proc place {cell x y {orient ""}} {
  box values 0 0 0 0
  box position [q $x]um [q $y]um
  if {$orient eq ""} { getcell $cell child 0 0 } else { getcell $cell $orient child 0 0 }
}
# a wire: x0 y0 L1 x1 y1 L2 x2 y2 ...; each segment on metal L (3 or 4), 0.34 um wide (w, the
# width of the via3 and pin pads, so that no notch is left beside a pad), square ends; a via3
# wherever two segments change layer
proc route {pts {w 0.34}} {
  set hw [expr {$w / 2.0}]
  lassign [lrange $pts 0 1] x0 y0
  set prev ""
  foreach {L x y} [lrange $pts 2 end] {
    rect m$L [expr {min($x0,$x)-$hw}] [expr {min($y0,$y)-$hw}] [expr {max($x0,$x)+$hw}] [expr {max($y0,$y)+$hw}]
    if {$prev ne "" && $prev ne $L} { via3_at $x0 $y0 }
    set prev $L; set x0 $x; set y0 $y
  }
}
# a via3 array over the rectangle (um), with the metal3 and metal4 around it
proc via3_box {x1 y1 x2 y2} {
  rect via3 $x1 $y1 $x2 $y2
  rect m3 [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
  rect m4 [expr {$x1-0.065}] [expr {$y1-0.065}] [expr {$x2+0.065}] [expr {$y2+0.065}]
}
# a port's metal4 pad; its label is written with the others in the subcircuit's port order
set BPINS {}
proc pad4 {name x y {hw 0.3}} {
  global BPINS
  cbox m4 $x $y $hw $hw
  dict set BPINS $name [list $x $y]
}


# ---------------------------------------------------------------- ring geometry
set SW 19.96                      ;# stage width (bounding box x 0 .. SW, y -9.75 .. 3.27)
set GC 1.0                        ;# gap between the two columns (the NS vertical runs in it)
set XB [expr {$SW + $GC}]         ;# x of column B
set H 14.0                        ;# row pitch: the bottom row's VDD strap and the top row's NS strap (metal2) 0.44 um apart
# stages: x y mirrored
set STG [dict create 0 [list 0 $H 0] 1 [list $XB $H 1] 2 [list $XB 0 0] 3 [list 0 0 0]]
proc spin {k net} {
  global STG CELLD SW
  lassign [dict get $STG $k] x y m
  lassign [dict get $CELLD(ugari_delay) pins $net] px py
  if {$m} { return [list [expr {$x + $SW - $px}] [expr {$y + $py}]] }
  return [list [expr {$x + $px}] [expr {$y + $py}]]
}
proc sx {k net} { return [lindex [spin $k $net] 0] }
proc sy {k net} { return [lindex [spin $k $net] 1] }
# the switch, turned (90h: x, y -> TX - y, TY - x), its P pin under OUTP of stage 3 (TX from the P
# pin's place in the cell), its N pin between OUTP and OUTN (N3's branch jogs under the stage)
set TX [expr {[sx 3 OUTP] + [lindex [dict get $CELLD(ugari_injsw) pins P] 1]}]
set TY -10.6
proc swpin {net} {
  global CELLD TX TY
  lassign [dict get $CELLD(ugari_injsw) pins $net] px py
  return [list [expr {$TX - $py}] [expr {$TY - $px}]]
}
lassign $SINK_SIZE SKW SKH
set SKX [expr {$TX - [lindex [dict get $CELLD(ugari_injsw) bbox] 1] + 0.5}]   ;# the sink 0.5 um right of the switch (its right edge at TX - its cell's bottom)
set SKY [expr {-11.1 - $SKH}]         ;# its top edge 0.5 um under the bottom row's NS strap (metal2)
proc skpin {net {i 0}} {
  global SINK_PIN SKX SKY
  set p $SINK_PIN($net)
  return [list [expr {$SKX + [lindex $p [expr {2*$i}]]}] [expr {$SKY + [lindex $p [expr {2*$i+1}]]}]]
}
set XL -3.1                           ;# left edge of the ring cell (the VSS trunk)
set XVDD -1.2; set XVSS -2.8          ;# the VDD trunk (1 um) and the stages' VSS trunk (0.6 um)
set XR [expr {max($XB + $SW, $SKX + $SKW)}]
set YTOP [expr {$H + 3.3}]            ;# the tap pins' row, over the top row's VDD strap (metal2)

# ---------------------------------------------------------------- the ring cell
cellname create ugari_ring
load ugari_ring
dict for {k s} $STG {
  lassign $s x y m
  if {$m} { place ugari_delay [expr {$x + $SW}] $y h } else { place ugari_delay $x $y }
}
place ugari_injsw $TX $TY 90h
place ugari_sink $SKX $SKY

# supplies of each row, on metal2, merged with the stages' own metal2 rail tracks (so that a
# stage's current needs no via of its own and the taps' metal4 verticals cross the rails two
# layers down): VDD, a strap on the VDD tracks (y 2.91) to the VDD trunk; NS, a strap under the NS
# tracks (y -9.39), 1.34 um in the bottom row (3 mA to the sink at 2.8 mA/um), 0.8 um in the top
# row (1.5 mA); VSS (the body ties, no DC current), the stages' VSS tracks (y -8.89) joined across
# the column gap and to the stages' VSS trunk.
set NSLO [expr {min(0.0, $SKX)}]
set NSHI $XR
# via2 + via3 arrays over the rectangle, with metal2, metal3 and metal4 around them
proc via234_box {x1 y1 x2 y2} {
  rect via2 $x1 $y1 $x2 $y2
  rect m2 [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]
  via3_box $x1 $y1 $x2 $y2
}
foreach row {0 1} {
  set y [expr {$row * $H}]
  set ks [expr {$row ? {0 1} : {3 2}}]
  rect m2 [expr {$XVDD - 0.5}] [expr {$y + 2.78}] [expr {$XB + $SW}] [expr {$y + 3.5}]
  via234_box [expr {$XVDD - 0.7}] [expr {$y + 2.92}] [expr {$XVDD + 1.0}] [expr {$y + 3.36}]   ;# 4 cuts each (1.5 mA)
  if {$row} { rect m2 0.0 [expr {$y - 10.06}] [expr {$XB + $SW}] [expr {$y - 9.26}] } \
  else      { rect m2 $NSLO -10.6 $NSHI -9.26 }
  # VSS: each stage's track is x 0.585 .. 16.665 (mirrored 3.295 .. 19.375); joined across the gap
  set a [expr {[lindex [dict get $STG [lindex $ks 1]] 2] ? $XB + 3.295 : $XB + 0.585}]
  rect m2 16.5 [expr {$y - 9.02}] [expr {$a + 0.2}] [expr {$y - 8.76}]
  rect m2 [expr {$XVSS - 0.3}] [expr {$y - 9.02}] 0.8 [expr {$y - 8.76}]
  via2_at $XVSS [expr {$y - 8.89}]; via3_at $XVSS [expr {$y - 8.89}]; cbox m3 $XVSS [expr {$y - 8.89}] 0.22 0.28
}
# one n-well across the column gap in each row (the two stages' wells are closer than the well spacing)
foreach row {0 1} { rect nwell [expr {$SW - 0.5}] [expr {$row*$H - 1.7}] [expr {$XB + 0.5}] [expr {$row*$H + 2.37}] }
# the NS join of the two rows, between the columns (1 um metal4, via2 + via3 arrays at each strap)
rect m4 $SW -10.6 $XB [expr {$H - 9.26}]
# (via arrays 2.9 um long, 7 cuts each, for the top row's 1.5 mA; the bottom row's is drawn with
# the sink's below)
via234_box [expr {$SW - 0.95}] [expr {$H - 9.95}] [expr {$XB + 0.95}] [expr {$H - 9.5}]
# the bottom row's NS strap to the sink's NS pads (1 um metal4 each, via2 + via3 arrays)
set n [expr {[llength $SINK_PIN(NS)] / 2}]
set nsvia [list [expr {$SW - 0.95}] [expr {$XB + 0.95}]]   ;# the via arrays on the bottom row's NS strap (x1 x2 ...)
for {set i 0} {$i < $n} {incr i} {
  lassign [skpin NS $i] x y
  rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] -9.6
  lappend nsvia [expr {$x - 1.1}] [expr {$x + 1.1}]   ;# 4 cuts each (1.5 mA a pad with two pads)
  # a stage's NS pin close beside it: one piece of metal4 with it (no notch between the two)
  foreach k {2 3} {
    set xp [sx $k NS]
    if {abs($xp - $x) < 1.5} {
      rect m4 [expr {min($xp - 0.17, $x - 0.5)}] -10.05 [expr {max($xp + 0.17, $x + 0.5)}] -9.45
      rect m3 [expr {min($xp - 0.22, $x - 0.5)}] -10.05 [expr {max($xp + 0.22, $x + 0.5)}] -9.45
    }
  }
}
# the via arrays on the bottom row's NS strap, each closer than 0.5 um to the next one merged into
# one array (two arrays 0.3 um apart or less would leave their metal3 and metal4 too close)
set nsvia [lsort -real -stride 2 -index 0 $nsvia]
lassign [lrange $nsvia 0 1] a b
foreach {c d} [lrange $nsvia 2 end] {
  if {$c - $b < 0.5} { set b [expr {max($b, $d)}]; continue }
  via234_box $a -10.45 $b -10.0; set a $c; set b $d
}
via234_box $a -10.45 $b -10.0
# trunks: VDD (1 um) and the stages' VSS (0.6 um) from the top row's rails to the ring's bottom
set YBOT [expr {$SKY - 0.5}]
rect m4 [expr {$XVDD - 0.5}] $YBOT [expr {$XVDD + 0.5}] [expr {$H + 3.5}]
rect m4 [expr {$XVSS - 0.3}] $YBOT [expr {$XVSS + 0.3}] [expr {$H - 8.55}]
# the switch's supplies: VDD by metal4 to the VDD trunk, VSS by a metal3 line under the switch
# to the stages' VSS trunk (the replica's switch gate lands on that line)
lassign [swpin VDD] x y
route [list $x $y 4 $XVDD $y]
lassign [swpin VSS] x y
set YSWVSS $y
via3_at $x $y
route [list $x $y 3 $XVSS $y]
via3_at $XVSS $y

# taps (see the plan above); each ends in a branch up to the tap pins' row
set yP0 [expr {$H - 1.3}]; set yN0 [expr {$H + 2.1}]   ;# P0 / N0 over the two ends of the PMOS rows
set yP2 -4.8; set yN2 -7.6                             ;# P2 / N2 over the two ends of the NMOS rows
set yJ 0.2                                             ;# the vertical taps' jogs over a PMOS row
set yJ1 [expr {$H - 6.5}]                              ;# S1's jogs over its NMOS row
set xN1 [expr {$XB + 14.9}]                            ;# N1 passes right of S1's VSS pin
set xP2 [expr {$XB + 17.0}]; set xN2 [expr {$XB + 2.5}] ;# P2's and N2's branches up
set TAPX {}
# P3: S3.OUTP -> S0.INN, and the switch's P
lassign [spin 3 OUTP] x y
lassign [spin 0 INN] xa ya
lassign [swpin P] xs ys
route [list $xs $ys 4 $x $ys 4 $x $yJ 4 $xa $yJ 4 $xa $YTOP]
dict set TAPX P3 $xa
# N3: S3.OUTN -> S0.INP, and the switch's N (a metal4 jog under the stage)
lassign [spin 3 OUTN] x y
lassign [spin 0 INP] xa ya
lassign [swpin N] xs ys
route [list $xs $ys 4 $xs -10.95 4 $x -10.95 4 $x $yJ 4 $xa $yJ 4 $xa $YTOP]
dict set TAPX N3 $xa
# P0: S0.OUTP -> S1.INP
lassign [spin 0 OUTP] x y
lassign [spin 1 INP] xa ya
route [list $x $y 4 $x $yP0 3 $xa $yP0 4 $xa $ya]
route [list $xa $yP0 4 $xa $YTOP]
dict set TAPX P0 $xa
# N0: S0.OUTN -> S1.INN
lassign [spin 0 OUTN] x y
lassign [spin 1 INN] xa ya
route [list $x $y 4 $x $yN0 3 $xa $yN0 4 $xa $ya]
route [list $xa $yN0 4 $xa $YTOP]
dict set TAPX N0 $xa
# P1: S1.OUTP -> S2.INP
lassign [spin 1 OUTP] x y
lassign [spin 2 INP] xa ya
route [list $x $YTOP 4 $x $yJ1 4 $xa $yJ1 4 $xa $ya]
dict set TAPX P1 $x
# N1: S1.OUTN -> S2.INN
lassign [spin 1 OUTN] x y
lassign [spin 2 INN] xa ya
route [list $x $YTOP 4 $x $yJ1 4 $xN1 $yJ1 4 $xN1 $yJ 4 $xa $yJ 4 $xa $ya]
dict set TAPX N1 $x
# P2: S2.OUTP -> S3.INP, its branch up at the right of column B
lassign [spin 2 OUTP] x y
lassign [spin 3 INP] xa ya
route [list $x $y 4 $x $yP2 3 $xa $yP2 4 $xa $ya]
route [list $x $yP2 3 $xP2 $yP2 4 $xP2 $YTOP]
dict set TAPX P2 $xP2
# N2: S2.OUTN -> S3.INN, its branch up at the left of column B
lassign [spin 2 OUTN] x y
lassign [spin 3 INN] xa ya
route [list $x $y 4 $x $yN2 3 $xa $yN2 4 $xa $ya]
route [list $xN2 $yN2 4 $xN2 $YTOP]
via3_at $xN2 $yN2
dict set TAPX N2 $xN2
save ugari_ring
select top cell
set RBB {}; foreach v [box values] { lappend RBB [expr {$v*0.005}] }
puts "CELL ugari_ring: bbox $RBB"

# ---------------------------------------------------------------- the block
# the replica ring's offset: its left trunks' metal3 0.48 um or more from the main sink's right
# edge, and 8.3 um or more from the main ring's rightmost tap metal (P2's branch up): the kit's
# extraction style couples a wire to every other within its side halo of 8 um, so a replica trunk
# nearer than that would load the main P2 and not its twin
set SIDEHALO 8.0
set XTR [expr {[tcl::mathfunc::max $xP2 $xN1 {*}[dict values $TAPX]] + 0.17}]
set DX [expr {max($XR - $XL + 0.4, $XTR + $SIDEHALO + 0.3 - $XL)}]
puts [format "RING_OFFSET %.3f (ring cell %.3f wide, rightmost tap metal at %.3f)" $DX [expr {$XR - $XL}] $XTR]
cellname create ugari_rings
load ugari_rings
place ugari_ring 0 0
place ugari_ring $DX 0
# the buses under the sinks
# (VBNR 0.5 um, the sinks' VSS 3 um, VDD 1.5 um, the stages' VSS 0.6 um, 0.3 um of metal3 apart,
# the first 0.47 um under the sinks' lowest metal3; the pads under them)
set yB1 [expr {$SKY - 0.8}]; set yB2 [expr {$SKY - 2.85}]; set yB3 [expr {$SKY - 5.4}]
set yB4 [expr {$SKY - 6.75}]; set yE [expr {$SKY - 8.4}]
# the Kelvin point, the block's VSS pin, halfway between the two sinks' VSS pads: each sink's
# current reaches it through the same length of the 3 um strap (about 0.4 ohm, 1.2 mV at 3 mA
# by the LEF's 0.047 ohm a square), so the two sinks' sources sit at the same voltage
set xK [expr {[lindex [skpin VSS] 0] + $DX / 2.0}]
set xVB [expr {$SKX + 1.2}]           ;# the VBNR pin, under the main sink left of its VBNR pad
# clear of the metal4 that crosses the bus rows there (the VBNR pin's stub, the replica's trunks
# and its sink's stubs): moved right in 0.1 um steps if need be, and the move printed
set busy [list $xVB [expr {$DX + $XVDD}] [expr {$DX + $XVSS}]]
foreach net {VBNR T0 T1 T2 T3 T4 T5 T6 VDD VSS} { lappend busy [expr {[lindex [skpin $net] 0] + $DX}] }
set xK0 $xK
for {set k 0} {$k < 200} {incr k} {
  set ok 1
  foreach u $busy { if {abs($u - $xK) < 1.8} { set ok 0 } }
  if {$ok} break
  set xK [expr {$xK + 0.1}]
}
if {!$ok} { error "no room for the VSS pin near x $xK0" }
if {$xK != $xK0} { puts [format "KELVIN the VSS pin moved %.1f um right of the midpoint" [expr {$xK - $xK0}]] }
proc hbus {y hw x1 x2} { rect m3 [expr {min($x1,$x2)-0.5}] [expr {$y-$hw}] [expr {max($x1,$x2)+0.5}] [expr {$y+$hw}] }
set vbx {}; set svx {}; set vdx [list $XVDD [expr {$DX + $XVDD}]]
foreach ox [list 0 $DX] {
  # the sink's VBNR, VSS (1 um, a via3 array of 12 cuts for 3 mA) and VDD pads to their buses
  foreach net {VBNR VSS VDD} {
    lassign [skpin $net] x y
    set x [expr {$x + $ox}]
    switch $net {
      VBNR { rect m4 [expr {$x-0.2}] $yB1 [expr {$x+0.2}] $y; via3_box [expr {$x-0.16}] [expr {$yB1-0.16}] [expr {$x+0.16}] [expr {$yB1+0.16}]; lappend vbx $x }
      VSS  { rect m4 [expr {$x-0.5}] [expr {$yB2-1.4}] [expr {$x+0.5}] $y; via3_box [expr {$x-0.36}] [expr {$yB2-1.3}] [expr {$x+0.36}] [expr {$yB2+1.3}]; lappend svx $x }
      VDD  { rect m4 [expr {$x-0.3}] [expr {$yB3-0.7}] [expr {$x+0.3}] $y; via3_box [expr {$x-0.16}] [expr {$yB3-0.6}] [expr {$x+0.16}] [expr {$yB3+0.6}]; lappend vdx $x }
    }
  }
  # the ring's trunks to the VDD bus and the stages' VSS bus
  rect m4 [expr {$ox+$XVDD-0.5}] [expr {$yB3-0.75}] [expr {$ox+$XVDD+0.5}] $YBOT
  via3_box [expr {$ox+$XVDD-0.85}] [expr {$yB3-0.65}] [expr {$ox+$XVDD+0.85}] [expr {$yB3+0.65}]   ;# 12 cuts (3 mA)
  rect m4 [expr {$ox+$XVSS-0.3}] [expr {$yB4-0.3}] [expr {$ox+$XVSS+0.3}] $YBOT
  via3_box [expr {$ox+$XVSS-0.16}] [expr {$yB4-0.16}] [expr {$ox+$XVSS+0.16}] [expr {$yB4+0.16}]
}
# the main ring's trim to its pins; the replica's to the rails (T0..T5 on the sinks' VSS, T6 on VDD)
foreach i {0 1 2 3 4 5 6} {
  lassign [skpin T$i] x y
  rect m4 [expr {$x-0.15}] $yE [expr {$x+0.15}] $y
  pad4 MT$i $x $yE
  set x [expr {$x + $DX}]
  if {$i < 6} { set yb $yB2; lappend svx $x } else { set yb $yB3; lappend vdx $x }
  rect m4 [expr {$x-0.15}] $yb [expr {$x+0.15}] $y
  via3_at $x $yb
}
# the buses, each over every stub that lands on it
hbus $yB1 0.25 [tcl::mathfunc::min {*}$vbx $xVB] [tcl::mathfunc::max {*}$vbx $xVB]
hbus $yB2 1.5 [tcl::mathfunc::min {*}$svx $xK] [tcl::mathfunc::max {*}$svx $xK]
hbus $yB3 0.75 [tcl::mathfunc::min {*}$vdx] [tcl::mathfunc::max {*}$vdx]
hbus $yB4 0.3 $XVSS [expr {max($DX + $XVSS, $xK)}]
lassign [swpin PULSE] x y
rect m4 [expr {$x-0.15}] $yE [expr {$x+0.15}] $y
pad4 PULSE $x $yE
set x [expr {$x + $DX}]
rect m4 [expr {$x-0.15}] $YSWVSS [expr {$x+0.15}] $y
via3_at $x $YSWVSS
# VBNR, VDD and VSS pins; the two VSS buses meet only at the VSS pin's stub
rect m4 [expr {$xVB-0.2}] $yE [expr {$xVB+0.2}] $yB1
via3_at $xVB $yB1
pad4 VBNR $xVB $yE
rect m4 [expr {$XVDD-0.8}] $yE [expr {$XVDD+0.8}] $yB3   ;# both rings' 6 mA
pad4 VDD $XVDD $yE 0.8
rect m4 [expr {$xK-1.0}] $yE [expr {$xK+1.0}] [expr {$yB2+1.4}]
via3_box [expr {$xK-0.85}] [expr {$yB2-1.3}] [expr {$xK+0.85}] [expr {$yB2+1.3}]   ;# 24 cuts (both sinks' 6 mA)
via3_box [expr {$xK-0.36}] [expr {$yB4-0.16}] [expr {$xK+0.36}] [expr {$yB4+0.16}]
pad4 VSS $xK $yE 1.0
# the taps' pins along the top edge
foreach {pre ox} [list M 0 R $DX] {
  foreach t {P0 N0 P1 N1 P2 N2 P3 N3} {
    set x [expr {[dict get $TAPX $t] + $ox}]
    pad4 $pre$t $x $YTOP
  }
}
# the rings' NS nodes named in the top cell, not ports: NSM (the main ring's), NSR (the
# replica's), each a label on a patch of metal4 over its sink's first NS pad, so that a bench
# can probe them in the extraction (xrings.nsm, xrings.nsr)
foreach {name ox} [list NSM 0 NSR $DX] {
  lassign [skpin NS] x y
  set x [expr {$x + $ox}]
  cbox m4 $x $y 0.3 0.3
  putlabel $name met4 $x $y
}
# labels and ports in the order of spice/ugari_rings.spice
set idx 1
foreach net {MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 PULSE VBNR
             MT0 MT1 MT2 MT3 MT4 MT5 MT6 VDD VSS} {
  putlabel $net met4 {*}[dict get $BPINS $net]
  port make $idx; incr idx
}
select top cell
set bb {}; foreach v [box values] { lappend bb [expr {$v*0.005}] }
save ugari_rings
gds write ugari_rings.gds
lassign $bb x1 y1 x2 y2
puts [format "BBOX_UM ugari_rings = %.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2]
puts [format "SIZE ugari_rings: %.2f x %.2f um, area %.1f um2" [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
puts "PINS ugari_rings: [lsort -real -index 1 [lmap {k p} $BPINS {list $k [format %.2f [lindex $p 0]] [format %.2f [lindex $p 1]]}]]"
quit -noprompt
