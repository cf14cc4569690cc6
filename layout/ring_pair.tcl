# ----------------------------------------------------------------------------
# ring_pair.tcl  layout of the matched ring pair
# ----------------------------------------------------------------------------

# The reference half (r) lies at positive x and the sensor half (s) is its
# mirror image. Coordinates are in um, with x measured away from the axis.

# ---------------------------------------------------------------- setup
file mkdir build/layout
load ring_pair -silent
drc off
snap internal

array set side {r 1 s -1}

set track_pitch  0.6
set device_gap   0.6
set channel_gap  0.8
set row_pitch    13.0
set array_x      35.0

# ---------------------------------------------------------------- nets
# Rows name their nets as the ring and branch netlists do. Names without a
# mapping are private to their half.
array set netmap {
  s,sel_a     test_b      r,sel_a     vdd
  s,sel_b     test        r,sel_b     vss
  s,load_a    sensor      r,load_a    ref
  s,load_b    test_plate  r,load_b    spare_plate
  s,pk        pk_s        r,pk        pk_r
  s,step_bit  step_s      r,step_bit  step
}
set shared_nets {vdd vss en en_b code0 code1 code2 code3 code4 sar}

proc top_net {half net} {
  global netmap shared_nets
  if {[info exists netmap($half,$net)]} { return $netmap($half,$net) }
  if {$net in $shared_nets} { return $net }
  return $half:$net
}

# Riser columns, 1 um apart from the axis. The load nodes sit between vss
# shields, and private nets reuse the columns from 20 on, since ring and
# branch rows never overlap.
set columns {
  load_a 1  shield 2  load_b 3  shield 4  sel_a 5  sel_b 6  en 7  en_b 8
  vdd 9  vss 10  pk 11  code0 12  code1 13  code2 14  code3 15  code4 16
  sar 17  step_bit 18
}
set column 20
foreach net {gate fall rise sel_a_n sel_b_n} {
  dict set columns $net $column
  incr column
}

# The trigger's nodes and the stage output rise beside their devices with
# short tracks. Every fF on trip slows the weak trigger and widens the
# load swing, and sns and drv add to the load.
dict set columns x     [expr {$array_x + 6.5}]
dict set columns y     [expr {$array_x + 12.5}]
dict set columns trip  [expr {$array_x + 14.5}]
dict set columns sns   [expr {$array_x + 22.5}]
dict set columns drv   [expr {$array_x + 38.0}]

set branches {step sar b0 b1 b2 b3 b4}
set column 20
foreach branch $branches {
  foreach net {bit_b gate_n} {
    dict set columns $branch.$net $column
    incr column
  }
}

proc column_of {net} {
  global columns
  regsub {^test\.} $net {} net
  if {[dict exists $columns $net]} { return [dict get $columns $net] }
  return ""
}

# ---------------------------------------------------------------- drawing
proc grid {value} { expr {round($value * 200)} }

proc rect {half layer x1 y1 x2 y2} {
  global side
  set xa [expr {$side($half) * $x1}]
  set xb [expr {$side($half) * $x2}]
  box values [grid [expr {min($xa, $xb)}]] [grid [expr {min($y1, $y2)}]] \
      [grid [expr {max($xa, $xb)}]] [grid [expr {max($y1, $y2)}]]
  paint $layer
}

