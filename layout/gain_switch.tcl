# ============================================================================
# gain_switch.tcl   Magic layout of the segment switch and off level
# ============================================================================
# Run from build/layout, where make has put the npn13G2 cell. Writes
# gain_switch.gds only, so no saved .mag can be read back by a later run.
crashbackups stop

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
gds readonly true
gds read npn13G2_nx1.gds
load npn13G2_nx1
select top cell
set npn_corner [lrange [box values] 0 1]

proc rect {layer x1 y1 x2 y2} {
  box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
      [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
  paint $layer
}

proc wire {layer w x1 y1 x2 y2} {
  set h [expr {$w / 2.0}]
  if {$x1 == $x2} {
    rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
  } else {
    rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
  }
}

# via stack from metal a to metal b, centred on a point
proc stack {x y a b} {
  for {set m $a} {$m < $b} {incr m} {
    if {$m == 5} {
      rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
      rect via5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
      rect m6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    } else {
      rect via$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
  }
}

# single via2 on a 0.2 um source or drain strip
proc pad {x y} {
  rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc pin {name layer x y} {
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  label $name c $layer
}

proc port_label {name layer x y} {
  set m [string map {metal m} $layer]
  rect $m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  pin $name $layer $x $y
}

proc npn {cx y} {
  global npn_corner
  set llx [expr {$cx + [lindex $npn_corner 0]}]
  set lly [expr {$y + [lindex $npn_corner 1]}]
  box [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $llx] [format %.3fum $lly]
  getcell npn13G2_nx1
}

# rppd centred on (cx, cy), current along y; returns the pad centres, top first
set device_count 0
proc rppd {w l cx cy} {
  global device_count
  set x [expr {$cx - 0.56 - $w / 2.0}]
  set y [expr {$cy - 0.99 - $l / 2.0}]
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  magic::gencell sg13g2::rppd rppd[incr device_count] w $w l $l m 1 nx 1 bar 0 guard 1
  return [list [expr {$y + $l + 1.23}] [expr {$y + 0.75}]]
}

# cap_cmim centred on (cx, cy): top plate on metal6, bottom plate on metal5.
# The generator clamps a side to 30 um unless told otherwise, so the limit is
# raised to the 75 um square that rule MIM.g (5,625 um2) allows.
proc cmim {w l cx cy} {
  global device_count
  set x [expr {$cx - 0.6 - $w / 2.0}]
  set y [expr {$cy - 0.6 - $l / 2.0}]
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  magic::gencell sg13g2::cap_cmim cmim[incr device_count] w $w l $l m 1 wmax 75.0 lmax 75.0
}

# ----------------------------------------------------------------------------
# MOS placement
# ----------------------------------------------------------------------------
# The generator's cell reaches past its guard-ring metal by the well (pmos),
# the thick oxide (hv_nmos) or the implant (lv_nmos).
array set edge   {lv_pmos 0.38 hv_pmos 0.69 lv_nmos 0.10 hv_nmos 0.34}
array set length {lv_pmos 0.13 lv_nmos 0.13 hv_pmos 0.40 hv_nmos 0.45}

# fingers of at most 7 um, so the rows keep one height
proc fold {w} {
  return [expr {int(ceil($w / 7.0 - 1e-9))}]
}

proc half_width {kind nf} {
  global edge length
  return [expr {$nf * ($length($kind) + 0.38) / 2.0 + 0.59 + $edge($kind)}]
}

# A pmos hangs from its rail and an nmos stands on its rail, the guard-ring
# metal centred on the rail edge. Gate contacts stay on both ends, because
# with one end open the generator cuts pSD short of the gate (pSD.i, pSD.j).
# Gates are joined here rather than by the generator, whose metal2 gate bar
# comes 0.15 um from an nmos drain strip (M2.b). With tie set, the sources
# reach the rail on metal3 just outside the guard ring.
proc mos {kind w nf x rail tie} {
  global length device_count
  set l $length($kind)
  set p [expr {$l + 0.38}]
  set fw [expr {double($w) / $nf}]
  set hx [expr {$nf * $p / 2.0 + 0.59}]
  set hy [expr {$fw / 2.0 + 0.67}]
  if {[string match *pmos $kind]} {
    set yc [expr {$rail + 0.08 - $hy}]
    set side -1
  } else {
    set yc [expr {$rail - 0.08 + $hy}]
    set side 1
  }

  # gencell puts the guard-ring metal's corner 0.08 um below and left of the box
  set llx [expr {$x - $hx + 0.08}]
  set lly [expr {$yc - $hy + 0.08}]
  box [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $llx] [format %.3fum $lly]

  # lv_nmos strips end 0.1 um from its gate pads (M2.b), so it gets its own vias
  set own_vias [expr {$kind eq "lv_nmos"}]
  magic::gencell sg13g2::sg13_$kind mos[incr device_count] w [format %g $fw] l $l nf $nf m 1 \
    guard 1 viasrc [expr {$own_vias ? 0 : 100}] viadrn [expr {$own_vias ? 0 : 100}]

  # drains take the strips of the rightmost one's parity
  set drains {}
  set sources {}
  for {set k 0} {$k <= $nf} {incr k} {
    set sx [expr {$x + ($k - $nf / 2.0) * $p}]
    if {($nf - $k) % 2 == 0} { lappend drains $sx } else { lappend sources $sx }
  }
  set gate [expr {$yc + $side * ($fw / 2.0 + 0.22)}]
  set near [expr {$yc + $side * ($fw / 2.0 - 0.3)}]
  set far  [expr {$yc - $side * ($fw / 2.0 - 0.3)}]

  # gates joined by a metal2 skirt on the channel side; the single pads on
  # the rail side are lengthened to the metal2 area rule (M2.d)
  set skirt [expr {$nf > 1 ? $nf * $p / 2.0 : 0.15}]
  rect m2 [expr {$x - $skirt}] $gate [expr {$x + $skirt}] [expr {$gate + $side * 0.5}]
  set rail_gate [expr {$yc - $side * ($fw / 2.0 + 0.22)}]
  for {set k 0} {$k < $nf} {incr k} {
    set gx [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}]
    rect m2 [expr {$gx - 0.13}] $rail_gate [expr {$gx + 0.13}] [expr {$rail_gate - $side * 0.45}]
  }

  # via1 in the middle of each strip, metal2 led out past the guard ring,
  # where the straps land
  if {$own_vias} {
    set moved_drains {}
    set moved_sources {}
    foreach sx [concat $drains $sources] {
      set out [expr {$sx < $x ? -1 : 1}]
      rect via1 [expr {$sx - 0.145}] [expr {$yc - 0.1}] [expr {$sx + 0.145}] [expr {$yc + 0.1}]
      rect m2 $sx [expr {$yc - 0.1}] [expr {$x + $out * ($hx + 0.35)}] [expr {$yc + 0.1}]
      set landing [expr {$x + $out * ($hx + 0.11)}]
      if {$sx in $drains} { lappend moved_drains $landing } else { lappend moved_sources $landing }
    }
    set drains $moved_drains
    set sources $moved_sources
    set near $yc
    set far $yc
  }

  if {$tie} {
    set xt [expr {$x - $hx - 0.45}]
    set ry [expr {$rail - $side * 0.32}]
    strap $sources $far $xt
    wire m3 0.3 $xt $far $xt $ry
    stack $xt $ry 1 3
  }
  return [dict create yc $yc fw $fw gate $gate near $near far $far \
            drains $drains sources $sources right [lindex $drains end]]
}

# metal3 strap over a row of strips, run on to x_end
proc strap {xs y x_end} {
  foreach x $xs { pad $x $y }
  set x1 [expr {min([lindex $xs 0], $x_end) - 0.15}]
  set x2 [expr {max([lindex $xs end], $x_end) + 0.15}]
  rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# pmos over nmos, drains joined on a metal3 link right of the gates
proc column {x pkind pw nkind nw y0} {
  global rail_offset
  set pnf [fold $pw]
  set nnf [fold $nw]
  set pd [mos $pkind $pw $pnf $x [expr {$y0 + $rail_offset}] 1]
  set nd [mos $nkind $nw $nnf $x $y0 1]
  set link [expr {max($x + 0.75, [dict get $pd right], [dict get $nd right])}]
  strap [dict get $pd drains] [dict get $pd near] $link
  strap [dict get $nd drains] [dict get $nd near] $link
  wire m3 0.3 $link [dict get $pd near] $link [dict get $nd near]
  return [dict create x $x link $link pg [dict get $pd gate] ng [dict get $nd gate]]
}

# pull-up or switch: gate and drain down to their tracks, sources across
# to the trunk of their supply
proc output_device {x w nf y0 gate_y drain_y trunk} {
  global rail_offset
  set d [mos hv_pmos $w $nf $x [expr {$y0 + $rail_offset}] 0]
  set yc [dict get $d yc]
  set fw [dict get $d fw]
  set link [expr {max($x + 0.75, [dict get $d right])}]

  wire m2 0.3 $x [dict get $d gate] $x [expr {$gate_y - 0.2}]
  stack $x $gate_y 2 4

  set drain_rows [list [dict get $d near]]
  set source_rows [list [dict get $d far]]
  if {$fw >= 6.0} {
    lappend drain_rows [expr {$yc - 1.5}]
    lappend source_rows [expr {$yc + 1.5}]
  }
  foreach y $drain_rows { strap [dict get $d drains] $y $link }
  wire m3 0.3 $link [lindex $drain_rows end] $link [expr {$drain_y - 0.2}]
  stack $link $drain_y 3 4
  foreach y $source_rows {
    strap [dict get $d sources] $y $trunk
    stack $trunk $y 3 5
  }
  return $link
}

# ----------------------------------------------------------------------------
# Slice sizes and column grid
# ----------------------------------------------------------------------------
# last driver stage and pull-up of each slice, switch fingers of 11 um
set drive     {4 6 8 10 14 18 24}
set switch_nf {8 8 8 10 14 18 24}

set band_pitch  27.0
set rail_offset 24.6
set hop_y   8.8
set track_y {0 9.6 10.4 11.2 12.0}

set col_half {}
foreach {pkind pw nkind nw} [list \
    lv_pmos 1 lv_nmos 0.5  lv_pmos 1 lv_nmos 0.5  hv_pmos 1.5 hv_nmos 8  hv_pmos 1.5 hv_nmos 8 \
    hv_pmos 2 hv_nmos 1  hv_pmos 6 hv_nmos 3  hv_pmos 24 hv_nmos 12 \
    hv_pmos 2 hv_nmos 1  hv_pmos 6 hv_nmos 3  hv_pmos 24 hv_nmos 12 \
    hv_pmos 24 hv_nmos 0  hv_pmos 24 hv_nmos 0] {
  lappend col_half [expr {max([half_width $pkind [fold $pw]], [half_width $nkind [fold [expr {max($nw, 1)}]]])}]
}
lappend col_half [half_width hv_pmos 24] [half_width hv_pmos 24]

# wider gaps hold the vdd, voff and vcas2 trunks
set X(0) 0.0
for {set i 1} {$i < 14} {incr i} {
  set gap [expr {$i in {2 11 13} ? 5.0 : 1.2}]
  set X($i) [expr {round(100 * ($X([expr {$i - 1}]) + [lindex $col_half [expr {$i - 1}]] + [lindex $col_half $i] + $gap)) / 100.0}]
}
set x_vdd   [expr {$X(1) + [lindex $col_half 1] + 2.5}]
set x_voff  [expr {$X(10) + [lindex $col_half 10] + 2.5}]
set x_vcas2 [expr {$X(12) + [lindex $col_half 12] + 2.5}]
set x_vddl  [expr {$X(0) - [lindex $col_half 0] - 3.0}]
set x_vss   [expr {$x_vddl - 3.5}]
set x_seg   [expr {$x_vss - 2.5}]
set x_edge  [expr {$X(13) + [lindex $col_half 13] + 2.0}]

load gain_switch -silent

# ----------------------------------------------------------------------------
# One slice: input inverters, level shifter, two driver chains, switches
# ----------------------------------------------------------------------------
proc slice {s y0} {
  global X drive switch_nf rail_offset hop_y track_y x_vdd x_voff x_vcas2 x_vddl x_vss x_seg x_edge col_half
  set wd [lindex $drive $s]
  set hop [expr {$y0 + $hop_y}]
  foreach k {1 2 3 4} { set t($k) [expr {$y0 + [lindex $track_y $k]}] }

  set c0 [column $X(0) lv_pmos 1 lv_nmos 0.5 $y0]
  set c1 [column $X(1) lv_pmos 1 lv_nmos 0.5 $y0]
  set c2 [column $X(2) hv_pmos 1.5 hv_nmos 8 $y0]
  set c3 [column $X(3) hv_pmos 1.5 hv_nmos 8 $y0]
  set c4 [column $X(4) hv_pmos 2 hv_nmos 1 $y0]
  set c5 [column $X(5) hv_pmos 6 hv_nmos 3 $y0]
  set c6 [column $X(6) hv_pmos $wd hv_nmos [expr {$wd / 2.0}] $y0]
  set c7 [column $X(7) hv_pmos 2 hv_nmos 1 $y0]
  set c8 [column $X(8) hv_pmos 6 hv_nmos 3 $y0]
  set c9 [column $X(9) hv_pmos $wd hv_nmos [expr {$wd / 2.0}] $y0]

  # gates joined across the channel, split in the level shifter
  foreach c [list $c0 $c1 $c4 $c5 $c6 $c7 $c8 $c9] {
    set x [dict get $c x]
    wire m2 0.3 $x [dict get $c ng] $x [dict get $c pg]
  }
  wire m2 0.3 $X(2) [dict get $c2 ng] $X(2) [expr {$hop + 0.2}]
  wire m2 0.3 $X(2) [expr {$t(3) - 0.2}] $X(2) [dict get $c2 pg]
  wire m2 0.3 $X(3) [dict get $c3 ng] $X(3) [expr {$t(1) + 0.2}]
  wire m2 0.3 $X(3) [expr {$t(2) - 0.2}] $X(3) [dict get $c3 pg]

  # neighbour hops on metal3: segb, segt, al, bl, ad, bd
  foreach {from to} [list $c0 1 $c1 2 $c4 5 $c5 6 $c7 8 $c8 9] {
    wire m3 0.3 [dict get $from link] $hop $X($to) $hop
    stack $X($to) $hop 2 3
  }

  # seg in, segb to the level shifter
  wire m4 0.3 $x_seg $t(1) $X(0) $t(1)
  stack $X(0) $t(1) 2 4
  port_label seg$s metal4 $x_seg $t(1)
  set l0 [dict get $c0 link]
  stack $l0 $t(1) 3 4
  wire m4 0.3 $l0 $t(1) $X(3) $t(1)
  stack $X(3) $t(1) 2 4

  # x and xb
  set l2 [dict get $c2 link]
  stack $l2 $t(2) 3 4
  wire m4 0.3 $l2 $t(2) $X(7) $t(2)
  stack $X(3) $t(2) 2 4
  stack $X(7) $t(2) 2 4
  set l3 [dict get $c3 link]
  stack $l3 $t(3) 3 4
  wire m4 0.3 $X(2) $t(3) $X(4) $t(3)
  stack $X(2) $t(3) 2 4
  stack $X(4) $t(3) 2 4

  # gl and gd to the output devices
  set l6 [dict get $c6 link]
  stack $l6 $t(3) 3 4
  wire m4 0.3 $l6 $t(3) $X(12) $t(3)
  set l9 [dict get $c9 link]
  stack $l9 $t(2) 3 4
  wire m4 0.3 $l9 $t(2) $X(13) $t(2)

  set nf [lindex $switch_nf $s]
  set fl [output_device $X(10) $wd [fold $wd] $y0 $t(2) $t(1) $x_voff]
  set fd [output_device $X(11) $wd [fold $wd] $y0 $t(3) $t(4) $x_voff]
  set sl [output_device $X(12) [expr {11 * $nf}] $nf $y0 $t(3) $t(1) $x_vcas2]
  set sd [output_device $X(13) [expr {11 * $nf}] $nf $y0 $t(2) $t(4) $x_vcas2]

  # outputs along the right edge
  wire m4 0.3 $fl $t(1) $x_edge $t(1)
  wire m4 0.3 $fd $t(4) $x_edge $t(4)
  port_label sl$s metal4 $x_edge $t(1)
  port_label sd$s metal4 $x_edge $t(4)

  # rails: vss below, vdd_logic and vdd above
  set yp [expr {$y0 + $rail_offset}]
  rect m1 [expr {$x_vss - 1.0}] [expr {$y0 - 0.72}] [expr {$X(9) + [lindex $col_half 9]}] [expr {$y0 + 0.08}]
  rect m1 [expr {$x_vddl - 1.0}] [expr {$yp - 0.08}] [expr {$X(1) + [lindex $col_half 1]}] [expr {$yp + 0.72}]
  rect m1 [expr {$x_vdd - 1.0}] [expr {$yp - 0.08}] [expr {$x_edge - 1.0}] [expr {$yp + 0.72}]
  stack $x_vss [expr {$y0 - 0.32}] 1 5
  stack $x_vddl [expr {$yp + 0.32}] 1 5
  stack $x_vdd [expr {$yp + 0.32}] 1 5
}

for {set s 0} {$s < 7} {incr s} {
  slice $s [expr {$s * $band_pitch}]
}
set top_y [expr {6 * $band_pitch + $rail_offset + 0.72}]

# ----------------------------------------------------------------------------
# Off level: two diodes from vdd, ROFF, two unit sinks from vmir
# ----------------------------------------------------------------------------
set qy -10.0
set gnd_y [expr {$qy - 12.0}]
set qa [expr {$x_vdd + 8.0}]
set qb [expr {$x_vdd + 16.0}]
set rx [expr {$x_vdd + 24.0}]
set sa [expr {$x_vdd + 32.0}]
set sb [expr {$x_vdd + 40.0}]

foreach cx [list $qa $qb] {
  npn $cx $qy
  rect m1 [expr {$cx - 2.9}] [expr {$qy + 1.01}] [expr {$cx + 0.925}] [expr {$qy + 1.25}]
  rect m1 [expr {$cx - 2.9}] [expr {$qy - 1.26}] [expr {$cx + 0.975}] [expr {$qy - 1.02}]
  rect m1 [expr {$cx - 2.9}] [expr {$qy - 1.26}] [expr {$cx - 2.5}] [expr {$qy + 1.25}]
  rect m1 [expr {$cx + 0.8}] [expr {$qy + 1.01}] [expr {$cx + 2.45}] [expr {$qy + 1.45}]
  stack [expr {$cx + 2.2}] [expr {$qy + 1.23}] 1 4
  stack $cx $qy 2 4
}
wire m4 0.4 $x_vdd [expr {$qy + 1.23}] [expr {$qb + 2.2}] [expr {$qy + 1.23}]
stack $x_vdd [expr {$qy + 1.23}] 4 5
wire m4 0.4 $qa $qy $x_voff $qy
stack $x_voff $qy 4 5

set roff [rppd 1 12.3 $rx [expr {$qy - 2.0}]]
stack $rx [lindex $roff 0] 2 4
wire m4 0.4 $rx [lindex $roff 0] $rx $qy
stack $rx [lindex $roff 1] 2 3
wire m3 0.4 $rx [lindex $roff 1] [expr {$sb + 2.2}] [lindex $roff 1]

foreach cx [list $sa $sb] {
  npn $cx $qy
  rect m1 [expr {$cx + 0.8}] [expr {$qy + 1.01}] [expr {$cx + 2.45}] [expr {$qy + 1.45}]
  stack [expr {$cx + 2.2}] [expr {$qy + 1.23}] 1 3
  wire m3 0.4 [expr {$cx + 2.2}] [expr {$qy + 1.23}] [expr {$cx + 2.2}] [lindex $roff 1]
  rect m1 [expr {$cx - 2.45}] [expr {$qy - 1.46}] [expr {$cx - 0.8}] [expr {$qy - 1.02}]
  stack [expr {$cx - 2.2}] [expr {$qy - 1.24}] 1 4
  wire m4 0.4 [expr {$cx - 2.2}] [expr {$qy - 1.24}] [expr {$cx - 2.2}] [expr {$qy - 3.0}]
  set re [rppd 1 3 $cx [expr {$qy - 5.84 - 1.5}]]
  wire m2 0.8 $cx [expr {$qy - 0.5}] $cx [lindex $re 0]
  wire m2 0.8 $cx [lindex $re 1] $cx $gnd_y
  stack $cx $gnd_y 1 2
}
wire m4 0.4 [expr {$sa - 2.2}] [expr {$qy - 3.0}] [expr {$sb - 2.2}] [expr {$qy - 3.0}]
port_label vmir metal4 [expr {$sa - 2.2}] [expr {$qy - 3.0}]

# substrate tie and vss rail under the sinks
rect psubdiff [expr {$qa - 3.2}] [expr {$gnd_y - 0.5}] [expr {$sb + 3.2}] [expr {$gnd_y + 0.5}]
rect psubdiffcont [expr {$qa - 3.0}] [expr {$gnd_y - 0.3}] [expr {$sb + 3.0}] [expr {$gnd_y + 0.3}]
rect m1 [expr {$x_vss - 1.0}] [expr {$gnd_y - 0.4}] [expr {$sb + 3.0}] [expr {$gnd_y + 0.4}]
stack $x_vss $gnd_y 1 5

# ----------------------------------------------------------------------------
# Reservoir capacitors above the slices, voff left and vcas2 right
# ----------------------------------------------------------------------------
# Each 20 pF is three cap_cmim of 66.7 um, under the 5,625 um2 that MIM.g
# allows one device.
set cap_pitch 70.5
set cap_y0 [expr {$top_y + 6.0 + 34.0}]
set cap_right [expr {$x_edge - 34.2}]
set cap_left [expr {$cap_right - $cap_pitch}]
foreach cx [list $cap_left $cap_right] {
  for {set r 0} {$r < 3} {incr r} {
    cmim 66.7 66.7 $cx [expr {$cap_y0 + $r * $cap_pitch}]
  }
  for {set r 0} {$r < 2} {incr r} {
    set y1 [expr {$cap_y0 + $r * $cap_pitch + 33.0}]
    set y2 [expr {$cap_y0 + ($r + 1) * $cap_pitch - 33.0}]
    rect m5 [expr {$cx - 20.0}] $y1 [expr {$cx + 20.0}] $y2
    wire m6 2.2 $cx [expr {$y1 - 3.0}] $cx [expr {$y2 + 3.0}]
  }
}
for {set r 0} {$r < 3} {incr r} {
  set cy [expr {$cap_y0 + $r * $cap_pitch}]
  rect m5 [expr {$cap_left + 33.0}] [expr {$cy - 20.0}] [expr {$cap_right - 33.0}] [expr {$cy + 20.0}]
}

# voff and vcas2 onto the bottom row of top plates
set feed_y [expr {$top_y + 3.0}]
stack $x_voff $feed_y 5 6
wire m6 2.2 $cap_left $feed_y [expr {$x_voff + 1.1}] $feed_y
wire m6 2.2 $cap_left [expr {$feed_y - 1.1}] $cap_left [expr {$cap_y0 - 30.0}]
stack $x_vcas2 $feed_y 5 6
wire m6 2.2 $x_vcas2 [expr {$feed_y - 1.1}] $x_vcas2 [expr {$cap_y0 - 30.0}]

# ----------------------------------------------------------------------------
# Trunks and ports
# ----------------------------------------------------------------------------
set first_rail $rail_offset
wire m5 2.0 $x_vss $gnd_y $x_vss [expr {$cap_y0 - 20.0}]
wire m5 2.0 $x_vddl $first_rail $x_vddl [expr {$top_y - 0.4}]
wire m5 2.0 $x_vdd [expr {$qy + 1.23}] $x_vdd [expr {$top_y - 0.4}]
wire m5 3.0 $x_voff $qy $x_voff $feed_y
wire m5 3.0 $x_vcas2 [expr {$rail_offset - 8.0}] $x_vcas2 $feed_y

pin vss metal5 $x_vss 100.0
pin vdd_logic metal5 $x_vddl 100.0
pin vdd metal5 $x_vdd 100.0
pin vcas2 metal5 $x_vcas2 100.0

select top cell
port makeall
gds write gain_switch.gds
puts "gain_switch.gds written"
quit -noprompt
