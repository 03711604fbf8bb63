drc off
snap internal
load int1 -force

set mos_options {viasrc 0 viadrn 0 viagate 0 botc 0 guard 0}
set res_options {bar 0 guard 0 vias 0}

# GEOMETRY (um)
set grid 0.005
set stub 0.26
set track_pitch 0.9
set spine_pitch 1.2
set channel_margin 0.8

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
    box [um $x1] [um $y1] [um $x2] [um $y2]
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

# Metal1 pad and via1 on a device terminal
proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
    cut via1 $x $y
}

# Stack from metal1 up to metal4 on a terminal
proc stack14 {x y} {
    via1_pad $x $y
    rect metal2 [expr {$x - 0.11}] [expr {$y - 0.35}] [expr {$x + 0.11}] [expr {$y + 0.35}]
    cut via2 $x $y
    rect metal3 [expr {$x - 0.11}] [expr {$y - 0.35}] [expr {$x + 0.11}] [expr {$y + 0.35}]
    cut via3 $x $y
}

# DEVICE PLACEMENT
# Every terminal becomes a pin {net x y direction}: an up pin is carried on
# metal2 to the channel above its row, a down pin on metal4 to the channel below.
array set cell_box {}
array set cell_ports {}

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
    lappend ::instances $name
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

proc pin {row net x y direction} {
    lappend ::pins [list $row $net $x $y $direction]
}

# A MOS of one finger: drain up, source down, gate carried on metal1 to the
# right of the source and then up.
proc mos {row name type w l nets} {
    lassign $nets drain gate source
    set x $::row_x($row)
    set y [expr {$::row_y($row) + $::row_device_y($row)}]
    lassign [device $name sg13_lv_$type [list w $w l $l nf 1 {*}$::mos_options] $x $y] \
        llx lly urx ury ports
    lassign [dict get $ports D] xd yd
    lassign [dict get $ports S] xs ys
    lassign [dict get $ports G] xg yg
    # On a narrow device the gate's run to the right is lifted clear of the
    # source contact, and the drain and source pads move down.
    set yj $yg
    set band {-0.08 0.08}
    if {$yg - $yd < 0.35} {
        set yj [expr {$yg + 0.08}]
        set band {-0.04 0.2}
    }
    set yd [expr {min($yd, $yg - 0.415)}]
    set ys [expr {min($ys, $yg - 0.415)}]
    set xv [expr {$xs + 0.6}]
    if {$::drawing} {
        via1_pad $xd $yd
        stack14 $xs $ys
        rect metal1 $xg [expr {$yg + [lindex $band 0]}] [expr {$xv + 0.155}] [expr {$yg + [lindex $band 1]}]
        via1_pad $xv $yj
    }
    pin $row $drain $xd $yd up
    pin $row $gate $xv $yj up
    pin $row $source $xs $ys down
    set ::row_top($row) [expr {max($::row_top($row), $ury)}]
    set ::row_x($row) [expr {max($urx + 0.6, $xv + 0.155 + 0.6)}]
}

# An rppd: first terminal up, second down
proc res {row name l nets {w 0.5}} {
    lassign $nets top bottom
    set x $::row_x($row)
    set y [expr {$::row_y($row) + $::row_device_y($row)}]
    lassign [device $name rppd [list w $w l $l {*}$::res_options] $x $y] llx lly urx ury ports
    lassign [dict get $ports R1] x1 y1
    lassign [dict get $ports R2] x2 y2
    if {$y1 < $y2} {
        lassign [list $x1 $y1 $x2 $y2] x2 y2 x1 y1
    }
    if {$::drawing} {
        via1_pad $x1 $y1
        stack14 $x2 $y2
    }
    pin $row $top $x1 $y1 up
    pin $row $bottom $x2 $y2 down
    set ::row_top($row) [expr {max($::row_top($row), $ury)}]
    set ::row_x($row) [expr {$urx + 1.5}]
}

proc gap {row width} {
    set ::row_x($row) [expr {$::row_x($row) + $width}]
}

# MIM CAPACITORS
# A top plate is taken up on TopMetal1 to a via onto Metal5 above the
# capacitor. An active plate lands on an island cut out of the bottom-plate
# sheet, and is carried down from there on metal4. A dummy lands on the sheet
# itself, so both its plates are on the bottom-plate net.
set unit_w 3.939
set unit_pitch_x 6.0
set unit_pitch_y 9.0

