# ugari_rings.tcl: layout of ugari_rings (main ring + replica ring, each four ugari_delay stages and
# one ugari_injsw), sky130A, Magic batch script. Writes build/layout/ugari_rings.mag and .gds.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ugari_rings.tcl
#
# Devices come from the kit's generators (sky130::sky130_fd_pr__{n,p}fet_01v8_draw); every wire is
# drawn at coordinates computed here (no router).
#
# Leaf cells (ugari_delay, ugari_injsw), drawn by one proc from their device lists:
#   a PMOS row over an NMOS row, a shorted dummy at both ends of each row; horizontal metal2 track
#   channels PG (PMOS gates) / PSD / NSD (S/D) / NG (NMOS gates), one metal1 vertical and via1 per
#   terminal, a metal3 vertical joining the tracks of a net that has several; li tap strips.
#   Every port net gets a PIN: a via2+via3 stack on one of its tracks, with a metal4 pad, at an x of
#   its own (no two pins, joins or pass-through lines closer than 0.8 um), so that metal4 lines run
#   vertically over the cell without touching anything but their own pin. The delay stage's tap nets
#   (INP INN OUTP OUTN) have one pin on their top track and one on their bottom track.
# Floorplan of the block (y grows upwards):
#   column 0 = main ring, column 1 = replica ring, same orientation, one a pure translation of the
#   other (3 um apart), so stage k of the main ring sits beside stage k of the replica and every tap
#   wire of one ring is a translated copy of its twin's. In each column, top to bottom:
#     top strip : ten metal3 lines across both columns, one per shared net (BAND0..3, VBNF VBPF VBNC
#                 VBPC VDD VSS), on the two columns' metal4 straps; the block's ports for these nets
#     stage 0, gap g1 (P0/N0; the crossed return P3 -> INN, N3 -> INP of stage 0),
#     stage 1, gap g2 (P1/N1 leaving stage 1; P3/N3 leaving stage 3; the switch with its lines
#                 VDD VSS PULSE: ugari_injsw across P3/N3, drawn identically in both columns, the
#                 replica's PULSE line tied to its VSS line by one metal4 jumper, its gate held off),
#     stage 3, gap g3 (P1/N1 into stage 2; P2/N2), stage 2.
#   This order gives every pair of successive stages one short tap (one gap) and one long tap (g2
#   and one stage passed over): see the floorplan section.
#   metal4 runs vertically only (straps, tap wires from a pin to its gap line, the lines that pass
#   over a stage); metal3 runs horizontally only outside the cells (inside them it is the cells' own
#   short vertical joins).

set outdir [file normalize [file join [file dirname [file normalize [info script]]] .. build layout]]
file mkdir $outdir
cd $outdir

