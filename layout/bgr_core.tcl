# PLACEMENT
set unit_pitch 2.0                ;# rppd units in a row, centre to centre
set row_pitch 12.0                ;# rppd rows
set row_units 40                  ;# active units a row
set end_dummies 2                 ;# dummy units at each row end
set resistor_rows {gain rx gain r2a gain gain r3 gain gain r2b gain rx gain}
set npn_pitch {5.8 6.21}          ;# the npn13G2 substrate rings coincide at this pitch
set npn_columns 9                 ;# matched array inside the dummy ring
set npn_rows 3
set q1_units 3
set bias_npn {3 qo 4 qb 6 qb 7 qo} ;# columns of QB1 to QB4 in the lower ring row
set mirror_order {1 2 3 4 3 2 1 1 2 3 4 3 2 1 1 2 3 4 3 2 1}
set track_pitch 0.8
set trunk_pitch 1.0

# RESISTOR STRINGS
# sN is N units in series, pN is N units in parallel, any other word names the node there
set strings {
    r2a  {va s34 p2 p2 vss}
    r2b  {vb s34 p2 p2 vss}
    r3   {vbg s30 p5 vss}
    rx   {xs s6 p2 p2 vx s62 p2 p2 vss}
    gain {vb s7 p4 vc}
    gain {vb s17 p2 p3 tap0 s3 p3 tap1 s3 p4 tap2 s3 p6 tap3 s2 p2 p2 tap4 s2 p2 p2 tap5
          s2 p2 p3 tap6 s2 p2 p3 tap7 s2 p2 p4 tap8 s2 p2 p3 tap9 s2 p2 p3 tap10 s2 p2 p4 tap11
          s2 p2 p6 tap12 s2 p3 p4 tap13 s2 p3 p5 tap14 s2 p4 p5 tap15 s139 p3 vc}
}

# FLOORPLAN
set resistor_origin {10.0 6.0}    ;# centre of slot 0 in row 0
set npn_origin {135.0 8.0}        ;# centre of the lower left ring unit
set bias_n_y 50.0
set bias_p_y 75.0
set mirror_y 176.0
set bias_x 135.0
set mirror_x 10.0
set bridge_y 162.5
set trunk_a_x 99.0
set trunk_b_x 266.0
set trunk_a {vss va vb vc vbg xs vx tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
             tap11 tap12 tap13 tap14 tap15}
set trunk_b {vdd vss vgp va vb vc vbg xs p1 p2 p3 p4 vcp vcn vbn qo qb ib_ota ib_buf}
set bridged {va vb vc vbg xs vss}
set ports {vdd vss vgp va tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
           tap13 tap14 tap15 vbg vx ib_ota ib_buf}

# DRAWING HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {n x y} { rect via$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }

proc horizontal {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Tracks are Metal3 lines, one a net in each band, and run to that net's Metal4 trunk line.
proc track {band net} {
    global track_y band_base band_step band_count
    if {![info exists track_y($band,$net)]} {
        set track_y($band,$net) [expr {$band_base($band) - $band_count($band) * $band_step($band)}]
        incr band_count($band)
    }
    return $track_y($band,$net)
}

proc new_band {band base {step ""}} {
    global band_base band_step band_count band_nets track_pitch
    if {$step eq ""} { set step $track_pitch }
    set band_base($band) $base
    set band_step($band) $step
    set band_count($band) 0
    set band_nets($band) {}
}

# A Metal2 stub from a Via1 at (x, y) down or up to the band's track of the net
proc stub {band net x y} {
    global band_reach band_nets
    set ty [track $band $net]
    via 1 $x $y
    vertical m2 $x $y $ty
    via 2 $x $ty
    lappend band_reach($band,$net) $x
    if {[lsearch $band_nets($band) $net] < 0} { lappend band_nets($band) $net }
}

# UNIT CELLS
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

proc mos {device w l} {
    return [magic::gencell_makecell sg13g2::$device w $w l $l nf 1 guard 0 doports 0 \
                viasrc 0 viadrn 0 viagate 0]
}
set resistor [magic::gencell_makecell sg13g2::rppd w 1 l 9.4 guard 0 bar 0 vias 0 doports 0]
set mirror_cell [mos sg13_hv_pmos 11 9]
set cascode_cell [mos sg13_hv_pmos 11 3]
set m5_cell [mos sg13_hv_pmos 6 5]
set mp6_cell [mos sg13_hv_pmos 1 10]
set sink_cell [mos sg13_hv_nmos 4 4]
set bias_cascode_cell [mos sg13_hv_nmos 4 2]

# Magic leaves EXTBlock out of rppd, so the unit carries it as a mask hint over its pSD.
load $resistor
units microns
property MASKHINTS_EXTBLOCK "-0.7 -5.31 0.7 5.31"

load bgr_core
units microns
box 0 0 0 0

# RESISTOR ARRAY
set slots [expr {$row_units + 2 * $end_dummies}]
lassign $resistor_origin rx0 ry0
set link_count 0

proc slot_x {slot} { global rx0 unit_pitch; return [expr {$rx0 + $slot * $unit_pitch}] }
proc row_y {row} { global ry0 row_pitch; return [expr {$ry0 + $row * $row_pitch}] }
proc head_y {row side} { return [expr {[row_y $row] + ($side eq "top" ? 4.94 : -4.94)}] }

for {set row 0} {$row < [llength $resistor_rows]} {incr row} {
    new_band r$row [expr {[row_y $row] + 4.2}] 0.6
    set fill($row) $end_dummies
    for {set slot 0} {$slot < $slots} {incr slot} {
        place $resistor [slot_x $slot] [row_y $row]
    }
}

proc strap {row side first last} {
    set y [head_y $row $side]
    rect m1 [expr {[slot_x $first] - 0.48}] [expr {$y - 0.145}] [expr {[slot_x $last] + 0.48}] [expr {$y + 0.145}]
}

# Each node is a Metal1 strap along one end of its units; a named node also gets a stub.
proc close_node {row side first last net} {
    strap $row $side $first $last
    if {$net ne ""} {
        set x [expr {[slot_x $last] + ($side eq "top" ? -0.3 : 0.3)}]
        stub r$row $net $x [head_y $row $side]
    }
}

proc lay_string {kind tokens} {
    global resistor_rows fill row_units end_dummies link_count
    set rows [lsearch -all $resistor_rows $kind]
    set row [lindex $rows 0]
    while {$fill($row) >= $end_dummies + $row_units} { set rows [lrange $rows 1 end]; set row [lindex $rows 0] }
    set net [lindex $tokens 0]
    set side top
    set first ""
    foreach token [lrange $tokens 1 end] {
        if {![regexp {^([sp])([0-9]+)$} $token -> kind_letter count]} {
            set net $token
            continue
        }
        set parts [expr {$kind_letter eq "s" ? [lrepeat $count 1] : [list $count]}]
        foreach size $parts {
            if {$fill($row) + $size > $end_dummies + $row_units} {
                if {$net eq ""} { set net link[incr link_count] }
                close_node $row $side $first $last $net
                set rows [lrange $rows 1 end]
                set row [lindex $rows 0]
                set side top
                set first ""
            }
            set start $fill($row)
            set end [expr {$start + $size - 1}]
            incr fill($row) $size
            if {$first eq ""} { set first $start }
            close_node $row $side $first $end $net
            set side [expr {$side eq "top" ? "bottom" : "top"}]
            set first $start
            set last $end
            set net ""
        }
    }
    close_node $row $side $first $last $net
}

foreach {kind tokens} $strings { lay_string $kind $tokens }

# Dummies at both row ends, and in the free slots of a short row, have both ends on vss.
for {set row 0} {$row < [llength $resistor_rows]} {incr row} {
    foreach {first last} [list 0 [expr {$end_dummies - 1}] $fill($row) [expr {$slots - 1}]] {
        foreach side {top bottom} {
            strap $row $side $first $last
            set x [expr {[slot_x $first] + ($side eq "top" ? -0.3 : 0.3)}]
            stub r$row vss $x [head_y $row $side]
        }
    }
}

# NPN ARRAY
lassign $npn_origin nx0 ny0
lassign $npn_pitch npx npy
set ring_columns [expr {$npn_columns + 2}]
set ring_rows [expr {$npn_rows + 2}]
set centre_column [expr {$ring_columns / 2}]
set centre_row [expr {$ring_rows / 2}]
array set bias_role $bias_npn

for {set j 0} {$j < $ring_rows} {incr j} {
    set cy [expr {$ny0 + $j * $npy}]
    new_band n$j [expr {$cy + 2.6}] 0.6
    set track_y(n$j,qb) [expr {$cy + 2.6}]
    set track_y(n$j,qo) [expr {$cy + 2.0}]
    set track_y(n$j,vc) [expr {$cy + 2.0}]
    set track_y(n$j,vss) $cy
    set track_y(n$j,va) [expr {$cy - 2.0}]
    for {set i 0} {$i < $ring_columns} {incr i} {
        set cx [expr {$nx0 + $i * $npx}]
        place npn13G2 $cx $cy
        if {$i == 0 || $j == 0 || $i == $ring_columns - 1 || $j == $ring_rows - 1} {
            set role dummy
            if {$j == 0 && [info exists bias_role($i)]} { set role $bias_role($i) }
        } elseif {$j == $centre_row && abs($i - $centre_column) <= ($q1_units - 1) / 2} {
            set role va
        } else {
            set role vc
        }

        # emitter on the row's vss track
        via 2 $cx $cy
        lappend band_reach(n$j,vss) $cx
        if {[lsearch $band_nets(n$j) vss] < 0} { lappend band_nets(n$j) vss }

        # collector out to the right of the unit
        rect m1 [expr {$cx + 0.875}] [expr {$cy + 1.01}] [expr {$cx + 1.75}] [expr {$cy + 1.25}]
        if {$role in {qo qb}} {
            rect m1 [expr {$cx - 1.75}] [expr {$cy - 1.26}] [expr {$cx - 0.925}] [expr {$cy - 1.02}]
            stub n$j va [expr {$cx - 1.6}] [expr {$cy - 1.14}]
            stub n$j $role [expr {$cx + 1.6}] [expr {$cy + 1.13}]
        } else {
            rect m1 [expr {$cx - 0.925}] [expr {$cy - 1.26}] [expr {$cx - 0.725}] [expr {$cy + 1.25}]
            stub n$j [expr {$role eq "dummy" ? "vss" : $role}] [expr {$cx + 1.6}] [expr {$cy + 1.13}]
        }
    }
}

# Contacts on the shared substrate rings: every horizontal ring and the two outer columns.
# Magic flags each overlap of their pSD with a read-only npn13G2 as a parent and child
# disagreement on CIF; the written GDS passes the kit's deck.
set ring_left [expr {$nx0 - $npx / 2.0}]
set ring_right [expr {$nx0 + ($ring_columns - 1) * $npx + $npx / 2.0}]
set ring_bottom [expr {$ny0 - 2.88}]
set ring_top [expr {$ny0 + ($ring_rows - 1) * $npy + 3.33}]
for {set j 0} {$j <= $ring_rows} {incr j} {
    set y [expr {$ring_bottom + $j * $npy}]
    rect psc [expr {$ring_left - 0.15}] [expr {$y - 0.15}] [expr {$ring_right + 0.15}] [expr {$y + 0.15}]
}
foreach x [list $ring_left $ring_right] {
    rect psc [expr {$x - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$x + 0.15}] [expr {$ring_top + 0.15}]
}
for {set j 0} {$j < $ring_rows} {incr j} {
    set cy [expr {$ny0 + $j * $npy}]
    via 1 $ring_left $cy
    horizontal m2 $ring_left [expr {$ring_left + 0.6}] $cy
    via 2 [expr {$ring_left + 0.6}] $cy
    lappend band_reach(n$j,vss) [expr {$ring_left + 0.6}]
}

# MOS ROWS
# Fingers are single devices, source on the left strip, drain on the right, gate contact below.
proc finger {band cell x y l w source drain gate} {
    place $cell $x $y
    set strip [expr {$l / 2.0 + 0.19}]
    set low [expr {$y - $w / 2.0 + 0.25}]
    stub $band $source [expr {$x - $strip}] $low
    stub $band $drain [expr {$x + $strip}] $low
    stub $band $gate $x [expr {$y - $w / 2.0 - 0.22}]
}

# Fingers are placed left to right from x, each {cell l w source drain gate}, over a tie strip.
proc mos_row {band x y well tie_net fingers} {
    set widest 0
    foreach finger $fingers { set widest [expr {max($widest, [lindex $finger 2])}] }
    set tie_y [expr {$y - $widest / 2.0 - 1.3}]
    new_band $band [expr {$tie_y - 1.3}]
    set left [expr {$x - 1.5}]
    set previous ""
    foreach finger $fingers {
        lassign $finger cell l w source drain gate
        if {$previous ne ""} { set x [expr {$x + ($previous + $l) / 2.0 + 2.0}] } else { set x [expr {$x + $l / 2.0}] }
        finger $band $cell $x $y $l $w $source $drain $gate
        set previous $l
    }
    set right [expr {$x + $previous / 2.0 + 1.5}]
    set diffusion [expr {$well ? "hvnsd" : "hvpsd"}]
    set contact [expr {$well ? "hvnsc" : "hvpsc"}]
    rect $diffusion $left [expr {$tie_y - 0.3}] $right [expr {$tie_y + 0.3}]
    rect $contact [expr {$left + 0.15}] [expr {$tie_y - 0.15}] [expr {$right - 0.15}] [expr {$tie_y + 0.15}]
    foreach end [list [expr {$left + 0.5}] [expr {$right - 0.5}]] { stub $band $tie_net $end $tie_y }
    if {$well} {
        rect nwell [expr {$left - 1.0}] [expr {$tie_y - 1.0}] [expr {$right + 1.0}] [expr {$y + $widest / 2.0 + 0.62}]
    }
}

# Mirror: M1 to M4 finger by finger, a dummy at each end
set fingers [list [list $mirror_cell 9 11 vdd vdd vdd]]
foreach leg $mirror_order { lappend fingers [list $mirror_cell 9 11 vdd p$leg vgp] }
lappend fingers [list $mirror_cell 9 11 vdd vdd vdd]
mos_row mirror $mirror_x $mirror_y 1 vdd $fingers

# Cascodes, cascode bias leg
set cascodes {1 va 2 vb 3 vbg 4 xs}
set fingers [list [list $cascode_cell 3 11 vdd vdd vdd]]
foreach leg {1 2 3 4 3 2 1} {
    lappend fingers [list $cascode_cell 3 11 p$leg [dict get $cascodes $leg] vcp]
}
lappend fingers [list $cascode_cell 3 11 vdd vdd vdd]
lappend fingers [list $m5_cell 5 6 vdd vcn vgp]
lappend fingers [list $mp6_cell 10 1 vdd vcp vcp]
mos_row bias_p $bias_x $bias_p_y 1 vdd $fingers

set fingers [list \
    [list $sink_cell 4 4 vbn vcn vcn] \
    [list $sink_cell 4 4 vss vbn vbn] \
    [list $sink_cell 4 4 vss vcp vbn] \
    [list $bias_cascode_cell 2 4 qo ib_ota vcn] \
    [list $bias_cascode_cell 2 4 qb ib_buf vcn]]
mos_row bias_n $bias_x $bias_n_y 0 vss $fingers

# BRIDGE BETWEEN THE TRUNKS
new_band bridge $bridge_y
foreach net $bridged { track bridge $net }

# TRACKS AND TRUNKS
foreach net $trunk_a { set trunk_x($net,a) [expr {$trunk_a_x + [lsearch $trunk_a $net] * $trunk_pitch}] }
foreach net $trunk_b { set trunk_x($net,b) [expr {$trunk_b_x + [lsearch $trunk_b $net] * $trunk_pitch}] }

proc to_trunk {band net x side} {
    global track_y trunk_x trunk_reach
    set y $track_y($band,$net)
    set tx $trunk_x($net,$side)
    horizontal m3 $x $tx $y
    via 3 $tx $y
    lappend trunk_reach($net,$side) $y
}

set link_x [expr {$rx0 - 2.5}]
foreach band [array names band_nets] {
    foreach net $band_nets($band) {
        set reach $band_reach($band,$net)
        if {[string match link* $net]} {
            set x [expr {$link_x - [string range $net 4 end] * 0.8}]
            horizontal m3 $x [tcl::mathfunc::max {*}$reach] $track_y($band,$net)
            via 3 $x $track_y($band,$net)
            lappend link_reach($net) $x $track_y($band,$net)
        } elseif {[string match r* $band]} {
            to_trunk $band $net [tcl::mathfunc::min {*}$reach] a
        } else {
            to_trunk $band $net [tcl::mathfunc::min {*}$reach] b
        }
    }
}
foreach net $bridged {
    to_trunk bridge $net $trunk_x($net,a) a
    to_trunk bridge $net $trunk_x($net,a) b
}
foreach net [array names link_reach] {
    lassign $link_reach($net) x y1 - y2
    vertical m4 $x $y1 $y2 0.5
}
foreach key [array names trunk_reach] {
    lassign [split $key ,] net side
    set ys $trunk_reach($key)
    vertical m4 $trunk_x($key) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.5
}

# PORT LABELS
foreach net $ports {
    set side [expr {[info exists trunk_reach($net,b)] ? "b" : "a"}]
    set y [tcl::mathfunc::max {*}$trunk_reach($net,$side)]
    set x $trunk_x($net,$side)
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.1}]]
    label $net c metal4
}

file mkdir build/layout
gds write build/layout/bgr_core.gds
quit -noprompt
