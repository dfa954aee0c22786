# Core loop OTA of maypole-ref, drawn from the kit's device generators.

# COMPENSATION (follows spice/bgr_ota.spice)
set cc_w 87.0                    ;# Cc, drawn as two parallel halves of cc_l/2 (MIM.g)
set cc_l 87.0
set rz_units 11                  ;# Rz, rppd units in series
set rz_w 1.0
set rz_l 9.4

set out_dir build/layout
file mkdir $out_dir

# PLACEMENT RULES
set ring_gap 0.5                 ;# outer tap edges of neighbouring rings, so wells and thick oxide merge
set track 0.9                    ;# channel pitch, M2 tracks and M3 trunks

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.36}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.36}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Cuts are painted after all metal, so that no later paint lands on a contact.
set cuts {}
proc via {level x y} {
    set metals {m1 m2 m3 m4 m5}
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $metals $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend ::cuts [list via$level $x $y]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc label_port {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# MOS DEVICES
# A device is placed by its centre. With doverlap the generator puts finger k at
# (k - (nf-1)/2) dx and diffusion j at (j - nf/2) dx, dx = l + 0.38, and its guard ring
# centre line 0.51 outside the end diffusions and 0.59 above and below the gate.
proc mos {name kind w l nf args} {
    set ::D($name,cell) [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf guard 1 \
        viasrc 0 viadrn 0 viagate 100 doports 0 {*}$args]
    set dx [expr {$l + 0.38}]
    set ::D($name,w) $w
    set ::D($name,nf) $nf
    set ::D($name,dx) $dx
    set ::D($name,rx) [expr {$nf * $dx / 2.0 + 0.51}]
    set ::D($name,ry) [expr {$w / 2.0 + 0.59}]
}

proc put {name x y} {
    set ::D($name,x) $x
    set ::D($name,y) $y
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $::D($name,cell) child 0 0
}

proc col {name j} { expr {$::D($name,x) + ($j - $::D($name,nf) / 2.0) * $::D($name,dx)} }
proc gate {name k} { expr {$::D($name,x) + ($k - ($::D($name,nf) - 1) / 2.0) * $::D($name,dx)} }
proc gtop {name} { expr {$::D($name,y) + $::D($name,w) / 2.0 + 0.22} }
proc gbot {name} { expr {$::D($name,y) - $::D($name,w) / 2.0 - 0.22} }
proc ringl {name} { expr {$::D($name,x) - $::D($name,rx)} }
proc ringr {name} { expr {$::D($name,x) + $::D($name,rx)} }
proc ringt {name} { expr {$::D($name,y) + $::D($name,ry)} }
proc ringb {name} { expr {$::D($name,y) - $::D($name,ry)} }

# End diffusion to its own ring
proc strap {name j} {
    if {$j == 0} {set xr [ringl $name]} else {set xr [ringr $name]}
    hwire m1 $::D($name,y) [col $name $j] $xr 0.3
}

# Via onto a vertical guard ring side, whose metal is only 0.16 wide
proc ringtap {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 1 $x $y
}

# Metal1 between two ring lines, flush with both
proc ringjoin {x y1 y2} {
    rect m1 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.08}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.08}]
}

# Metal2 from a via up or down to a gate strip, flush with the strip's far edge
proc gatestub {x y ygate} {
    set edge [expr {$ygate > $y ? $ygate + 0.145 : $ygate - 0.145}]
    rect m2 [expr {$x - 0.15}] [expr {min($y, $edge)}] [expr {$x + 0.15}] [expr {max($y, $edge)}]
    rect m2 [expr {$x - 0.45}] [expr {$ygate - 0.145}] [expr {$x + 0.45}] [expr {$ygate + 0.145}]
}

# Row of devices, tops of the rings on one line, rings joined in Metal1
proc row {names x ytop} {
    set previous ""
    foreach name $names {
        set cx [expr {$x + $::D($name,rx) + 0.15}]
        put $name $cx [expr {$ytop - $::D($name,ry)}]
        if {$previous ne ""} {
            hwire m1 $ytop [ringr $previous] [ringl $name] 0.16
        }
        set previous $name
        set x [expr {$cx + $::D($name,rx) + 0.15 + $::ring_gap}]
    }
    return [expr {$x - $::ring_gap}]
}