proc top_plate {row net xc top dx} {
    # top: upper edge of the capacitor's own Metal5
    set xi [expr {$xc + $dx}]
    set y5 [expr {$top + 2.19}]
    set y4 [expr {$top + 0.73}]
    if {$::drawing} {
        # the hole goes first, because erasing Metal5 also removes a via on it
        if {$net ne ""} {
            clear metal5 [expr {$xi - 0.8}] $top [expr {$xi + 0.8}] [expr {$y5 + 1.0}]
            rect metal5 [expr {$xi - 0.5}] [expr {$top + 0.3}] [expr {$xi + 0.5}] [expr {$y5 + 0.5}]
            cut via4 $xi $y4
            rect metal4 [expr {$xi - 0.15}] [expr {$y4 - 0.15}] [expr {$xi + 0.15}] [expr {$y4 + 0.15}]
        }
        rect metal6 [expr {$xi - 0.82}] [expr {$top - 1.6}] [expr {$xi + 0.82}] [expr {$y5 + 0.63}]
        rect via5 [expr {$xi - 0.31}] [expr {$y5 - 0.31}] [expr {$xi + 0.31}] [expr {$y5 + 0.31}]
    }
    if {$net ne ""} {
        pin $row $net $xi $y4 down
    }
}

# Code of each inner unit (D: dummy), bottom row first, in common centroid
set bank_codes {
    {1 3 2 3}
    {3 D 3 2}
    {2 3 0 3}
    {3 2 3 1}
}
# The TopMetal1 strips stay inside the units' own plates (TM1.a).
set row_offsets {-0.9 -0.3 0.3 0.9}

# One bank: 4 x 4 units in a ring of dummies, its feedback capacitor, and a
# compensation capacitor of OTA1, all on one Metal5 sheet (the output).
proc cbank {row side out vg comp_top} {
    set x0 $::row_x($row)
    set y0 [expr {$::row_y($row) + 1.0}]
    set sheet_x1 $x0
    set sheet_y1 $y0
    set top_y [expr {$y0 + 5 * $::unit_pitch_y + 2 * 2.57}]
    set feedback_x [expr {$x0 + 6 * $::unit_pitch_x + 2.0}]
    set fw 45.266
    set comp_x [expr {$feedback_x + $fw + 1.2 + 2.0}]
    set cw 20.8
    set sheet_x2 [expr {$comp_x + $cw + 1.2}]
    # the sheet goes first, and the islands are cut out of it afterwards
    if {$::drawing} {
        rect metal5 $sheet_x1 $sheet_y1 $sheet_x2 [expr {$top_y + 3.2}]
    }
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set xc [expr {$x0 + 2.57 + $c * $::unit_pitch_x}]
            set yc [expr {$y0 + 2.57 + $r * $::unit_pitch_y}]
            set code D
            set dx 0.0
            if {$r >= 1 && $r <= 4 && $c >= 1 && $c <= 4} {
                set code [lindex $::bank_codes [expr {$r - 1}] [expr {$c - 1}]]
                if {$code ne "D"} {
                    set dx [lindex $::row_offsets [expr {$r - 1}]]
                }
            }
            if {$::drawing} {
                device C${side}_${r}_$c cap_cmim [list w $::unit_w l $::unit_w] \
                    [expr {$xc - 2.57}] [expr {$yc - 2.57}]
            }
            if {$code eq "D"} {
                top_plate $row "" $xc [expr {$yc + 2.57}] 0.0
            } else {
                top_plate $row ${side}_b$code $xc [expr {$yc + 2.57}] $dx
            }
        }
    }

    # feedback capacitor, painted because the generator stops at 30 um
    set fx [expr {$feedback_x + 0.6 + $fw / 2.0}]
    set fy [expr {$y0 + 0.6 + $fw / 2.0}]
    set fh [expr {$fw / 2.0}]
    if {$::drawing} {
        rect metal5 [expr {$fx - $fh - 0.6}] [expr {$fy - $fh - 0.6}] [expr {$fx + $fh + 0.6}] [expr {$fy + $fh + 0.6}]
        rect mimcap [expr {$fx - $fh}] [expr {$fy - $fh}] [expr {$fx + $fh}] [expr {$fy + $fh}]
        rect mimcapcontact [expr {$fx - $fh + 0.2}] [expr {$fy - $fh + 0.2}] [expr {$fx + $fh - 0.2}] [expr {$fy + $fh - 0.2}]
    }
    top_plate $row $vg $fx [expr {$fy + $fh + 0.6}] 0.0

    # compensation capacitor
    set cx [expr {$comp_x + 0.6 + $cw / 2.0}]
    if {$::drawing} {
        device CC$side cap_cmim [list w $cw l $cw] $comp_x $y0
    }
    top_plate $row $comp_top $cx [expr {$y0 + $cw + 1.2}] 0.0

    # bottom plates
    set xb [expr {$sheet_x1 + 0.6}]
    set yb [expr {$sheet_y1 + 0.6}]
    if {$::drawing} {
        cut via4 $xb $yb
        rect metal4 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    }
    pin $row $out $xb $yb down
    set ::row_top($row) [expr {max($::row_top($row), $top_y + 3.2 - $::row_y($row))}]
    set ::row_x($row) [expr {$sheet_x2 + 4.0}]
}

