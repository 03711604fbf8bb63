drc off
snap internal
load int1 -force

set mos_options {viasrc 0 viadrn 0 viagate 0 botc 0 guard 0}
set res_options {bar 0 guard 0 vias 0}
set grid 0.005

# PRIMITIVES (um)
proc snap_um {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

# Pins sit on a 10 nm grid, so that a cut centred on one stays on the 5 nm grid.
proc on_grid {value} {
    return [expr {round($value / 0.01) * 0.01}]
}

proc um {value} {
    return "[snap_um $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# One cut of via1 to via4, centred on x y
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc m1_pad {x y} {
    rect metal1 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
}

proc via1_pad {x y} {
    m1_pad $x $y
    cut via1 $x $y
}

# Metal1 up to a via3 cut, which the metal4 stub covers
proc stack14 {x y} {
    via1_pad $x $y
    rect metal2 [expr {$x - 0.11}] [expr {$y - 0.35}] [expr {$x + 0.11}] [expr {$y + 0.35}]
    cut via2 $x $y
    rect metal3 [expr {$x - 0.11}] [expr {$y - 0.35}] [expr {$x + 0.11}] [expr {$y + 0.35}]
    cut via3 $x $y
}

# DEVICES
array set cell_box {}
array set cell_ports {}
array set pins {}

proc child_geometry {def} {
    if {[info exists ::cell_box($def)]} { return }
    load $def
    select top cell
    set ::cell_box($def) [box values]
    set ports {}
    set index [port first]
    while {$index >= 0} {
        set name [port $index name]
        findlabel $name
        set b [box values]
        dict set ports $name [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
                                   [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
        set index [port $index next]
    }
    set ::cell_ports($def) $ports
    load int1
}

# Places a generated device with its lower left corner at x y and returns
# {llx lly urx ury ports}, ports in the coordinates of int1
proc device {name generator parameters x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    set b [box values]
    set def [instance list celldef $name]
    select clear
    child_geometry $def
    set c $::cell_box($def)
    set dx [expr {[lindex $b 0] - [lindex $c 0]}]
    set dy [expr {[lindex $b 1] - [lindex $c 1]}]
    set ports {}
    dict for {port xy} $::cell_ports($def) {
        dict set ports $port [list [on_grid [expr {[lindex $xy 0] + $dx}]] \
                                   [on_grid [expr {[lindex $xy 1] + $dy}]]]
    }
    return [list {*}$b $ports]
}

# A terminal's pad is chosen by the layer its stub leaves on: 1 (a metal1
# strap), 2 (metal2 from a via1 pad) or 4 (metal4 from a stack).
proc terminal {key net x y layer} {
    switch $layer {
        1 { m1_pad $x $y }
        2 { via1_pad $x $y }
        4 { stack14 $x $y }
    }
    set ::pins($key) [list $net $x $y $layer]
}

# A MOS of one finger, drain left and source right. The gate is carried on
# metal1 from its contact to a pad right of the source.
proc mos {name type w l x y nets layers} {
    lassign $nets drain gate source
    lassign [device $name sg13_lv_$type [list w $w l $l nf 1 {*}$::mos_options] $x $y] \
        llx lly urx ury ports
    lassign [dict get $ports D] xd yd
    lassign [dict get $ports S] xs ys
    lassign [dict get $ports G] xg yg
    # On a narrow device the gate's run is lifted clear of the source contact,
    # and the drain and source pads move down.
    set yj $yg
    set band {-0.08 0.08}
    if {$yg - $yd < 0.35} {
        set yj [expr {$yg + 0.08}]
        set band {-0.04 0.2}
    }
    set yd [expr {min($yd, $yg - 0.415)}]
    set ys [expr {min($ys, $yg - 0.415)}]
    # On a wide finger the drain and source pads sit at the end of the contact
    # column that faces their strap, which shortens the stubs. A layer given as
    # 4u is a metal4 stub that goes up.
    if {$w >= 2.0} {
        set ends {}
        foreach y [list $yd $ys] spec [list [lindex $layers 0] [lindex $layers 2]] {
            if {$spec eq "2" || $spec eq "4u"} {
                lappend ends [expr {min($y + $w / 2.0 - 0.5, $yg - 0.415)}]
            } else {
                lappend ends [expr {$y - $w / 2.0 + 0.5}]
            }
        }
        lassign $ends yd ys
    }
    set xv [expr {$xs + 0.6}]
    rect metal1 $xg [expr {$yg + [lindex $band 0]}] [expr {$xv + 0.155}] [expr {$yg + [lindex $band 1]}]
    foreach term {D G S} net [list $drain $gate $source] px [list $xd $xv $xs] \
            py [list $yd $yj $ys] layer $layers {
        terminal $name.$term $net $px [on_grid $py] [string index $layer 0]
    }
    return [expr {max($urx + 0.6, $xv + 0.755)}]
}

# Finger pitch of a one-finger MOS placed by mos
proc pitch {type l} {
    return [expr {$l + ($type eq "nmos" ? 1.885 : 2.195)}]
}

# A row of MOS from x, each spec {name type w l nets layers}. Returns the end.
proc mos_row {x y specs} {
    foreach spec $specs {
        lassign $spec name type w l nets layers
        set x [mos $name $type $w $l $x $y $nets $layers]
    }
    return $x
}

proc row_width {specs} {
    set width 0.0
    foreach spec $specs {
        set width [expr {$width + [pitch [lindex $spec 1] [lindex $spec 3]]}]
    }
    return [expr {$width - 0.6}]
}

# An rppd standing at x y, R1 (top) on the first net and R2 (bottom) on the second
proc res {name l x y nets layers {w 0.5}} {
    lassign [device $name rppd [list w $w l $l {*}$::res_options] $x $y] llx lly urx ury ports
    lassign [dict get $ports R1] x1 y1
    lassign [dict get $ports R2] x2 y2
    if {$y1 < $y2} {
        lassign [list $x1 $y1 $x2 $y2] x2 y2 x1 y1
    }
    terminal $name.T [lindex $nets 0] $x1 $y1 [lindex $layers 0]
    terminal $name.B [lindex $nets 1] $x2 $y2 [lindex $layers 1]
}

# WIRING
# A stub runs from a pin to a metal3 strap at y, on the pin's own layer.
proc stub {key y} {
    lassign $::pins($key) net x py layer
    set y1 [expr {min($py, $y) - 0.145}]
    set y2 [expr {max($py, $y) + 0.145}]
    # a stub onto a strap at its own height still needs the minimum area
    if {$y2 - $y1 < 0.6} {
        set y1 [expr {($y1 + $y2) / 2.0 - 0.3}]
        set y2 [expr {$y1 + 0.6}]
    }
    switch $layer {
        2 {
            rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            cut via2 $x $y
        }
        4 {
            rect metal4 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            cut via3 $x $y
        }
        default { error "$key has no stub layer" }
    }
    return $x
}

# A metal3 strap at y through the pins given, and on to the x values given
proc strap {net y keys {reach {}}} {
    set xs $reach
    foreach key $keys {
        if {[lindex $::pins($key) 0] ne $net} {
            error "$key is on [lindex $::pins($key) 0], not $net"
        }
        lappend xs [stub $key $y]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect metal3 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# The pins of a net on the devices given
proc on {net devices} {
    set keys {}
    foreach device $devices {
        foreach key [lsort [array names ::pins $device.*]] {
            if {[lindex $::pins($key) 0] eq $net} {
                lappend keys $key
            }
        }
    }
    return $keys
}

proc pin_x {key} { return [lindex $::pins($key) 1] }
proc pin_y {key} { return [lindex $::pins($key) 2] }

# A vertical on metal2 or metal4 with a via onto the metal3 at each y given
proc riser {layer x ys {half 0.13}} {
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    rect metal$layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach y $ys {
        cut [expr {$layer == 2 ? "via2" : "via3"}] $x $y
    }
}

# A metal1 strap between resistor heads at one height
proc m1_strap {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 0.155}] [expr {$y - 0.155}] [expr {max($x1, $x2) + 0.155}] [expr {$y + 0.155}]
}

proc label_port {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# TAPS
# A tap strip from x1 to x2 at y, 1 um high, its pin at pin_x
proc tap {name kind x1 x2 y net layer pin_x} {
    rect $kind $x1 $y $x2 [expr {$y + 1.0}]
    rect ${kind}c [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.9}]
    terminal $name.T $net $pin_x [expr {$y + 0.5}] $layer
}

proc well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# OTA1
# Rows from the bottom: second stage with its cascodes (o4), loads (o3), input
# pair in its own well (o2) and the PMOS mirrors on vdd (o1). The P half is
# left of x = 0, the N half right. Each channel's straps are listed bottom up.
set o4 {}
foreach i {1 2} { lappend o4 [list M4P$i nmos 1.2 2.4 {o1p cmgate vss} {2 2 4}] }
foreach i {1 2 3 4} { lappend o4 [list MCP$i nmos 8 0.5 {x1p ncas m5p} {2 2 2}] }
foreach i {1 2} { lappend o4 [list M5P$i nmos 8 1 {m5p o1p vss} {2 2 4}] }
lappend o4 {MNC nmos 0.5 6 {ncas ncas vss} {2 2 4}}
foreach i {1 2} { lappend o4 [list M5N$i nmos 8 1 {m5n o1n vss} {2 2 4}] }
foreach i {1 2 3 4} { lappend o4 [list MCN$i nmos 8 0.5 {x1n ncas m5n} {2 2 2}] }
foreach i {1 2} { lappend o4 [list M4N$i nmos 1.2 2.4 {o1n cmgate vss} {2 2 4}] }

# Loads in common centroid with the bias diode in the middle: P N N B P P N
set o3 {}
foreach name {M3P1 M3N1 M3N2 MNB M3P2 M3P3 M3N3} {
    set net [dict get {P o1p N o1n B nbias} [string index $name 2]]
    lappend o3 [list $name nmos 7.8 10 [list $net nbias vss] {2 2 4}]
}

# Input pair ABBA four times, with a dummy at each end on the tail
set o2 [list {DPL pmos 8 1 {tail tail tail} {2 2 2}}]
set index 0
foreach side {P N N P P N N P P N N P P N N P} {
    incr index
    if {$side eq "P"} {
        lappend o2 [list M1P$index pmos 8 1 {o1p gatep tail} {4 2 2}]
    } else {
        lappend o2 [list M1N$index pmos 8 1 {o1n gaten tail} {4 2 2}]
    }
}
lappend o2 {DPR pmos 8 1 {tail tail tail} {2 2 2}}

set o1 {}
foreach i {1 2 3 4 5 6 7 8 9 10} { lappend o1 [list M6P$i pmos 5 2 {x1p ibias vdd} {4 2 2}] }
foreach i {1 2 3 4} { lappend o1 [list MT$i pmos 5 2 {tail ibias vdd} {4 2 2}] }
lappend o1 {MB1 pmos 5 2 {ibias ibias vdd} {2 2 2}}
lappend o1 {MBC pmos 1.25 2 {ncas ibias vdd} {4 2 2}}
lappend o1 {MBN pmos 5 2 {nbias ibias vdd} {4 2 2}}
lappend o1 {MB2 pmos 5 2 {ibias ibias vdd} {2 2 2}}
foreach i {5 6 7 8} { lappend o1 [list MT$i pmos 5 2 {tail ibias vdd} {4 2 2}] }
foreach i {1 2 3 4 5 6 7 8 9 10} { lappend o1 [list M6N$i pmos 5 2 {x1n ibias vdd} {4 2 2}] }

proc names {specs} { return [lmap spec $specs {lindex $spec 0}] }

set o4_x [expr {-[row_width $o4] / 2.0}]
set o3_x [expr {-[row_width $o3] / 2.0}]
set o2_x [expr {-[row_width $o2] / 2.0}]
# o1 sits 0.3 um left of centre, so that the drain stub of M6N7 clears the
# x1n riser (V3.b).
set o1_x [expr {-[row_width $o1] / 2.0 - 0.3}]
set o4_end [mos_row $o4_x 2.8 $o4]
set o3_end [mos_row $o3_x 18.6 $o3]
set o2_end [mos_row $o2_x 30.4 $o2]
set o1_end [mos_row $o1_x 47.2 $o1]

# Zero resistors at the edges, each as two 16.5 um pieces joined at the top:
# o1 at the inner piece's foot on the o1 strap, z at the outer one's.
res RZP1 16.5 -48.9 12.9 {rzp o1p} {1 4} 1.0
res RZP2 16.5 -50.8 12.9 {rzp zp} {1 4} 1.0
res RZN1 16.5 47.9 12.9 {rzn o1n} {1 4} 1.0
res RZN2 16.5 49.8 12.9 {rzn zn} {1 4} 1.0
m1_strap [pin_x RZP1.T] [pin_x RZP2.T] [pin_y RZP1.T]
m1_strap [pin_x RZN1.T] [pin_x RZN2.T] [pin_y RZN1.T]

# taps and wells
tap TO4 ptap [expr {$o4_x - 0.5}] [expr {$o4_end - 0.1}] 1.1 vss 4 [expr {$o4_x}]
tap TO3 ptap [expr {$o3_x - 0.5}] [expr {$o3_end - 0.1}] 16.9 vss 4 [expr {$o3_x}]
tap TO2 ntap [expr {$o2_x - 2.0}] [expr {$o2_end - 0.5}] 39.6 tail 2 [expr {$o2_x - 1.5}]
well [expr {$o2_x - 2.5}] 30.4 [expr {$o2_end}] 41.9
tap TO1 ntap [expr {$o1_x + 0.6}] [expr {$o1_end - 0.9}] 53.4 vdd 2 [expr {$o1_x + 1.1}]
well [expr {$o1_x - 0.6}] 46.9 [expr {$o1_end}] 54.8

# channel under o4
strap vss 0.6 [concat [on vss [names $o4]] TO4.T] {-0.6}
# channel between o4 and o3
set half_p {M4P1 M4P2 MCP1 MCP2 MCP3 MCP4 M5P1 M5P2}
set half_n {M5N1 M5N2 MCN1 MCN2 MCN3 MCN4 M4N1 M4N2}
strap m5p 12.2 [on m5p $half_p]
strap m5n 12.2 [on m5n $half_n]
strap o1p 13.0 [concat [on o1p $half_p] RZP1.B] {-46.6}
strap o1n 13.0 [concat [on o1n $half_n] RZN1.B] {46.6}
strap x1p 13.8 [on x1p $half_p] {-51.5}
strap x1n 13.8 [on x1n $half_n] {51.5}
strap ncas 14.6 [on ncas [names $o4]] {-35.25 35.25}
strap cmgate 15.4 [on cmgate [names $o4]]
strap vss 16.2 [concat [on vss [names $o3]] TO3.T] {-0.6}
# channel between o3 and o2
strap o1p 27.8 [concat [on o1p [names $o3]] [on o1p [names $o2]]] {-46.6}
strap nbias 28.6 [on nbias [names $o3]] {-36.0 36.0}
strap o1n 29.4 [concat [on o1n [names $o3]] [on o1n [names $o2]]] {46.6}
# channel between o2 and o1
strap gatep 42.6 [on gatep [names $o2]]
strap gaten 43.4 [on gaten [names $o2]]
strap tail 44.2 [concat [on tail [names $o2]] [on tail [names $o1]] TO2.T]
strap x1p 45.0 [on x1p [names $o1]] {-51.5}
strap x1n 45.0 [on x1n [names $o1]] {51.5}
strap ncas 45.8 [on ncas [names $o1]] {-35.25 35.25}
strap nbias 46.5 [on nbias [names $o1]] {-36.0 36.0}
# channel over o1
strap vdd 55.6 [concat [on vdd [names $o1]] TO1.T] {1.35}
strap ibias 56.4 [on ibias [names $o1]]

riser 4 -46.6 {13.0 27.8}
riser 4 46.6 {13.0 29.4}
# the bias risers come in mirrored pairs, so both halves pass the same ones
foreach s {-1 1} {
    riser 4 [expr {$s * 35.25}] {14.6 45.8}
    riser 4 [expr {$s * 36.0}] {-17.8 28.6 46.5}
}
label_port gatep metal3 [expr {[pin_x M1P1.G]}] 42.6
label_port gaten metal3 [expr {[pin_x M1N2.G]}] 43.4
label_port cmgate metal3 [pin_x M4P1.G] 15.4
label_port ibias metal3 [pin_x MB1.G] 56.4

# MIM CAPACITORS
# A top plate is taken up on TopMetal1 to a via onto Metal5 above the
# capacitor. An active plate lands on an island cut out of the bottom-plate
# sheet, with a pin under it. A dummy lands on the sheet itself, so both
# its plates are on the bottom-plate net.
proc top_plate {key net xi top {layer 4}} {
    set y5 [expr {$top + 2.19}]
    set y4 [expr {$top + 0.73}]
    # the hole goes first, because erasing Metal5 also removes a via on it
    if {$net ne ""} {
        clear metal5 [expr {$xi - 0.8}] $top [expr {$xi + 0.8}] [expr {$y5 + 1.0}]
        rect metal5 [expr {$xi - 0.5}] [expr {$top + 0.3}] [expr {$xi + 0.5}] [expr {$y5 + 0.5}]
        cut via4 $xi $y4
        rect metal4 [expr {$xi - 0.15}] [expr {$y4 - 0.15}] [expr {$xi + 0.15}] [expr {$y4 + 0.15}]
        # a unit's pin goes on down to metal2, whose risers couple less to the sheet
        if {$layer == 2} {
            rect metal4 [expr {$xi - 0.2}] [expr {$y4 - 0.2}] [expr {$xi + 0.2}] [expr {$y4 + 0.2}]
            cut via3 $xi $y4
            rect metal3 [expr {$xi - 0.11}] [expr {$y4 - 0.35}] [expr {$xi + 0.11}] [expr {$y4 + 0.35}]
            cut via2 $xi $y4
        }
        set ::pins($key) [list $net $xi $y4 $layer]
    }
    rect metal6 [expr {$xi - 0.82}] [expr {$top - 1.6}] [expr {$xi + 0.82}] [expr {$y5 + 0.63}]
    rect via5 [expr {$xi - 0.31}] [expr {$y5 - 0.31}] [expr {$xi + 0.31}] [expr {$y5 + 0.31}]
}

# Code of each inner unit (D: dummy), bottom row first, in common centroid
set bank_codes {
    {1 3 2 3}
    {3 D 3 2}
    {2 3 0 3}
    {3 2 3 1}
}
# Pins of one column are offset by row, so that their metal2 risers pass each
# other. The TopMetal1 strips stay inside the units' own plates (TM1.a).
set row_offsets {-0.9 -0.3 0.3 0.9}

# One bank on one Metal5 sheet (the output): from the OTA outwards its
# compensation capacitor, the 6 x 6 units (4 x 4 inside a ring of dummies) and
# the feedback capacitor. s is -1 on the P side, +1 on the N side.
set bank_y -2.0
proc bank {side s out vg comp_top} {
    set y0 $::bank_y
    set inner [expr {$s * 50.9}]
    set far [expr {$s * 160.5}]
    set top_y [expr {$y0 + 5 * 9.0 + 2 * 2.57}]
    rect metal5 $inner $y0 $far [expr {$top_y + 3.2}]

    # units
    set unit_x [expr {$s * 76.3}]
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set xc [expr {$unit_x + $s * (2.57 + $c * 6.0)}]
            set yc [expr {$y0 + 2.57 + $r * 9.0}]
            set code D
            set dx 0.0
            if {$r >= 1 && $r <= 4 && $c >= 1 && $c <= 4} {
                set code [lindex $::bank_codes [expr {$r - 1}] [expr {$c - 1}]]
                set dx [expr {$s * [lindex $::row_offsets [expr {$r - 1}]]}]
            }
            device C${side}_${r}_$c cap_cmim {w 3.939 l 3.939} \
                [expr {$xc - 2.57}] [expr {$yc - 2.57}]
            if {$code eq "D"} {
                top_plate {} "" $xc [expr {$yc + 2.57}]
            } else {
                top_plate U$side$r$c.T ${side}_b$code [expr {$xc + $dx}] [expr {$yc + 2.57}] 2
            }
        }
    }

    # feedback capacitor, painted because the generator stops at 30 um
    set fh 22.633
    set fx [expr {$s * (113.44 + 0.6 + $fh)}]
    set fy [expr {$y0 + 0.6 + $fh}]
    rect metal5 [expr {$fx - $fh - 0.6}] [expr {$fy - $fh - 0.6}] [expr {$fx + $fh + 0.6}] [expr {$fy + $fh + 0.6}]
    rect mimcap [expr {$fx - $fh}] [expr {$fy - $fh}] [expr {$fx + $fh}] [expr {$fy + $fh}]
    rect mimcapcontact [expr {$fx - $fh + 0.2}] [expr {$fy - $fh + 0.2}] [expr {$fx + $fh - 0.2}] [expr {$fy + $fh - 0.2}]
    # its pin on the side of the units, nearer the switches
    top_plate CF$side.T $vg [on_grid [expr {$fx - $s * 21.0}]] [expr {$fy + $fh + 0.6}]

    # compensation capacitor
    set cc_x [expr {$s > 0 ? 52.3 : -75.5}]
    device CC$side cap_cmim {w 22 l 22} $cc_x $y0
    top_plate CC$side.T $comp_top [expr {$cc_x + 11.6}] [expr {$y0 + 23.2}]
}

bank p -1 x1p vg1p zp
bank n 1 x1n vg1n zn

# output sheets onto the x1 risers
foreach s {-1 1} {
    set x [expr {$s * 51.5}]
    foreach y {0.0 10.0 20.0 30.0 40.0} {
        cut via4 $x $y
    }
}

# zero resistor to compensation capacitor, under the sheet
strap zp [pin_y RZP2.B] {RZP2.B CCp.T}
strap zn [pin_y RZN2.B] {RZN2.B CCn.T}

# Lower left corner of a device drawn at xp on the P side, on side s
proc mirror_x {xp width s} {
    return [expr {$s < 0 ? $xp : -$xp - $width}]
}

# BANK SWITCHES
# Over each bank's units: per bit the switch to the virtual ground, the park
# switch and the inverter's NMOS, with the inverters' PMOS in a well above.
proc bank_switches {side s vg} {
    set devices {}
    foreach bit {0 1 2 3} w {0.5 0.5 1 2} {
        set xg [expr {-104.0 + 6.045 * $bit}]
        mos MS$side$bit nmos $w 0.13 [mirror_x $xg 0.81 $s] 55.6 \
            [list ${side}_b$bit c$bit $vg] {4 2 2}
        mos MK$side$bit nmos 0.5 0.13 [mirror_x [expr {$xg + 2.015}] 0.81 $s] 55.6 \
            [list ${side}_b$bit ${side}_k$bit vss] {4 2 2}
        mos MIN$side$bit nmos 0.5 0.13 [mirror_x [expr {$xg + 4.03}] 0.81 $s] 55.6 \
            [list ${side}_k$bit c$bit vss] {2 2 2}
        mos MIP$side$bit pmos 1 0.13 [mirror_x [expr {$xg + 2.0}] 1.43 $s] 64.8 \
            [list ${side}_k$bit c$bit vdd] {4 4 2}
        lappend devices MS$side$bit MK$side$bit MIN$side$bit MIP$side$bit
    }
    set x1 [mirror_x -108.0 3.0 $s]
    tap TB$side ptap $x1 [expr {$x1 + 3.0}] 55.6 vss 2 [expr {$s * 107.5}]
    set x1 [mirror_x -103.5 20.1 $s]
    tap TW$side ntap $x1 [expr {$x1 + 20.1}] 67.0 vdd 2 [expr {$s * 103.0}]
    set x1 [mirror_x -104.6 23.2 $s]
    well $x1 64.6 [expr {$x1 + 23.2}] 68.4
    set x1 [mirror_x -79.6 2.0 $s]
    tap TC$side ptap $x1 [expr {$x1 + 2.0}] 55.6 vss 2 [expr {$s * 78.1}]

    # unit risers and switches onto the code straps over the sheet
    set units [lmap key [array names ::pins U$side*] {string range $key 0 end-2}]
    foreach bit {0 1 2 3} {
        strap ${side}_b$bit [expr {52.2 + 0.8 * $bit}] \
            [concat [on ${side}_b$bit $units] [on ${side}_b$bit [list MS$side$bit MK$side$bit]]]
        strap ${side}_k$bit 60.6 [on ${side}_k$bit $devices]
    }
    strap $vg 59.8 [concat [on $vg $devices] CF$side.T] [list [expr {$s * 73.5}]]
    return $devices
}
set switches_p [bank_switches p -1 vg1p]
set switches_n [bank_switches n 1 vg1n]

# BIAS STRINGS
# Eight pieces of 57.3 um for the four 114.6 um resistors, between the bank
# switches and the trim strings, with a dummy at each end. The pieces
# alternate, so that both ends of the string are at the bottom.
proc piece_nets {nodes j top_joins_even} {
    set a [lindex $nodes $j]
    set b [lindex $nodes [expr {$j + 1}]]
    if {($j % 2 == 0) == $top_joins_even} {
        return [list $b $a]
    }
    return [list $a $b]
}

# Metal1 straps joining pieces j and j+1 of a string at their shared end
proc join_string {names top_joins_even} {
    for {set j 0} {$j < [llength $names] - 1} {incr j} {
        set end [expr {(($j % 2 == 0) == $top_joins_even) ? "T" : "B"}]
        set a [lindex $names $j].$end
        set b [lindex $names [expr {$j + 1}]].$end
        m1_strap [pin_x $a] [pin_x $b] [pin_y $a]
    }
}

# A dummy resistor with its two heads joined on its outer side and tied to vss
# there (pin <name>.V, a via1 pad at tie_y, by default the bottom head's height).
# A dummy left floating makes a node with no DC path, and the operating point
# then needs gmin stepping.
proc dummy_res {name l x y outer {tie_y ""}} {
    res $name $l $x $y {vss vss} {1 1}
    set xs [expr {[pin_x $name.T] + $outer * 0.85}]
    rect metal1 [expr {$xs - 0.155}] [pin_y $name.B] [expr {$xs + 0.155}] [pin_y $name.T]
    m1_strap $xs [pin_x $name.B] [pin_y $name.B]
    m1_strap $xs [pin_x $name.T] [pin_y $name.T]
    if {$tie_y eq ""} { set tie_y [pin_y $name.B] }
    terminal $name.V vss $xs $tie_y 2
}

proc bias_string {side s vg} {
    set nodes [list $vg]
    for {set j 1} {$j < 8} {incr j} { lappend nodes rvg${side}_$j }
    lappend nodes vss
    set names {}
    dummy_res RVD${side}0 57.298 [mirror_x -72.0 0.5 $s] 66.0 $s
    for {set j 0} {$j < 8} {incr j} {
        set layers {1 1}
        if {$j == 0} { set layers {1 4} }
        if {$j == 7} { set layers {1 2} }
        res RVG$side$j 57.298 [mirror_x [expr {-70.0 + 2.0 * $j}] 0.5 $s] 66.0 \
            [piece_nets $nodes $j 1] $layers
        lappend names RVG$side$j
    }
    dummy_res RVD${side}1 57.298 [mirror_x -54.0 0.5 $s] 66.0 [expr {-$s}]
    join_string $names 1
    strap $vg 65.3 [list RVG${side}0.B] [list [expr {$s * 73.5}]]
    foreach dummy [list RVD${side}0 RVD${side}1] {
        set x [pin_x $dummy.V]
        rect metal2 [expr {$x - 0.13}] [expr {59.0 - 0.145}] [expr {$x + 0.13}] [expr {[pin_y $dummy.V] + 0.2}]
        cut via2 $x 59.0
    }
}
bias_string p -1 vg1p
bias_string n 1 vg1n

# TRIM STRINGS
# Each side's Rin (bank A) and Rdac (bank B) strings, interleaved unit by unit,
# in two rows: the fifteen 15.0 um units above their five switches, and the
# fixed part above them as eight pieces of 36.8 um (two for each 73.5 um
# resistor). B stands 1 um higher than A, so that A's metal1 straps pass under
# B's heads at the bottom and B's over A's at the top. The node of each switch
# is dropped on metal2 from the middle of its strap to the switch below.
# Local x runs from the outer end, and s is +1 on the P side and -1 on the N side.
set trim_switch_y 91.0
set unit_y 102.7
set fixed_y 120.7
set unit_l 14.953
set fixed_l 36.7605
# switch strap levels: A's nodes alternate on la1 and la2, B's on lb1 and lb2
set lb2 100.5
set lb1 101.1
set la2 101.7
set la1 102.3

proc trim {side s ox top_a top_b vg} {
    set gx [list apply {{ox s x} {expr {$ox + $s * $x}}} $ox $s]
    set banks [list [list A $top_a 0.0] [list B $top_b 1.0]]

    # unit row: A at positions 1, 3 .. 29, B at 2, 4 .. 30, dummies at 0 and 31
    dummy_res ${side}UD0 $::unit_l [expr {[{*}$gx 0.25] - 0.25}] $::unit_y [expr {-$s}]
    foreach bank $banks {
        lassign $bank tag top lift
        set nodes [list ${side}${tag}_n5]
        for {set j 0} {$j < 14} {incr j} {
            set node ${side}${tag}_u$j
            switch $j { 3 { set node ${side}${tag}_n4 } 7 { set node ${side}${tag}_n3 }
                        11 { set node ${side}${tag}_n2 } 13 { set node ${side}${tag}_n1 } }
            lappend nodes $node
        }
        lappend nodes $vg
        set names {}
        for {set j 0} {$j < 15} {incr j} {
            set position [expr {2 * $j + ($tag eq "A" ? 1 : 2)}]
            set x [{*}$gx [expr {2.0 * $position + 0.25}]]
            set layers {1 1}
            if {$j == 0} { set layers {1 2} }
            if {$j == 14} { set layers {2 1} }
            res ${side}${tag}U$j $::unit_l [expr {$x - 0.25}] [expr {$::unit_y + $lift}] \
                [piece_nets $nodes $j 1] $layers
            lappend names ${side}${tag}U$j
        }
        join_string $names 1
        # node drops at the middle of the bottom straps
        foreach j {3 7 11 13} node {n4 n3 n2 n1} {
            set a ${side}${tag}U$j.B
            set b ${side}${tag}U[expr {$j + 1}].B
            set xm [expr {([pin_x $a] + [pin_x $b]) / 2.0}]
            terminal ${side}${tag}D$node.T ${side}${tag}_$node $xm [pin_y $a] 2
        }
    }
    dummy_res ${side}UD1 $::unit_l [expr {[{*}$gx 62.25] - 0.25}] $::unit_y $s

    # fixed row: A at positions 15, 13 .. 1, B at 16, 14 .. 2, port ends at the bottom
    dummy_res ${side}FD0 $::fixed_l [expr {[{*}$gx 0.25] - 0.25}] $::fixed_y [expr {-$s}]
    foreach bank $banks {
        lassign $bank tag top lift
        set nodes [list $top]
        for {set j 0} {$j < 7} {incr j} { lappend nodes ${side}${tag}_f$j }
        lappend nodes ${side}${tag}_n5
        set names {}
        for {set j 0} {$j < 8} {incr j} {
            set position [expr {($tag eq "A" ? 15 : 16) - 2 * $j}]
            set x [{*}$gx [expr {2.0 * $position + 0.25}]]
            set layers {1 1}
            if {$j == 0 || $j == 7} { set layers {1 2} }
            res ${side}${tag}F$j $::fixed_l [expr {$x - 0.25}] [expr {$::fixed_y + $lift}] \
                [piece_nets $nodes $j 1] $layers
            lappend names ${side}${tag}F$j
        }
        join_string $names 1
    }
    dummy_res ${side}FD1 $::fixed_l [expr {[{*}$gx 34.25] - 0.25}] $::fixed_y $s 140.0

    # dummies down to the vss line under the gate straps, past the rows' ends
    set x [{*}$gx -0.6]
    rect metal2 [expr {$x - 0.13}] [expr {86.0 - 0.145}] [expr {$x + 0.13}] [expr {[pin_y ${side}FD0.V] + 0.2}]
    cut via2 $x 86.0
    set x1 [{*}$gx 63.1]
    set x [{*}$gx 63.6]
    rect metal2 [expr {min($x1, $x) - 0.2}] [expr {[pin_y ${side}UD1.V] - 0.13}] [expr {max($x1, $x) + 0.2}] [expr {[pin_y ${side}UD1.V] + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {86.0 - 0.145}] [expr {$x + 0.13}] [expr {[pin_y ${side}UD1.V] + 0.13}]
    cut via2 $x 86.0
    set x1 [{*}$gx 35.1]
    set x [{*}$gx 36.9]
    rect metal2 [expr {min($x1, $x) - 0.2}] [expr {140.0 - 0.13}] [expr {max($x1, $x) + 0.2}] [expr {140.0 + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {86.0 - 0.145}] [expr {$x + 0.13}] [expr {140.0 + 0.13}]
    cut via2 $x 86.0
    set ::trim_ties($side) [list [{*}$gx -0.6] [{*}$gx 63.6] [{*}$gx 36.9]]

    # switches: MT2 n5-n4, MT1 n4-n3, MT0 n3-n2, MS1 n2-n1, MS0 n1-vg
    set chain {MT2 t2 n5 n4 8.0 10.5  MT1 t1 n4 n3 22.0 24.5  MT0 t0 n3 n2 38.0 40.5
               MS1 s1 n2 n1 51.0 53.0  MS0 s0 n1 vg 59.0 61.5}
    set switches {}
    foreach {name gate left right xa xb} $chain {
        foreach tag {A B} lx [list $xa $xb] {
            set l ${side}${tag}_$left
            set r [expr {$right eq "vg" ? $vg : "${side}${tag}_$right"}]
            set nets [expr {$s > 0 ? [list $l $gate $r] : [list $r $gate $l]}]
            set x [expr {$s > 0 ? [{*}$gx $lx] : [{*}$gx $lx] - 0.81}]
            mos ${side}${tag}$name nmos 8 0.13 $x $::trim_switch_y $nets {4u 4 4u}
            lappend switches ${side}${tag}$name
        }
    }
    foreach {x1 x2} {13.5 19.5 28.5 35.5 44.0 49.0} index {1 2 3} {
        set a [{*}$gx $x1]
        set b [{*}$gx $x2]
        tap ${side}TT$index ptap [expr {min($a, $b)}] [expr {max($a, $b)}] $::trim_switch_y \
            vss 4 [{*}$gx [expr {$x1 + 0.5}]]
    }

    # n5: a metal2 drop from the fixed row's end through the unit row's first piece
    foreach tag {A B} level [list $::la1 $::lb1] {
        set f ${side}${tag}F7.B
        set u ${side}${tag}U0.B
        set x [pin_x $f]
        rect metal2 [expr {$x - 0.13}] [expr {$level - 0.145}] [expr {$x + 0.13}] [expr {[pin_y $f] + 0.2}]
        cut via2 $x $level
        strap ${side}${tag}_n5 $level [on ${side}${tag}_n5 $switches] [list $x]
    }

    # inner nodes
    foreach tag {A B} levels [list [list $::la2 $::la1 $::la2 $::la1] [list $::lb2 $::lb1 $::lb2 $::lb1]] {
        foreach node {n4 n3 n2 n1} level $levels {
            strap ${side}${tag}_$node $level \
                [concat ${side}${tag}D$node.T [on ${side}${tag}_$node $switches]]
        }
    }

    # virtual ground: both strings' ends over to a metal2 drop past the row
    set xv [{*}$gx 64.5]
    foreach tag {A B} {
        set t ${side}${tag}U14.T
        rect metal2 [expr {[pin_x $t] - $s * 0.2}] [expr {[pin_y $t] - 0.13}] $xv [expr {[pin_y $t] + 0.13}]
    }
    rect metal2 [expr {$xv - 0.13}] [expr {$::la2 - 0.145}] [expr {$xv + 0.13}] [expr {[pin_y ${side}BU14.T] + 0.13}]
    cut via2 $xv $::la2
    strap $vg $::la2 [on $vg $switches] [list $xv [{*}$gx 65.5]]

    # ports: the fixed rows' ends out past the dummy on metal2
    set xp [{*}$gx 36.5]
    foreach tag {A B} top [list $top_a $top_b] {
        set f ${side}${tag}F0.B
        rect metal2 [expr {[pin_x $f] - $s * 0.2}] [expr {[pin_y $f] - 0.13}] $xp [expr {[pin_y $f] + 0.13}]
        label_port $top metal2 [expr {$xp - $s * 0.2}] [pin_y $f]
    }
    return $switches
}
set trim_p [trim p 1 -139.0 inp dacp vg1p]
set trim_n [trim n -1 139.0 inn dacn vg1n]

# DECODER
# Between the bank switches' control straps and the trim switches' gate straps
set dn_y 71.2
set dp_y 80.2
set decoder_n {
    {DN0 nmos 0.5 0.13 {s0 r0 vss} {2 2 4}}
    {DN1 nmos 0.5 0.13 {s1 r1 vss} {2 2 4}}
    {DN3 nmos 0.5 0.13 {t1 r3 vss} {2 2 4}}
    {DNA nmos 0.5 0.13 {t0 r3 dec_x0} {2 2 4}}
    {DNB nmos 0.5 0.13 {dec_x0 r2 vss} {4 2 4}}
    {DNC nmos 0.5 0.13 {t2 r3 vss} {2 2 4}}
    {DND nmos 0.5 0.13 {t2 r2 vss} {2 2 4}}
}
set decoder_p {
    {DP0 pmos 1 0.13 {s0 r0 vdd} {4 4 2}}
    {DP1 pmos 1 0.13 {s1 r1 vdd} {4 4 2}}
    {DP3 pmos 1 0.13 {t1 r3 vdd} {4 4 2}}
    {DPA pmos 1 0.13 {t0 r3 vdd} {4 4 2}}
    {DPB pmos 1 0.13 {t0 r2 vdd} {4 4 2}}
    {DPC pmos 1 0.13 {dec_x1 r3 vdd} {2 4 2}}
    {DPD pmos 1 0.13 {t2 r2 dec_x1} {4 4 2}}
}
mos_row 4.0 $dn_y $decoder_n
mos_row 4.0 $dp_y $decoder_p
set decoder [concat [names $decoder_n] [names $decoder_p]]
tap TDN ptap 2.2 3.6 $dn_y vss 4 2.9
tap TDP ntap 4.0 21.5 82.4 vdd 2 21.0
well 3.0 80.0 22.0 83.8

strap dec_x0 69.6 [on dec_x0 $decoder]
strap vss 70.4 [concat [on vss $decoder] TDN.T] {-0.6}
foreach net {r0 r1 r2 r3} y {73.0 73.8 74.6 75.4} {
    strap $net $y [on $net $decoder]
    label_port $net metal3 [expr {[lindex [lsort -real [lmap key [on $net $decoder] {pin_x $key}]] 0] - 0.2}] $y
}
foreach net {s0 s1 t0 t1 t2} y {76.2 77.0 77.8 78.6 79.4} x {22.0 23.0 24.0 25.0 26.0} {
    strap $net $y [on $net $decoder] [list $x]
}
strap vdd 84.4 [concat [on vdd $decoder] TDP.T] {1.35}
strap dec_x1 85.2 [on dec_x1 $decoder]

# CONTROL LINES
# The trim switches' gates and the bank codes run across the whole cell, over
# the bias strings and clear of OTA1.
set gate_y {s0 90.0 s1 89.2 t0 88.4 t1 87.6 t2 86.8}
foreach net {s0 s1 t0 t1 t2} x {22.0 23.0 24.0 25.0 26.0} y0 {76.2 77.0 77.8 78.6 79.4} {
    set y [dict get $gate_y $net]
    strap $net $y [on $net [concat $trim_p $trim_n]] [list $x]
    riser 4 $x [list $y0 $y]
}
foreach bit {0 1 2 3} {
    set y [expr {61.4 + 0.8 * $bit}]
    strap c$bit $y [on c$bit [concat $switches_p $switches_n]]
    label_port c$bit metal3 [expr {-60.0 + 3.0 * $bit}] $y
}

# CMFB
# Below OTA1: its PMOS, then its NMOS, then the sense strings, with the sense
# capacitors at the edges next to the outputs' risers.
set cp_y -9.8
set cn_y -27.0
set cmfb_p {
    {MEA pmos 5 1 {ea ea vdd} {4 4 2}}
    {MEB pmos 5 1 {eb eb vdd} {4 4 2}}
    {MEC pmos 5 1 {cmctl eb vdd} {4 4 2}}
    {MCU1 pmos 0.15 10 {catch vss catch_mid} {4 4 4}}
    {MCU2 pmos 0.15 10 {catch_mid vss vdd} {4 4 2}}
}
set cmfb_n {
    {MCD nmos 0.5 0.5 {catch cms vss} {2 2 4}}
    {ME1 nmos 4 1 {ea cms etail} {2 2 4}}
    {MET nmos 7.8 10 {etail nbias vss} {4 2 4}}
    {ME2 nmos 4 1 {eb vcmo etail} {2 2 4}}
    {MED nmos 1.2 2.4 {cmctl cmctl vss} {2 2 4}}
    {MCF nmos 0.5 0.5 {vdd catch cmctl} {2 2 2}}
}
set cp_x [expr {-[row_width $cmfb_p] / 2.0}]
set cn_x [expr {-[row_width $cmfb_n] / 2.0}]
set cp_end [mos_row $cp_x $cp_y $cmfb_p]
set cn_end [mos_row $cn_x $cn_y $cmfb_n]
set cmfb [concat [names $cmfb_p] [names $cmfb_n]]
tap TCP ntap [expr {$cp_x + 0.5}] [expr {$cp_end - 0.9}] -3.0 vdd 2 [expr {$cp_x + 1.0}]
well [expr {$cp_x - 0.6}] [expr {$cp_y - 0.2}] $cp_end -1.6
tap TCN ptap [expr {$cn_x - 0.5}] [expr {$cn_end - 0.1}] -28.7 vss 4 [expr {$cn_x}]

strap vdd -1.4 [concat [on vdd [names $cmfb_p]] TCP.T] {1.35}
strap vss -10.6 [on vss [names $cmfb_p]] {-0.6}
strap catch_mid -11.4 [on catch_mid $cmfb]
strap catch -12.2 [on catch $cmfb]
strap ea -13.0 [on ea $cmfb]
strap eb -13.8 [on eb $cmfb]
strap cmctl -14.6 [on cmctl $cmfb]
label_port cmctl metal3 [expr {[pin_x MED.D] + 0.6}] -14.6
strap vdd -15.4 [on vdd [names $cmfb_n]] {1.35}
strap cms -16.2 [on cms $cmfb] {-38.1 38.1}
strap vcmo -17.0 [on vcmo $cmfb] [list [expr {[pin_x ME2.G] + 1.0}]]
label_port vcmo metal3 [pin_x ME2.G] -17.0
strap nbias -17.8 [on nbias $cmfb] {-36.0 36.0}
strap vss -29.4 [concat [on vss [names $cmfb_n]] TCN.T] {-0.6 -51.6 51.6}
strap etail -30.2 [on etail $cmfb]

# sense capacitors: top plate on the output, bottom plate (cms) on its own sheet
foreach side {p n} s {-1 1} out {x1p x1n} {
    set x0 [expr {$s < 0 ? -48.0 : 38.7}]
    rect metal5 [expr {$s * 37.6}] -22.5 [expr {$s * 48.5}] -12.7
    device CS$side cap_cmim {w 8.1 l 8.1} $x0 -22.0
    top_plate CS$side.T $out [expr {$x0 + 4.65}] -12.7
    set xb [expr {$s * 38.1}]
    cut via4 $xb -16.2
    rect metal4 [expr {$xb - 0.2}] -16.4 [expr {$xb + 0.2}] -16.0
    cut via3 $xb -16.2
    strap $out [pin_y CS$side.T] [list CS$side.T] [list [expr {$s * 51.5}]]
}

# sense strings: 24 pieces of 40 um a side, x1 at the outer top, cms in the middle
set sense_y -72.06
foreach side {p n} s {-1 1} out {x1p x1n} {
    set nodes [list $out]
    for {set j 1} {$j < 24} {incr j} { lappend nodes rs${side}_$j }
    lappend nodes cms
    set names {}
    dummy_res RSD$side 40 [mirror_x -51.0 0.5 $s] $sense_y $s [expr {$sense_y + 40.71}]
    set x [pin_x RSD$side.V]
    rect metal2 [expr {$x - 0.13}] [expr {[pin_y RSD$side.V] - 0.2}] [expr {$x + 0.13}] [expr {-29.4 + 0.145}]
    cut via2 $x -29.4
    for {set j 0} {$j < 24} {incr j} {
        set layers {1 1}
        if {$j == 0} { set layers {4 1} }
        res RS$side$j 40 [mirror_x [expr {-49.0 + 2.0 * $j}] 0.5 $s] $sense_y \
            [piece_nets $nodes $j 0] $layers
        lappend names RS$side$j
    }
    join_string $names 0
    strap $out [pin_y RS${side}0.T] [list RS${side}0.T] [list [expr {$s * 51.5}]]
}
m1_strap [pin_x RSp23.T] [pin_x RSn23.T] [pin_y RSp23.T]
stack14 0.4 [pin_y RSp23.T]
riser 4 0.4 [list [pin_y RSp23.T] -16.2]

# OUTPUT RISERS
foreach s {-1 1} out {x1p x1n} {
    riser 4 [expr {$s * 51.5}] [list [pin_y RS[expr {$s < 0 ? "p" : "n"}]0.T] \
        [pin_y CS[expr {$s < 0 ? "p" : "n"}].T] 13.8 45.0] 0.15
    label_port $out metal4 [expr {$s * 51.5}] 30.0
}

# SUPPLIES AND VIRTUAL GROUNDS
strap vss 59.0 [concat [on vss [concat $switches_p $switches_n]] TBp.T TBn.T TCp.T TCn.T RVGp7.B RVGn7.B] \
    [list -0.6 [pin_x RVDp0.V] [pin_x RVDp1.V] [pin_x RVDn0.V] [pin_x RVDn1.V]]
strap vss 86.0 [on vss [concat $trim_p $trim_n pTT1 pTT2 pTT3 nTT1 nTT2 nTT3]] \
    [concat -0.6 $trim_ties(p) $trim_ties(n)]
strap vdd 68.8 [concat [on vdd [concat $switches_p $switches_n]] TWp.T TWn.T] {1.35}
riser 4 -0.6 {-29.4 -10.6 0.6 16.2 59.0 70.4 86.0}
riser 4 1.35 {-15.4 -1.4 55.6 68.8 84.4}
label_port vss metal3 -30.0 59.0
label_port vdd metal3 -30.0 68.8
foreach s {-1 1} vg {vg1p vg1n} {
    riser 4 [expr {$s * 73.5}] [list 59.8 65.3 $la2]
    label_port $vg metal4 [expr {$s * 73.5}] 80.0
}

select top cell
gds write int1.gds
quit -noprompt