# PMOS, WELLS AT VDD
mos ph sg13_hv_pmos 2 1 1                          ;# XMH
mos po sg13_hv_pmos 10 1 16 conn_gates 1           ;# XMO
mos pm sg13_hv_pmos 3 9 2 conn_gates 1             ;# XMP1 | XMP2
mos pb2 sg13_hv_pmos 2 10 1                        ;# XMPB2
mos pb0 sg13_hv_pmos 8 10 2 conn_gates 1           ;# XMB0a | XMB0b
mos pb1 sg13_hv_pmos 16 10 1                       ;# XMPB1
mos pbt sg13_hv_pmos 2 10 1                        ;# XMBT
mos pt sg13_hv_pmos 8 10 2 conn_gates 1            ;# XMTa | XMTb

# INPUT PAIR, WELL AT TAIL
# 42 fingers in one diffusion: a dummy at each end, then pairs of fingers that share a
# drain in the order ABBA ABBA ..., A for XM1 and B for XM2.
mos pair sg13_hv_pmos 13 2.5 42                    ;# XM1, XM2: 20 fingers of 13 um each
set pair_units 20
set pattern {A B B A}

# NMOS, SUBSTRATE AT VSS
mos mc1 sg13_hv_nmos 10 2 1                        ;# XMC1
mos mc2 sg13_hv_nmos 10 2 1                        ;# XMC2
foreach k {1 2 3 4 5} {
    mos a$k sg13_hv_nmos 12 9.6 1                  ;# XMN1a..e
    mos b$k sg13_hv_nmos 12 9.6 1                  ;# XMN2a..e
}
mos no sg13_hv_nmos 10.8 9.6 2 conn_gates 1        ;# XMNOa, XMNOb
mos nb sg13_hv_nmos 16 9.6 5 conn_gates 1          ;# XMNBa..e
mos nt sg13_hv_nmos 2 9.6 5 conn_gates 1           ;# XMNTa..e
mos nca sg13_hv_nmos 1 9.6 4 conn_gates 1          ;# XMNCa..d

load bgr_ota
select top cell

# FLOORPLAN
set x0 85.0                      ;# left tap edge of the core rows
set yp 90.0                      ;# ring tops: PMOS row
set yn1 40.0                     ;# fold row
set yn2 22.0                     ;# bias row

set xp_end [row {ph po pm pb2 pb0 pb1 pbt pt} $x0 $yp]
set xn1_end [row {mc1 mc2 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5} $x0 $yn1]
set xn2_end [row {no nt nb} $x0 $yn2]

# nca hangs below nt, centred on it
set xs $::D(nt,x)
put nca $xs [expr {[ringb nt] - 0.15 - $ring_gap - 0.15 - $::D(nca,ry)}]
ringjoin [expr {$xs - 12.0}] [ringb nt] [ringt nca]

# pair in its own ring of substrate ties, centred over the PMOS row
set pair_x [expr {($x0 + $xp_end) / 2.0}]
set pair_sub [expr {$::D(pair,rx) + 0.15 + 0.62 + 1.0 + 0.15}]        ;# tie ring centre line
set pair_subh [expr {$::D(pair,ry) + 0.15 + 0.62 + 1.0 + 0.15}]
set yc1 [expr {$yp - 2.0 * $::D(pb1,ry) - 0.77}]                     ;# bottom of the PMOS wells
set channel1 {out x1 x2 vbc vbn pt tail}
set channel2 {f1 f2 x1 x2 vbc}
set channel3 {vbn vbc pt out}
set i 0
foreach net $channel1 { set t1($net) [expr {$yc1 - 1.0 - $i * $track}]; incr i }
set pair_y [expr {$t1(tail) - 0.6 - $pair_subh - 0.15}]
put pair $pair_x $pair_y
set i 0
foreach net $channel2 { set t2($net) [expr {$pair_y - $pair_subh - 0.15 - 1.0 - $i * $track}]; incr i }
set i 0
foreach net $channel3 { set t3($net) [expr {[ringb a1] - 1.0 - $i * $track}]; incr i }