# The CMFB's sensing capacitors share their bottom plate (cms)
proc sense_caps {row} {
    set x0 $::row_x($row)
    set y0 [expr {$::row_y($row) + 1.0}]
    set w 8.1
    set step [expr {$w + 1.2 + 3.0}]
    if {$::drawing} {
        rect metal5 $x0 $y0 [expr {$x0 + $step + $w + 1.2}] [expr {$y0 + $w + 1.2}]
    }
    foreach net {x1p x1n} index {0 1} {
        set x [expr {$x0 + $index * $step}]
        if {$::drawing} {
            device CS$index cap_cmim [list w $w l $w] $x $y0
        }
        top_plate $row $net [expr {$x + 0.6 + $w / 2.0}] [expr {$y0 + $w + 1.2}] 0.0
    }
    set xb [expr {$x0 + $w + 1.2 + 1.5}]
    set yb [expr {$y0 + 0.6}]
    if {$::drawing} {
        cut via4 $xb $yb
        rect metal4 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    }
    pin $row cms $xb $yb down
    set ::row_top($row) [expr {max($::row_top($row), $w + 1.2 + 4.0)}]
    set ::row_x($row) [expr {$x0 + $step + $w + 5.0}]
}

# TAPS
proc tap_strip {row kind x1 x2 y net direction} {
    if {$::drawing} {
        if {$kind eq "ntap"} {
            rect nwell [expr {$x1 - 0.4}] [expr {$y - 0.4}] [expr {$x2 + 0.4}] [expr {$y + 1.4}]
        }
        rect $kind $x1 $y $x2 [expr {$y + 1.0}]
        rect ${kind}c [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.9}]
        if {$direction eq "up"} {
            via1_pad [expr {$x1 + 0.5}] [expr {$y + 0.5}]
        } else {
            stack14 [expr {$x1 + 0.5}] [expr {$y + 0.5}]
        }
    }
    pin $row $net [expr {$x1 + 0.5}] [expr {$y + 0.5}] $direction
}

# ROWS
# 0: NMOS, 1: PMOS, 2: MIM capacitors, 3: resistors. Channel c lies below row c,
# and channel 4 above the resistors.
set start_x 0.0
set row_device_y(0) 2.0
set row_device_y(1) 0.8
set row_device_y(2) 0.0
set row_device_y(3) 0.5