# ---------------------------------------------------------------- devices (cells/*.sch)
# name type w l count drain gate source
set DELAY_P {
  DUMP p 2   0.15 1 VDD    VDD    VDD
  MP1  p 4   0.15 1 OUTN   INP    PS
  MP2  p 4   0.15 1 OUTP   INN    PS
  MP3  p 1.4 0.15 1 OUTP   OUTN   PS
  MP4  p 1.4 0.15 1 OUTN   OUTP   PS
  MP5  p 2.8 0.15 1 OUTP   OUTP   PS
  MP6  p 2.8 0.15 1 OUTN   OUTN   PS
  MPO  p 2   0.3  1 PS     VBPC   VDD
  MPF  p 2   0.3  3 PS     VBPF   VDD
  MPB0 p 2   0.3  1 PS     VBPC   XP0
  MPS0 p 2   0.15 1 XP0    BANDB0 VDD
  MPB1 p 2   0.3  2 PS     VBPC   XP1
  MPS1 p 2   0.15 2 XP1    BANDB1 VDD
  MPB2 p 2   0.3  4 PS     VBPC   XP2
  MPS2 p 2   0.15 4 XP2    BANDB2 VDD
  MPB3 p 2   0.3  8 PS     VBPC   XP3
  MPS3 p 2   0.15 8 XP3    BANDB3 VDD
  MPI0 p 0.84 0.15 1 BANDB0 BAND0 VDD
  MPI1 p 0.84 0.15 1 BANDB1 BAND1 VDD
  MPI2 p 0.84 0.15 1 BANDB2 BAND2 VDD
  MPI3 p 0.84 0.15 1 BANDB3 BAND3 VDD
  DUMP p 2   0.15 1 VDD    VDD    VDD
}
set DELAY_N {
  DUMN n 1   0.15 1 VSS    VSS    VSS
  MN1  n 2   0.15 1 OUTN   INP    NS
  MN2  n 2   0.15 1 OUTP   INN    NS
  MN3  n 0.7 0.15 1 OUTP   OUTN   NS
  MN4  n 0.7 0.15 1 OUTN   OUTP   NS
  MN5  n 1.4 0.15 1 OUTP   OUTP   NS
  MN6  n 1.4 0.15 1 OUTN   OUTN   NS
  MNO  n 1   0.3  1 NS     VBNC   VSS
  MNF  n 1   0.3  3 NS     VBNF   VSS
  MNB0 n 1   0.3  1 NS     VBNC   XN0
  MNS0 n 1   0.15 1 XN0    BAND0  VSS
  MNB1 n 1   0.3  2 NS     VBNC   XN1
  MNS1 n 1   0.15 2 XN1    BAND1  VSS
  MNB2 n 1   0.3  4 NS     VBNC   XN2
  MNS2 n 1   0.15 4 XN2    BAND2  VSS
  MNB3 n 1   0.3  8 NS     VBNC   XN3
  MNS3 n 1   0.15 8 XN3    BAND3  VSS
  MNI0 n 0.42 0.15 1 BANDB0 BAND0 VSS
  MNI1 n 0.42 0.15 1 BANDB1 BAND1 VSS
  MNI2 n 0.42 0.15 1 BANDB2 BAND2 VSS
  MNI3 n 0.42 0.15 1 BANDB3 BAND3 VSS
  DUMN n 1   0.15 1 VSS    VSS    VSS
}
set SHARED {BAND0 BAND1 BAND2 BAND3 VBNF VBPF VBNC VBPC VDD VSS}
# pins: name, net, channel (PG/NG, top = its highest channel, wide = its widest span, none = a
# reserved pass-through x without via), x target (mid = middle of the span, or a pin chosen before).
# Every tap net has a pin on its top (PG, _T) and bottom (NG, _B) tracks, so that a stage is reached
# from the gap above or below it; PA_*/PB_* are the x of the lines that pass over a stage (below).
set DELAY_PINS {INP_T INP PG mid  INN_T INN PG mid  OUTP_B OUTP NG INP_T  OUTN_B OUTN NG INN_T
  INP_B INP NG INP_T  INN_B INN NG INN_T  OUTP_T OUTP PG INP_B  OUTN_T OUTN PG INN_B
  PA_P - none INP_T  PA_N - none INN_T  PB_P - none INN_B  PB_N - none INP_B}
foreach n $SHARED { lappend DELAY_PINS $n $n wide mid }
set DELAY_PORTS {INP INN OUTP OUTN BAND0 BAND1 BAND2 BAND3 VBNF VBPF VBNC VBPC VDD VSS}

set INJSW_P {
  DUMP p 4   0.15 1 VDD    VDD    VDD
  MPSW p 4   0.15 1 N      PULSEB P
  MPI  p 1   0.15 1 PULSEB PULSE  VDD
  DUMP p 1   0.15 1 VDD    VDD    VDD
}
set INJSW_N {
  DUMN n 2   0.15 1 VSS    VSS    VSS
  MNSW n 2   0.15 1 P      PULSE  N
  MNI  n 0.5 0.15 1 PULSEB PULSE  VSS
  DUMN n 0.5 0.15 1 VSS    VSS    VSS
}
set INJSW_PINS {P P top mid  N N top mid  PULSE PULSE top mid  VDD VDD top mid  VSS VSS top mid}
set INJSW_PORTS {P N PULSE VDD VSS}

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

# Read a generated device cell back: gate pads and S/D contact columns (um, relative to the cell origin)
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

# One generated cell per device size. L >= 0.26 um: the units share diffusion (nf = count, one
# instance); L = 0.15 um: one instance per unit (the kit alternates gate contacts for nf > 1 there).
set cells {}
proc devcell {type w l nf} {
  global cells
  set name [string map {. p} "ugd_${type}fet_w${w}_l${l}_nf${nf}"]
  if {[dict exists $cells $name]} { return $name }
  if {$type eq "p"} { set tc 1; set bc 0 } else { set tc 0; set bc 1 }
  set p [dict merge [sky130::sky130_fd_pr__${type}fet_01v8_defaults] \
         [dict create w $w l $l nf $nf m 1 guard 0 topc $tc botc $bc]]
  cellname create $name
  load $name
  sky130::sky130_fd_pr__${type}fet_01v8_draw $p
  save $name
  dict set cells $name [devgeom $name]
  return $name
}