box [format %.3fum $pair_x] [format %.3fum $pair_y] [format %.3fum $pair_x] [format %.3fum $pair_y]
sg13g2::guard_ring [expr {2.0 * $pair_sub}] [expr {2.0 * $pair_subh}] [dict merge $sg13g2::ruleset \
    {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub guard_sub_type psub diff_width 0.4}]

# Trunks beside the core
set i 0
foreach net {out x1 x2 vbc f1 f2} { set tx($net) [expr {$x0 - 6.0 + $i * $track}]; incr i }
set i 0
foreach net {tail vbn pt} { set tx($net) [expr {$xp_end + 1.6 + $i * $track}]; incr i }

# PMOS ROW WIRING
# sources at the ends to the ring, which is vdd
foreach {name j} {ph 0 po 0 po 16 pb2 0 pb0 0 pb0 2 pb1 0 pbt 0 pt 0 pt 2} { strap $name $j }

# XMH: x1 down, run up to the top edge
stack [col ph 1] $::D(ph,y) 1 3
vwire m3 [col ph 1] $::D(ph,y) $t1(x1)
vwire m2 $::D(ph,x) [gtop ph] [expr {$yp + 1.5}] 0.3
rect m2 [expr {$::D(ph,x) - 0.15}] [expr {$yp + 1.2}] [expr {$::D(ph,x) + 0.15}] [expr {$yp + 1.65}]
label_port run m2 $::D(ph,x) [expr {$yp + 1.5}]

# XMO: vdd and out buses across the fingers
set y_vdd [expr {$::D(po,y) + 2.0}]
set y_out [expr {$::D(po,y) - 2.0}]
hwire m2 $y_vdd [col po 0] [col po 16]
hwire m2 $y_out [col po 1] [col po 15]
for {set j 0} {$j <= 16} {incr j} {
    if {$j % 2 == 0} { via 1 [col po $j] $y_vdd } else { via 1 [col po $j] $y_out }
}
via 2 [col po 1] $y_out
vwire m3 [col po 1] $y_out $t1(out)
via 2 [gate po 8] [gbot po]
vwire m3 [gate po 8] [gbot po] $t1(x1)

# XMP1 | XMP2: x2 diode on the left, vdd in the middle, x1 on the right
set y_c0 [expr {$::D(pm,y) - 0.5}]
stack [col pm 0] $y_c0 1 3
gatestub [col pm 0] $y_c0 [gtop pm]
vwire m3 [col pm 0] $y_c0 $t1(x2)
set y_c1 [expr {$::D(pm,y) + 0.6}]
via 1 [col pm 1] $y_c1
hwire m2 $y_c1 [col pm 1] [ringr pm]
ringtap [ringr pm] $y_c1
set y_c2 [expr {$::D(pm,y) - 0.7}]
stack [col pm 2] $y_c2 1 3
vwire m3 [col pm 2] $y_c2 $t1(x1)

# bias mirrors from ib
stack [col pb2 1] $::D(pb2,y) 1 3
vwire m3 [col pb2 1] $::D(pb2,y) $t1(vbc)
set y_ib [expr {$::D(pb0,y) + 1.0}]
via 1 [col pb0 1] $y_ib
vwire m2 [col pb0 1] $y_ib [expr {$yp + 1.5}] 0.3
hwire m2 [gtop pb0] $::D(pb2,x) $::D(pb1,x) 0.29
rect m2 [expr {[col pb0 1] - 0.15}] [expr {$yp + 1.2}] [expr {[col pb0 1] + 0.15}] [expr {$yp + 1.65}]
label_port ib m2 [col pb0 1] [expr {$yp + 1.5}]
stack [col pb1 1] $::D(pb1,y) 1 3
vwire m3 [col pb1 1] $::D(pb1,y) $t1(vbn)

