# ugari_rings.tcl: layout of the Ugari rings on SKY130 (sky130A), Magic batch script.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ugari_rings.tcl
# Writes build/layout/ugari_delay.mag, .gds and ugari_injsw.mag, .gds (and one .mag per generated
# device).
#
# This script draws the sink-fed delay stage, ugari_delay (cells/ugari_delay.sch), and the
# injection switch, ugari_injsw (cells/ugari_injsw.sch), each alone, with the same procedures, so
# that the load each puts on the ring's taps is measured before the block (four stages a ring,
# ugari_sink with its trim and decoder, two rings) is drawn. The stage's plan follows; the
# switch's is given with its device list.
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
  save $cell
  gds write $cell.gds
  lassign [dict get $D bbox] x1 y1 x2 y2
  puts [format "BBOX_UM %s = %.3f %.3f %.3f %.3f" $cell $x1 $y1 $x2 $y2]
  puts [format "SIZE %s: %.2f x %.2f um, area %.1f um2" $cell [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
}
quit -noprompt