proc nmos_row {} {
    set r 0
    # OTA1
    foreach i {1 2 3} {
        mos $r M3P$i nmos 7.8 10 {o1p nbias vss}
        mos $r M3N$i nmos 7.8 10 {o1n nbias vss}
    }
    mos $r MNB nmos 7.8 10 {nbias nbias vss}
    foreach i {1 2} {
        mos $r M4P$i nmos 1.2 2.4 {o1p cmgate vss}
        mos $r M4N$i nmos 1.2 2.4 {o1n cmgate vss}
    }
    foreach i {1 2} {
        mos $r M5P$i nmos 8 2 {m5p o1p vss}
        mos $r M5N$i nmos 8 2 {m5n o1n vss}
    }
    foreach i {1 2} {
        mos $r MCP$i nmos 8 0.5 {x1p ncas m5p}
        mos $r MCN$i nmos 8 0.5 {x1n ncas m5n}
    }
    mos $r MNC nmos 0.5 6 {ncas ncas vss}
    # CMFB
    mos $r MET nmos 7.8 10 {etail nbias vss}
    mos $r ME1 nmos 4 1 {ea cms etail}
    mos $r ME2 nmos 4 1 {eb vcmo etail}
    mos $r MED nmos 1.2 2.4 {cmctl cmctl vss}
    mos $r MCD nmos 0.5 0.5 {catch cms vss}
    mos $r MCF nmos 0.5 0.5 {vdd catch cmctl}
    # decoder
    mos $r DN0 nmos 0.5 0.13 {s0 r0 vss}
    mos $r DN1 nmos 0.5 0.13 {s1 r1 vss}
    mos $r DN3 nmos 0.5 0.13 {t1 r3 vss}
    mos $r DNA nmos 0.5 0.13 {t0 r3 dec_x0}
    mos $r DNB nmos 0.5 0.13 {dec_x0 r2 vss}
    mos $r DNC nmos 0.5 0.13 {t2 r3 vss}
    mos $r DND nmos 0.5 0.13 {t2 r2 vss}
    # switches of the resistor banks
    foreach bank {inp inn dacp dacn} vg {vg1p vg1n vg1p vg1n} {
        mos $r ${bank}_MS0 nmos 8 0.13 [list ${bank}_n1 s0 $vg]
        mos $r ${bank}_MS1 nmos 8 0.13 [list ${bank}_n2 s1 ${bank}_n1]
        mos $r ${bank}_MT0 nmos 8 0.13 [list ${bank}_n3 t0 ${bank}_n2]
        mos $r ${bank}_MT1 nmos 8 0.13 [list ${bank}_n4 t1 ${bank}_n3]
        mos $r ${bank}_MT2 nmos 8 0.13 [list ${bank}_n5 t2 ${bank}_n4]
    }
    # switches of the capacitor banks
    foreach side {p n} vg {vg1p vg1n} {
        foreach bit {0 1 2 3} w {0.5 0.5 1 2} {
            mos $r ${side}_MS$bit nmos $w 0.13 [list ${side}_b$bit c$bit $vg]
            mos $r ${side}_MK$bit nmos 0.5 0.13 [list ${side}_b$bit ${side}_k$bit vss]
            mos $r ${side}_MIN$bit nmos 0.5 0.13 [list ${side}_k$bit c$bit vss]
        }
    }
    tap_strip $r ptap [expr {$::start_x - 1.5}] $::row_x($r) [expr {$::row_y($r) + 0.3}] vss down
}