# tail source: pt diode and the tail mirror
stack [col pbt 1] $::D(pbt,y) 1 3
gatestub [col pbt 1] $::D(pbt,y) [gtop pbt]
hwire m2 [gtop pbt] $::D(pbt,x) [gate pt 1] 0.29
vwire m3 [col pbt 1] $::D(pbt,y) $t1(pt)
stack [col pt 1] $::D(pt,y) 1 3
vwire m3 [col pt 1] $::D(pt,y) $t1(tail)

# vdd label on a ring joint
rect m1 [expr {[ringr pb0] + 0.1}] [expr {$yp - 0.08}] [expr {[ringl pb1] - 0.1}] [expr {$yp + 0.08}]
label_port vdd m1 [expr {([ringr pb0] + [ringl pb1]) / 2.0}] $yp

# INPUT PAIR WIRING
set y_tail [expr {$pair_y + 3.0}]
set y_f1 [expr {$pair_y - 0.5}]
set y_f2 [expr {$pair_y - 3.5}]
hwire m2 $y_tail [ringl pair] $tx(tail)
hwire m2 $y_f1 $tx(f1) [col pair 40]
hwire m2 $y_f2 $tx(f2) [col pair 40]
strap pair 0
strap pair 42
ringtap [ringl pair] $y_tail
ringtap [ringr pair] $y_tail
for {set j 1} {$j <= 41} {incr j 2} { via 1 [col pair $j] $y_tail }
for {set u 0} {$u < $pair_units} {incr u} {
    set side [lindex $pattern [expr {$u % 4}]]
    set j [expr {2 * $u + 2}]
    if {$side eq "A"} { via 1 [col pair $j] $y_f1 } else { via 1 [col pair $j] $y_f2 }
    foreach k [list [expr {$j - 1}] $j] {
        if {$side eq "A"} { via 2 [gate pair $k] [gtop pair] } else { via 2 [gate pair $k] [gbot pair] }
    }
}
hwire m3 [gtop pair] [gate pair 1] [gate pair 40] 0.4
hwire m3 [gbot pair] [gate pair 1] [gate pair 40] 0.4
label_port inp m3 [gate pair 1] [gtop pair]
label_port inn m3 [gate pair 1] [gbot pair]

# dummies: gate to the ring, which is tail
set y_dummy [expr {[gtop pair] - 0.8}]
foreach {k x} [list 0 [ringl pair] 41 [ringr pair]] {
    hwire m2 [gtop pair] [gate pair $k] $x 0.29
    vwire m2 $x [gtop pair] $y_dummy 0.3
    ringtap $x $y_dummy
}

via 2 $tx(f1) $y_f1
via 2 $tx(f2) $y_f2
vwire m3 $tx(f1) $y_f1 $t2(f1)
vwire m3 $tx(f2) $y_f2 $t2(f2)
via 2 $tx(tail) $y_tail
vwire m3 $tx(tail) $y_tail $t1(tail)

# tie ring of the pair to the fold row
ringjoin $::D(b2,x) [expr {$pair_y - $pair_subh}] $yn1

# FOLD ROW WIRING
set yg [gtop mc1]
hwire m2 $yg $::D(mc1,x) $::D(mc2,x) 0.29
via 2 $::D(mc1,x) $yg
vwire m3 $::D(mc1,x) $yg $t2(vbc)
foreach {name j net} {mc1 0 x1 mc1 1 f1 mc2 0 f2 mc2 1 x2 a1 0 f1 b1 0 f2} {
    stack [col $name $j] $::D($name,y) 1 3
    vwire m3 [col $name $j] $::D($name,y) $t2($net)
}
foreach k {1 2 3 4} {
    set next [expr {$k + 1}]
    set ya [expr {$::D(a$k,y) + 2.5}]
    set yb [expr {$::D(b$k,y) - 2.5}]
    via 1 [col a$k 1] $ya
    via 1 [col a$next 0] $ya
    hwire m2 $ya [col a$k 1] [col a$next 0]
    via 1 [col b$k 1] $yb
    via 1 [col b$next 0] $yb
    hwire m2 $yb [col b$k 1] [col b$next 0]
}
strap a5 1
strap b5 1
hwire m2 [gtop a1] $::D(a1,x) $tx(vbn) 0.29
via 2 $tx(vbn) [gtop a1]

