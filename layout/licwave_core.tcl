# ============================================================================
# licwave_core.tcl   Magic layout of both stages, tails and bias
# ============================================================================
# Run from build/layout, where make has put the npn13G2 cells. Writes
# licwave_core.gds only, so no saved .mag can be read back by a later run.
crashbackups stop

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# The kit's PCell npn13G2 keeps its own layers, since Magic's generator draws
# one that the DRC deck refuses.
gds readonly true
foreach nx {1 5 7 10} {
  gds read npn13G2_nx$nx.gds
  load npn13G2_nx$nx
  select top cell
  set npn_corner($nx) [lrange [box values] 0 1]
}
gds read npn13G2_dummy.gds
load npn13G2_dummy
select top cell
set dummy_corner [lrange [box values] 0 1]

proc rect {layer x1 y1 x2 y2} {
  box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
      [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
  paint $layer
}

# straight wire of width w between two points on one axis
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
    if {$m == 6} {
      rect m6 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
      rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
      rect m7 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    } elseif {$m == 5} {
      rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
      rect via5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
      rect m6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    } else {
      rect via$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
  }
}

# labels go on the top cell only, so leaf cells skip theirs
set top_cell 0
proc pin {name layer x y} {
  global top_cell
  if {!$top_cell} { return }
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  label $name c $layer
}

# npn13G2 with its emitter row centred on cx
proc npn {nx cx y} {
  global npn_corner
  set x0 [expr {$cx - 0.925 * ($nx - 1)}]
  set llx [expr {$x0 + [lindex $npn_corner($nx) 0]}]
  set lly [expr {$y + [lindex $npn_corner($nx) 1]}]
  box [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $llx] [format %.3fum $lly]
  getcell npn13G2_nx$nx
  return $x0
}

