# tap_core layout: kit PCells placed and wired by explicit coordinates in um
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tap_core.tcl

set build build/layout
source $build/devices.tcl

# geometry helpers, um on the 5 nm grid
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

# 'box values' takes the kit's display units (um) and sets the box without printing it
proc bx {x1 y1 x2 y2} {
  box values [g $x1] [g $y1] [g $x2] [g $y2]
}

proc rect {layer x1 y1 x2 y2} {
  if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
  if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
  bx $x1 $y1 $x2 $y2
  paint $layer
}

proc grow {r d} {
  lassign $r x1 y1 x2 y2
  return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

proc mid {r} {
  lassign $r x1 y1 x2 y2
  return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc metal {n} { return m$n }

# One via level n (1 to 6) on box r, with the pads that its enclosure rules need.
# Magic fills the box with cuts; TopVia1 needs 0.42 of TopMetal1 around it, TopVia2 0.5 of both.
proc via {n r} {
  set pad(1) {0.06 0.06}; set pad(2) {0.06 0.06}; set pad(3) {0.06 0.06}; set pad(4) {0.06 0.06}
  set pad(5) {0.0 0.35}; set pad(6) {0.0 0.0}
  lassign $pad($n) below above
  rect [metal $n] {*}[least [grow $r $below] 0.4]
  rect [metal [expr {$n + 1}]] {*}[least [grow $r $above] 0.4]
  rect via$n {*}$r
}

# a rectangle widened about its centre to at least size s each way (Metal2 to Metal5 area 0.144)
proc least {r s} {
  lassign $r x1 y1 x2 y2
  lassign [mid $r] cx cy
  set hx [expr {max(($x2 - $x1) / 2.0, $s / 2.0)}]
  set hy [expr {max(($y2 - $y1) / 2.0, $s / 2.0)}]
  return [list [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]]
}

# vias from metal lo up to metal hi on one box
proc stack {lo hi r} {
  for {set n $lo} {$n < $hi} {incr n} { via $n $r }
}

# a via box of the least size for level n, centred on (x, y)
proc cut {n x y} {
  # TopVia boxes are kept above their least size, since Magic puts the cuts on a fixed grid
  set half [expr {$n <= 4 ? 0.1 : ($n == 5 ? 0.36 : 1.05)}]
  return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# a labelled port of the cell being drawn; its place is kept for the level above
proc pin {name layer r} {
  global pinat block
  bx {*}$r
  label $name c $layer
  port make
  set pinat($block,$name) [list $layer $r]
}

# Drawn routes from device terminals to a pin, for the route inductances of the model netlist:
# net, terminal, metal, width, pin centre and the terminal points; lengths are Manhattan along the straps
proc note {net what metal width pinxy points} {
  global routes
  lappend routes [list $net $what $metal $width $pinxy $points]
}

proc write_routes {file} {
  global routes
  set out [open $file w]
  puts $out "# net terminal metal width_um nearest_um mean_um farthest_um (Manhattan, terminal to pin centre)"
  foreach r $routes {
    lassign $r net what metal width pinxy points
    lassign $pinxy px py
    set lengths [lmap p $points {expr {abs([lindex $p 0] - $px) + abs([lindex $p 1] - $py)}}]
    set mean [expr {[tcl::mathop::+ {*}$lengths] / double([llength $lengths])}]
    puts $out [format "%-8s %-28s %-20s %5.2f %6.1f %6.1f %6.1f" $net "\"$what\"" $metal $width \
      [tcl::mathfunc::min {*}$lengths] $mean [tcl::mathfunc::max {*}$lengths]]
  }
  close $out
}

# Placed instances: at(name) = {cell x y orientation}, in the cell being drawn
proc xf {orient x0 y0 x y} {
  switch -- $orient {
    0 { list [expr {$x0 + $x}] [expr {$y0 + $y}] }
    90 { list [expr {$x0 + $y}] [expr {$y0 - $x}] }
    180 { list [expr {$x0 - $x}] [expr {$y0 - $y}] }
    270 { list [expr {$x0 - $y}] [expr {$y0 + $x}] }
    v { list [expr {$x0 + $x}] [expr {$y0 - $y}] }
    h { list [expr {$x0 - $x}] [expr {$y0 + $y}] }
    90v { list [expr {$x0 + $y}] [expr {$y0 + $x}] }
    90h { list [expr {$x0 - $y}] [expr {$y0 - $x}] }
  }
}

proc place {cell name x y {orient 0}} {
  global at
  bx $x $y $x $y
  if {$orient eq "0"} { getcell $cell child 0 0 } else { getcell $cell $orient child 0 0 }
  identify $name
  set at($name) [list $cell $x $y $orient]
}

# terminal key (index n) of a placed instance, in the parent's coordinates
proc term {name key {n 0}} {
  global at term
  lassign $at($name) cell x0 y0 orient
  lassign [lindex $term($cell,$key) $n] x1 y1 x2 y2
  lassign [xf $orient $x0 $y0 $x1 $y1] ax ay
  lassign [xf $orient $x0 $y0 $x2 $y2] bx by
  return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc count {name key} {
  global at term
  return [llength $term([lindex $at($name) 0],$key)]
}

# devices of a circuit whose nets match a pattern, in netlist order
proc pick {circuit pattern} {
  global devices
  set found {}
  foreach device $devices($circuit) {
    lassign $device name cell nets
    if {[string match $pattern $nets]} { lappend found $device }
  }
  return $found
}

proc cellof {circuit name} {
  global devices
  foreach device $devices($circuit) {
    if {[lindex $device 0] eq $name} { return [lindex $device 1] }
  }
  error "$circuit has no device $name"
}

# npn13G2: collector and base brought to Metal2 pads beside their Metal1 bars, emitter on Metal2
proc npn_c {name} {
  lassign [term $name C] x1 y1 x2 y2
  rect m1 $x1 $y1 $x2 [expr {$y2 + 0.6}]
  via 1 [list [expr {$x1 + 0.12}] [expr {$y2 + 0.16}] [expr {$x2 - 0.12}] [expr {$y2 + 0.54}]]
  return [list [expr {$x1 + 0.06}] [expr {$y2 + 0.1}] [expr {$x2 - 0.06}] [expr {$y2 + 0.6}]]
}

proc npn_b {name} {
  lassign [term $name B] x1 y1 x2 y2
  rect m1 $x1 [expr {$y1 - 0.6}] $x2 $y2
  via 1 [list [expr {$x1 + 0.12}] [expr {$y1 - 0.54}] [expr {$x2 - 0.12}] [expr {$y1 - 0.16}]]
  return [list [expr {$x1 + 0.06}] [expr {$y1 - 0.6}] [expr {$x2 - 0.06}] [expr {$y1 - 0.1}]]
}

# a dummy npn13G2: collector, base and emitter shorted on Metal1
proc npn_tie {name} {
  lassign [term $name E] x1 y1 x2 y2
  lassign [term $name B] bx1 by1 bx2 by2
  lassign [term $name C] cx1 cy1 cx2 cy2
  set x [expr {$x1 + 0.745}]
  rect m1 [expr {$x - 0.3}] $by1 [expr {$x + 0.3}] $cy2
}

# cap_cmim plates: the top plate (TopMetal1) taken out on one side to a TopVia1 down to Metal5 and on to Metal lo
proc cap_top {name side lo} {
  lassign [term $name top] tx1 ty1 tx2 ty2
  lassign [term $name bottom] bx1 by1 bx2 by2
  lassign [mid [list $tx1 $ty1 $tx2 $ty2]] cx cy
  set d 0.66
  set e 0.76
  switch -- $side {
    left { set vx [expr {$bx1 - $d}]; set vy $cy; rect m6 [expr {$vx - $e}] [expr {$cy - 0.82}] $tx2 [expr {$cy + 0.82}] }
    right { set vx [expr {$bx2 + $d}]; set vy $cy; rect m6 $tx1 [expr {$cy - 0.82}] [expr {$vx + $e}] [expr {$cy + 0.82}] }
    down { set vx $cx; set vy [expr {$by1 - $d}]; rect m6 [expr {$cx - 0.82}] [expr {$vy - $e}] [expr {$cx + 0.82}] $ty2 }
    up { set vx $cx; set vy [expr {$by2 + $d}]; rect m6 [expr {$cx - 0.82}] $ty1 [expr {$cx + 0.82}] [expr {$vy + $e}] }
  }
  via 5 [cut 5 $vx $vy]
  stack $lo 5 [cut 4 $vx $vy]
  return [list $vx $vy]
}

# the bottom plate (Metal5) taken down at a point inside it to Metal lo
proc cap_bottom {name x y lo} {
  stack $lo 5 [cut 4 $x $y]
  return [list $x $y]
}

# MOS PCell wiring: gate fingers joined by a poly bar with contacts above the active area, sources
# (even stripes) taken down to a Metal1 bar below it, drains (odd stripes) to a Metal2 bar across the middle.
# Returns {gate metal1} {drain metal2} {source metal1}.
proc mos {name} {
  lassign [term $name activ] ax1 ay1 ax2 ay2
  set fingers [count $name gate]
  lassign [term $name gate 0] g1 g2 g3 g4
  lassign [term $name gate [expr {$fingers - 1}]] h1 h2 h3 h4
  # the contact row is kept 0.08 inside the poly and 0.06 inside the metal, since Magic puts its cuts on a fixed grid
  set gx1 [expr {min($g1, ($g1 + $g3) / 2.0 - 0.15)}]
  set gx2 [expr {max($h3, ($h1 + $h3) / 2.0 + 0.15)}]
  set y1 [expr {$ay2 + 0.32}]
  set y2 [expr {$y1 + 0.3}]
  rect poly $g1 [expr {$ay2 + 0.1}] $h3 [expr {$y2 + 0.08}]
  rect poly [expr {$gx1 - 0.08}] [expr {$y1 - 0.08}] [expr {$gx2 + 0.08}] [expr {$y2 + 0.08}]
  rect pc $gx1 $y1 $gx2 $y2
  set gate [list [expr {$gx1 - 0.06}] [expr {$y1 - 0.06}] [expr {$gx2 + 0.06}] [expr {$y2 + 0.06}]]
  rect m1 {*}$gate

  set ym [expr {($ay1 + $ay2) / 2.0}]
  set first {}; set last {}
  for {set n 0} {$n <= $fingers} {incr n} {
    lassign [term $name sd $n] s1 s2 s3 s4
    set xs [expr {($s1 + $s3) / 2.0}]
    if {$n % 2} {
      via 1 [cut 1 $xs $ym]
      if {$first eq ""} { set first $xs }
      set last $xs
    } else {
      rect m1 $s1 [expr {$ay1 - 0.62}] $s3 $s4
      if {$n == 0} { set sx1 $s1 }
      set sx2 $s3
    }
  }
  set source [least [list $sx1 [expr {$ay1 - 0.62}] $sx2 [expr {$ay1 - 0.32}]] 0.32]
  rect m1 {*}$source
  set drain [list [expr {$first - 0.2}] [expr {$ym - 0.2}] [expr {$last + 0.2}] [expr {$ym + 0.2}]]
  rect m2 {*}$drain
  return [list $gate $drain $source]
}

# well and substrate taps
# n-well ties every 24 um along the top of a pmos row whose wells start 10 um above y,
# on an m1 bar from the left trunk to x_end; returns the bar's height
proc well_ties {prefix y x_end} {
  set wt [expr {$y + 10.0 + 0.95}]
  for {set x 6.0} {$x < $x_end - 4.0} {set x [expr {$x + 24.0}]} {
    place ntap1_w4_l1 $prefix[expr {int($x)}] $x $wt
    lassign [term $prefix[expr {int($x)}] metal] a b c d
    rect m1 $a $b $c [expr {$wt + 1.5}]
  }
  rect m1 -1.6 [expr {$wt + 1.2}] $x_end [expr {$wt + 1.5}]
  rect nwell 0 [expr {$y + 10.0}] $x_end [expr {$wt + 1.24}]
  return $wt
}

proc ptap {name x y {cell ptap1_w1_l1}} {
  place $cell $name $x $y
  return [term $name metal]
}

# Detector: Qd, its dummy Qdm and their bias diode Qb, four units each, in two rows of one
# orientation between tied dummies, each device centred on the pair of rows. Collectors rise to
# Metal4 tracks above a row and bases fall to tracks below it; the RF divider sits under det_in.
proc draw_det {} {
  global block devices term
  set block tap_det
  load tap_det -silent
  foreach d $devices(tap_det) { set nets([lindex $d 0]) [lindex $d 2] }

  set rows [list 0.0 {Da XQb1 XQd1 XQdm1 XQdm2 XQd2 XQb2 Db} -13.5 {Dc XQb3 XQdm3 XQd3 XQd4 XQdm4 XQb4 Dd}]
  # Tracks sit 1 um apart, and bd and bdm, and det and dm, never side by side: a tone coupled into
  # bdm shows as a dm shift, and the tracks' coupling slows the output pole.
  array set ct {0,det 4.5 0,vbdet 5.5 0,dm 6.5 1,vbdet -5.3 1,dm -6.3 1,det -8.3}
  array set bt {0,bd -4.3 0,vbdet -5.3 0,bdm -7.3 1,bd -17.8 1,vbdet -18.8 1,bdm -19.8}
  foreach key [concat [array names ct] [array names bt]] { set span([expr {[info exists ct($key)] ? $ct($key) : $bt($key)}]) {} }

  # units: collector line up, base line down, emitter onto the row's gnd_dc bar
  set r 0
  foreach {y names} $rows {
    set cells [lmap name $names {expr {[string match D? $name] ? "npn13G2_nx1" : [cellof tap_det $name]}}]
    lassign [npn_row $names $cells 0 $y] centres row_end
    foreach name $names x $centres {
      stack 2 4 [cut 2 $x $y]
      if {[string match D? $name]} { npn_tie $name; continue }
      lassign $nets($name) c b
      lassign [npn_c $name] a y1 a y2
      set yc [expr {($y1 + $y2) / 2.0}]
      vline $x $yc $ct($r,$c) [list $yc 2 $ct($r,$c) 4]
      lappend span($ct($r,$c)) $x
      lassign [npn_b $name] a y1 a y2
      set yb [expr {($y1 + $y2) / 2.0}]
      vline [expr {$x + 0.6}] $yb $bt($r,$b) [list $yb 2 $bt($r,$b) 4]
      lappend span($bt($r,$b)) [expr {$x + 0.6}]
      # a diode's base via in the channel sits beside the lower row's collector via, so the two are joined
      if {$r == 0 && $b eq "vbdet"} {
        foreach layer {m3 m4} { rect $layer [expr {$x - 0.2}] [expr {$bt($r,$b) - 0.2}] [expr {$x + 0.8}] [expr {$bt($r,$b) + 0.2}] }
      }
    }
    set ybar($r) $y
    incr r
  }

  # the two rows' tracks joined at the ends: bd at the left, the rest at the right
  foreach {x ys} {-1.4 {-4.3 -17.8} 54.6 {4.5 -8.3} 55.2 {6.5 -6.3} 55.8 {5.5 -5.3 -18.8} 57.0 {-7.3 -19.8}} {
    set taps {}
    foreach y $ys { lappend taps $y 4; lappend span($y) $x }
    vline $x [lindex $ys 0] [lindex $ys end] $taps
  }
  vline 56.4 0.0 -13.5 {0.0 4 -13.5 4}

  # loads and bias feed side by side from a vcc bar, the shunt beside them
  set yv 12.0
  foreach name {XRld XRfeed XRlm} x {58.0 60.0 62.0} y {4.5 5.5 6.5} {
    lassign [res_from_top $name [cellof tap_det $name] $x $yv] xl yl xt yt
    stack 1 4 [cut 2 $xt $yt]
    vline $xl $yl $y [list $yl 1 $y 4]
    lappend span($y) $xl
  }
  rect m4 57.6 [expr {$yv - 0.2}] 62.4 [expr {$yv + 0.2}]
  lassign [res_from_top XRshunt [cellof tap_det XRshunt] 64.0 7.6] xl yl xt yt
  vline $xt $yt 5.5 [list $yt 1 5.5 4]
  vline $xl $yl $ybar(1) [list $yl 1 $ybar(1) 4]
  lappend span(5.5) $xt

  # vbdet decap over the top row: top plate to the vbdet track, bottom plate to the gnd_dc bar
  set cell [cellof tap_det XCvb]
  lassign [lindex $term($cell,bottom) 0] b1 b2 b3 b4
  place $cell XCvb [expr {9.5 - $b1}] [expr {7.0 - $b2}]
  lassign [cap_top XCvb left 4] vx vy
  vline $vx $vy 5.5 [list $vy 4 5.5 4]
  lappend span(5.5) $vx
  lassign [term XCvb bottom] b1 b2 b3 b4
  rect m5 [expr {$b3 - 1.0}] 0.0 [expr {$b3 - 0.4}] $b2
  stack 4 5 [cut 4 [expr {$b3 - 0.7}] 0.0]

  # gnd_dc bars of the rows; the top one runs on under the RF divider
  rect m4 -9.6 -0.3 56.6 0.3
  rect m4 2.0 [expr {$ybar(1) - 0.3}] 64.2 [expr {$ybar(1) + 0.3}]

  # RF divider: Cpd's top plate and Ccd's bottom plate on bd, taken to the base line at x -1.4
  place [cellof tap_det XCpd] XCpd -9.5 0.0
  lassign [cap_top XCpd right 4] vx vy
  rect m4 $vx [expr {$vy - 0.2}] -1.4 [expr {$vy + 0.2}]
  stack 3 4 [cut 3 -1.4 $vy]
  rect m3 -1.5 $vy -1.3 -4.3
  cap_bottom XCpd -9.4 0.0 4
  place [cellof tap_det XCcd] XCcd -13.5 6.0
  lassign [term XCcd bottom] p1 p2 p3 p4
  rect m5 $p3 [expr {$p2 + 0.2}] [expr {$vx + 0.2}] [expr {$p2 + 0.6}]
  rect m5 [expr {$vx - 0.2}] $vy [expr {$vx + 0.2}] [expr {$p2 + 0.6}]

  # det_in: Ccd's top plate up to a TopMetal2 pin on the block's top edge
  lassign [term XCcd top] t1 t2 t3 t4
  lassign [mid [list $t1 $t2 $t3 $t4]] cx cy
  set yp [expr {$p4 + 2.75}]
  rect m6 [expr {$cx - 0.82}] [expr {$cy - 0.82}] [expr {$cx + 0.82}] $yp
  via 6 [cut 6 $cx $yp]
  set padd [list [expr {$cx - 1.05}] [expr {$yp - 1.05}] [expr {$cx + 1.05}] [expr {$yp + 1.05}]]
  rect m7 {*}$padd
  pin det_in m7 $padd
  note det_in "Ccd top plate" TopMetal1 1.64 [list $cx $yp] [list [list $cx $cy]]

  # dummy's divider and the base resistors under the bottom row, right of the core's det and dm drops
  set ylow -27.5
  place [cellof tap_det XCcm] XCcm 29.8 [expr {$ylow + 0.5}]
  lassign [term XCcm bottom] p1 p2 p3 p4
  lassign [cap_bottom XCcm [expr {$p1 + 0.5}] [expr {$p2 + 0.5}] 4] bx by
  vline $bx $by -19.8 [list $by 4 -19.8 4]
  lappend span(-19.8) $bx
  lassign [cap_top XCcm right 5] vx vy
  place [cellof tap_det XCpm] XCpm 35.65 $ylow
  lassign [term XCpm bottom] q1 q2 q3 q4
  rect m5 $vx [expr {$vy - 0.36}] $q1 [expr {$vy + 0.36}]
  lassign [cap_top XCpm up 4] vx vy
  vline $vx $vy -19.8 [list $vy 4 -19.8 4]
  lappend span(-19.8) $vx
  foreach name {XRbm XRbd} x {31.2 33.2} y {-19.8 -17.8} {
    lassign [res_from_top $name [cellof tap_det $name] $x -21.0] xl yl xt yt
    vline $xt $yt $y [list $yt 1 $y 4]
    lappend span($y) $xt
    set bottoms($name) [list $xl $yl]
  }
  lassign $bottoms(XRbm) x1 y1
  lassign $bottoms(XRbd) x2 y2
  rect m1 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y1 + 0.15}]
  vline 32.2 $y1 -18.8 [list $y1 1 -18.8 4]
  lappend span(-18.8) 32.2

  # the dummy's divider returns to the bottom row's gnd_dc bar
  rect m5 [expr {$q3 - 0.65}] $q4 [expr {$q3 - 0.05}] [expr {$ybar(1) + 0.2}]
  stack 4 5 [cut 4 [expr {$q3 - 0.35}] $ybar(1)]

  # gnd_dc spine on TopMetal1, which the core carries on down
  rect m6 6.43 [expr {$ylow - 0.2}] 8.07 0.82
  foreach y [list 0.0 $ybar(1)] { up_to 4 6 7.25 $y }

  # tracks, det carried out to where the core takes it down
  lappend span(-8.3) 17.0
  foreach y [array names span] {
    if {[llength $span($y)]} { track $y [tcl::mathfunc::min {*}$span($y)] [tcl::mathfunc::max {*}$span($y)] }
  }

  set tap [ptap Ts -3.0 -24.0]

  pin vcc m4 [list 57.6 [expr {$yv - 0.2}] 62.4 [expr {$yv + 0.2}]]
  pin gnd_dc m6 [list 6.43 [expr {$ylow - 0.2}] 8.07 [expr {$ylow + 0.8}]]
  pin det m4 [list 16.8 -8.45 17.2 -8.15]
  pin dm m4 [list 26.8 -6.45 27.2 -6.15]
  pin sub m1 $tap
}

# a vertical Metal3 line at x from y1 to y2, with vias at its ends and at each y of the list taps {y level...}
# where level is the metal that the via reaches there (1 or 2 below, 4 or 5 above)
proc vline {x y1 y2 taps} {
  rect m3 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.1}]
  foreach {y level} $taps {
    if {$level < 3} { stack $level 3 [cut 2 $x $y] } else { stack 3 $level [cut 3 $x $y] }
  }
}

