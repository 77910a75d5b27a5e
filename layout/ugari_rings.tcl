# ugari_rings.tcl: layout of the Ugari rings on SKY130 (sky130A), Magic batch script.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ugari_rings.tcl
# Writes build/layout/ugari_delay.mag, .gds, ugari_injsw.mag, .gds (and one .mag per generated
# device), and the block: ugari_ring.mag, ugari_rings.mag, .gds (and a stand-in ugari_sink.mag
# where no sink was drawn before the block's section).
#
# This script draws the sink-fed delay stage, ugari_delay (cells/ugari_delay.sch), and the
# injection switch, ugari_injsw (cells/ugari_injsw.sch), each alone, with the same procedures, so
# that the load each puts on the ring's taps is measured on its own; then the block ugari_rings
# (spice/ugari_rings.spice: two rings of four stages, a switch and a sink each), whose plan is given
# in its own section at the end. The stage's plan follows; the switch's is given with its device
# list.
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
  foreach line [split $txt \n] {
    if {[regexp {^<< (\S+) >>} $line -> sec]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
      set r [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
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
# end of a PMOS, the top end of an NMOS). The pad is 0.195 um from the S/D metal1 column.
set cells {}
proc devcell {type w l nf side} {
  global cells
  set name [string map {. p} "ugd_${type}_w${w}_l${l}_nf${nf}_$side"]
  if {[dict exists $cells $name]} { return $name }
  set gen [dict get {p pfet_01v8 n nfet_01v8 nl nfet_01v8_lvt} $type]
  if {$type eq "p"} { set tc 0; set bc 1 } else { set tc 1; set bc 0 }
  # mcon and metal1 over the half of each S/D column on its track's side only (+ lower half, - upper
  # half): PMOS sources up, drains down; NMOS sources down, drains up. The generator's drain
  # columns are the outer ones (our sources) except on a single-finger device tapped on the left.
  if {$type eq "p"} { set vs -50; set vd +50 } else { set vs +50; set vd -50 }
  if {!($nf % 2 == 1 && $side eq "L")} { lassign [list $vs $vd] vd vs }
  set p [dict merge [sky130::sky130_fd_pr__${gen}_defaults] \
         [dict create w $w l $l nf $nf m 1 guard 0 topc $tc botc $bc viagate 0 viadrn $vd viasrc $vs]]
  cellname create $name
  load $name
  sky130::sky130_fd_pr__${gen}_draw $p
  save $name
  set geo [devgeom $name]
  set sd [dict get $geo sd]
  if {$side eq "R"} { set xc [expr {[lindex $sd end 2] + 0.34}] } else { set xc [expr {[lindex $sd 0 0] - 0.34}] }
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

# 1 when a device's drain and source both go to the middle channel
proc row_len {devs} {
  global cells GAP
  set x 0
  foreach {nm t w l nf d g s side} $devs {
    set cell [devcell $t [expr {$w / $nf}] $l $nf $side]
    lassign [dict get $cells $cell bbox] bx1 by1 bx2 by2
    set x [expr {$x + $bx2 - $bx1 + $GAP}]
  }
  return $x
}
# places a row from x0; a terminal on an OUTER net goes to the row's outer channel, every other to
# its middle channel. S/D columns alternate source, drain from the left (outer strips are sources),
# a single-finger device with its tap on the left has its drain on the left.
proc plan_row {devs row midch outch x0} {
  global cells GAP terms insts OUTER
  set outer [dict get $OUTER $row]
  set x $x0
  foreach {nm t w l nf d g s side} $devs {
    set cell [devcell $t [expr {$w / $nf}] $l $nf $side]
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
  set used {}; set joined {}
  foreach it [lsort -real -index 1 $jl] {
    lassign $it net lo hi
    set xm [free_x [expr {($lo+$hi)/2.0}] $used [dict get $termx $net] 0.6 [expr {$xend+$extra}]]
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
    set x [free_x $target $avoid $own 0.6 [expr {$xend-0.3+$extra}]]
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
    pin_at $x $y
    if {![dict exists $first $net]} { dict set first $net [list $x $y] }
  }
  # port labels: on the net's first pin (metal4 pad), else on metal2 at the left end of its first track
  set idx 1
  foreach net $ports {
    if {[dict exists $first $net]} {
      putlabel $net met4 {*}[dict get $first $net]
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
foreach {cell pdevs ndevs pins ports outer extra near} [list \
    ugari_delay $DELAY_P $DELAY_N $DELAY_PINS $DELAY_PORTS $DELAY_OUTER 0 $DELAY_NEAR \
    ugari_injsw $INJSW_P $INJSW_N $INJSW_PINS $INJSW_PORTS $INJSW_OUTER $INJSW_EXTRA $INJSW_NEAR] {
  set OUTER $outer; set NEAR $near
  set D [draw_cell $cell $pdevs $ndevs $pins $ports $extra]
  set CELLD($cell) $D; set CELLT($cell) $terms   ;# pins and terminals, for the block below
  save $cell
  gds write $cell.gds
  lassign [dict get $D bbox] x1 y1 x2 y2
  puts [format "BBOX_UM %s = %.3f %.3f %.3f %.3f" $cell $x1 $y1 $x2 $y2]
  puts [format "SIZE %s: %.2f x %.2f um, area %.1f um2" $cell [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
}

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
#   of the cell that faces the stage, lie under stage 3's OUTP and OUTN pins: its branch of the
#   tap is a short vertical.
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

# ---------------------------------------------------------------- STAND-IN for ugari_sink
# STAND-IN, replaced by the real cell: an empty ugari_sink of the interface's size (24 x 100 um)
# with labelled metal4 pads (NS twice on the top edge, the other ports along the bottom edge),
# setting SINK_PIN and SINK_SIZE as the real cell's procedure does. It has no devices, so the
# block's LVS with it leaves the sink out on both sides (layout/check.sh says so and fails).
# Drawn only when no ugari_sink was drawn before this section.
proc draw_sink_standin {} {
  global SINK_PIN SINK_SIZE
  set w 24.0; set h 100.0
  cellname create ugari_sink
  load ugari_sink
  set SINK_SIZE [list $w $h]
  set SINK_PIN(NS) [list 6.0 [expr {$h-0.8}] 18.0 [expr {$h-0.8}]]
  foreach {x y} $SINK_PIN(NS) { cbox m4 $x $y 1.0 0.6 }
  putlabel NS met4 6.0 [expr {$h-0.8}]
  port make 1
  set i 2
  foreach net {VBNR T0 T1 T2 T3 T4 T5 T6 VDD VSS} {
    set x [expr {1.7 + ($i-2) * 2.29}]
    set SINK_PIN($net) [list $x 0.8]
    cbox m4 $x 0.8 0.4 0.4
    putlabel $net met4 $x 0.8
    port make $i; incr i
  }
  property FIXED_BBOX "0 0 [expr {round($w*200)}] [expr {round($h*200)}]"
  save ugari_sink
  puts "SINK_STANDIN ugari_sink: empty stand-in, $w x $h um"
}
if {![info exists SINK_SIZE]} { draw_sink_standin }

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
# the switch, turned (90h: x, y -> TX - y, TY - x), its P and N pins under OUTP and OUTN of stage 3
set TX [expr {[sx 3 OUTP] - 5.0}]
set TY -10.6
proc swpin {net} {
  global CELLD TX TY
  lassign [dict get $CELLD(ugari_injsw) pins $net] px py
  return [list [expr {$TX - $py}] [expr {$TY - $px}]]
}
lassign $SINK_SIZE SKW SKH
set SKX [expr {$TX + 11.25 + 1.5}]    ;# the sink 1.5 um right of the switch (its right edge at TX + 11.25)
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
# (via arrays 2.9 um long, 7 cuts each, for the top row's 1.5 mA)
via234_box [expr {$SW - 0.95}] -10.45 [expr {$XB + 0.95}] -10.0
via234_box [expr {$SW - 0.95}] [expr {$H - 9.95}] [expr {$XB + 0.95}] [expr {$H - 9.5}]
# the bottom row's NS strap to the sink's NS pads (1 um metal4 each, via2 + via3 arrays)
set n [expr {[llength $SINK_PIN(NS)] / 2}]
for {set i 0} {$i < $n} {incr i} {
  lassign [skpin NS $i] x y
  rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] -9.6
  via234_box [expr {$x - 1.1}] -10.45 [expr {$x + 1.1}] -10.0   ;# 4 cuts each (1.5 mA a pad with two pads)
  # a stage's NS pin close beside it: one piece of metal4 with it (no notch between the two)
  foreach k {2 3} {
    set xp [sx $k NS]
    if {abs($xp - $x) < 1.5} {
      rect m4 [expr {min($xp - 0.17, $x - 0.5)}] -10.05 [expr {max($xp + 0.17, $x + 0.5)}] -9.45
      rect m3 [expr {min($xp - 0.22, $x - 0.5)}] -10.05 [expr {max($xp + 0.22, $x + 0.5)}] -9.45
    }
  }
}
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
set DX [expr {$XR - $XL + 4.5}]       ;# the replica ring's offset (room for the VBNR pin between the rings)
cellname create ugari_rings
load ugari_rings
place ugari_ring 0 0
place ugari_ring $DX 0
# the buses under the sinks
set yB1 [expr {$SKY - 1.5}]; set yB2 [expr {$SKY - 3.8}]; set yB3 [expr {$SKY - 7.0}]
set yB4 [expr {$SKY - 9.0}]; set yE [expr {$SKY - 11.0}]
# the Kelvin point, the block's VSS pin, halfway between the two sinks' VSS pads: each sink's
# current reaches it through the same length of the 3 um strap (about 0.4 ohm, 1.2 mV at 3 mA
# by the LEF's 0.047 ohm a square), so the two sinks' sources sit at the same voltage
set xK [expr {[lindex [skpin VSS] 0] + $DX / 2.0}]
set xVB [expr {$XR + 1.2}]            ;# the VBNR pin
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