# fold row to bias row ties
ringjoin $::D(a3,x) [ringb a3] $yn2

# BIAS ROW WIRING
foreach {name j} {no 2 nb 5 nt 5 nca 4} { strap $name $j }
stack [col no 0] $::D(no,y) 1 3
vwire m3 [col no 0] $::D(no,y) $t3(out)
foreach {name k} {no 0 nt 2 nb 1} {
    via 2 [gate $name $k] [gtop $name]
    vwire m3 [gate $name $k] [gtop $name] $t3(vbn)
}
# diodes: end diffusion up to the gate strip
foreach name {nb nca} {
    set y [expr {$::D($name,y) + ($::D($name,w) > 2 ? 1.0 : 0.0)}]
    via 1 [col $name 0] $y
    gatestub [col $name 0] $y [gtop $name]
}
stack [col nca 0] $::D(nca,y) 2 3
vwire m3 [col nca 0] $::D(nca,y) $t3(vbc)
stack [col nt 0] $::D(nt,y) 1 3
vwire m3 [col nt 0] $::D(nt,y) $t3(pt)

# CHANNELS
# Metal2 runs along the channels, Metal3 up and down from the devices and in the trunks.
hwire m2 $t1(out) $tx(out) [col po 1]
hwire m2 $t1(x1) $tx(x1) [col pm 2]
hwire m2 $t1(x2) $tx(x2) [col pm 0]
hwire m2 $t1(vbc) $tx(vbc) [col pb2 1]
hwire m2 $t1(vbn) [col pb1 1] $tx(vbn)
hwire m2 $t1(pt) [col pbt 1] $tx(pt)
hwire m2 $t1(tail) [col pt 1] $tx(tail)
foreach {net x} [list out [col po 1] x1 [col ph 1] x1 [gate po 8] x1 [col pm 2] x2 [col pm 0] \
        vbc [col pb2 1] vbn [col pb1 1] pt [col pbt 1] tail [col pt 1]] {
    via 2 $x $t1($net)
}
hwire m2 $t2(f1) $tx(f1) [col a1 0]
hwire m2 $t2(f2) $tx(f2) [col b1 0]
hwire m2 $t2(x1) $tx(x1) [col mc1 0]
hwire m2 $t2(x2) $tx(x2) [col mc2 1]
hwire m2 $t2(vbc) $tx(vbc) $::D(mc1,x)
foreach {net x} [list f1 [col mc1 1] f1 [col a1 0] f2 [col mc2 0] f2 [col b1 0] \
        x1 [col mc1 0] x2 [col mc2 1] vbc $::D(mc1,x)] {
    via 2 $x $t2($net)
}
foreach net {f1 f2} { via 2 $tx($net) $t2($net) }
hwire m2 $t3(vbn) [gate no 0] $tx(vbn)
hwire m2 $t3(vbc) $tx(vbc) [col nca 0]
hwire m2 $t3(pt) [col nt 0] $tx(pt)
hwire m2 $t3(out) $tx(out) [col no 0]
foreach {net x} [list vbn [gate no 0] vbn [gate nt 2] vbn [gate nb 1] vbc [col nca 0] \
        pt [col nt 0] out [col no 0]] {
    via 2 $x $t3($net)
}