# a horizontal Metal4 track at y from x1 to x2
proc track {y x1 x2} {
  rect m4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

# Test multiplexer: the sense mirror in one row over three level-shifter slices (sense, det, dm).
# A slice is a pmos row (Mxa Mxb Mgpp Mgnp Mtp), a channel of Metal4 tracks, an hv nmos row in the same
# columns (Mpa Mpb Mgpn Mgnn Mtn), the substrate ties and the 1.2 V inverter. Columns sit close enough for
# the thick-oxide and pSD layers of neighbours to merge.
proc draw_mux {} {
  global block
  set block tap_mux
  load tap_mux -silent
  set col {0 1.48 2.96 4.34 5.72}
  set slice 7.93
  set yn -18.3
  set yp -22.5
  set yq -25.5
  array set ty {lsb -1.2 lsa -1.8 gp -2.4 test -3.0 en -3.6 enb -4.2 gn -4.8}
  set kinds {sense det dm}

  foreach k $kinds n {0 1 2} {
    set sx [expr {$n * $slice}]
    set X [lindex {mout det dm} $n]
    set j 0
    foreach p {Mxa Mxb Mgpp Mgnp Mtp} m {Mpa Mpb Mgpn Mgnn Mtn} {
      set cx [expr {$sx + [lindex $col $j]}]
      place [cellof tap_mux X${p}_$k] ${p}_$k $cx 0
      place [cellof tap_mux X${m}_$k] ${m}_$k $cx $yn
      set P($j) [mos ${p}_$k]
      set N($j) [mos ${m}_$k]
      incr j
    }
    # gate, drain and source levels of each column: g = strap centre, d = drain bar centre
    for {set j 0} {$j < 5} {incr j} {
      foreach side {P N} {
        upvar 0 $side dev
        lassign [lindex $dev($j) 0] a b c d; set gy($side,$j) [expr {($b + $d) / 2.0}]
        lassign [lindex $dev($j) 1] a b c d; set dy($side,$j) [expr {($b + $d) / 2.0}]
        lassign [lindex $dev($j) 2] a b c d; set sy($side,$j) [expr {($b + $d) / 2.0}]
      }
    }
    set x0 [expr {$sx + 0.40}]; set x1 [expr {$sx + 1.0}]
    set x2 [expr {$sx + 1.88}]; set x3 [expr {$sx + 2.48}]
    set x4 [expr {$sx + 3.36}]; set x5 [expr {$sx + 3.91}]
    set x6 [expr {$sx + 4.74}]; set x7 [expr {$sx + 5.29}]
    set x8 [expr {$sx + 6.12}]; set x9 [expr {$sx + 6.67}]; set x10 [expr {$sx + 7.44}]

    vline $x1 $dy(P,0) $dy(N,0) [list $dy(P,0) 2 $dy(N,0) 2 $ty(lsa) 4]
    vline $x0 $gy(P,0) $ty(lsb) [list $gy(P,0) 1 $ty(lsb) 4]
    vline $x0 $ty(en) $gy(N,0) [list $gy(N,0) 1 $ty(en) 5]
    vline $x3 $dy(P,1) $dy(N,1) [list $dy(P,1) 2 $dy(N,1) 2 $ty(lsb) 4]
    vline $x2 $gy(P,1) $ty(lsa) [list $gy(P,1) 1 $ty(lsa) 4]
    vline $x2 $ty(enb) $gy(N,1) [list $gy(N,1) 1 $ty(enb) 5]
    vline $x5 $dy(P,2) $dy(N,2) [list $dy(P,2) 2 $dy(N,2) 2 $ty(gp) 4]
    vline $x4 $gy(P,2) $gy(N,2) [list $gy(P,2) 1 $gy(N,2) 1 $ty(lsb) 4]
    vline $x7 $dy(P,3) $dy(N,3) [list $dy(P,3) 2 $dy(N,3) 2 $ty(gn) 4]
    vline $x6 $gy(P,3) $gy(N,3) [list $gy(P,3) 1 $gy(N,3) 1 $ty(gp) 4]
    vline $x8 $gy(P,4) $ty(gp) [list $gy(P,4) 1 $ty(gp) 4]
    vline $x8 $ty(gn) $gy(N,4) [list $gy(N,4) 1 $ty(gn) 4]
    vline $x9 $dy(P,4) $sy(N,4) [list $dy(P,4) 2 $sy(N,4) 1 $ty(test) 4]
    vline $x10 $sy(P,4) $dy(N,4) [list $sy(P,4) 1 $dy(N,4) 2 -5.5 5]
    # the nmos gate's drain bar is short; it is carried out to the X line
    lassign [lindex $N(4) 1] a b c d
    rect m2 $a $b [expr {$x10 + 0.2}] $d
    set xline($n) $x10

    track $ty(lsb) $x0 $x4
    track $ty(lsa) $x1 $x2
    track $ty(gp) $x5 $x8
    track $ty(gn) $x7 $x8

    # supply rails: vcc under the pmos row, gnd_dc under the nmos row, both cut at the transmission gate
    rect m1 $sx [expr {$sy(P,0) - 0.15}] [expr {$sx + [lindex $col 4] - 0.3}] [expr {$sy(P,0) + 0.15}]
    rect m1 $sx [expr {$sy(N,0) - 0.15}] [expr {$sx + [lindex $col 4] - 0.3}] [expr {$sy(N,0) + 0.15}]
    # each rail jumps the gate's own source bar to reach the next slice
    if {$n < 2} {
      set xa [expr {$sx + [lindex $col 4] - 0.6}]
      set xb [expr {$sx + $slice + 0.3}]
      foreach y [list $sy(P,0) $sy(N,0)] off {-0.63 -0.58} {
        rect m1 $xa [expr {$y + $off - 0.15}] $xb [expr {$y + $off + 0.15}]
        rect m1 $xa [expr {$y + $off}] [expr {$xa + 0.3}] $y
        rect m1 [expr {$xb - 0.3}] [expr {$y + $off}] $xb $y
      }
    }

    # n-well tie of the pmos row, under its rail and clear of the thick oxide
    place ntap1_w1_l1 Tw_$k [expr {$sx + 1.0}] -2.0
    lassign [term Tw_$k metal] a b c d
    rect m1 $a $d $c [expr {$sy(P,0) + 0.15}]
    rect nwell [expr {$sx + 0.76}] -2.24 [expr {$sx + 2.24}] -0.4

    # substrate ties under the nmos row
    place ptap1_w1_l1 Ts_$k [expr {$sx + 3.0}] -20.2
    lassign [term Ts_$k metal] a b c d
    via 1 [list [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]]

    # 1.2 V input inverter: en on the gate line, enb on the drain line
    set ax [expr {$sx + 0.7}]
    place [cellof tap_mux XMip_$k] Mip_$k $ax $yp
    place [cellof tap_mux XMin_$k] Min_$k $ax $yq
    lassign [mos Mip_$k] g d src
    lassign $g a b c e; rect m1 [expr {$x0 - 0.2}] $b $c $e; set gip [expr {($b + $e) / 2.0}]
    set dip [expr {([lindex $d 1] + [lindex $d 3]) / 2.0}]
    set sip [expr {([lindex $src 1] + [lindex $src 3]) / 2.0}]
    lassign [mos Min_$k] g d src
    lassign $g a b c e; rect m1 [expr {$x0 - 0.2}] $b $c $e; set gin [expr {($b + $e) / 2.0}]
    set din [expr {([lindex $d 1] + [lindex $d 3]) / 2.0}]
    set sin [expr {([lindex $src 1] + [lindex $src 3]) / 2.0}]
    set xd [expr {$ax + 0.66}]
    vline $x0 $gip $gin [list $gin 1]
    stack 1 5 [cut 4 $x0 $gip]
    rect m5 [expr {$x0 - 0.2}] $gip [expr {$x0 + 0.2}] $ty(en)
    vline $xd $dip $din [list $dip 2 $din 2 [expr {$gip - 1.1}] 4]
    rect m4 [expr {$xd - 0.2}] [expr {$gip - 1.3}] [expr {$x2 + 0.2}] [expr {$gip - 0.9}]
    stack 4 5 [cut 4 $x2 [expr {$gip - 1.1}]]
    rect m5 [expr {$x2 - 0.2}] [expr {$gip - 1.1}] [expr {$x2 + 0.2}] $ty(enb)
    set sdig $sip
    set sgnd $sin

    # the 1.2 V well, with its own tie kept 1.1 um from the p+ area so that Magic does not read a pnp
    place ntap1_w1_l1 Td_$k [expr {$ax - 2.1}] [expr {$sip - 0.5}]
    lassign [term Mip_$k well] a b c d
    rect nwell [expr {$ax - 2.34}] [expr {$sip - 0.74}] $c $d

    set enpin($k) [list [expr {$x0 - 0.2}] [expr {$yq - 2.0}] [expr {$x0 + 0.2}] [expr {$yq - 1.2}]]
    rect m5 [expr {$x0 - 0.2}] [expr {$yq - 2.0}] [expr {$x0 + 0.2}] $gip
  }
  set end [expr {2 * $slice + 7.7}]
  track $ty(test) [expr {$xline(0) - 0.77}] [expr {$end + 1.0}]

  # 1.2 V and gnd_dc rails of the inverters, substrate bar under the nmos row
  rect m1 -1.6 [expr {$sdig - 0.15}] $end [expr {$sdig + 0.15}]
  rect m1 0.4 [expr {$sgnd - 0.15}] $end [expr {$sgnd + 0.15}]
  rect m2 2.9 -19.9 [expr {2 * $slice + 4.1}] -19.5

  # Sense mirror: Mds1 Mos1 Mos2 Mds2 in one row, gates joined in pairs, diodes closed on Metal3
  set ym 14.8
  set x 0.0
  foreach name {Mds1 Mos1 Mos2 Mds2} {
    set cell [cellof tap_mux X$name]
    place $cell $name $x $ym
    set M($name) [mos $name]
    lassign [term $name activ] a b c d
    set x [expr {$c + 0.3}]
  }
  set mirror_end [expr {$x - 0.3}]
  lassign [lindex $M(Mds1) 0] a b c d
  lassign [lindex $M(Mos1) 0] e f h i
  rect m1 $c $b $e $d
  lassign [lindex $M(Mos2) 0] a b c d
  lassign [lindex $M(Mds2) 0] e f h i
  rect m1 $c $b $e $d
  set gm [expr {($b + $d) / 2.0}]
  lassign [lindex $M(Mds1) 1] a b c d
  set dm [expr {($b + $d) / 2.0}]
  vline 20.0 $dm $gm [list $dm 2 $gm 1]
  vline [expr {$mirror_end - 20.0}] $dm $gm [list $dm 2 $gm 1]
  lassign [lindex $M(Mos1) 1] a b c d
  lassign [lindex $M(Mos2) 1] e f h i
  rect m2 $a $b $h $d
  set smirror [expr {([lindex [lindex $M(Mds1) 2] 1] + [lindex [lindex $M(Mds1) 2] 3]) / 2.0}]
  rect m1 0 [expr {$smirror - 0.15}] $mirror_end [expr {$smirror + 0.15}]

  # mout from the sense slice's gate up to the mirror outputs
  set xo [expr {($c + $e) / 2.0}]
  rect m5 [expr {$xline(0) - 0.2}] -5.5 [expr {$xline(0) + 0.2}] $dm
  stack 4 5 [cut 4 $xline(0) $dm]
  rect m4 [expr {$xline(0) - 0.2}] [expr {$dm - 0.2}] [expr {$xo + 0.2}] [expr {$dm + 0.2}]
  stack 2 4 [cut 2 $xo $dm]

  # n-well ties of the mirror along its top edge, on a vcc bar of their own
  set wt [well_ties Tm_ $ym $mirror_end]

  # vcc and gnd_dc trunks at the left edge
  rect m1 -1.6 [expr {$sy(P,0) - 0.15}] 0 [expr {$sy(P,0) + 0.15}]
  rect m1 -1.6 [expr {$smirror - 0.15}] 0 [expr {$smirror + 0.15}]
  rect m2 -1.6 [expr {$sy(P,0) - 0.2}] -1.0 [expr {$wt + 1.5}]
  foreach y [list $sy(P,0) $smirror [expr {$wt + 1.35}]] { via 1 [cut 1 -1.3 $y] }
  rect m1 -1.6 [expr {$sy(N,0) - 0.15}] 0 [expr {$sy(N,0) + 0.15}]
  rect m2 -3.0 [expr {$sgnd - 0.2}] -2.4 [expr {$sy(N,0) + 0.2}]
  foreach y [list $sy(N,0) $sgnd] { via 1 [cut 1 -2.7 $y] }
  rect m1 -3.0 [expr {$sgnd - 0.15}] 0.4 [expr {$sgnd + 0.15}]
  rect m1 -3.0 [expr {$sy(N,0) - 0.15}] -1.6 [expr {$sy(N,0) + 0.15}]

  pin vcc m2 [list -1.6 5.0 -1.0 6.0]
  pin gnd_dc m2 [list -3.0 -21.0 -2.4 -20.0]
  pin vdd_dig m1 [list -1.6 [expr {$sdig - 0.15}] -1.0 [expr {$sdig + 0.15}]]
  pin sub m2 [list 2.9 -19.9 3.5 -19.5]
  pin test m4 [list [expr {$end + 0.4}] [expr {$ty(test) - 0.15}] [expr {$end + 1.2}] [expr {$ty(test) + 0.15}]]
  foreach k $kinds { pin en_$k m5 $enpin($k) }
  # det and dm rise through the mirror row to the top edge
  set top [expr {$wt + 2.0}]
  rect m5 [expr {$xline(1) - 0.2}] -5.5 [expr {$xline(1) + 0.2}] $top
  rect m5 [expr {$xline(2) - 0.2}] -5.5 [expr {$xline(2) + 0.2}] $top
  pin det m5 [list [expr {$xline(1) - 0.2}] [expr {$top - 0.6}] [expr {$xline(1) + 0.2}] $top]
  pin dm m5 [list [expr {$xline(2) - 0.2}] [expr {$top - 0.6}] [expr {$xline(2) + 0.2}] $top]
  lassign [lindex $M(Mds1) 0] a b c d
  pin sense1 m1 [list 1.0 $b 2.0 $d]
  lassign [lindex $M(Mds2) 0] a b c d
  pin sense2 m1 [list [expr {$c - 2.0}] $b [expr {$c - 1.0}] $d]
}

# a row of npn13G2 cells abutted from x, one orientation; returns the centre of each one's emitter bar
proc npn_row {names cells x y} {
  set centres {}
  foreach name $names cell $cells {
    global term
    lassign [lindex $term($cell,bbox) 0] b1 b2 b3 b4
    place $cell $name [expr {$x - $b1}] $y
    lappend centres [lindex [mid [term $name E]] 0]
    set x [expr {$x + $b3 - $b1}]
  }
  return [list $centres $x]
}

# the ends of a placed rppd, as the centres of its contact bars {x_bottom y_bottom x_top y_top}
proc res_ends {name} {
  lassign [mid [term $name ends 0]] a b
  lassign [mid [term $name ends 1]] c d
  return [list $a $b $c $d]
}

# place an rppd so that the centre of its top contact bar lies at (x, y)
proc res_from_top {name cell x y} {
  global term
  lassign [lindex $term($cell,ends) 1] a b c d
  place $cell $name [expr {$x - ($a + $c) / 2.0}] [expr {$y - ($b + $d) / 2.0}]
  return [res_ends $name]
}

# Bias: the npn mirror row (Widlar pair, cascode bias units and replicas) between
# dummies, with the collector channel above it and the base channel below; the pmos mirror on top and
# the resistors in columns at the right.
proc draw_bias {} {
  global block devices
  set block tap_bias
  load tap_bias -silent
  foreach d $devices(tap_bias) { set nets([lindex $d 0]) [lindex $d 2] }

  # row order: dummy, Widlar device, first halves of the replicas, reference and its plain copies,
  # second halves of the replicas, dummy
  set q5 [lmap d [pick tap_bias {n1 nb1 * sub}] {lindex $d 0}]
  set q6 [lmap d [pick tap_bias {n3 nb3 * sub}] {lindex $d 0}]
  set copies [lmap d [pick tap_bias {* iref gnd_dc sub}] {lindex $d 0}]
  set copies [lsearch -all -inline -not -exact $copies XQ1]
  set h5 [expr {[llength $q5] / 2}]
  set h6 [expr {[llength $q6] / 2}]
  set names [concat Dl XQ2 [lrange $q5 0 [expr {$h5 - 1}]] [lrange $q6 0 [expr {$h6 - 1}]] XQ1 \
    $copies [lrange $q6 $h6 end] [lrange $q5 $h5 end] Dr]
  set cells {}
  foreach name $names { lappend cells [expr {[string match D? $name] ? "npn13G2_nx1" : [cellof tap_bias $name]}] }
  lassign [npn_row $names $cells 0 0] centres row_end
  foreach name $names c $centres { set cx($name) $c }
  npn_tie Dl
  npn_tie Dr

  # pmos row: devices grouped by gate net, each group's diode at its inner end
  set pmos [pick tap_bias {* * vcc vcc}]
  set gates {}
  foreach d $pmos { lassign [lindex $d 2] dn gn; if {[lsearch $gates $gn] < 0} { lappend gates $gn } }
  set order {}
  foreach gn $gates k [lsearch -all $gates *] {
    set diode {}; set big {}; set small {}
    foreach d $pmos {
      lassign $d name cell dnets sizes
      lassign $dnets dn g
      if {$g ne $gn} continue
      if {$dn eq $g} { lappend diode $name } elseif {[dict get $sizes w] >= 100} { lappend big $name } else { lappend small $name }
    }
    set order [concat $order [expr {$k == 0 ? [concat $big $diode $small] : [concat $small $diode $big]}]]
  }

  # channel tracks: above the row the collector and pmos drain nets, below it the base nets
  set above {iref}
  foreach d $devices(tap_bias) {
    lassign $d name cell dnets
    if {[string match *npn* $cell] || [string match *pmos* $cell]} {
      set c [lindex $dnets 0]
      if {[lsearch $above $c] < 0} { lappend above $c }
    }
  }
  set y 4.5
  foreach net $above { set ct($net) $y; set y [expr {$y + 0.6}] }
  set yp [expr {$y + 1.2}]
  array set bt {iref -4.3 nb1 -4.9 nb3 -5.5}
  set gnd_track -11.0
  set yr -7.2
  foreach net [array names ct] { set span($net) {} }
  foreach net [array names bt] { set bspan($net) {} }
  set busy {}

  # every npn: collector line up, base line down, emitter to the gnd_dc bar or down to its resistor
  foreach name $names {
    if {[string match D? $name]} { stack 2 4 [cut 2 $cx($name) 0]; continue }
    lassign $nets($name) c b e
    set x $cx($name)
    lassign [npn_c $name] a y1 a y2
    vline $x [expr {($y1 + $y2) / 2.0}] $ct($c) [list [expr {($y1 + $y2) / 2.0}] 2 $ct($c) 4]
    lappend span($c) $x
    lappend busy $x
    lassign [npn_b $name] a y1 a y2
    set xb [expr {$x + 0.6}]
    vline $xb [expr {($y1 + $y2) / 2.0}] $bt($b) [list [expr {($y1 + $y2) / 2.0}] 2 $bt($b) 4]
    lappend bspan($b) $xb
    if {$e eq "gnd_dc"} {
      stack 2 4 [cut 2 $x 0]
    } else {
      set xe [expr {$x - 0.4}]
      set r [lindex [pick tap_bias "$e gnd_dc sub"] 0]
      lassign [res_from_top [lindex $r 0] [lindex $r 1] $xe $yr] xl yl xt yt
      vline $xe 0 $yt [list 0 2 $yt 1]
      vline $xe $yl $gnd_track [list $yl 1 $gnd_track 4]
    }
  }
  rect m4 -1.2 -0.3 [expr {$row_end - 3.35}] 0.3

  # resistor columns right of the row: tops on the collector channel
  set xr [expr {$row_end + 2.0}]
  foreach name {XR10 XR9 XR12 XR11 XR6 XR8} {
    lassign $nets($name) up down
    if {![info exists ct($up)]} { lassign [list $down $up] up down }
    lassign [res_from_top $name [cellof tap_bias $name] [expr {$xr + 0.5}] 3.0] xl yl xt yt
    vline $xt $yt $ct($up) [list $yt 1 $ct($up) 4]
    lappend span($up) $xt
    lappend busy $xt
    set bottom($down) [list $xl $yl]
    set xr [expr {$xr + 2.5}]
  }
  foreach net {nb1 nb3} {
    lassign $bottom($net) x y
    vline $x $y $bt($net) [list $y 1 $bt($net) 4]
    lappend bspan($net) $x
  }

  # the supply-side resistors of the cascode bias, under the long ones
  foreach upper {XR6 XR8} lower {XR5 XR7} net {vcas1 vcas2} {
    lassign $bottom($net) x y
    lassign [res_from_top $lower [cellof tap_bias $lower] $x [expr {$y - 1.2}]] xl yl xt yt
    rect m1 [expr {$x - 0.3}] $yt [expr {$x + 0.3}] $y
    set vccpoint($net) [list $xl $yl]
    set vcaspoint($net) [list $x [expr {($y + $yt) / 2.0}]]
  }

  # join of the two iref tracks at the end of the row
  set xi -2.0
  set xg -1.0
  vline $xi $ct(iref) $bt(iref) [list $ct(iref) 4 $bt(iref) 4]
  lappend span(iref) $xi; lappend bspan(iref) $xi
  vline $xg 0 $gnd_track [list 0 4 $gnd_track 4]
  lappend busy $xi

  # pmos row, gate straps joined within a group; a drain line sits on the drain stripe farthest from
  # the lines that rise from below
  set x 0.0
  set previous {}
  foreach name $order {
    place [cellof tap_bias $name] $name $x $yp
    set M($name) [mos $name]
    lassign [term $name activ] a b c d
    set x [expr {$c + 0.3}]
    set gn [lindex $nets($name) 1]
    if {$previous ne "" && [lindex $nets($previous) 1] eq $gn} {
      lassign [lindex $M($previous) 0] a b c d
      lassign [lindex $M($name) 0] e f h i
      rect m1 $c $b $e $d
    }
    set previous $name
  }
  set pmos_end [expr {$x - 0.3}]
  set sp [lindex [mid [lindex $M([lindex $order 0]) 2]] 1]
  rect m1 -1.6 [expr {$sp - 0.15}] $pmos_end [expr {$sp + 0.15}]
  foreach name $order {
    lassign $nets($name) dn gn
    lassign [lindex $M($name) 1] a b c d
    set dp [expr {($b + $d) / 2.0}]
    set gp [lindex [mid [lindex $M($name) 0]] 1]
    set best {}
    set far -1
    for {set n 1} {$n <= [count $name gate]} {incr n 2} {
      set xs [lindex [mid [term $name sd $n]] 0]
      set near [tcl::mathfunc::min 1e9 {*}[lmap b $busy {expr {abs($b - $xs)}}]]
      if {$near > $far} { set far $near; set best $xs }
    }
    set x $best
    lappend busy $x
    if {$dn eq $gn} {
      vline $x $gp $ct($dn) [list $gp 1 $dp 2 $ct($dn) 4]
    } else {
      vline $x $dp $ct($dn) [list $dp 2 $ct($dn) 4]
    }
    lappend span($dn) $x
  }
  set gp [lindex [mid [lindex $M([lindex $order 0]) 0]] 1]

  # n-well ties along the top of the pmos row, on a vcc bar joined to the source rail at the left
  set wt [well_ties Tb_ $yp $pmos_end]
  rect m2 -1.6 [expr {$sp - 0.2}] -1.0 [expr {$wt + 1.5}]
  foreach y [list $sp [expr {$wt + 1.35}]] { via 1 [cut 1 -1.3 $y] }

  # vcc down the right edge to the supply-side resistors
  set xs [expr {$pmos_end + 1.0}]
  rect m1 [expr {$pmos_end - 0.5}] [expr {$sp - 0.15}] [expr {$xs + 0.2}] [expr {$sp + 0.15}]
  stack 1 5 [cut 4 $xs $sp]
  set ylow [expr {min([lindex $vccpoint(vcas1) 1], [lindex $vccpoint(vcas2) 1])}]
  rect m5 [expr {$xs - 0.2}] $ylow [expr {$xs + 0.2}] $sp
  foreach net {vcas1 vcas2} {
    lassign $vccpoint($net) x y
    stack 1 5 [cut 4 $x $y]
    rect m5 [expr {$x - 0.2}] [expr {$y - 0.2}] $xs [expr {$y + 0.2}]
  }

  # tracks
  foreach net [array names ct] {
    if {[llength $span($net)]} { track $ct($net) [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)] }
  }
  foreach net [array names bt] {
    if {[llength $bspan($net)]} { track $bt($net) [tcl::mathfunc::min {*}$bspan($net)] [tcl::mathfunc::max {*}$bspan($net)] }
  }
  track $gnd_track $xg [expr {$row_end - 3.35}]

  # substrate tie
  set tap [ptap Tsb -4.0 -9.0]

  pin iref m3 [list [expr {$xi - 0.1}] -1.0 [expr {$xi + 0.1}] 1.0]
  pin gnd_dc m3 [list [expr {$xg - 0.1}] -3.0 [expr {$xg + 0.1}] -2.0]
  pin vcc m5 [list [expr {$xs - 0.2}] -3.0 [expr {$xs + 0.2}] -2.0]
  lassign $bottom(vb1) x y
  pin vb1 m1 [list [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]]
  lassign $bottom(vb3) x y
  pin vb3 m1 [list [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]]
  foreach net {vcas1 vcas2} {
    lassign $vcaspoint($net) x y
    pin $net m1 [list [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]]
  }
  pin sub m1 $tap
}