proc pmos_row {} {
    set r 1
    set top [expr {$::row_y($r) + $::row_top_device($r) + 0.6}]

    # input pair in its own well, tied to the tail, in ABBA order
    set x1 [expr {$::row_x($r) - 1.0}]
    set index 0
    foreach pair {{P N} {N P} {P N} {N P} {P N} {N P} {P N} {N P}} {
        foreach side $pair {
            incr index
            if {$side eq "P"} {
                mos $r M1P$index pmos 8 1 {o1p gatep tail}
            } else {
                mos $r M1N$index pmos 8 1 {o1n gaten tail}
            }
        }
    }
    set x2 [expr {$::row_x($r) - 0.4}]
    if {$::drawing} {
        rect nwell [expr {$x1 - 1.0}] [expr {$::row_y($r) + 0.2}] [expr {$x2 + 0.5}] [expr {$top + 1.4}]
    }
    tap_strip $r ntap $x1 $x2 $top tail up
    gap $r 4.0

    # the rest on vdd
    set x1 [expr {$::row_x($r) - 1.0}]
    foreach i {1 2 3 4 5} {
        mos $r M6P$i pmos 5 2 {x1p ibias vdd}
        mos $r M6N$i pmos 5 2 {x1n ibias vdd}
    }
    foreach i {1 2 3 4 5 6 7 8} {
        mos $r MT$i pmos 5 2 {tail ibias vdd}
    }
    foreach i {1 2} {
        mos $r MB$i pmos 5 2 {ibias ibias vdd}
    }
    mos $r MBN pmos 5 2 {nbias ibias vdd}
    mos $r MBC pmos 1.25 2 {ncas ibias vdd}
    # CMFB
    mos $r MEA pmos 5 1 {ea ea vdd}
    mos $r MEB pmos 5 1 {eb eb vdd}
    mos $r MEC pmos 5 1 {cmctl eb vdd}
    mos $r MCU1 pmos 0.15 10 {catch vss catch_mid}
    mos $r MCU2 pmos 0.15 10 {catch_mid vss vdd}
    # decoder
    mos $r DP0 pmos 1 0.13 {s0 r0 vdd}
    mos $r DP1 pmos 1 0.13 {s1 r1 vdd}
    mos $r DP3 pmos 1 0.13 {t1 r3 vdd}
    mos $r DPA pmos 1 0.13 {t0 r3 vdd}
    mos $r DPB pmos 1 0.13 {t0 r2 vdd}
    mos $r DPC pmos 1 0.13 {dec_x1 r3 vdd}
    mos $r DPD pmos 1 0.13 {t2 r2 dec_x1}
    # inverters of the capacitor banks
    foreach side {p n} {
        foreach bit {0 1 2 3} {
            mos $r ${side}_MIP$bit pmos 1 0.13 [list ${side}_k$bit c$bit vdd]
        }
    }
    set x2 [expr {$::row_x($r) - 0.4}]
    if {$::drawing} {
        rect nwell [expr {$x1 - 1.0}] [expr {$::row_y($r) + 0.2}] [expr {$x2 + 0.5}] [expr {$top + 1.4}]
    }
    tap_strip $r ntap $x1 $x2 $top vdd up
}

# Piece k of a series string through the nets in order: the pieces alternate,
# so that both ends of a string with an even count of pieces are at the bottom
# of the row and its inner nets are joined above it or below it.
proc piece {nets k} {
    set a [lindex $nets $k]
    set b [lindex $nets [expr {$k + 1}]]
    return [expr {$k % 2 == 0 ? [list $b $a] : [list $a $b]}]
}

proc string_nets {from prefix count to} {
    set nets [list $from]
    for {set i 1} {$i < $count} {incr i} {
        lappend nets ${prefix}_$i
    }
    lappend nets $to
    return $nets
}

# Resistor strings of both banks on one side, interleaved unit by unit with a
# dummy at each end of each group
proc rbank_side {r first second vg} {
    res $r D${first}_F0 73.521 {vss vss}
    for {set k 0} {$k < 4} {incr k} {
        foreach bank [list $first $second] {
            set nets [string_nets $bank ${bank}_rf 4 ${bank}_n5]
            res $r ${bank}_RF[expr {$k + 1}] 73.521 [piece $nets $k]
        }
    }
    res $r D${first}_F5 73.521 {vss vss}
    gap $r 1.0
    res $r D${first}_U0 14.953 {vss vss}
    # the one-piece unit RU0 has the virtual ground at the bottom
    foreach bank [list $first $second] {
        res $r ${bank}_RU0 14.953 [list ${bank}_n1 $vg]
    }
    set strings {RUA n2 rua 2 n1  RT0 n3 rt0 4 n2  RT1 n4 rt1 4 n3  RT2 n5 rt2 4 n4}
    foreach {name from inner count to} $strings {
        for {set k 0} {$k < $count} {incr k} {
            foreach bank [list $first $second] {
                set nets [string_nets ${bank}_$from ${bank}_$inner $count ${bank}_$to]
                res $r ${bank}_$name[expr {$k + 1}] 14.953 [piece $nets $k]
            }
        }
    }
    res $r D${first}_U1 14.953 {vss vss}
}