# ---------------------------------------------------------------- leaf cell from its device rows
set GAP 0.36     ;# space between device bounding boxes in a row (diffusion spacing 0.27)
set TP 0.50      ;# metal2 track pitch
set X0 1.5       ;# left end of the rows (room for the tap connections)
set TRGAP 0.70   ;# least distance between the end points of two nets sharing a track slot
set MINX 0.8     ;# least distance between two metal4/metal3 verticals (pins, joins, pass-throughs)

proc plan_row {devs row gatech sdch} {
  global cells GAP X0 terms insts
  set x $X0
  foreach {nm t w l c d g s} $devs {
    if {$l >= 0.26} { set nf $c; set ninst 1 } else { set nf 1; set ninst $c }
    set cell [devcell $t $w $l $nf]
    set geo [dict get $cells $cell]
    lassign [dict get $geo bbox] bx1 by1 bx2 by2
    for {set k 0} {$k < $ninst} {incr k} {
      set ox [expr {$x - $bx1}]
      lappend insts [list $cell $ox $row]
      foreach gr [dict get $geo gates] {
        lassign $gr gx1 gy1 gx2 gy2
        lappend terms [list $g $gatech [expr {$ox+($gx1+$gx2)/2}] [expr {($gy1+$gy2)/2}] [expr {$gx2-$gx1+0.12}] $row]
      }
      set j 0
      foreach r [dict get $geo sd] {
        lassign $r dx1 dy1 dx2 dy2
        set net [expr {$j % 2 == 0 ? $d : $s}]
        lappend terms [list $net $sdch [expr {$ox+($dx1+$dx2)/2}] [expr {($dy1+$dy2)/2}] [expr {$dx2-$dx1+0.06}] $row]
        incr j
      }
      set x [expr {$ox + $bx2 + $GAP}]
    }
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
  global terms insts span chans slot cells TP TRGAP yPG0 yPSD0 yNSD0 yNG0
  set terms {}; set insts {}; set span {}; set chans {}; set slot {}; set termx {}
  set xendP [plan_row $pdevs P PG PSD]
  set xendN [plan_row $ndevs N NG NSD]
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
  # left-edge packing of each channel into track slots; slot 0 is next to the row
  set nslots {PG 0 PSD 0 NSD 0 NG 0}
  foreach ch {PG PSD NSD NG} {
    set list {}
    dict for {key sp} $span { if {[lindex [split $key /] 1] eq $ch} { lappend list [list $key {*}$sp] } }
    set ends {}
    foreach it [lsort -real -index 1 $list] {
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

set D [draw_cell ugari_delay $DELAY_P $DELAY_N $DELAY_PINS $DELAY_PORTS]
set S [draw_cell ugari_injsw $INJSW_P $INJSW_N $INJSW_PINS $INJSW_PORTS 6.0]
lassign [dict get $D bbox] dx1 dy1 dx2 dy2
lassign [dict get $S bbox] sx1 sy1 sx2 sy2
proc dp {net} { global D; return [dict get $D pins $net] }   ;# stage pin {x y}
proc sp {net} { global S; return [dict get $S pins $net] }   ;# switch pin {x y}

# ---------------------------------------------------------------- floorplan (um)
# Each column, top to bottom: stage 0, gap g1, stage 1, gap g2 (with the switch), stage 3, gap g3,
# stage 2. Inputs are taken from the pin on the side of the gap the wire comes from, so that
#   P0/N0 (0 -> 1) and P2/N2 (2 -> 3) cross one gap (g1, g3: short taps),
#   P1/N1 (1 -> 2) and P3/N3 (3 -> 0, crossed) cross g2 and pass over one stage (3 or 1): long taps,
# and every pair of successive stages (0+1, 1+2, 2+3, 3+0) drives one short and one long tap: I
# (stage 0) to Q (stage 2) runs through stages 1 and 2 (long + short tap), Q to IB through stages 3
# and 0 (long + short), so the wiring leaves the quarter period alone but for the switch's own
# wiring on P3/N3 (a straight stack 0-1-2-3 would put all the extra length of the return on P3/N3).
# The switch lies in g2, under the P3/N3 lines.
set LP 0.8                                   ;# pitch of the metal3 lines
set H  [expr {$dy2 - $dy1}]
set COLX [list 0.0 [expr {$dx2 - $dx1 + 3.0}]]   ;# column offsets (bbox left edges)
set T0 0.0;                       set B0 [expr {$T0 - $H}]
set T1 [expr {$B0 - 5*$LP}];      set B1 [expr {$T1 - $H}]
set swtop [expr {$B1 - 8*$LP}];   set swy [expr {$swtop - $sy2}]   ;# switch under the g2 lines
set T2 [expr {$swtop - ($sy2 - $sy1) - $LP}]; set B2 [expr {$T2 - $H}]
set T3 [expr {$B2 - 5*$LP}]
set STAGE_TOP [list $T0 $T1 $T3 $T2]         ;# bbox top of stage 0, 1, 2, 3
proc stage_y {k} { global dy2 STAGE_TOP; return [expr {[lindex $STAGE_TOP $k] - $dy2}] }
set Y [dict create]
foreach {b names} [list $B0 {P0 N0 P3b N3b} $B1 {P1 N1 P3 N3 VDD VSS PULSE} $B2 {P1b N1b P2 N2}] {
  set i 1; foreach n $names { dict set Y $n [expr {$b - $i*$LP}]; incr i }
}
set YSTRIP [expr {$T0 + $LP + 0.2}]          ;# lowest line of the top strip
# switch x offset in the column: its pins clear of every stage x with metal4 in g2 under the P3 line
# (the straps, both pass-throughs, stage 3's OUT_T pins), as close to stage 3's OUTP_T as that allows
set allx {}; foreach n [concat $SHARED {PA_P PA_N PB_P PB_N OUTP_T OUTN_T}] { lappend allx [lindex [dp $n] 0] }
for {set k 0} {$k < 4000} {incr k} {
  set sdx [q [expr {[lindex [dp OUTP_T] 0] - [lindex [sp P] 0] + ($k % 2 ? -1 : 1) * ($k/2) * 0.05}]]
  if {$sdx + $sx1 < $dx1 || $sdx + $sx2 > $dx2} continue
  set ok 1
  foreach n {P N PULSE VDD VSS} { foreach u $allx { if {abs([lindex [sp $n] 0] + $sdx - $u) < $MINX} { set ok 0 } } }
  if {$ok} break
}
if {!$ok} { error "no place for the switch" }
set swpins {}; foreach n {P N PULSE VDD VSS} { lappend swpins [expr {[lindex [sp $n] 0] + $sdx}] }
# x of the replica's PULSE-to-VSS jumper: left of the switch's PULSE pin, clear of every vertical there
set xtie [free_x [expr {$dx1 + 1.0}] [concat $allx $swpins] {} [expr {$dx1 + 0.6}] [expr {$sdx + [lindex [sp PULSE] 0] - 0.5}]]
puts "SWITCH x offset $sdx, pins $swpins, PULSE-VSS jumper x $xtie"

# ---------------------------------------------------------------- top cell
cellname create ugari_rings
load ugari_rings
box values 0 0 0 0
set ports {}        ;# port name -> label {layer x y}
proc port_at {name layer x y} { global ports; dict set ports $name [list $layer $x $y] }
# a metal3 line at y through the points {x y2 ...}: a via3 at each x and a metal4 line from (x, y) to
# y2; y2 "" = via only (a metal4 line drawn elsewhere), "none" = no via (the line only reaches x)
proc line {y xys} {
  set xs {}
  foreach {x y2} $xys {
    lappend xs $x
    if {$y2 ne "none"} { via3_at $x $y }
    if {$y2 ne "none" && $y2 ne ""} { m4v $x $y $y2 }
  }
  m3h [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
  return [tcl::mathfunc::min {*}$xs]
}
proc y {p k} { return [expr {[stage_y $k] + [lindex [dp $p] 1]}] }   ;# y of pin p of stage k
proc sy {n} { global swy; return [expr {$swy + [lindex [sp $n] 1]}] }  ;# y of switch pin n
proc draw_column {c pre pulse_to_vss} {
  global COLX dx1 LP Y swy sdx xtie SHARED D YSTRIP
  set X [expr {[lindex $COLX $c] - $dx1}]     ;# x of the stage origins
  for {set k 0} {$k < 4} {incr k} {
    box position [q $X]um [q [stage_y $k]]um
    getcell ugari_delay child 0 0
  }
  box position [q [expr {$X + $sdx}]]um [q $swy]um
  getcell ugari_injsw child 0 0
  set px [dict create]                        ;# x of every pin in the column
  dict for {n p} [dict get $D pins] { dict set px $n [expr {$X + [lindex $p 0]}] }
  foreach n {P N PULSE VDD VSS} { dict set px sw$n [expr {$X + $sdx + [lindex [sp $n] 0]}] }
  set L {}
  # g1: stage 0 -> stage 1; the crossed return into stage 0 (P3 -> INN, N3 -> INP)
  dict set L P0  [list [dict get $px OUTP_B] [y OUTP_B 0] [dict get $px INP_T] [y INP_T 1]]
  dict set L N0  [list [dict get $px OUTN_B] [y OUTN_B 0] [dict get $px INN_T] [y INN_T 1]]
  dict set L P3b [list [dict get $px PB_P] "" [dict get $px INN_B] [y INN_B 0]]
  dict set L N3b [list [dict get $px PB_N] "" [dict get $px INP_B] [y INP_B 0]]
  # g2: stage 1 -> down over stage 3; stage 3 -> up over stage 1; the switch's lines
  dict set L P1  [list [dict get $px OUTP_B] [y OUTP_B 1] [dict get $px PA_P] [dict get $Y P1b]]
  dict set L N1  [list [dict get $px OUTN_B] [y OUTN_B 1] [dict get $px PA_N] [dict get $Y N1b]]
  dict set L P3  [list [dict get $px OUTP_T] [y OUTP_T 3] [dict get $px PB_P] [dict get $Y P3b] [dict get $px swP] [sy P]]
  dict set L N3  [list [dict get $px OUTN_T] [y OUTN_T 3] [dict get $px PB_N] [dict get $Y N3b] [dict get $px swN] [sy N]]
  dict set L VDD [list [dict get $px VDD] "" [dict get $px swVDD] [sy VDD]]
  dict set L VSS [list [dict get $px VSS] "" [dict get $px swVSS] [sy VSS] [expr {$X + $xtie}] none]
  dict set L PULSE [list [expr {$X + $dx1 + 0.3}] none [dict get $px swPULSE] [sy PULSE]]
  # g3: the pass over stage 3 into stage 2; stage 2 -> stage 3
  dict set L P1b [list [dict get $px PA_P] "" [dict get $px INP_T] [y INP_T 2]]
  dict set L N1b [list [dict get $px PA_N] "" [dict get $px INN_T] [y INN_T 2]]
  dict set L P2  [list [dict get $px OUTP_T] [y OUTP_T 2] [dict get $px INP_B] [y INP_B 3]]
  dict set L N2  [list [dict get $px OUTN_T] [y OUTN_T 2] [dict get $px INN_B] [y INN_B 3]]
  dict for {n pts} $L {
    set x [line [dict get $Y $n] $pts]
    if {[regexp {^[PN][0-3]$} $n]} { port_at $pre$n met3 $x [dict get $Y $n] }
    if {$n eq "PULSE" && !$pulse_to_vss} { port_at PULSE met3 $x [dict get $Y $n] }
  }
  if {$pulse_to_vss} {
    foreach n {VSS PULSE} { via3_at [expr {$X + $xtie}] [dict get $Y $n] }
    m4v [expr {$X + $xtie}] [dict get $Y VSS] [dict get $Y PULSE]
  }
  # shared straps: metal4 from the top strip down to the lowest pin (stage 2's)
  set i 0
  foreach n $SHARED {
    set ytop [expr {$YSTRIP + $i*$LP}]
    m4v [dict get $px $n] $ytop [y $n 2]
    via3_at [dict get $px $n] $ytop
    incr i
  }
  return $px
}
set pinM [draw_column 0 M 0]
set pinR [draw_column 1 R 1]
# top strip: one metal3 line per shared net across both columns (so that the lines over the main
# column and over the replica are alike), joining the two columns' straps
set i 0
foreach n $SHARED {
  set y [expr {$YSTRIP + $i*$LP}]
  set xl [expr {[lindex $COLX 0] + 0.3}]
  m3h $xl [expr {[lindex $COLX 1] + $dx2 - $dx1 - 0.3}] $y
  port_at $n met3 $xl $y
  incr i
}
# ports of ugari_rings, in the order of its subcircuit
set idx 1
foreach n {MP0 MN0 MP1 MN1 MP2 MN2 MP3 MN3 RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 PULSE VBNF VBPF VBNC VBPC BAND0 BAND1 BAND2 BAND3 VDD VSS} {
  lassign [dict get $ports $n] layer x y
  putlabel $n $layer [expr {$x + 0.45}] $y      ;# on the line, beside the via at its left end
  port make $idx; incr idx
}
select top cell
set bb {}; foreach v [box values] { lappend bb [expr {$v*0.005}] }
save ugari_rings
gds write ugari_rings.gds
lassign $bb x1 y1 x2 y2
puts [format "BBOX_UM = %.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2]
puts [format "SIZE: %.2f x %.2f um, area %.0f um2" [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
quit -noprompt