# an npn13G2's collector bar carried up to TopMetal2 over the ring above it; returns the TopMetal2 pad
proc npn_c_top {name} {
  lassign [term $name C] x1 y1 x2 y2
  set top [expr {$y2 + 2.2}]
  rect m1 $x1 $y1 $x2 $top
  set r [list [expr {$x1 + 0.1}] [expr {$top - 2.1}] [expr {$x2 - 0.1}] $top]
  foreach n {1 2 3 4} { via $n [grow $r -0.1] }
  via 5 [grow $r -0.35]
  via 6 $r
  return $r
}

# a via stack from Metal2 at (x, y) to TopMetal1 (least boxes), or to TopMetal2
proc up_to {lo hi x y} {
  for {set n $lo} {$n < $hi} {incr n} {
    via $n [cut [expr {min($n, 6)}] $x $y]
  }
}

# One cascode stage: the common-emitter units in a grid of rows (one orientation), each row with its base
# strap and, in stage 2, its emitter-resistor strap; the units' collectors rise in Metal4 column lines to
# a bar under the common-base device(s).
# Stage 1: Q1 units and Q5 in two rows, C_in at the left, Q2 above, R1 at its right.
proc draw_stage1 {} {
  global pitch_npn
  global block
  set block tap_stage1
  load tap_stage1 -silent
  set units [pick tap_stage1 {e2 b1 e1 sub}]
  set sense [lindex [pick tap_stage1 {sense1 b1 e1 sub}] 0]
  set n [llength $units]
  set cols [expr {($n + 1) / 2}]
  set py 7.11
  set bases {}
  set emitters {}

  foreach unit [concat $units [list $sense]] i [concat [lrange [lmap u $units {incr k}] 0 end] {-1}] {
    set name [lindex $unit 0]
    if {$i < 0} {
      set col $cols; set row 0
    } else {
      set col [expr {($i - 1) % $cols}]; set row [expr {($i - 1) / $cols}]
    }
    set cx [expr {$col * $pitch_npn}]
    set cy [expr {-$row * $py}]
    place npn13G2_nx1 $name $cx $cy
    lassign [npn_c $name] a c1 b c2
    lassign [npn_b $name] a b1 b b2
    set yb [expr {($b1 + $b2) / 2.0}]
    set yc [expr {($c1 + $c2) / 2.0}]
    # base to the Metal5 row strap, emitter to TopMetal2, collector to its column line
    up_to 2 5 [expr {$cx - 0.6}] $yb
    lappend bases [list [expr {$cx - 0.6}] $yb]
    lappend emitters [list [expr {$cx - 0.3}] $cy]
    foreach level {2 3 4} { via $level [cut 2 [expr {$cx - 0.3}] $cy] }
    via 5 [cut 5 [expr {$cx - 0.3}] $cy]
    via 6 [cut 6 [expr {$cx - 0.3}] $cy]
    set ystrap($row) $yb
    set yrow($row) $cy
    lappend xs($row) $cx
    if {$i < 0} {
      via 2 [cut 2 [expr {$cx + 0.7}] $yc]
      set sense_at [list [expr {$cx + 0.7}] $yc]
    } else {
      lappend colx($col) [list $cx $yc $row]
    }
  }
  set rows [array size ystrap]

  # b1: Metal5 strap on each row, joined by a spine at the left that runs on into C_in's bottom plate
  set xspine -4.4
  for {set r 0} {$r < $rows} {incr r} {
    set xmax [expr {[tcl::mathfunc::max {*}$xs($r)] - 0.6 + 0.3}]
    rect m5 [expr {$xspine - 0.8}] [expr {$ystrap($r) - 0.8}] $xmax [expr {$ystrap($r) + 0.8}]
  }
  set ybot $ystrap([expr {$rows - 1}])
  rect m5 [expr {$xspine - 0.8}] [expr {$ybot - 0.8}] [expr {$xspine + 0.8}] [expr {$ystrap(0) + 0.8}]
  set ymid [expr {($yrow(0) + $yrow([expr {$rows - 1}])) / 2.0}]

  # C_in left of the spine, bottom plate on b1, top plate on rf_in out to the block edge
  set cin [lindex [pick tap_stage1 {rf_in b1}] 0]
  set ccell [lindex $cin 1]
  global term
  lassign [lindex $term($ccell,bottom) 0] p1 p2 p3 p4
  set right [expr {$xspine - 0.95 - 1.64 - 0.95}]
  place $ccell [lindex $cin 0] [expr {$right - $p3}] [expr {$ymid - ($p2 + $p4) / 2.0}]
  lassign [term [lindex $cin 0] bottom] p1 p2 p3 p4
  rect m5 $p3 [expr {$ymid - 1.0}] [expr {$xspine - 0.8}] [expr {$ymid + 1.0}]
  lassign [term [lindex $cin 0] top] t1 t2 t3 t4
  set edge [expr {$p1 - 1.0}]
  rect m6 $edge [expr {$ymid - 1.5}] $t3 [expr {$ymid + 1.5}]
  rect m7 $edge [expr {$ymid - 1.5}] [expr {$edge + 3.0}] [expr {$ymid + 1.5}]
  via 6 [list [expr {$edge + 0.5}] [expr {$ymid - 0.95}] [expr {$edge + 2.5}] [expr {$ymid + 0.95}]]
  pin rf_in m7 [list $edge [expr {$ymid - 1.5}] [expr {$edge + 3.0}] [expr {$ymid + 1.5}]]
  note rf_in "C_in top plate" TopMetal1 3.0 [list [expr {$edge + 1.5}] $ymid] [list [list $t1 $ymid] [list [expr {($t1 + $t3) / 2.0}] $ymid]]

  # b1 pin: the spine taken up to TopMetal2 beside the units
  up_to 5 7 $xspine $ymid
  rect m7 [expr {$xspine - 1.0}] [expr {$ymid - 1.0}] [expr {$xspine + 1.0}] [expr {$ymid + 1.0}]
  pin b1 m7 [list [expr {$xspine - 1.0}] [expr {$ymid - 1.0}] [expr {$xspine + 1.0}] [expr {$ymid + 1.0}]]
  set points [list [list $p3 $ymid]]
  foreach point $bases { lappend points $point }
  note b1 "unit bases, C_in bottom" Metal5 1.6 [list $xspine $ymid] $points

  # e1: TopMetal2 strap on each row, joined by a spine over the middle column
  set xmid [expr {($cols - 1) / 2.0 * $pitch_npn - 0.3}]
  for {set r 0} {$r < $rows} {incr r} {
    set xmax [expr {[tcl::mathfunc::max {*}$xs($r)] - 0.3 + 0.95}]
    rect m7 -1.25 [expr {$yrow($r) - 1.0}] $xmax [expr {$yrow($r) + 1.0}]
  }
  rect m7 [expr {$xmid - 1.0}] [expr {$yrow([expr {$rows - 1}]) - 1.0}] [expr {$xmid + 1.0}] [expr {$yrow(0) + 1.0}]
  pin e1 m7 [list [expr {$xmid - 1.0}] [expr {$ymid - 1.0}] [expr {$xmid + 1.0}] [expr {$ymid + 1.0}]]
  note e1 "unit emitters" TopMetal2 2.0 [list $xmid $ymid] $emitters

  # e2: collector column lines on Metal4 up to a bar over the grid
  set ye2 4.6
  set xe2 {}
  foreach col [array names colx] {
    set ys {}
    foreach point $colx($col) { lassign $point cx yc row; lappend ys $yc; set x [expr {$cx + 0.7}] }
    foreach y $ys { via 2 [cut 2 $x $y]; via 3 [cut 3 $x $y] }
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] $ye2
    lappend xe2 $x
  }
  rect m4 [expr {[tcl::mathfunc::min {*}$xe2] - 0.2}] [expr {$ye2 - 0.3}] [expr {[tcl::mathfunc::max {*}$xe2] + 0.2}] [expr {$ye2 + 0.3}]

  # Q2 over the grid: emitter on e2, base (vcas1) out to the left, collector up to the c1 strap
  set q2 [lindex [pick tap_stage1 {c1 vcas1 e2 sub}] 0]
  set q2name [lindex $q2 0]
  set q2cell [lindex $q2 1]
  lassign [lindex $term($q2cell,E) 0] e1x e1y e2x e2y
  set xc [expr {[tcl::mathfunc::max {*}$xe2] / 2.0}]
  set yq2 [expr {$ye2 + 0.7 + 3.33}]
  place $q2cell $q2name [expr {$xc - ($e1x + $e2x) / 2.0}] $yq2
  lassign [term $q2name E] a b c d
  set stubs [list [expr {$a + 0.6}] $xc [expr {$c - 0.6}]]
  foreach x $stubs {
    rect m4 [expr {$x - 0.2}] $ye2 [expr {$x + 0.2}] $yq2
    via 2 [cut 2 $x $yq2]; via 3 [cut 3 $x $yq2]
  }

  # vcas1 pin right under the base, between two of the e2 stubs
  lassign [npn_b $q2name] a b c d
  set xv [expr {([lindex $stubs 0] + [lindex $stubs 1]) / 2.0}]
  set yv [expr {$b - 0.5}]
  rect m2 [expr {$xv - 0.2}] [expr {$yv - 0.2}] [expr {$xv + 0.2}] $d
  up_to 2 7 $xv $yv
  rect m7 [expr {$xv - 1.05}] [expr {$yv - 1.05}] [expr {$xv + 1.05}] [expr {$yv + 1.05}]
  pin vcas1 m7 [list [expr {$xv - 1.05}] [expr {$yv - 1.05}] [expr {$xv + 1.05}] [expr {$yv + 1.05}]]
  note vcas1 "Q2 base bar" M2+stack 0.5 [list $xv $yv] [list [list $a $yv] [list $c $yv]]
  set c1pad [npn_c_top $q2name]
  lassign $c1pad a b c d
  rect m7 [expr {$a - 0.6}] [expr {$b - 0.6}] [expr {$c + 0.6}] [expr {$d + 0.6}]
  set c1at [mid $c1pad]
  note c1 "Q2 collector bar" TopMetal2 [expr {$d - $b + 1.2}] $c1at [list [list $a [lindex $c1at 1]] $c1at [list $c [lindex $c1at 1]]]

  # R1 from c1 to vcc_s1, right of Q2 and level with its collector strap
  set r1 [lindex [pick tap_stage1 {c1 vcc_s1 sub}] 0]
  lassign [lindex $term([lindex $r1 1],ends) 0] e1 e2 e3 e4
  set xr [expr {$c + 2.6}]
  place [lindex $r1 1] [lindex $r1 0] $xr [expr {$b + 0.6 - $e4 + 2.0}]
  lassign [term [lindex $r1 0] ends 0] e1 e2 e3 e4
  rect m1 $e1 [expr {$e2 - 2.2}] $e3 $e4
  set rpad [list [expr {$e1 + 0.1}] [expr {$e2 - 2.2}] [expr {$e3 - 0.1}] [expr {$e2 - 0.1}]]
  foreach n {1 2 3 4} { via $n [grow $rpad -0.1] }
  via 5 [grow $rpad -0.35]
  via 6 [grow $rpad 0.0]
  rect m7 [expr {$c + 0.6}] [expr {$b - 0.6}] [expr {$e3 - 0.1}] [expr {$d + 0.6}]
  rect m7 [expr {$e1 + 0.1}] [expr {$e2 - 2.7}] [expr {$e3 - 0.1}] [expr {$d + 0.6}]
  lassign $c1at x y
  pin c1 m7 [list [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]]
  lassign [term [lindex $r1 0] ends 1] e1 e2 e3 e4
  rect m1 $e1 $e2 $e3 [expr {$e4 + 2.2}]
  set rpad [list [expr {$e1 + 0.1}] [expr {$e4 + 0.1}] [expr {$e3 - 0.1}] [expr {$e4 + 2.2}]]
  foreach n {1 2 3 4} { via $n [grow $rpad -0.1] }
  via 5 [grow $rpad -0.35]
  via 6 $rpad
  rect m7 [expr {$e1 + 0.1}] [expr {$e4 - 0.1}] [expr {$e3 - 0.1}] [expr {$e4 + 2.7}]
  pin vcc_s1 m7 [list [expr {$e1 + 0.1}] [expr {$e4 - 0.1}] [expr {$e3 - 0.1}] [expr {$e4 + 2.7}]]
  set rtop [list [expr {$e1 + 0.1}] [expr {$e4 + 0.1}] [expr {$e3 - 0.1}] [expr {$e4 + 2.2}]]

  # Cb2 over the collector pad, left of R1: the local bypass of Q2's base. Its top plate reaches
  # the vcas1 pin on TopMetal1 round the pad's west end, its bottom plate R1's top contact on Metal5.
  set cb [lindex [pick tap_stage1 {vcas1 vcc_s1}] 0]
  set cbname [lindex $cb 0]
  set cbcell [lindex $cb 1]
  lassign [lindex $term($cbcell,bottom) 0] p1 p2 p3 p4
  lassign $c1pad ca cb_ cc cd
  place $cbcell $cbname [expr {$ca - $p1}] [expr {$cd + 2.6 - $p2}]
  lassign [term $cbname top] t1 t2 t3 t4
  lassign [term $cbname bottom] b1 b2 b3 b4
  set xw -2.0
  rect m6 $xw [expr {$t2 + 1.0}] [expr {$t1 + 1.0}] [expr {$t2 + 3.0}]
  rect m6 [expr {$xw - 1.0}] [expr {$yv - 1.05}] [expr {$xw + 1.0}] [expr {$t2 + 3.0}]
  rect m6 [expr {$xw - 1.0}] [expr {$yv - 1.05}] [expr {$xv + 1.05}] [expr {$yv + 1.05}]
  lassign $rtop r1x r2y r3x r4y
  rect m5 [expr {$b3 - 2.0}] [expr {min($b2, $r2y)}] $b3 [expr {max($b4, $r4y)}]
  rect m5 [expr {$b3 - 2.0}] $r2y [expr {$r1x + 1.0}] $r4y

  # sense1 out to the right on Metal3
  lassign $sense_at x y
  rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 3.0}] [expr {$y + 0.2}]
  pin sense1 m3 [list [expr {$x + 2.0}] [expr {$y - 0.2}] [expr {$x + 3.0}] [expr {$y + 0.2}]]

  set tap [ptap Ts1 [expr {$cols * $pitch_npn + 4.5}] [expr {$ymid - 0.5}]]
  pin sub m1 $tap
}