# The CMFB's 240 um pieces are drawn as four 60 um pieces, and the bias
# strings' 114.6 um pieces as two of 57.3 um, so that the row is no taller than
# the trim strings. LVS merges pieces in series.
proc res_row {} {
    set r 3
    # OTA1 zero resistors, the first stage's output at the bottom
    res $r RZP 57 {zp o1p} 1.0
    res $r RZN 57 {zn o1n} 1.0
    gap $r 2.0
    # CMFB sensing strings
    foreach side {p n} out {x1p x1n} {
        set nets [string_nets $out rs$side 16 cms]
        for {set k 0} {$k < 16} {incr k} {
            res $r RS$side$k 60 [piece $nets $k]
        }
    }
    gap $r 2.0
    # virtual-ground bias
    foreach side {p n} vg {vg1p vg1n} {
        set nets [string_nets $vg rvg$side 8 vss]
        for {set k 0} {$k < 8} {incr k} {
            res $r RVG$side$k 57.298 [piece $nets $k]
        }
    }
    gap $r 2.0
    rbank_side $r inp dacp vg1p
    gap $r 2.0
    rbank_side $r inn dacn vg1n
}

proc cap_row {} {
    set r 2
    sense_caps $r
    cbank $r p x1p vg1p zp
    cbank $r n x1n vg1n zn
}

proc place_all {} {
    set ::pins {}
    foreach r {0 1 2 3} {
        set ::row_x($r) $::start_x
        set ::row_top($r) 0.0
    }
    nmos_row
    pmos_row
    cap_row
    res_row
}

# PASS 1: rows at zero height give the pins' x and the rows' heights
set drawing 0
foreach r {0 1 2 3} {
    set row_y($r) 0.0
    set row_top_device($r) 0.0
}
# The PMOS taps sit above the tallest PMOS; its height is known after pass 1.
set row_top_device(1) 10.0
set instances {}
place_all
foreach name $instances {
    select cell $name
    delete
}
select clear

foreach r {0 1 2 3} {
    set height($r) [expr {$row_top($r) + 0.5}]
}
set row_top_device(1) $row_top(1)
set height(1) [expr {$row_top(1) + 0.6 + 1.0 + 1.4}]
set height(0) [expr {$row_top(0) + 0.5}]

# CHANNELS
# Channel c lies below row c and takes the down pins of row c and the up pins
# of row c - 1. A net in more than one channel, or a port, has a metal4 spine
# left of the rows, and its track in each channel runs out to it.
set ports {inp inn dacp dacn x1p x1n vcmo ibias r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
           vg1p vg1n gatep gaten cmctl cmgate}

proc channel_of {pin} {
    lassign $pin row net x y direction
    return [expr {$direction eq "down" ? $row : $row + 1}]
}

array set net_channels {}
foreach p $pins {
    set net [lindex $p 1]
    set c [channel_of $p]
    if {![info exists net_channels($net)] || [lsearch $net_channels($net) $c] < 0} {
        lappend net_channels($net) $c
    }
}
set global {}
foreach net [lsort [array names net_channels]] {
    if {[llength $net_channels($net)] > 1 || [lsearch $ports $net] >= 0} {
        lappend global $net
    }
}

# Spine order, nearest the rows first: OTA1's own nets, then the rest. Each
# signal spine is followed by a net that holds still in operation, so that the
# two halves of a differential pair never run side by side. Their coupling
# counts twice in the differential loop.
set quiet {vss vdd r0 r1 r2 r3 c0 c1 c2 c3 s0 s1 t0 t1 t2 ibias nbias vcmo
           p_k0 p_k1 p_k2 p_k3 n_k0 n_k1 n_k2 n_k3 dec_x0 dec_x1}
set signal {}
foreach net {x1p x1n vg1p vg1n o1p o1n zp zn gatep gaten tail cmctl cmgate
             cms ea eb etail ncas m5p m5n} {
    if {[lsearch $global $net] >= 0} {
        lappend signal $net
    }
}
set still {}
foreach net $global {
    if {[lsearch $quiet $net] >= 0} {
        lappend still $net
    } elseif {[lsearch $signal $net] < 0} {
        lappend signal $net
    }
}
set spines {}
foreach net $signal {
    lappend spines $net
    if {[llength $still] > 0} {
        lappend spines [lindex $still 0]
        set still [lrange $still 1 end]
    }
}
lappend spines {*}$still
foreach net $ports {
    if {![info exists net_channels($net)]} {
        error "port $net has no pin"
    }
}
set spine_x {}
set index 0
foreach net $spines {
    dict set spine_x $net [expr {$start_x - 4.0 - $index * $spine_pitch}]
    incr index
}