# row-end dummy without emitter, every terminal on a metal1 line at its left
proc dummy {cx y} {
  global dummy_corner
  set llx [expr {$cx + [lindex $dummy_corner 0]}]
  set lly [expr {$y + [lindex $dummy_corner 1]}]
  box [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $llx] [format %.3fum $lly]
  getcell npn13G2_dummy
  rect m1 [expr {$cx - 2.9}] [expr {$y + 1.0}] [expr {$cx + 0.925}] [expr {$y + 1.26}]
  rect m1 [expr {$cx - 2.9}] [expr {$y - 1.27}] [expr {$cx + 0.975}] [expr {$y - 1.01}]
  rect m2 [expr {$cx - 2.9}] [expr {$y - 0.3}] [expr {$cx + 0.6}] [expr {$y + 0.3}]
  rect via1 [expr {$cx - 2.9}] [expr {$y - 0.3}] [expr {$cx - 2.5}] [expr {$y + 0.3}]
  rect m1 [expr {$cx - 2.9}] [expr {$y - 1.27}] [expr {$cx - 2.5}] [expr {$y + 1.26}]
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

# cap_cmim centred on (cx, cy): top plate on metal6, bottom plate on metal5
proc cmim {w l cx cy} {
  global device_count
  set x [expr {$cx - 0.6 - $w / 2.0}]
  set y [expr {$cy - 0.6 - $l / 2.0}]
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  magic::gencell sg13g2::cap_cmim cmim[incr device_count] w $w l $l m 1
}

# sg13_hv_pmos of nf fingers at (x, y), gates joined, source and drain
# straps on metal3 across the middle of the fingers, gate on metal3 above
proc pmos {w l nf x y} {
  global device_count
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  magic::gencell sg13g2::sg13_hv_pmos pmos[incr device_count] w $w l $l nf $nf m 1 guard 1 conn_gates 1 viasrc 50 viadrn 50
  set sy [expr {$y + 0.59 + $w / 2.0 - 0.5}]
  set dy [expr {$y + 0.59 + $w / 2.0 + 0.5}]
  set gy [expr {$y + $w + 0.81}]
  for {set k 0} {$k <= $nf} {incr k} {
    set sx [expr {$x + 0.51 + 0.88 * $k}]
    stack $sx [expr {$k % 2 ? $dy : $sy}] 2 3
  }
  set right [expr {$x + 0.51 + 0.88 * $nf}]
  wire m3 0.4 [expr {$x - 1.0}] $sy [expr {$right + 0.2}] $sy
  wire m3 0.4 [expr {$x + 1.19}] $dy [expr {$right - 0.68}] $dy
  stack [expr {$x - 0.12}] $sy 1 3
  stack [expr {$x + 0.95 + 0.88 * ($nf / 2 - 1)}] $gy 2 3
  return [list $sy $dy $gy $right]
}

load lna_stage -silent

# ----------------------------------------------------------------------------
# Tail, pair and cascode rows, mirrored about x = 0
# ----------------------------------------------------------------------------
set pair_x 12.175
set dummy_x 27.6
npn 10 0 0
foreach s {-1 1} { dummy [expr {$s * 15.425}] 0 }
foreach y {12 24} {
  foreach s {-1 1} {
    npn 10 [expr {$s * $pair_x}] $y
    dummy [expr {$s * $dummy_x}] $y
  }
}

# tail emitter to RE, RE to vss
set re [rppd 20 0.7 0 -8]
wire m2 6.0 0 -0.5 0 [expr {[lindex $re 0] - 0.1}]

# tail base, vtail1
rect m1 -9.2 -1.46 -8.8 -1.02
stack -9.0 -1.26 1 2
wire m2 0.4 -9.0 -1.26 -9.0 -2.2
stack -9.0 -2.2 2 3
wire m3 0.6 -9.0 -2.2 -9.0 -20.0

# tail collector to the pair emitters; the line starts at its via, 0.26 um
# above the tail's emitter metal2, as Mn.e asks 0.24 um beside a wide line
foreach s {-1 1} {
  set x [expr {$s * 6.6}]
  stack $x 1.23 1 2
  wire m2 1.2 $x 1.03 $x 12.2
}

# pair collectors to cascode emitters
foreach s {-1 1} {
  foreach dx {-6 0 6} {
    set x [expr {$s * $pair_x + $dx}]
    stack $x 13.23 1 2
    wire m2 1.0 $x 13.0 $x 24.2
  }
}

# cascode bases joined, vcas1
rect m1 -2.9 22.74 2.9 22.98
rect m1 -0.2 22.58 0.2 22.98
stack 0 22.78 1 2
wire m2 0.4 0 22.78 0 21.9
stack 0 21.9 2 3
wire m3 0.6 0 21.9 0 -20.0

# ----------------------------------------------------------------------------
# One side: base network, feedback and damped load
# ----------------------------------------------------------------------------
proc lna_side {s sfx} {
  global pair_x

  # pair base to bp on metal3
  set bx [expr {$s * ($pair_x + 8.6)}]
  rect m1 [expr {$bx - 0.2}] 10.58 [expr {$bx + 0.2}] 10.98
  stack $bx 10.78 1 2
  wire m2 0.4 $bx 10.78 $bx 10.18
  stack $bx 10.18 2 3
  wire m3 0.4 $bx 10.18 [expr {$s * 40.7}] 10.18

  # vb1 through RBP
  set rb [rppd 0.5 3.8 [expr {$s * 34}] 3]
  stack [expr {$s * 34}] [lindex $rb 0] 2 3
  wire m3 0.4 [expr {$s * 34}] [lindex $rb 0] [expr {$s * 34}] 10.18
  stack [expr {$s * 34}] [lindex $rb 1] 2 3
  wire m3 0.4 [expr {$s * 34}] [lindex $rb 1] [expr {$s * 34}] -16.0
  stack [expr {$s * 34}] -16.0 3 4

  # feedback capacitor, bp on its bottom plate
  cmim 16 16 [expr {$s * 48}] 10
  stack [expr {$s * 40.5}] 10.18 3 5
  # feedback resistor from outp to the top plate
  set rf [rppd 2 2.0 [expr {$s * 48}] 24]
  stack [expr {$s * 48}] [lindex $rf 1] 2 6
  wire m6 2.2 [expr {$s * 48}] 17.0 [expr {$s * 48}] [lindex $rf 1]
  stack [expr {$s * 48}] [lindex $rf 0] 2 3
  wire m3 0.4 [expr {$s * 48}] [lindex $rf 0] [expr {$s * 48}] 26.2

  # input coupling, two halves, bp on the top plates and inp on the bottom
  cmim 25.45 25.45 [expr {$s * 75}] 10
  cmim 25.45 25.45 [expr {$s * 75}] 38
  wire m5 1.6 [expr {$s * 40.5}] 10.18 [expr {$s * 59.0}] 10.18
  stack [expr {$s * 59.0}] 10.18 5 6
  wire m6 2.2 [expr {$s * 59.0}] 10.18 [expr {$s * 70}] 10.18
  wire m6 2.2 [expr {$s * 59.0}] 10.18 [expr {$s * 59.0}] 38
  wire m6 2.2 [expr {$s * 57.9}] 38 [expr {$s * 70}] 38
  wire m5 1.0 [expr {$s * 88.7}] 10 [expr {$s * 88.7}] 38

  # cascode collector to outp on metal3
  foreach dx {-6 0 6} {
    set x [expr {$s * $pair_x + $dx}]
    stack $x 25.23 1 2
    wire m2 0.4 $x 25.23 $x 26.2
    stack $x 26.2 2 3
  }
  wire m3 0.6 [expr {$s * 5.5}] 26.2 [expr {$s * 48.3}] 26.2

  # damped load, supply end at the top
  set x [expr {$s * 20}]
  set r2 [rppd 4 1.7 $x 36]
  stack [expr {$x - 1.0}] [lindex $r2 1] 2 3
  wire m3 0.4 [expr {$x - 1.0}] [lindex $r2 1] [expr {$x - 1.0}] 31.0
  cmim 10 10 $x 46
  stack $x [lindex $r2 0] 2 6
  wire m6 2.2 $x [lindex $r2 0] $x 42.0
  set r1 [rppd 4 0.75 $x 57]
  stack [expr {$x - 1.0}] [lindex $r1 1] 2 5
  wire m5 1.6 [expr {$x - 1.0}] 50.0 [expr {$x - 1.0}] [lindex $r1 1]
  cmim 16.3 16.3 $x 69
  stack [expr {$x + 1.0}] [lindex $r1 0] 2 6
  wire m6 2.2 [expr {$x + 1.0}] [lindex $r1 0] [expr {$x + 1.0}] 62.0
  set rs [rppd 12.4 0.5 $x 83]
  stack [expr {$x - 1.0}] [lindex $rs 1] 2 5
  wire m5 1.6 [expr {$x - 1.0}] 76.0 [expr {$x - 1.0}] [lindex $rs 1]
  stack $x [lindex $rs 0] 2 3
  wire m3 1.0 $x [lindex $rs 0] $x 88.0

  pin out$sfx metal3 [expr {$s * 30}] 26.2
  pin tap1$sfx metal3 [expr {$x - 1.0}] 31.0
  pin tap2$sfx metal5 [expr {$x - 1.0}] 52.0
  pin tap3$sfx metal5 [expr {$x - 1.0}] 78.0
  pin in$sfx metal5 [expr {$s * 88.7}] 24
}
lna_side -1 p
lna_side 1 n

# ----------------------------------------------------------------------------
# Rails, decoupling and ports
# ----------------------------------------------------------------------------
wire m3 1.0 -21 88.0 21 88.0
wire m4 0.6 -34.2 -16.0 34.2 -16.0

# decoupling, top plates on vtail1, vcas1 and vb1
wire m3 0.6 -9.0 -18.0 -34.0 -18.0
foreach {cx net_y} {-34 -18.0 0 -18.0 34 -18.0} {
  cmim 20 20 $cx -30
  stack $cx $net_y [expr {$cx == 34 ? 4 : 3}] 6
  wire m6 2.2 $cx $net_y $cx -21.0
  wire m5 2.0 $cx -40.0 $cx -43.0
  stack $cx -43.0 1 5
}
wire m4 0.6 34.0 -16.0 34.0 -18.0

# vss rail with its substrate tie
set vss_y -43.0
rect psubdiff -46.2 [expr {$vss_y - 0.5}] 46.2 [expr {$vss_y + 0.5}]
rect psubdiffcont -46 [expr {$vss_y - 0.3}] 46 [expr {$vss_y + 0.3}]
rect m1 -46 [expr {$vss_y - 0.4}] 46 [expr {$vss_y + 0.4}]
wire m2 2.0 0 [lindex $re 1] 0 $vss_y
stack 0 $vss_y 1 2
foreach x {-18.1 12.725 -30.3 24.9} {
  rect m1 [expr {$x - 0.2}] $vss_y [expr {$x + 0.2}] 2
}
foreach x {-30.3 24.9} {
  rect m1 [expr {$x - 0.2}] 2 [expr {$x + 0.2}] 25.25
}

pin vb1 metal4 20 -16.0
pin vcas1 metal3 0 -19.5
pin vtail1 metal3 -9.0 -19.5
pin vdd metal3 0 88.0
pin vss metal1 0 $vss_y


# F fixed cascode, 0-6 load-side segment k, a-g dump-side segment k, mirrored p|n.
# Every load-side unit sits in one of four columns a side, so only eight
# output lines cross the array, and the other columns carry dump units alone.
set unit_map {
  33ee60gg06ee33
  5Ffd5gffg5dfF5
  F4gb54gg45bg4F
  64ff24dd42ff46
  15cc16bb61cc51
  6Fgg65aa56ggF6
  22eg66dd66ge22
  56ge66aa66eg65
  FccfF3ff3FfccF
  FFeeg2dd2geeFF
  46ff15ff51ff64
  44de33gg33ed44
  65bg05gg50gb56
}
set p_columns {0 2 5 7 9 10 12}
set out_columns {0 1 4 5 8 9 12 13}
set pitch_x 7.1
set pitch_y 7.6
set columns 14

proc base_net {code} {
  if {$code eq "F"} { return vcas2 }
  if {[string is digit $code]} { return sl$code }
  return sd[expr {[scan $code %c] - [scan a %c]}]
}

# track heights above a unit's emitter centre
set base_y {-3.0 -2.4 -1.8 -1.2 -0.6}
# collector column lines, outputs on metal5 and vdd on metal3, buses above
# the array; the output lines keep two metal levels from the vdd lines
set out_dx 2.2
set vdd_dx 3.8
set collector_bus [dict create outp 95.5 vdd 97.5 outn 99.5]

load vga_stage -silent
set rows [llength $unit_map]
set base_nets {vcas2 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6}
set trunk_x [dict create]
set i 0
foreach net $base_nets { dict set trunk_x $net [expr {-$pitch_x - 4.5 - $i * 1.0}]; incr i }
set left  [expr {-$pitch_x - 4.5 - 15 * 1.0}]
set last  [expr {($columns - 1) * $pitch_x + 3.0}]
set right [expr {$columns * $pitch_x + 4.0}]

for {set row 0} {$row < $rows} {incr row} {
  set line [lindex $unit_map $row]
  set y [expr {$row * $pitch_y}]
  set row_nets [lsort -unique [split $line ""]]
  set track [dict create]
  set i 0
  foreach code $row_nets { dict set track [base_net $code] [lindex $base_y $i]; incr i }

  # row tracks
  dict for {net ty} $track {
    set tx [dict get $trunk_x $net]
    rect m4 [expr {$tx - 0.25}] [expr {$y + $ty - 0.18}] $last [expr {$y + $ty + 0.18}]
    rect via3 [expr {$tx - 0.25}] [expr {$y + $ty - 0.2}] [expr {$tx + 0.25}] [expr {$y + $ty + 0.2}]
  }

  # dummies at the row ends
  foreach x [list -$pitch_x [expr {$columns * $pitch_x}]] { dummy $x $y }

  for {set col 0} {$col < $columns} {incr col} {
    set code [string index $line $col]
    set x [expr {$col * $pitch_x}]
    set side [expr {[lsearch $p_columns $col] >= 0 ? "p" : "n"}]
    npn 1 $x $y

    # collector stack
    rect m1   [expr {$x + 0.8}] [expr {$y + 1.01}] [expr {$x + 2.45}] [expr {$y + 1.45}]
    rect via1 [expr {$x + 2.0}] [expr {$y + 1.03}] [expr {$x + 2.4}] [expr {$y + 1.43}]
    rect m2   [expr {$x + 2.0}] [expr {$y + 1.03}] [expr {$x + 2.4}] [expr {$y + 2.23}]
    rect via2 [expr {$x + 2.0}] [expr {$y + 1.83}] [expr {$x + 2.4}] [expr {$y + 2.23}]
    if {[string is alpha $code] && $code ne "F"} {
      wire m3 0.4 [expr {$x + 2.0}] [expr {$y + 2.03}] [expr {$x + $vdd_dx + 0.2}] [expr {$y + 2.03}]
    } else {
      stack [expr {$x + $out_dx}] [expr {$y + 2.03}] 3 5
    }

    # base stack
    rect m1   [expr {$x - 2.45}] [expr {$y - 1.46}] [expr {$x - 0.8}] [expr {$y - 1.02}]
    rect via1 [expr {$x - 2.4}] [expr {$y - 1.44}] [expr {$x - 2.0}] [expr {$y - 1.04}]
    rect m2   [expr {$x - 2.4}] [expr {$y - 2.24}] [expr {$x - 2.0}] [expr {$y - 1.04}]
    rect via2 [expr {$x - 2.4}] [expr {$y - 2.24}] [expr {$x - 2.0}] [expr {$y - 1.84}]
    set ty [expr {$y + [dict get $track [base_net $code]]}]
    rect m3   [expr {$x - 2.4}] [expr {min($ty - 0.2, $y - 2.24)}] [expr {$x - 2.0}] [expr {max($ty + 0.2, $y - 1.84)}]
    rect via3 [expr {$x - 2.4}] [expr {$ty - 0.2}] [expr {$x - 2.0}] [expr {$ty + 0.2}]
  }
}

# trunks
set first_y [expr {[lindex $base_y 0] - 0.3}]
set last_y [expr {($rows - 1) * $pitch_y + 12.5}]
dict for {net tx} $trunk_x {
  rect m3 [expr {$tx - 0.25}] $first_y [expr {$tx + 0.25}] $last_y
}
for {set col 0} {$col < $columns} {incr col} {
  set x [expr {$col * $pitch_x}]
  set side [expr {[lsearch $p_columns $col] >= 0 ? "p" : "n"}]
  set oy [dict get $collector_bus out$side]
  set vy [dict get $collector_bus vdd]
  if {[lsearch $out_columns $col] >= 0} {
    wire m5 0.4 [expr {$x + $out_dx}] 1.8 [expr {$x + $out_dx}] [expr {$oy + 0.2}]
    stack [expr {$x + $out_dx}] $oy 4 5
  }
  wire m3 0.4 [expr {$x + $vdd_dx}] 1.8 [expr {$x + $vdd_dx}] [expr {$vy + 0.2}]
}
dict for {net by} $collector_bus {
  if {$net eq "vdd"} {
    wire m3 0.6 -1.0 $by [expr {$right + 0.3}] $by
  } else {
    set first [lindex [lsort -integer [lmap col $out_columns {
      expr {([lsearch $p_columns $col] >= 0) == ($net eq "outp") ? $col : 99}
    }]] 0]
    wire m4 0.6 [expr {$first * $pitch_x + $out_dx - 0.3}] $by [expr {$last + 4.0}] $by
  }
}

# emitter straps, one a column
set bottom [expr {-$pitch_y / 2 - 2.0}]
set top [expr {($rows - 1) * $pitch_y + 0.6}]
rect m3 -1.0 [expr {$bottom - 0.5}] $last [expr {$bottom + 0.5}]
rect m3 -1.0 [expr {$bottom - 2.0}] $last [expr {$bottom - 1.0}]
for {set col 0} {$col < $columns} {incr col} {
  set x [expr {$col * $pitch_x}]
  if {[lsearch $p_columns $col] >= 0} { set by $bottom } else { set by [expr {$bottom - 1.5}] }
  rect m2 [expr {$x - 0.3}] [expr {$by - 0.5}] [expr {$x + 0.3}] $top
  rect via2 [expr {$x - 0.4}] [expr {$by - 0.4}] [expr {$x + 0.4}] [expr {$by + 0.4}]
}
# dummy columns and substrate strip
set sub_y [expr {$bottom - 4.0}]
foreach x [list -$pitch_x [expr {$columns * $pitch_x}]] {
  rect m1 [expr {$x - 2.9}] [expr {$sub_y}] [expr {$x - 2.5}] [expr {$top + 1.0}]
}
rect psubdiff [expr {-$pitch_x - 3.2}] [expr {$sub_y - 0.5}] [expr {$columns * $pitch_x - 2.2}] [expr {$sub_y + 0.5}]
rect psubdiffcont [expr {-$pitch_x - 3.0}] [expr {$sub_y - 0.3}] [expr {$columns * $pitch_x - 2.4}] [expr {$sub_y + 0.3}]
rect m1 [expr {-$pitch_x - 3.0}] [expr {$sub_y - 0.4}] [expr {$columns * $pitch_x - 2.4}] [expr {$sub_y + 0.4}]


# ----------------------------------------------------------------------------
# Input pair, tail and emitter resistor under the array
# ----------------------------------------------------------------------------
set xc [expr {($columns - 1) * $pitch_x / 2.0}]
set ep_y $bottom
set en_y [expr {$bottom - 1.5}]
foreach {s bus_y} [list -1 $ep_y 1 $en_y] {
  set cx [expr {$xc + $s * 9.0}]
  npn 5 $cx -20
  dummy [expr {$xc + $s * 19.8}] -20
  foreach dx {-3 0 3} {
    stack [expr {$cx + $dx}] -18.76 1 4
    wire m4 0.4 [expr {$cx + $dx}] -18.76 [expr {$cx + $dx}] $bus_y
    stack [expr {$cx + $dx}] $bus_y 3 4
  }

  # base to the stage input on metal3
  set bx [expr {$cx + $s * 4.2}]
  rect m1 [expr {$bx - 0.2}] -21.5 [expr {$bx + 0.2}] -21.02
  stack $bx -21.3 1 3
  set ix [expr {$xc + $s * 34.15}]
  wire m3 0.4 $bx -21.3 $ix -21.3

  # base bias through RB
  set rb [rppd 0.5 3.62 $ix -27]
  stack $ix [lindex $rb 0] 2 3
  wire m3 0.4 $ix [lindex $rb 0] $ix -21.3
  stack $ix [lindex $rb 1] 2 3
  wire m3 0.4 $ix [lindex $rb 1] $ix -50.0
  stack $ix -50.0 3 4

  # tail collector to the pair emitters
  set x [expr {$xc + $s * 7.5}]
  stack $x -32.77 1 2
  wire m2 1.2 $x -32.97 $x -20.0
}
wire m4 0.6 [expr {$xc - 34.15}] -50.0 [expr {$xc + 34.15}] -50.0

# tail in two halves, each with its own emitter resistor
foreach s {-1 1} {
  set tx [expr {$xc + $s * 9.1}]
  npn 7 $tx -34
  dummy [expr {$xc + $s * 21.75}] -34
  set re [rppd 11.1 0.5 $tx -42]
  wire m2 4.0 $tx -34.5 $tx [expr {[lindex $re 0] - 0.1}]
  wire m2 2.0 $tx [lindex $re 1] $tx -75.0
  stack $tx -75.0 1 2
}
rect m1 [expr {$xc - 2.7}] -35.26 [expr {$xc + 2.7}] -35.02
rect m1 [expr {$xc - 2.7}] -32.98 [expr {$xc + 2.7}] -32.54

# tail base, vtail2
rect m1 [expr {$xc - 15.4}] -35.5 [expr {$xc - 15.0}] -35.02
stack [expr {$xc - 15.2}] -35.3 1 3
wire m3 0.6 [expr {$xc - 15.2}] -35.3 [expr {$xc - 15.2}] -48.0
wire m3 0.6 [expr {$xc - 15.2}] -48.0 [expr {$xc + 25.0}] -48.0

# vcas2 down from its trunk
set vx [dict get $trunk_x vcas2]
wire m3 0.5 $vx $first_y $vx -46.0
stack $vx -46.0 3 4
wire m4 0.6 $vx -46.0 $xc -46.0

# decoupling, top plates on vb2, vcas2 and vtail2
foreach {dx net_y from} {-25 -50.0 4 0 -46.0 4 25 -48.0 3} {
  set cx [expr {$xc + $dx}]
  cmim 20 20 $cx -62
  stack $cx $net_y $from 6
  wire m6 2.2 $cx $net_y $cx -53.0
  wire m5 2.0 $cx -72.0 $cx -75.0
  stack $cx -75.0 1 5
}
wire m4 0.6 [expr {$xc - 25.0}] -50.0 [expr {$xc - 25.0}] -50.0

# vss rail
set vss_y -75.0
rect psubdiff [expr {$xc - 40.2}] [expr {$vss_y - 0.5}] [expr {$xc + 40.2}] [expr {$vss_y + 0.5}]
rect psubdiffcont [expr {$xc - 40}] [expr {$vss_y - 0.3}] [expr {$xc + 40}] [expr {$vss_y + 0.3}]
rect m1 [expr {$xc - 40}] [expr {$vss_y - 0.4}] [expr {$xc + 40}] [expr {$vss_y + 0.4}]
# each row-end dummy's left metal1 line down to the rail, except the left pair
# dummy's: it ends on the upper strip of the tail dummy below, which the tail
# dummy's own line takes to the rail, because run on down it would pass 0.2 um
# from that dummy's metal1 over 1.56 um, and M1.e asks 0.22 um there
foreach {dx top} {19.8 -18.75 21.75 -32.75} {
  foreach s {-1 1} {
    set x [expr {$xc + $s * $dx - 2.7}]
    set foot [expr {$dx == 19.8 && $s == -1 ? -33.0 : $vss_y}]
    rect m1 [expr {$x - 0.2}] $foot [expr {$x + 0.2}] $top
  }
}
wire m1 0.6 [expr {-$pitch_x - 2.7}] $sub_y [expr {-$pitch_x - 2.7}] $vss_y
wire m1 0.6 [expr {-$pitch_x - 2.7}] $vss_y [expr {$xc - 40}] $vss_y

# ----------------------------------------------------------------------------
# Segment-line capacitors, two columns left of the trunks
# ----------------------------------------------------------------------------
set i 0
foreach net [lrange $base_nets 1 end] {
  incr i
  set y [expr {($i - 1) * $pitch_y + 3.7}]
  set cx [expr {$i % 2 ? -60.0 : -42.0}]
  cmim 11.5 11.5 $cx $y
  set sx [expr {$cx + 7.85}]
  set tx [dict get $trunk_x $net]
  stack $tx $y 3 4
  wire m4 0.4 $sx $y $tx $y
  stack $sx $y 4 6
  wire m6 2.2 [expr {$cx + 4.0}] $y $sx $y
  pin $net metal3 $tx [expr {$last_y - 0.5}]
}
foreach x {-48.5 -66.5} {
  wire m5 1.2 $x [expr {$sub_y - 0.8}] $x 110.0
  stack $x $sub_y 1 5
}
wire m1 0.6 -66.5 $sub_y [expr {-$pitch_x - 2.7}] $sub_y
pin vcas2 metal3 $vx [expr {$last_y - 0.5}]

# ----------------------------------------------------------------------------
# Damped load networks above the array, supply end at the top
# ----------------------------------------------------------------------------
foreach {s sfx} {-1 p 1 n} {
  set x [expr {$xc + $s * 30.0}]
  set r2 [rppd 1 1.78 $x 104]
  stack $x [lindex $r2 1] 2 3
  pin tap1$sfx metal3 $x [lindex $r2 1]
  cmim 7.75 7.75 $x 113
  stack $x [lindex $r2 0] 2 6
  wire m6 2.2 $x [lindex $r2 0] $x 110.0
  set r1 [rppd 4 0.65 $x 122]
  stack [expr {$x - 1.0}] [lindex $r1 1] 2 5
  wire m5 1.6 [expr {$x - 1.0}] 116.0 [expr {$x - 1.0}] [lindex $r1 1]
  pin tap2$sfx metal5 [expr {$x - 1.0}] 118.0
  cmim 12.6 12.6 $x 133
  stack [expr {$x + 1.0}] [lindex $r1 0] 2 6
  wire m6 2.2 [expr {$x + 1.0}] [lindex $r1 0] [expr {$x + 1.0}] 128.0
  set rs [rppd 30 0.5 [expr {$xc + $s * 36.0}] 146]
  stack [expr {$x - 1.0}] [lindex $rs 1] 2 5
  wire m5 1.6 [expr {$x - 1.0}] 139.0 [expr {$x - 1.0}] [lindex $rs 1]
  pin tap3$sfx metal5 [expr {$x - 1.0}] 141.0
  stack [expr {$xc + $s * 42.0}] [lindex $rs 0] 2 3
  wire m3 1.0 [expr {$xc + $s * 42.0}] [lindex $rs 0] [expr {$xc + $s * 42.0}] 150.0
}
wire m3 1.0 [expr {$xc - 42.5}] 150.0 [expr {$right + 0.5}] 150.0
wire m3 1.5 $right [dict get $collector_bus vdd] $right 150.0
pin inp metal3 [expr {$xc - 30}] -21.3
pin inn metal3 [expr {$xc + 30}] -21.3
pin vb2 metal4 $xc -50.0
pin vtail2 metal3 [expr {$xc + 10}] -48.0
pin vss metal1 $xc $vss_y

load bias_mirror -silent

# ----------------------------------------------------------------------------
# Unit row: mirror units interleaved about the master, diodes at the ends
# ----------------------------------------------------------------------------
# code: collector net, base net, emitter net, RE width and length
set units {
  D {}
  T1 {vtail1 vtail1 et1 2 0.7}
  B1 {vb1 vb1 eb1 1 6.7}
  C2 {sc2 iref ec2 1 3}
  C2 {sc2 iref ec2 1 3}
  C1 {sc1 iref ec1 1 3}
  C2 {sc2 iref ec2 1 3}
  S  {sp iref es 1 3}
  C2 {sc2 iref ec2 1 3}
  C2 {sc2 iref ec2 1 3}
  M  {iref iref em 1 3}
  C2 {sc2 iref ec2 1 3}
  C2 {sc2 iref ec2 1 3}
  S  {sp iref es 1 3}
  C2 {sc2 iref ec2 1 3}
  C1 {sc1 iref ec1 1 3}
  C2 {sc2 iref ec2 1 3}
  C2 {sc2 iref ec2 1 3}
  B2 {vb2 vb2 eb2 0.88 7.46}
  T2 {vtail2 vtail2 et2 2 0.7}
  D {}
}
set pitch 7.1
set collector_nets {iref sp sc1 sc2 vtail1 vb1 vb2 vtail2}
set track_y [dict create]
set k 0
foreach net $collector_nets { dict set track_y $net [expr {4.2 + 0.7 * $k}]; incr k }
set iref_y -3.0
set vss_y -15.5
set right_x [expr {20 * $pitch + 40.0}]

set col 0
foreach {code spec} $units {
  set x [expr {$col * $pitch}]
  incr col
  if {$code eq "D"} {
    dummy $x 0
    rect m1 [expr {$x - 2.9}] $vss_y [expr {$x - 2.5}] -1.0
    continue
  }
  lassign $spec cnet bnet enet rw rl
  npn 1 $x 0

  # collector up to its track
  rect m1   [expr {$x + 0.8}] 1.01 [expr {$x + 2.45}] 1.45
  rect via1 [expr {$x + 2.0}] 1.03 [expr {$x + 2.4}] 1.43
  rect m2   [expr {$x + 2.0}] 1.03 [expr {$x + 2.4}] 2.23
  rect via2 [expr {$x + 2.0}] 1.83 [expr {$x + 2.4}] 2.23
  set ty [dict get $track_y $cnet]
  rect m3   [expr {$x + 2.0}] 1.83 [expr {$x + 2.4}] [expr {$ty + 0.2}]
  rect via3 [expr {$x + 2.0}] [expr {$ty - 0.2}] [expr {$x + 2.4}] [expr {$ty + 0.2}]

  # base: diodes tie it to the collector, mirror units reach the iref track
  if {$bnet eq $cnet} {
    rect m1 [expr {$x - 2.9}] 1.01 [expr {$x + 0.925}] 1.25
    rect m1 [expr {$x - 2.9}] -1.26 [expr {$x + 0.975}] -1.02
    rect m1 [expr {$x - 2.9}] -1.26 [expr {$x - 2.5}] 1.25
  } else {
    rect m1   [expr {$x - 2.45}] -1.46 [expr {$x - 0.8}] -1.02
    rect via1 [expr {$x - 2.4}] -1.44 [expr {$x - 2.0}] -1.04
    rect m2   [expr {$x - 2.4}] -2.24 [expr {$x - 2.0}] -1.04
    rect via2 [expr {$x - 2.4}] -2.24 [expr {$x - 2.0}] -1.84
    rect m3   [expr {$x - 2.4}] [expr {$iref_y - 0.2}] [expr {$x - 2.0}] -1.84
    rect via3 [expr {$x - 2.4}] [expr {$iref_y - 0.2}] [expr {$x - 2.0}] [expr {$iref_y + 0.2}]
  }

  # emitter resistor right below, its far end on vss
  set cy [expr {-5.84 - $rl / 2.0}]
  set re [rppd $rw $rl $x $cy]
  wire m2 0.8 $x -0.5 $x [lindex $re 0]
  wire m2 0.8 $x [lindex $re 1] $x $vss_y
  stack $x $vss_y 1 2
}
set last_x [expr {($col - 1) * $pitch}]

# tracks
foreach net $collector_nets {
  set ty [dict get $track_y $net]
  wire m4 0.4 -1.0 $ty $right_x $ty
}
wire m4 0.4 -1.0 $iref_y [expr {$last_x + 1.0}] $iref_y

# vss rail
rect psubdiff [expr {-$pitch - 0.2}] [expr {$vss_y - 0.5}] [expr {$last_x + 0.2}] [expr {$vss_y + 0.5}]
rect psubdiffcont -$pitch [expr {$vss_y - 0.3}] $last_x [expr {$vss_y + 0.3}]
rect m1 -$pitch [expr {$vss_y - 0.4}] $last_x [expr {$vss_y + 0.4}]

# both iref tracks joined at the left end
stack -0.5 $iref_y 3 4
stack -0.5 [dict get $track_y iref] 3 4
wire m3 0.4 -0.5 $iref_y -0.5 [dict get $track_y iref]

# ----------------------------------------------------------------------------
# PMOS mirror row, pg gate line above it
# ----------------------------------------------------------------------------
set py 12.0
set gate_y [expr {$py + 4.0 + 0.81}]
set x [expr {$last_x / 2.0 - 40.3}]
set first_x $x
foreach {net nf} {vb1 10 vtail1 20 pg 8 vtail2 20 vb2 10} {
  lassign [pmos 4 0.5 $nf $x $py] sy dy gy right
  set gx [expr {$x + 0.95 + 0.88 * ($nf / 2 - 1)}]
  stack $gx $gate_y 3 4
  set mx [expr {$x + 0.51 + 0.88 * ($nf - 1)}]
  if {$net eq "pg"} {
    wire m3 0.4 $mx $dy $mx $gate_y
    stack $mx $gate_y 3 4
  } else {
    stack $mx $dy 3 5
    set ty [dict get $track_y $net]
    wire m5 1.6 $mx $dy $mx $ty
    stack $mx $ty 4 5
  }
  set x [expr {$right + 3.6}]
}
set last_px $x
wire m3 0.4 [expr {$first_x - 1.0}] $sy $last_px $sy
wire m4 0.6 $first_x $gate_y $right_x $gate_y

# ----------------------------------------------------------------------------
# Reference and cascode-base resistors right of the rows
# ----------------------------------------------------------------------------
# bottom pads at y = 19.76, links on metal5
proc upright {w l x} {
  return [rppd $w $l $x [expr {20.0 + $l / 2.0}]]
}

set r1x [expr {$last_x + 8.0}]
set r2x [expr {$r1x + 6.0}]
set r3x [expr {$r2x + 7.0}]
set r4x [expr {$r3x + 7.0}]
set r5x [expr {$r4x + 9.0}]
set rsp  [upright 1 5.88 $r1x]
set rc1b [upright 1 24.7 $r2x]
set rc1  [upright 2 7.4 $r3x]
set rc2b [upright 2 8.96 $r4x]
set rc2  [upright 4 2.81 $r5x]

# tracks up to the bottom pads
foreach {net rx r} [list sp $r1x $rsp sc1 $r2x $rc1b sc2 $r4x $rc2b] {
  set ty [dict get $track_y $net]
  set x [expr {$rx - 0.45}]
  stack $x $ty 4 5
  stack $x [lindex $r 1] 2 5
  wire m5 0.6 $x $ty $x [lindex $r 1]
}

# pg from the top of RSP down to the gate line
set x [expr {$r1x + 0.45}]
stack $x [lindex $rsp 0] 2 5
stack $x $gate_y 4 5
wire m5 0.6 $x $gate_y $x [lindex $rsp 0]
wire m4 0.6 $first_x $gate_y [expr {$x + 0.3}] $gate_y

# cascode bases between their two resistors
foreach {upper lower ux lx y name} [list $rc1b $rc1 $r2x $r3x 47.0 vcas1 $rc2b $rc2 $r4x $r5x 32.0 vcas2] {
  set x1 [expr {$ux + 0.45}]
  set x2 [expr {$lx - 0.45}]
  stack $x1 [lindex $upper 0] 2 5
  stack $x2 [lindex $lower 1] 2 5
  wire m5 0.6 $x1 [lindex $upper 0] $x1 $y
  wire m5 0.6 $x2 [lindex $lower 1] $x2 $y
  wire m5 0.6 [expr {$x1 - 0.3}] $y [expr {$x2 + 0.3}] $y
  pin $name metal5 $x2 $y
}

# vdd on metal5 along the top, down to the PMOS sources
set vdd_y 52.0
foreach {r rx} [list $rc1 $r3x $rc2 $r5x] {
  set x [expr {$rx + 0.45}]
  stack $x [lindex $r 0] 2 5
  wire m5 0.6 $x [lindex $r 0] $x $vdd_y
}
set vx [expr {$first_x - 1.0}]
stack $vx $sy 3 5
wire m5 1.0 $vx $sy $vx $vdd_y
wire m5 1.0 [expr {$vx - 0.5}] $vdd_y [expr {$r5x + 0.75}] $vdd_y

pin vdd metal5 $vx $vdd_y
pin vss metal1 0 $vss_y
pin iref metal4 -0.5 $iref_y
foreach net {vtail1 vb1 vb2 vtail2} { pin $net metal4 -0.5 [dict get $track_y $net] }


# ----------------------------------------------------------------------------
# Core: input stage, gain stage above it, bias below, interstage coupling
# ----------------------------------------------------------------------------
load licwave_core -silent
set top_cell 1
proc place_cell {name x y} {
  load $name
  select top cell
  set corner [lrange [box values] 0 1]
  load licwave_core
  set llx [expr {$x + [lindex $corner 0]}]
  set lly [expr {$y + [lindex $corner 1]}]
  box [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $llx] [format %.3fum $lly]
  getcell $name
}
set gx -46.15
set gy 215.0
set bx -88.0
set by -115.0
place_cell lna_stage 0 0
place_cell vga_stage $gx $gy
place_cell bias_mirror $bx $by

# interstage coupling, l1_out on the bottom plates
foreach s {-1 1} {
  set x [expr {$s * 50.0}]
  stack $x 26.2 3 5
  wire m3 0.6 [expr {$s * 48.0}] 26.2 $x 26.2
  wire m5 0.8 $x 26.2 $x 182.0
  cmim 25 25 $x [expr {$gy - 21.3}]
  set ix [expr {$s * 30.0}]
  wire m3 0.4 [expr {$s * 34.0}] [expr {$gy - 21.3}] $ix [expr {$gy - 21.3}]
  stack $ix [expr {$gy - 21.3}] 3 6
  wire m6 2.2 $ix [expr {$gy - 21.3}] [expr {$s * 40.0}] [expr {$gy - 21.3}]
}

# bias lines on metal7
proc lane {net points from to} {
  set first [lindex $points 0]
  set last [lindex $points end]
  stack [lindex $first 0] [lindex $first 1] $from 7
  stack [lindex $last 0] [lindex $last 1] $to 7
  set previous {}
  foreach point $points {
    if {$previous ne ""} {
      lassign $previous x1 y1
      lassign $point x2 y2
      if {$x1 == $x2} {
        rect m7 [expr {$x1 - 1.2}] [expr {min($y1, $y2) - 1.2}] [expr {$x1 + 1.2}] [expr {max($y1, $y2) + 1.2}]
      } else {
        rect m7 [expr {min($x1, $x2) - 1.2}] [expr {$y1 - 1.2}] [expr {max($x1, $x2) + 1.2}] [expr {$y1 + 1.2}]
      }
    }
    set previous $point
  }
}
set track_vtail1 [expr {$by + 7.0}]
set track_vb1 [expr {$by + 7.7}]
set track_vb2 [expr {$by + 8.4}]
set track_vtail2 [expr {$by + 9.1}]
wire m4 0.4 -106.0 $track_vb2 [expr {$bx - 1.0}] $track_vb2
wire m4 0.4 -106.0 $track_vtail2 [expr {$bx - 1.0}] $track_vtail2
lane vtail1 [list [list -86 $track_vtail1] {-86 -8} {-9 -8}] 4 3
lane vb1 [list [list -81 $track_vb1] {-81 -16} {10 -16}] 4 4
lane vcas1 [list [list [expr {$bx + 159.5}] [expr {$by + 47.0}]] [list [expr {$bx + 159.5}] -6] {0 -6}] 5 3
wire m4 0.4 12 [expr {$gy - 50.0}] 12 [expr {$gy - 44.0}]
lane vb2 [list [list -100 $track_vb2] {-100 120} {12 120} [list 12 [expr {$gy - 44.0}]]] 4 4
lane vtail2 [list [list -105 $track_vtail2] {-105 126} {-5 126} [list -5 [expr {$gy - 48.0}]]] 4 3
lane vcas2 [list [list [expr {$bx + 174.5}] [expr {$by + 32.0}]] [list 100 [expr {$by + 32.0}]] {100 178} [list [expr {$gx - 11.6}] 178]] 5 3

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
proc port_label {name layer x y} {
  set m [string map {metal m} $layer]
  rect $m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  pin $name $layer $x $y
}
port_label rf_inp metal5 -88.7 24
port_label rf_inn metal5 88.7 24
port_label l1_outp metal3 -30 26.2
port_label l1_outn metal3 30 26.2
foreach {s sfx} {-1 p 1 n} {
  set x [expr {$s * 20 - 1.0}]
  port_label l1_tap1$sfx metal3 $x 31.0
  port_label l1_tap2$sfx metal5 $x 52.0
  port_label l1_tap3$sfx metal5 $x 78.0
  set x [expr {$gx + 46.15 + $s * 30.0}]
  port_label l2_tap1$sfx metal3 $x [expr {$gy + 102.87}]
  port_label l2_tap2$sfx metal5 [expr {$x - 1.0}] [expr {$gy + 118.0}]
  port_label l2_tap3$sfx metal5 [expr {$x - 1.0}] [expr {$gy + 141.0}]
}
port_label rf_outp metal4 [expr {$gx + 98.0}] [expr {$gy + 95.5}]
port_label rf_outn metal4 [expr {$gx + 98.0}] [expr {$gy + 99.5}]
set i 0
foreach net {vcas2 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6} {
  port_label $net metal3 [expr {$gx - 11.6 - $i}] [expr {$gy + 103.2}]
  incr i
}
port_label iref metal4 [expr {$bx - 0.5}] [expr {$by - 3.0}]
port_label vdd metal3 0 88.0
port_label vdd metal3 [expr {$gx + 103.4}] [expr {$gy + 120.0}]
port_label vdd metal5 [expr {$bx + 29.7}] [expr {$by + 52.0}]
port_label vss metal1 0 -43.0
port_label vss metal1 [expr {$gx + 46.15}] [expr {$gy - 75.0}]
port_label vss metal1 [expr {$bx}] [expr {$by - 15.5}]
select top cell
port makeall
gds write licwave_core.gds
puts "licwave_core.gds written"
quit -noprompt