# TRUNKS
foreach net {out x1 x2 vbc} { via 2 $tx($net) $t1($net) }
foreach net {x1 x2 vbc} { via 2 $tx($net) $t2($net) }
foreach net {vbc out} { via 2 $tx($net) $t3($net) }
foreach net {vbn pt tail} { via 2 $tx($net) $t1($net) }
foreach net {vbn pt} { via 2 $tx($net) $t3($net) }
vwire m3 $tx(out) $t1(out) $t3(out)
vwire m3 $tx(x2) $t1(x2) $t2(x2)
vwire m3 $tx(vbc) $t1(vbc) $t3(vbc)
vwire m3 $tx(vbn) $t1(vbn) $t3(vbn)
vwire m3 $tx(pt) $t1(pt) $t3(pt)
label_port out m3 $tx(out) $t3(out)

# COMPENSATION
# Cc halves stacked with joined plates: Metal5 bottom plate is cz, TopMetal1 top plate is out.
set cc_half [expr {$cc_l / 2.0}]
set cc_cell [magic::gencell_makecell sg13g2::cap_cmim w $cc_w l $cc_half wmax $cc_w lmax $cc_half doports 0]
set cc_pitch [expr {$cc_half + 2.0}]
set cc_x [expr {$tx(out) - 2.2 - ($cc_w / 2.0 + 0.6)}]
set cc_top [expr {$yp + 0.5}]
set cc_y1 [expr {$cc_top - ($cc_half / 2.0 + 0.6)}]
set cc_y2 [expr {$cc_y1 - $cc_pitch}]
box [format %.3fum $cc_x] [format %.3fum $cc_y1] [format %.3fum $cc_x] [format %.3fum $cc_y1]
getcell $cc_cell child 0 0
box [format %.3fum $cc_x] [format %.3fum $cc_y2] [format %.3fum $cc_x] [format %.3fum $cc_y2]
getcell $cc_cell child 0 0
set cc_mid [expr {($cc_y1 + $cc_y2) / 2.0}]
rect m5 [expr {$cc_x - 10.0}] [expr {$cc_mid - 1.0}] [expr {$cc_x + 10.0}] [expr {$cc_mid + 1.0}]
rect m6 [expr {$cc_x + 20.0}] [expr {$cc_y2}] [expr {$cc_x + 24.0}] [expr {$cc_y1}]

# top plate down to the out trunk
set y_cc [expr {$cc_mid + 10.0}]
set cc_right [expr {$cc_x + $cc_w / 2.0 - 0.2}]
rect m6 [expr {$cc_right - 2.0}] [expr {$y_cc - 1.0}] [expr {$tx(out) + 0.8}] [expr {$y_cc + 1.0}]
rect m5 [expr {$tx(out) - 0.5}] [expr {$y_cc - 0.5}] [expr {$tx(out) + 0.5}] [expr {$y_cc + 0.5}]
lappend cuts [list via5 $tx(out) $y_cc 0.31]
stack $tx(out) $y_cc 3 5

# Rz: units in a row ending next to the trunks, one dummy at each end
set rz_cell [magic::gencell_makecell sg13g2::rppd w $rz_w l $rz_l guard 0 bar 0 vias 0 doports 0]
set rz_pitch 2.0
set rz_half [expr {$rz_l / 2.0 + 0.28}]                 ;# body centre to end contact centre
set rz_poly [expr {$rz_l / 2.0 + 0.43}]
set rz_y [expr {$cc_y2 - $cc_half / 2.0 - 0.6 - 1.5 - $rz_half - 0.6}]
set rz_x0 [expr {$tx(out) - 3.0 - ($rz_units + 1) * $rz_pitch}]
set extblock {}
for {set i 0} {$i < $rz_units + 2} {incr i} {
    set x [expr {$rz_x0 + $i * $rz_pitch}]
    box [format %.3fum $x] [format %.3fum $rz_y] [format %.3fum $x] [format %.3fum $rz_y]
    getcell $rz_cell child 0 0
    lappend extblock [list [expr {$x - $rz_w / 2.0 - 0.18}] [expr {$rz_y - $rz_poly - 0.18}] \
        [expr {$x + $rz_w / 2.0 + 0.18}] [expr {$rz_y + $rz_poly + 0.18}]]
}
set rz_top [expr {$rz_y + $rz_half}]
set rz_bot [expr {$rz_y - $rz_half}]
for {set k 0} {$k < $rz_units - 1} {incr k} {
    set x [expr {$rz_x0 + ($k + 1) * $rz_pitch}]
    set y [expr {$k % 2 == 0 ? $rz_bot : $rz_top}]
    hwire m1 $y $x [expr {$x + $rz_pitch}] 0.16
}