proc via {half layer x y} {
  set size [dict get {via1 0.13 via2 0.15 via3 0.2} $layer]
  rect $half $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

# via2 and via3 stacked, from a metal-2 track to metal 4
proc stack {half x y} {
  via $half via2 $x $y
  rect $half metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  via $half via3 $x $y
}

proc place {half cell x y} {
  global side
  set orient [expr {$side($half) < 0 ? "h" : "0"}]
  box values 0 0 0 0
  getcell $cell $orient child 0 0 parent [grid [expr {$side($half) * $x}]] [grid $y]
}

proc mark {half name x y {port 1}} {
  global side
  set x [grid [expr {$side($half) * $x}]]
  box values $x [grid $y] $x [grid $y]
  label $name c metal3
  if {$port} { port make }
}

# ---------------------------------------------------------------- devices
proc generated {device args} {
  global cells
  set key [list $device {*}$args]
  if {![info exists cells($key)]} {
    set cells($key) [magic::gencell_makecell sky130::$device {*}$args]
  }
  return $cells($key)
}

proc transistor {kind w l} {
  generated sky130_fd_pr__${kind}fet_01v8 w $w l $l nf 1 guard 1 topc 1 botc 0 viagr 100
}

proc mim {w l} {
  generated sky130_fd_pr__cap_mim_m3_1 w $w l $l
}

proc extent {cell} {
  lmap value [cellname property $cell FIXED_BBOX] {expr {$value / 200.0}}
}

# ---------------------------------------------------------------- tracks
# Each row has a channel of metal-2 gate tracks above it and one of
# diffusion tracks below, one track a net. Metal-1 stubs drop from the
# devices to the tracks.
set cursor 0.0

proc channel {halves name nets} {
  global cursor track_pitch track_y track_xs
  foreach net $nets {
    set cursor [expr {$cursor - $track_pitch / 2}]
    foreach half $halves {
      set track_y($half|$name|$net) $cursor
      set track_xs($half|$name|$net) {}
    }
    set cursor [expr {$cursor - $track_pitch / 2}]
  }
}

proc stub {half name net x y} {
  global track_y track_xs
  set key $half|$name|$net
  set yt $track_y($key)
  set end [expr {$yt < $y ? $yt - 0.18 : $yt + 0.18}]
  rect $half metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
  via $half via1 $x $yt
  lappend track_xs($key) $x
}

# ---------------------------------------------------------------- rows
# A row is a list of groups {x devices}, and a device is
# {w l gate near far}, near being the diffusion nearer the axis.
proc row {halves name kind groups} {
  global cursor device_gap channel_gap
  set body [expr {$kind eq "n" ? "vss" : "vdd"}]
  set offset [expr {$kind eq "n" ? 0.785 : 0.835}]
  set gate_pad [expr {$kind eq "n" ? 0.275 : 0.32}]

  set gates {}
  set diffusions {}
  set height 0
  foreach {x devices} $groups {
    foreach device $devices {
      lassign $device w l gate near far
      if {$gate ni $gates} { lappend gates $gate }
      foreach net [list $near $far] {
        if {$net ni $diffusions} { lappend diffusions $net }
      }
      lassign [extent [transistor $kind $w $l]] - y1 - y2
      set height [expr {max($height, $y2 - $y1)}]
    }
  }
  lappend diffusions $body

  channel $halves $name.g $gates
  set top [expr {$cursor - $channel_gap}]
  set cursor [expr {$top - $height - $channel_gap}]
  channel $halves $name.d $diffusions
  set cursor [expr {$cursor - $channel_gap}]

  foreach half $halves {
    set first ""
    foreach {x devices} $groups {
      foreach device $devices {
        lassign $device w l gate near far
        set cell [transistor $kind $w $l]
        lassign [extent $cell] x1 y1 x2 y2
        set center [expr {$x - $x1}]
        set y [expr {$top - $y2}]
        place $half $cell $center $y
        if {$first eq ""} { set first [expr {$x - 0.265}] }

        set diffusion_top [expr {$y + $y2 - $offset}]
        set sd [expr {$l / 2.0 + 0.145}]
        stub $half $name.g $gate $center [expr {$diffusion_top + $gate_pad}]
        stub $half $name.d $near [expr {$center - $sd}] [expr {$diffusion_top - $w / 2.0}]
        stub $half $name.d $far [expr {$center + $sd}] [expr {$diffusion_top - $w / 2.0}]
        stub $half $name.d $body [expr {$center + $x2}] $y
        set x [expr {$center + $x2 + $device_gap}]
      }
    }
    if {$kind eq "p"} {
      rect $half nwell $first [expr {$top - $height - 0.265}] \
        [expr {$x - $device_gap + 0.265}] [expr {$top + 0.265}]
    }
  }
}

# ---------------------------------------------------------------- ring
set ring_x [expr {$array_x + 1.0}]
set ring {
  ring0 p {
    {1    16    sns      vdd      y}
    {0.5  20    gate     drv      pc3}
    {0.5  20    gate     pc3      pc2}
    {0.5  20    gate     pc2      pc1}
    {0.5  20    gate     pc1      vdd}
  }
  ring1 p {
    {2    8     sns      y        trip}
    {2    8     fall     y        vss}
    {0.84 0.25  sel_a    sel_a_n  vdd}
    {0.84 0.25  trip     rise     vdd}
    {0.84 0.25  sel_b    sel_b_n  vdd}
    {1.68 0.25  rise     fall     vdd}
    {0.84 0.25  fall     gate     vdd}
    {0.84 0.25  en       gate     vdd}
    {1.68 0.25  fall     pk       vdd}
    {1    0.25  sel_a_n  load_a   sns}
    {1    0.25  sel_a_n  load_a   drv}
    {1    0.25  sel_b_n  load_b   drv}
    {1    0.25  sel_b_n  load_b   sns}
  }
  ring2 n {
    {4    4     sns      vss      x}
    {4    4     sns      x        trip}
    {0.42 0.15  sel_a    sel_a_n  vss}
    {0.42 0.15  trip     rise     vss}
    {0.42 0.15  sel_b    sel_b_n  vss}
    {0.84 0.15  rise     fall     vss}
    {0.84 0.15  fall     gate     nn1}
    {0.84 0.15  en       nn1      vss}
    {0.84 0.15  fall     pk       vss}
    {0.42 0.5   en_b     load_a   vss}
    {1    0.15  sel_a    load_a   sns}
    {1    0.15  sel_a    load_a   drv}
    {1    0.15  sel_b    load_b   drv}
    {1    0.15  sel_b    load_b   sns}
    {0.42 0.5   en_b     load_b   vss}
  }
  ring3 n {
    {0.5  20    fall     x        x2}
    {0.5  20    fall     x2       x1}
    {0.5  20    fall     x1       vdd}
    {0.5  20    gate     drv      nc1}
    {0.5  20    gate     nc1      vss}
  }
}
foreach {name kind devices} $ring {
  row {s r} $name $kind [list $ring_x $devices]
}

# ---------------------------------------------------------------- array columns
# Every bit owns whole columns of the unit grid, and its switch row sits
# above them. Each column has a metal-4 lane in its inner margin.
set column_kinds {dummy step sar b0 b1 b2 b2 b3 b3 b4 b4 b4 b4 dummy}
array set used_rows {dummy {} step 1 sar 1 b0 1 b1 {1 2} b2 {1 2} b3 {1 2 3 4} b4 {1 2 3 4}}
# The generator draws plates on a 10 nm grid, so the netlist's 8.795, 12.095,
# 6.175 and 27.235 um sides are drawn as 5 nm narrower by 5 nm longer, which
# keeps (w + dw)(l + dw) within 3e-7.
array set plate_size {step {12.09 12.10} sar {6.17 6.18}}
set column_x {}
set x $array_x
foreach kind $column_kinds {
  lappend column_x $x
  if {![info exists branch_x($kind)]} { set branch_x($kind) $x }
  set x [expr {$x + ($kind eq "step" ? 16.0 : 14.0)}]
}
set array_end $x

proc lanes {kind} {
  global column_kinds column_x
  set result {}
  foreach other $column_kinds x $column_x {
    if {$other eq $kind} { lappend result [expr {$x + 0.5}] }
  }
  return $result
}

# ---------------------------------------------------------------- branches
# One transistor is drawn for every switch finger, so the drawn switch is
# the netlist's fingers in parallel.
set branch_units {step 1.875 sar 0.5 b0 1 b1 2 b2 4 b3 8 b4 16}
set branch_bits  {step step_bit sar sar b0 code0 b1 code1 b2 code2 b3 code3 b4 code4}

proc branch_rows {halves prefix common} {
  global branches branch_units branch_bits branch_x
  set prow {}
  set nrow {}
  foreach branch $branches {
    set units [dict get $branch_units $branch]
    set bit [dict get $branch_bits $branch]
    set fingers [expr {max(1, int(floor($units + 0.5)))}]
    set wn [expr {2.0 * $units / $fingers}]
    set wp [expr {round(100 * max(0.42, 0.5 * $units) / $fingers) / 100.0}]
    set bit_b $prefix$branch.bit_b
    set gate_n $prefix$branch.gate_n
    set plate $prefix$branch.plate

    set p [list [list 0.84 0.15 $bit $bit_b vdd] [list 0.84 0.15 $bit_b $gate_n vdd]]
    set n [list [list 0.42 0.15 $bit $bit_b vss] [list 0.42 0.15 $bit_b $gate_n vss]]
    for {set finger 0} {$finger < $fingers} {incr finger} {
      lappend p [list $wp 0.15 $bit_b $common $plate]
      lappend n [list $wn 0.18 $gate_n $common $plate]
    }
    lappend n [list 0.42 0.15 en_b $plate vss]
    set x [expr {$branch_x($branch) + 1.0}]
    lappend prow $x $p
    lappend nrow $x $n
  }
  row $halves ${prefix}branch_p p $prow
  row $halves ${prefix}branch_n n $nrow
}

branch_rows {s r} "" load_a

# ---------------------------------------------------------------- unit array
# Units are placed with their top plate 1 um outside the lane. Dummy units
# have their top plate tied to their own bottom-plate strip. The sensor half
# has the same lanes over the same vss sheet without units, so the replica
# branches carry the plate wiring that the array branches switch.
set array_top [expr {$cursor - 0.6}]
set array_bottom [expr {$array_top - 6 * $row_pitch}]

proc unit_origin {x w} { expr {$x + 1.5 + $w / 2.0 + 0.535} }
proc row_y {row} {
  global array_top row_pitch
  expr {$array_top - ($row + 0.5) * $row_pitch}
}

foreach half {s r} {
  rect $half metal3 [expr {$array_x - 0.5}] $array_top [expr {$array_end + 0.5}] $array_bottom
}

set dummies 0
foreach kind $column_kinds x $column_x {
  set lane [expr {$x + 0.5}]
  set used $used_rows($kind)
  for {set row 0} {$row < 6} {incr row} {
    set y [row_y $row]
    if {$row in $used} {
      lassign {8.79 8.80} w l
      if {[info exists plate_size($kind)]} { lassign $plate_size($kind) w l }
      foreach half {s r} {
        rect $half metal4 [expr {$lane - 0.25}] [expr {$y - 0.4}] [expr {$x + 2.5}] [expr {$y + 0.4}]
      }
      place r [mim $w $l] [unit_origin $x $w] $y
    } else {
      set origin [unit_origin $x 8.79]
      place r [mim 8.79 8.80] $origin $y
      rect r metal4 [expr {$origin + 3.2}] [expr {$y - 0.5}] [expr {$origin + 5.0}] [expr {$y + 0.5}]
      incr dummies
    }
  }
  if {[llength $used] > 0} {
    set last [row_y [lindex $used end]]
    foreach half {s r} {
      rect $half metal4 [expr {$lane - 0.25}] [expr {$track_y($half|branch_p.d|$kind.plate) + 0.25}] \
        [expr {$lane + 0.25}] [expr {$last - 0.4}]
      foreach name {branch_p.d branch_n.d} {
        stack $half $lane $track_y($half|$name|$kind.plate)
        lappend track_xs($half|$name|$kind.plate) $lane
      }
    }
  }
}

# The sheet reaches the vss track of the switch row once a column.
foreach x $column_x {
  set x [expr {$x + 7.0}]
  foreach half {s r} {
    set y $track_y($half|branch_n.d|vss)
    via $half via2 $x $y
    rect $half metal3 [expr {$x - 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2}] $array_top
    lappend track_xs($half|branch_n.d|vss) $x
  }
}

# ---------------------------------------------------------------- base
# The reference trunk steps onto the base plate through a metal-4 link. The
# sensor trunk ends in the same link, so both load nodes have equal length.
lassign {27.23 27.24} w l
set base_y [expr {$array_bottom - $l / 2.0 - 0.2}]
set link_y [expr {$base_y + $l / 2.0 - 1.5}]
place r [mim $w $l] [unit_origin $array_x $w] $base_y
foreach half {s r} {
  via $half via3 [dict get $columns load_a] $link_y
  rect $half metal4 [expr {[dict get $columns load_a] - 0.25}] [expr {$link_y - 0.4}] \
    [expr {$array_x + 3.0}] [expr {$link_y + 0.4}]
}
set base_bottom [expr {$array_bottom - $l - 0.4}]

# ---------------------------------------------------------------- test capacitor
# Four 22.21 um units below the sensor half, on their own lanes from a
# metal-4 bus that the test plate riser reaches.
set test_top [expr {$base_bottom - 2.0}]
set test_bus [expr {$test_top - 0.5}]
lassign {22.21 22.21} w l
set test_y [expr {$test_top - 1.5 - $l / 2.0 - 0.2}]
set test_bottom [expr {$test_y - $l / 2.0 - 0.2}]
for {set unit 0} {$unit < 4} {incr unit} {
  set x [expr {$array_x + 26.0 * $unit}]
  place s [mim $w $l] [unit_origin $x $w] $test_y
  rect s metal4 $x [expr {$test_bus - 0.3}] [expr {$x + 0.5}] [expr {$test_y + 0.4}]
  rect s metal4 $x [expr {$test_y - 0.4}] [expr {$x + 2.5}] [expr {$test_y + 0.4}]
}
set test_x [dict get $columns load_b]
rect s metal4 [expr {$test_x - 0.25}] [expr {$test_bus - 0.3}] [expr {$x + 0.5}] [expr {$test_bus + 0.3}]
via s via3 $test_x $test_bus
rect s metal3 [expr {$array_x - 0.5}] $array_bottom [expr {$array_end + 0.5}] $test_bottom

set cursor [expr {$test_bottom - 2.0}]

# ---------------------------------------------------------------- test replica
# The replica of the array on the test plate has no units, so each plate
# only joins its two tracks.
branch_rows s test. load_b
foreach branch $branches {
  set lane [lindex [lanes $branch] 0]
  set top $track_y(s|test.branch_p.d|test.$branch.plate)
  set bottom $track_y(s|test.branch_n.d|test.$branch.plate)
  rect s metal4 [expr {$lane - 0.25}] [expr {$top + 0.25}] [expr {$lane + 0.25}] [expr {$bottom - 0.25}]
  foreach name {test.branch_p.d test.branch_n.d} y [list $top $bottom] {
    stack s $lane $y
    lappend track_xs(s|$name|test.$branch.plate) $lane
  }
}

# ---------------------------------------------------------------- risers
# A riser joins the tracks of its own net and takes a via to every track of
# the same top-level net that it crosses. The load risers run on to their
# links, and the shields span the whole half.
set risers {}
foreach half {s r} {
  set spans {}
  set low 0.0
  set high -1e9
  foreach key [array names track_y $half|*] {
    set net [lindex [split $key |] 2]
    dict lappend spans $net $track_y($key)
    set low [expr {min($low, $track_y($key))}]
    set high [expr {max($high, $track_y($key))}]
  }
  dict lappend spans load_a $link_y
  if {$half eq "s"} { dict lappend spans load_b $test_bus }
  dict for {net ys} $spans {
    if {[llength $ys] < 2 || [string match *plate $net]} { continue }
    set column [column_of $net]
    if {$column eq ""} { error "no riser column for $net" }
    lappend risers [list $half $column [top_net $half $net] \
      [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]]
  }
  foreach column [dict values [dict filter $columns key shield]] {
    lappend risers [list $half $column vss $high $low]
  }
  lappend risers [list $half 0 vss $high $low]
}

foreach riser $risers {
  lassign $riser half x net top bottom
  rect $half metal3 [expr {$x - 0.2}] [expr {$top + 0.25}] [expr {$x + 0.2}] [expr {$bottom - 0.25}]
  foreach key [array names track_y $half|*] {
    set y $track_y($key)
    if {[top_net $half [lindex [split $key |] 2]] eq $net && $y <= $top && $y >= $bottom} {
      via $half via2 $x $y
      lappend track_xs($key) $x
    }
  }
}

foreach key [array names track_y] {
  lassign [split $key |] half - net
  set xs $track_xs($key)
  if {$net in $shared_nets} { lappend xs 0.3 }
  rect $half metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$track_y($key) - 0.15}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$track_y($key) + 0.15}]
}

# ---------------------------------------------------------------- ports
foreach riser $risers {
  lassign $riser half x net top
  set name [expr {$x == 0 ? "vss" : $net}]
  if {[info exists marked($name)] || [string match *:* $name] || $name eq "vss" && $x != 0} { continue }
  set marked($name) 1
  mark $half $name $x [expr {$top + 0.1}] [expr {$name ni {ref test_plate spare_plate}}]
}

# ---------------------------------------------------------------- output
select top cell
gds write build/layout/ring_pair.gds
puts "ring_pair: [llength [array names cells]] generated cells, $dummies dummy units"
quit -noprompt