# an M1 contact bar of a resistor carried out by dx, dy into a pad stacked up to TopMetal2; returns its centre
proc bar_to_top {r dx dy} {
  lassign $r x1 y1 x2 y2
  if {$dy != 0} {
    set pad [expr {$dy > 0 ? [list $x1 $y2 $x2 [expr {$y2 + $dy}]] : [list $x1 [expr {$y1 + $dy}] $x2 $y1]}]
  } else {
    set pad [expr {$dx > 0 ? [list $x2 [expr {$y2 - 2.2}] [expr {$x2 + $dx}] $y2] : [list [expr {$x1 + $dx}] [expr {$y2 - 2.2}] $x1 $y2]}]
  }
  rect m1 {*}$pad
  rect m1 {*}$r
  set pad [grow $pad -0.05]
  foreach n {1 2 3 4} { via $n [grow $pad -0.1] }
  via 5 [grow $pad -0.35]
  via 6 $pad
  return [mid $pad]
}

# Stage 2: Q3 units with their emitter resistors in a grid, Q5 at the end of the top row; per row a
# TopMetal1 base strap and a TopMetal1 gnd_s2 strap, each set joined by a TopMetal2 spine at the middle.
# Q4a and Q4b above, with Rb4 under them and Cb4 at the right; C_out on the collector strap; R2 on top.
proc draw_stage2 {} {
  global pitch_npn term
  global block
  set block tap_stage2
  load tap_stage2 -silent
  set units [pick tap_stage2 {e4 b3 * sub}]
  set sense [lindex [pick tap_stage2 {sense2 b3 * sub}] 0]
  set n [llength $units]
  set rows [expr {$n >= 9 ? 3 : 2}]
  set cols [expr {($n + $rows - 1) / $rows}]
  set py 10.33
  set k 0
  set grounds {}
  set bases {}
  foreach unit [concat $units [list $sense]] {
    lassign $unit name cell nets
    if {$unit eq $sense} { set col $cols; set row 0 } else { set col [expr {$k % $cols}]; set row [expr {$k / $cols}]; incr k }
    set cx [expr {$col * $pitch_npn}]
    set cy [expr {-$row * $py}]
    place npn13G2_nx1 $name $cx $cy
    lassign [npn_c $name] a c1 b c2
    lassign [npn_b $name] a b1 b b2
    set yb [expr {($b1 + $b2) / 2.0}]
    set yc [expr {($c1 + $c2) / 2.0}]

    # emitter down to its resistor, resistor on to the gnd_s2 strap, base up to the b3 strap
    set r [lindex [pick tap_stage2 "[lindex $nets 2] gnd_s2 sub"] 0]
    lassign [res_from_top [lindex $r 0] [lindex $r 1] $cx [expr {$cy - 4.16}]] xl yl xt yt
    vline [expr {$cx - 0.4}] $cy $yt [list $cy 2 $yt 1]
    up_to 1 6 [expr {$cx + 1.0}] $yl
    up_to 2 6 [expr {$cx + 0.55}] $yb
    lappend grounds [list [expr {$cx + 1.0}] $yl]
    lappend bases [list [expr {$cx + 0.55}] $yb]
    set yrow($row) $cy
    set ybase($row) $yb
    set yground($row) $yl
    lappend xs($row) $cx
    if {$unit eq $sense} {
      via 2 [cut 2 [expr {$cx - 0.4}] $yc]
      set sense_at [list [expr {$cx - 0.4}] $yc]
    } else {
      lappend colx($col) [list [expr {$cx - 0.4}] $yc]
    }
  }

  # row straps and spines
  set xb [expr {($cols - 1) / 2.0 * $pitch_npn - 2.15}]
  set xg [expr {$xb + 4.2}]
  set xground_end [expr {($cols + 1) * $pitch_npn - 0.3}]
  for {set r 0} {$r < $rows} {incr r} {
    set xmax [expr {[tcl::mathfunc::max {*}$xs($r)]}]
    rect m6 -1.0 [expr {$ybase($r) - 0.82}] [expr {$xmax + 1.3}] [expr {$ybase($r) + 0.82}]
    set xend [expr {$r == 0 ? $xground_end : $xmax + 1.75}]
    rect m6 -1.0 [expr {$yground($r) - 0.82}] $xend [expr {$yground($r) + 0.82}]
    via 6 [cut 6 $xb $ybase($r)]
    via 6 [cut 6 $xg $yground($r)]
  }
  set last [expr {$rows - 1}]
  rect m7 [expr {$xb - 1.05}] [expr {$ybase($last) - 1.05}] [expr {$xb + 1.05}] [expr {$ybase(0) + 1.05}]
  rect m7 [expr {$xg - 1.05}] [expr {$yground($last) - 1.05}] [expr {$xg + 1.05}] [expr {$yground(0) + 1.05}]
  set rm [expr {$rows / 2}]
  pin b3 m7 [list [expr {$xb - 1.05}] [expr {$ybase($rm) - 1.05}] [expr {$xb + 1.05}] [expr {$ybase($rm) + 1.05}]]
  pin gnd_s2 m7 [list [expr {$xg - 1.05}] [expr {$yground($rm) - 1.05}] [expr {$xg + 1.05}] [expr {$yground($rm) + 1.05}]]
  note b3 "unit bases" TopMetal1+TopMetal2 1.64 [list $xb $ybase($rm)] $bases
  note gnd_s2 "unit emitter resistors" TopMetal1+TopMetal2 1.64 [list $xg $yground($rm)] $grounds

  # e4: collector column lines up to a Metal4 bar under Rb4 and the Q4 pair
  set ye4 4.3
  set xe4 {}
  foreach col [array names colx] {
    set ys {}
    foreach point $colx($col) { lassign $point x y; lappend ys $y; via 2 [cut 2 $x $y]; via 3 [cut 3 $x $y] }
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] $ye4
    lappend xe4 $x
  }

  # Q4 pair, centred over the grid
  set q4 [pick tap_stage2 {c2 vb4 e4 sub}]
  set q4cell [lindex [lindex $q4 0] 1]
  lassign [lindex $term($q4cell,bbox) 0] q1 q2 q3 q4w
  set width [expr {$q3 - $q1}]
  set xmid [expr {($cols - 1) / 2.0 * $pitch_npn}]
  set x0 [expr {$xmid - [llength $q4] * $width / 2.0}]
  set yq4 9.94
  set c2pads {}
  set stubs {}
  foreach device $q4 {
    set name [lindex $device 0]
    place $q4cell $name [expr {$x0 - $q1}] $yq4
    set x0 [expr {$x0 + $width}]
    lassign [term $name E] a b c d
    foreach x [list [expr {$a + 1.2}] [expr {($a + $c) / 2.0}] [expr {$c - 1.2}]] {
      rect m4 [expr {$x - 0.2}] $ye4 [expr {$x + 0.2}] $yq4
      via 2 [cut 2 $x $yq4]; via 3 [cut 3 $x $yq4]
      lappend stubs $x
    }
    lassign [npn_b $name] a b c d
    lappend vb4x $a $c
    set yv [expr {($b + $d) / 2.0}]
    lappend c2pads [npn_c_top $name]
  }
  set all [concat $xe4 $stubs]
  rect m4 [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {$ye4 - 0.3}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}] [expr {$ye4 + 0.3}]
  set vb4_left [tcl::mathfunc::min {*}$vb4x]
  set vb4_right [tcl::mathfunc::max {*}$vb4x]
  rect m2 $vb4_left [expr {$yv - 0.25}] $vb4_right [expr {$yv + 0.25}]

  # Rb4 between the grid and the pair: top contact on vb4, bottom contact on vcas2
  set rb [lindex [pick tap_stage2 {vb4 vcas2 sub}] 0]
  lassign [lindex $term([lindex $rb 1],ends) 0] e1 e2 e3 e4
  place [lindex $rb 1] [lindex $rb 0] [expr {$xmid - ($e1 + $e3) / 2.0}] 5.0
  lassign [res_ends [lindex $rb 0]] xl yl xt yt
  foreach x [list [expr {$xt - 5.0}] [expr {$xt + 5.0}]] {
    rect m2 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] $yv
    via 1 [cut 1 $x $yt]
  }
  # vcas2 leaves past the end of the e4 bar
  lassign [term [lindex $rb 0] ends 0] e1 e2 e3 e4
  set xr [expr {[tcl::mathfunc::max {*}$stubs $e3] + 0.6}]
  rect m1 $e3 $e2 $xr $e4
  lassign [bar_to_top [list $xr $e2 [expr {$xr + 2.4}] $e4] 0 -2.3] xc yc
  rect m7 [expr {$xc - 1.2}] [expr {$yc - 1.2}] [expr {$xc + 1.2}] [expr {$yc + 1.2}]
  pin vcas2 m7 [list [expr {$xc - 1.2}] [expr {$yc - 1.2}] [expr {$xc + 1.2}] [expr {$yc + 1.2}]]
  note vcas2 "Rb4 contact bar" Metal1+stack 0.3 [list $xc $yc] [list [list $e3 [expr {($e2 + $e4) / 2.0}]] [list $e1 [expr {($e2 + $e4) / 2.0}]]]

  # Cb4 right of the pair: top plate on vb4, bottom plate to the row-0 gnd_s2 strap
  set cb [lindex [pick tap_stage2 {vb4 gnd_s2}] 0]
  lassign [lindex $term([lindex $cb 1],bottom) 0] p1 p2 p3 p4
  place [lindex $cb 1] [lindex $cb 0] [expr {$x0 + 0.6 - $p1 + 0.6}] [expr {$yq4 - ($p2 + $p4) / 2.0}]
  lassign [cap_top [lindex $cb 0] left 2] vx vy
  rect m2 [expr {$vb4_right - 0.4}] [expr {$yv - 0.25}] [expr {$vx + 0.2}] [expr {$yv + 0.25}]
  rect m2 [expr {$vx - 0.2}] [expr {$yv - 0.25}] [expr {$vx + 0.2}] [expr {$vy + 0.2}]
  lassign [term [lindex $cb 0] bottom] p1 p2 p3 p4
  set xgc [expr {$xground_end - 0.82}]
  rect m5 [expr {$xgc - 1.1}] [expr {$p2 - 3.6}] [expr {$xgc + 1.1}] [expr {$p2 + 0.1}]
  via 5 [cut 5 $xgc [expr {$p2 - 2.7}]]
  rect m6 [expr {$xgc - 0.82}] [expr {$yground(0)}] [expr {$xgc + 0.82}] [expr {$p2 - 1.9}]

  # collector strap over the pair, with C_out on it
  set top_c2 {}
  foreach pad $c2pads { lassign $pad a b c d; lappend cx1 $a; lappend cx2 $c; set yc2 [list $b $d] }
  lassign $yc2 b d
  set c2left [expr {[tcl::mathfunc::min {*}$cx1] - 0.6}]
  set c2right [expr {[tcl::mathfunc::max {*}$cx2] + 0.6}]
  rect m7 $c2left [expr {$b - 0.6}] $c2right [expr {$d + 0.6}]
  set co [lindex [pick tap_stage2 {c2 out}] 0]
  lassign [lindex $term([lindex $co 1],bottom) 0] p1 p2 p3 p4
  place [lindex $co 1] [lindex $co 0] [expr {$xmid - ($p1 + $p3) / 2.0}] [expr {$d + 0.3 - $p2 + 0.6}]
  lassign [term [lindex $co 0] top] t1 t2 t3 t4
  lassign [term [lindex $co 0] bottom] p1 p2 p3 p4
  set bridge [list [expr {min($t1, $xmid - 3.0)}] [expr {$b}] [expr {max($t3, $xmid + 3.0)}] [expr {$t2 + 1.0}]]
  rect m6 {*}$bridge
  via 6 [cut 6 $xmid [expr {($b + $d) / 2.0}]]
  pin c2 m7 [list [expr {$xmid - 1.0}] $b [expr {$xmid + 1.0}] $d]
  note c2 "Q4 collector bars" TopMetal2 [expr {$d - $b + 1.2}] [list $xmid [expr {($b + $d) / 2.0}]] \
    [list [list $c2left [expr {($b + $d) / 2.0}]] [list $c2right [expr {($b + $d) / 2.0}]] [list $xmid $t2]]
  set yo [expr {max($p4 + 1.9, $t4 + 1.64 + 1.15)}]
  rect m5 [expr {$xmid - 1.2}] $p4 [expr {$xmid + 1.2}] [expr {$yo + 1.1}]
  up_to 5 7 $xmid $yo
  rect m7 [expr {$xmid - 1.2}] [expr {$yo - 1.2}] [expr {$xmid + 1.2}] [expr {$yo + 1.2}]
  pin out m7 [list [expr {$xmid - 1.2}] [expr {$yo - 1.2}] [expr {$xmid + 1.2}] [expr {$yo + 1.2}]]
  note out "C_out bottom plate" Metal5+stack 2.4 [list $xmid $yo] [list [list $xmid $p4]]

  # R2 on top: vfeed2 at its left end, vcc_s2 at its right end
  set r2 [lindex [pick tap_stage2 {vfeed2 vcc_s2 sub}] 0]
  lassign [lindex $term([lindex $r2 1],ends) 0] e1 e2 e3 e4
  place [lindex $r2 1] [lindex $r2 0] [expr {$xmid - ($e1 + $e3) / 2.0}] [expr {$yo + 3.5}]
  lassign [term [lindex $r2 0] ends 0] e1 e2 e3 e4
  lassign [bar_to_top [list $e1 $e2 [expr {$e1 + 2.4}] $e4] 0 -2.3] xf yf
  lassign [term [lindex $r2 0] ends 1] f1 f2 f3 f4
  lassign [bar_to_top [list [expr {$f3 - 2.4}] $f2 $f3 $f4] 0 2.3] xv yvv
  foreach {net x y} [list vfeed2 $xf $yf vcc_s2 $xv $yvv] {
    rect m7 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    pin $net m7 [list [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]]
  }

  # sense2 out to the right on Metal3
  lassign $sense_at x y
  rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$xground_end + 3.0}] [expr {$y + 0.2}]
  pin sense2 m3 [list [expr {$xground_end + 2.0}] [expr {$y - 0.2}] [expr {$xground_end + 3.0}] [expr {$y + 0.2}]]

  set tap [ptap Ts2 [expr {$xground_end + 2.0}] [expr {$yrow(1)}]]
  pin sub m1 $tap
}