# cz: first unit's top end up to the bottom plate
set x [expr {$rz_x0 + $rz_pitch}]
set y [expr {$rz_top + 0.5}]
rect m1 [expr {$x - 0.3}] [expr {$rz_top - 0.08}] [expr {$x + 0.3}] [expr {$y + 0.2}]
stack $x $y 1 5
rect m5 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$cc_y2 - $cc_half / 2.0}]

# x1: last unit's free end to the x1 trunk
set x [expr {$rz_x0 + $rz_units * $rz_pitch}]
set y_free [expr {($rz_units - 2) % 2 == 0 ? $rz_top : $rz_bot}]
set y [expr {$y_free + ($y_free > $rz_y ? 0.5 : -0.5)}]
rect m1 [expr {$x - 0.3}] [expr {min($y_free, $y) - 0.2}] [expr {$x + 0.3}] [expr {max($y_free, $y) + 0.2}]
via 1 $x $y
hwire m2 $y $x $tx(x1)
via 2 $tx(x1) $y
vwire m3 $tx(x1) $t1(x1) $y

# dummies and the vss tie along the bottom
set y_vss [expr {$rz_bot - 1.2}]
foreach i [list 0 [expr {$rz_units + 1}]] {
    set x [expr {$rz_x0 + $i * $rz_pitch}]
    vwire m1 $x $rz_top $y_vss 0.3
}
set x_tie [expr {$x0 - 0.8}]
hwire m1 $y_vss $rz_x0 $x_tie 0.3
set y_tie [expr {$::D(no,y) - 3.0}]
vwire m1 $x_tie $y_vss $y_tie 0.3
hwire m1 $y_tie $x_tie [ringl no] 0.3
label_port vss m1 $x_tie $y_vss

# CUTS
foreach cut $cuts {
    lassign $cut type x y size
    if {$size eq ""} {set size 0.1}
    rect $type [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

# EXTBLOCK OVER RPPD
# Magic writes no EXTBlock (111/0), so the boxes go into a small GDS cell of their own,
# which is read back read-only and placed at the origin.
proc gds_record {type data} {
    return [binary format SS [expr {[string length $data] + 4}] $type]$data
}
proc gds_boxes {path name layer boxes} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [gds_record 0x0002 [binary format S 600]]
    append data [gds_record 0x0102 $stamp] [gds_record 0x0206 "EXTB"]
    append data [gds_record 0x0305 [binary decode hex 3E4189374BC6A7EF3944B82FA09B5A51]]
    if {[string length $name] % 2} {append name "\0"}
    append data [gds_record 0x0502 $stamp] [gds_record 0x0606 $name]
    foreach b $boxes {
        lassign [lmap v $b {expr {round($v * 1000)}}] x1 y1 x2 y2
        append data [gds_record 0x0800 ""] [gds_record 0x0D02 [binary format S $layer]]
        append data [gds_record 0x0E02 [binary format S 0]]
        append data [gds_record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [gds_record 0x1100 ""]
    }
    append data [gds_record 0x0700 ""] [gds_record 0x0400 ""]
    set f [open $path wb]
    puts -nonewline $f $data
    close $f
}
gds_boxes $out_dir/bgr_ota_extblock.gds bgr_ota_extblock 111 $extblock
gds readonly true
gds rescale false
gds read $out_dir/bgr_ota_extblock.gds
load bgr_ota
box 0 0 0 0
getcell bgr_ota_extblock child 0 0

# OUTPUT
select top cell
puts "bgr_ota: [box size] (internal units)"
gds write $out_dir/bgr_ota.gds
quit -noprompt