# Tracks. OTA1's own nets come first, on every other track next to the row
# that most of their stubs come from, so that those stubs are short and no two
# of these nets are neighbours. The other nets share what is left by the
# left-edge rule.
set ota_nets {x1p x1n vg1p vg1n o1p o1n zp zn m5p m5n ncas gatep gaten tail
              cmctl cmgate cms ea eb etail}
array set track {}
array set channel_tracks {}
foreach c {0 1 2 3 4} {
    set spans {}
    set low {}
    set high {}
    foreach net [array names net_channels] {
        if {[lsearch $net_channels($net) $c] < 0} { continue }
        set xs {}
        set below 0
        foreach p $pins {
            if {[lindex $p 1] eq $net && [channel_of $p] == $c} {
                lappend xs [lindex $p 2]
                if {[lindex $p 4] eq "up"} {
                    incr below
                }
            }
        }
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spine_x $net]} {
            set lo [dict get $spine_x $net]
        }
        set span($net) [list $lo $hi]
        if {[lsearch $ota_nets $net] < 0} {
            lappend spans [list $lo $hi $net]
        } elseif {2 * $below >= [llength $xs]} {
            lappend low $net
        } else {
            lappend high $net
        }
    }
    set low [lsort -command {apply {{a b} {
        expr {[lsearch $::ota_nets $a] - [lsearch $::ota_nets $b]}}}} $low]
    set high [lsort -command {apply {{a b} {
        expr {[lsearch $::ota_nets $b] - [lsearch $::ota_nets $a]}}}} $high]

    set ends {}
    foreach net $low {
        set track($c,$net) [list [llength $ends] {*}$span($net)]
        lappend ends 1e9 -1e9
    }
    foreach item [lsort -real -index 0 $spans] {
        lassign $item lo hi net
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.9 > $lo} {
            incr t
        }
        if {$t == [llength $ends]} {
            lappend ends $hi
        } else {
            lset ends $t $hi
        }
        set track($c,$net) [list $t $lo $hi]
    }
    set t [llength $ends]
    foreach net $high {
        set track($c,$net) [list [expr {$t + 1}] {*}$span($net)]
        incr t 2
    }
    set channel_tracks($c) $t
}

# Row heights and channel positions, bottom up
set y 0.0
foreach c {0 1 2 3 4} {
    set channel_y($c) [expr {$y + $channel_margin}]
    set y [expr {$y + 2 * $channel_margin + $channel_tracks($c) * $track_pitch}]
    if {$c < 4} {
        set row_y($c) $y
        set y [expr {$y + $height($c)}]
    }
}

# PASS 2: draw
set drawing 1
place_all

proc track_y {c net} {
    return [expr {$::channel_y($c) + [lindex $::track($c,$net) 0] * $::track_pitch}]
}

# stubs
foreach p $pins {
    lassign $p row net x y direction
    set c [channel_of $p]
    set ty [track_y $c $net]
    if {$direction eq "up"} {
        rect metal2 [expr {$x - $stub / 2}] [expr {$y - 0.145}] [expr {$x + $stub / 2}] [expr {$ty + 0.145}]
        cut via2 $x $ty
    } else {
        rect metal4 [expr {$x - $stub / 2}] [expr {$ty - 0.145}] [expr {$x + $stub / 2}] [expr {$y + 0.145}]
        cut via3 $x $ty
    }
}

# tracks and spines
foreach key [array names track] {
    lassign [split $key ,] c net
    lassign $track($key) t lo hi
    set ty [track_y $c $net]
    rect metal3 [expr {$lo - 0.2}] [expr {$ty - $stub / 2}] [expr {$hi + 0.2}] [expr {$ty + $stub / 2}]
}
foreach net $spines {
    set x [dict get $spine_x $net]
    set ys {}
    foreach c $net_channels($net) {
        set ty [track_y $c $net]
        lappend ys $ty
        cut via3 $x $ty
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    if {[lsearch $ports $net] >= 0} {
        box [um [expr {$x - 0.15}]] [um $y1] [um [expr {$x + 0.15}]] [um [expr {$y1 + 0.3}]]
        label $net c metal4
        port make
    }
}

select top cell
gds write int1.gds
quit -noprompt