# Top level: blocks placed whole, routes between them on TopMetal1 (vertical) and TopMetal2 (horizontal)
# over the bias and multiplexer, which use neither, and every port labelled in the top cell.
proc put {cell x y} {
  global offset
  bx $x $y $x $y
  getcell $cell child 0 0
  identify u_$cell
  set offset($cell) [list $x $y]
}

# a block's pin in the top cell's coordinates: {layer rect}
proc bpin {cell name} {
  global pinat offset
  lassign $pinat($cell,$name) layer r
  lassign $offset($cell) dx dy
  lassign $r x1 y1 x2 y2
  return [list $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]]
}

proc bmid {cell name} { return [mid [lindex [bpin $cell $name] 1]] }

proc hwire {layer y x1 x2 {w 2.1}} { rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 2.1}} { rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}] }

# a port of tap_core labelled over a block's pin
proc port_at {name cell {pinname ""}} {
  if {$pinname eq ""} { set pinname $name }
  lassign [bpin $cell $pinname] layer r
  rect $layer {*}$r
  pin $name $layer $r
}

proc draw_core {} {
  global block
  set block tap_core
  load tap_core -silent
  put tap_mux 3.0 27.5
  put tap_det 184.1 170.5
  put tap_bias 122.03 33.72
  # Stage 1 sits west of the notch that the interstage transformer's footprint takes, so that
  # its collector pins and stage 2's base spine face the transformer's two sets of leads.
  put tap_stage1 -86.7 134.4
  put tap_stage2 58.0 151.4

  # sense2 straight down from stage 2 onto the end of the mirror's gate strap; sense1 down
  # beside stage 1, east on Metal5 under the notch, and down onto the same strap's other end
  lassign [bmid tap_mux sense1] x ys
  lassign [bpin tap_stage2 sense2] layer r
  lassign [mid $r] x y
  set xdrop 100.0
  rect m3 [lindex $r 0] [expr {$y - 0.2}] [expr {$xdrop + 0.2}] [expr {$y + 0.2}]
  up_to 3 6 $xdrop $y
  vwire m6 $xdrop $ys $y
  up_to 1 6 $xdrop $ys
  lassign [bpin tap_stage1 sense1] layer r
  lassign [mid $r] x y
  set xside -59.5
  set xdrop 47.5
  set yrun 95.0
  rect m3 [lindex $r 0] [expr {$y - 0.2}] [expr {$xside + 0.2}] [expr {$y + 0.2}]
  up_to 3 6 $xside $y
  vwire m6 $xside $yrun $y
  up_to 5 6 $xside $yrun
  hwire m5 $yrun $xside $xdrop 0.6
  up_to 5 6 $xdrop $yrun
  vwire m6 $xdrop $ys $yrun
  up_to 1 6 $xdrop $ys

  # det and dm: Metal5 down from the detector and across over the bias, into the mux from above,
  # 10 um apart and clear of the top metals, which would double their capacitance
  lassign [bmid tap_mux det] xmd ymd
  lassign [bmid tap_mux dm] xmm ymm
  foreach net {det dm} xm [list $xmd $xmm] yh {85.0 75.0} {
    lassign [bmid tap_det $net] xd yd
    up_to 4 5 $xd $yd
    vwire m5 $xd $yh $yd 0.4
    hwire m5 $yh $xm $xd 0.4
    vwire m5 $xm $ymd $yh 0.4
  }

  # vcc: mux trunk and bias feed on one TopMetal2 line over the mux; the feed goes on up to the
  # detector's load bar
  set yvcc 56.0
  lassign [bpin tap_mux vcc] layer r
  set xm [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
  up_to 2 7 $xm [expr {$yvcc}]
  rect m2 [lindex $r 0] [lindex $r 1] [lindex $r 2] $yvcc
  lassign [bmid tap_bias vcc] xb yb
  lassign [bmid tap_det vcc] xv yv
  vwire m6 $xb $yvcc [expr {$yb + 6.0}]
  up_to 5 6 $xb [expr {$yb + 6.0}]
  up_to 6 7 $xb $yvcc
  # the detector's feed rises through its own east part, as far into it as it always ran
  set xf 239.84
  up_to 6 7 $xf $yvcc
  vwire m6 $xf $yvcc $yv
  up_to 4 6 $xf $yv
  hwire m4 $yv $xf $xv 0.4
  hwire m7 $yvcc $xm $xf
  pin vcc m7 [list [expr {$xm - 1.05}] [expr {$yvcc - 1.05}] [expr {$xm + 1.05}] [expr {$yvcc + 1.05}]]

  # gnd_dc: mux trunk, bias and the detector's spine on one TopMetal2 line over the bias
  set ygnd 64.3
  lassign [bpin tap_mux gnd_dc] layer r
  set xg -2.5
  set y [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
  rect m2 $xg [expr {$y - 0.3}] [lindex $r 2] [expr {$y + 0.3}]
  up_to 2 6 $xg $y
  vwire m6 $xg $y $ygnd
  up_to 6 7 $xg $ygnd
  lassign [bmid tap_bias gnd_dc] xb yb
  up_to 3 6 $xb $yb
  vwire m6 $xb $yb $ygnd
  up_to 6 7 $xb $ygnd
  lassign [bpin tap_det gnd_dc] layer r
  set xd [lindex [mid $r] 0]
  vwire m6 $xd $ygnd [lindex $r 3] 1.64
  up_to 6 7 $xd $ygnd
  hwire m7 $ygnd $xg [expr {max($xb, $xd)}]
  pin gnd_dc m7 [list [expr {$xg - 1.05}] [expr {$ygnd - 1.05}] [expr {$xg + 1.05}] [expr {$ygnd + 1.05}]]

  # vcas1 and vcas2: from the bias divider up to the stages' cascode-base pins
  lassign [bmid tap_bias vcas1] x1 y1
  lassign [bmid tap_bias vcas2] x2 y2
  set xa [expr {$x1 - 4.0}]
  set xc [expr {$x2 + 6.0}]
  up_to 1 4 $x1 $y1
  hwire m4 $y1 $xa $x1 0.4
  up_to 4 6 $xa $y1
  up_to 1 4 $x2 $y2
  hwire m4 $y2 $x2 $xc 0.4
  up_to 4 6 $xc $y2
  # vcas1 runs west between the vcc and gnd_dc lines, rises beside stage 1 and reaches its pin
  # from the east, between the emitter strap and the collector pad, so that TopMetal2 around
  # stage 1 and under the notch stays free for the ground plates
  lassign [bmid tap_stage1 vcas1] xs ys
  set xl -55.5
  set yh 60.1
  vwire m6 $xa $y1 $yh
  up_to 6 7 $xa $yh
  hwire m7 $yh $xl $xa
  up_to 6 7 $xl $yh
  vwire m6 $xl $yh $ys
  up_to 6 7 $xl $ys
  hwire m7 $ys $xs $xl
  # vcas2 leaves stage 2 eastward, drops beside it and runs east under the ground plate, so that
  # nothing of the core is left east of stage 2 above the bias
  lassign [bmid tap_stage2 vcas2] xs ys
  set xr 94.0
  set yq 70.0
  set yt 150.5
  vwire m6 $xc $y2 $yq
  up_to 6 7 $xc $yq
  hwire m7 $yq $xr $xc
  up_to 6 7 $xr $yq
  vwire m6 $xr $yq $yt
  up_to 6 7 $xr $yt
  hwire m7 $yt $xs $xr
  vwire m7 $xs $yt $ys

  # ports labelled over the blocks' own pins
  foreach name {rf_in b1 e1 vcas1 c1 vcc_s1} { port_at $name tap_stage1 }
  foreach name {b3 gnd_s2 vcas2 c2 out vfeed2 vcc_s2} { port_at $name tap_stage2 }
  # vb1 and vb3 out on Metal4 to TopMetal2 pads at the bias edge, since their inductors and decaps attach there
  set xedge [lindex [lindex [bpin tap_bias vcc] 1] 2]
  foreach net {vb1 vb3} dx {7.0 12.0} {
    lassign [bmid tap_bias $net] x y
    up_to 1 4 $x $y
    set xp [expr {$xedge + $dx}]
    hwire m4 $y $x $xp 0.4
    up_to 4 7 $xp $y
    rect m7 [expr {$xp - 1.05}] [expr {$y - 1.05}] [expr {$xp + 1.05}] [expr {$y + 1.05}]
    pin $net m7 [list [expr {$xp - 1.05}] [expr {$y - 1.05}] [expr {$xp + 1.05}] [expr {$y + 1.05}]]
  }
  port_at iref tap_bias
  foreach name {vdd_dig en_sense en_det en_dm test} { port_at $name tap_mux }
  port_at det_in tap_det
  port_at sub tap_mux
}

set pitch_npn 6.7

# The block cells are written alone too, for checking a block on its own.
if {[catch {
  file delete -force $build/tap_core.gds
  gds readonly true
  gds rescale false
  foreach file [glob $build/pcells/*.gds] { gds read $file }
  foreach name {stage1 stage2 det mux bias} {
    draw_$name
    select top cell
    gds write $build/blocks/tap_$name.gds
  }
  draw_core
  select top cell
  gds write $build/tap_core.gds
  write_routes $build/routes.txt
} problem]} {
  puts stderr "tap_core.tcl: $problem"
  exit 1
}
quit -noprompt
