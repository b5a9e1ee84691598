# OTA core of ELBA: pair array, load, second stage and the top cell that joins them
# Input pair array and tail sources of elba_ota (cell elba_ota_pair)

proc draw_pair {} {
    load elba_ota_pair -silent
    set savedUnits [units]
    units internal

    # Drawing helpers (um, snapped to the 5 nm grid)
    set rect {{layer x1 y1 x2 y2} {
        box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
            [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
        paint $layer
    }}
    # via1 over the overlap of a metal1 and a metal2 rectangle, with margins
    set via {{x1 y1 x2 y2 mx my} {
        box values [expr {round(($x1 + $mx) * 200)}] [expr {round(($y1 + $my) * 200)}] \
            [expr {round(($x2 - $mx) * 200)}] [expr {round(($y2 - $my) * 200)}]
        paint via1
    }}
    # p+ tap strip with licon, li, mcon and metal1 along its length
    set tap {{x1 y1 x2 y2} {
        box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
            [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
        paint psd
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$x2 - $x1 > $y2 - $y1} {
            set boxes [list \
                psc [list [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]] \
                locali [list [expr {$x1 + 0.1}] [expr {$yc - 0.165}] [expr {$x2 - 0.1}] [expr {$yc + 0.165}]] \
                viali [list [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]] \
                metal1 [list [expr {$x1 + 0.14}] [expr {$yc - 0.2}] [expr {$x2 - 0.14}] [expr {$yc + 0.2}]]]
        } else {
            set boxes [list \
                psc [list [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]] \
                locali [list [expr {$xc - 0.165}] [expr {$y1 + 0.1}] [expr {$xc + 0.165}] [expr {$y2 - 0.1}]] \
                viali [list [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]] \
                metal1 [list [expr {$xc - 0.2}] [expr {$y1 + 0.14}] [expr {$xc + 0.2}] [expr {$y2 - 0.14}]]]
        }
        foreach {layer r} $boxes {
            lassign $r a b c d
            box values [expr {round($a * 200)}] [expr {round($b * 200)}] \
                [expr {round($c * 200)}] [expr {round($d * 200)}]
            paint $layer
        }
    }}
    set pin {{net x1 y1 x2 y2} {
        box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
            [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
        paint metal2
        label $net c metal2
        port make
    }}
    # place a copy of a renamed device cell with its lower-left corner at x, y
    set place {{cell name x y} {
        box values [expr {round($x * 200)}] [expr {round($y * 200)}] \
            [expr {round($x * 200)}] [expr {round($y * 200)}]
        getcell $cell
        identify $name
    }}

    # Device cells
    # The generator names its cells by a hash of the parameters, so each is
    # renamed to carry the part's prefix and the units are placed as copies.
    # A cell that another part generated first is shared under its own name.
    set cells {
        unit pair_nlvt_w13p5_l3      sky130_fd_pr__nfet_01v8_lvt {w 13.5 l 3 nf 1}
        m5   pair_nfet_w20_l4_nf2    sky130_fd_pr__nfet_01v8     {w 20 l 4 nf 2}
        ma5  pair_nfet_w26p25_l4_nf2 sky130_fd_pr__nfet_01v8     {w 26.25 l 4 nf 2}
    }
    set cellOf [dict create]
    foreach {key cell device keys} $cells {
        set existing [cellname list allcells]
        box values 0 0 0 0
        magic::gencell sky130::$device pair_scratch {*}$keys \
            guard 0 topc 1 botc 0 full_metal 1
        set generated [instance list celldef pair_scratch]
        if {[lsearch -exact $existing $generated] < 0} {
            cellname rename $generated $cell
            set generated $cell
        }
        dict set cellOf $key $generated
        select cell pair_scratch
        delete
    }

    # Floorplan (um)
    set unitWidth 3.58
    set pitchX 4.2
    set pitchY 19.3
    set arrayX 13.7
    set rowY0 63.4
    set slots 22
    set rows 4
    set ringX1 [expr {$arrayX - 1.3}]
    set ringX2 [expr {$arrayX + ($slots - 1) * $pitchX + $unitWidth + 1.3}]
    set ringY1 [expr {$rowY0 - 1.3}]
    set ringY2 [expr {$rowY0 + ($rows - 1) * $pitchY + 18.8}]
    set height [expr {$ringY2 + 1.4}]

    set tailWidth 8.87
    set tailPitch 9.3
    set tailX0 22.605
    set tailY {4.6 34.0}
    set tailRingX1 [expr {$tailX0 - 1.3}]
    set tailRingX2 [expr {$tailX0 + 7 * $tailPitch + $tailWidth + 1.3}]

    # vertical trunks on metal1: left ones run down, right ones up to the top pins
    set trunk [dict create \
        NBIAS {1.0 1.8} AUXN {2.4 3.2} AUXP {3.8 4.6} INN {5.2 6.0} INP {6.6 7.4} \
        TAILA {8.0 9.0} TAIL {9.6 11.6}]
    set rightX [expr {$ringX2 + 0.8}]
    foreach net {S3 X1 MIR S4} {
        dict set trunk $net [list $rightX [expr {$rightX + 1.5}]]
        set rightX [expr {$rightX + 2.1}]
    }
    set width $rightX

    # Pair array
    # Slots 0 and 21 are dummies, slots 1 to 20 are columns 0 to 19. M1 and M2
    # form a checkerboard, which is point symmetric about the array's centre.
    # Columns 9 and 10 of rows 1 and 2 hold MA1 and MA2 crossed, and the same
    # columns of rows 0 and 3 hold dummies. X1 and MIR trade tracks from row
    # to row, as do INP and INN, so that each net of a pair sees the same
    # neighbours and length.
    set count [dict create M1 0 M2 0 MA1 0 MA2 0 DUM 0]
    set trackSD {TAILA {12.75 13.55} AUXH {11.55 12.35} HI {9.75 10.95}
        TAIL {5.88 7.88} LO {2.81 4.01} AUXL {1.41 2.21}}
    set trackGate {0 {14.45 14.95} 1 {15.35 15.85} 2 {16.25 16.75} 3 {17.15 17.65}}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$rowY0 + $row * $pitchY}]
        if {$row % 2 == 0} {
            set netOf [dict create HI X1 LO MIR AUXH S3 AUXL S4 TAIL TAIL TAILA TAILA]
            set gateTrack [dict create INP 0 INN 1 AUXP 2 AUXN 3]
        } else {
            set netOf [dict create HI MIR LO X1 AUXH S4 AUXL S3 TAIL TAIL TAILA TAILA]
            set gateTrack [dict create INN 0 INP 1 AUXN 2 AUXP 3]
        }
        set trackOf [dict create]
        dict for {track net} $netOf { dict set trackOf $net $track }
        set auxRow [expr {$row == 1 || $row == 2}]

        for {set slot 0} {$slot < $slots} {incr slot} {
            set x [expr {$arrayX + $slot * $pitchX}]
            set column [expr {$slot - 1}]
            if {$slot == 0 || $slot == $slots - 1} {
                set device DUM
            } elseif {$column == 9 || $column == 10} {
                if {!$auxRow} {
                    set device DUM
                } elseif {($row == 1) == ($column == 9)} {
                    set device MA1
                } else {
                    set device MA2
                }
            } elseif {($row + $column) % 2 == 0} {
                set device M1
            } else {
                set device M2
            }
            dict incr count $device
            set name [format "pair_%s_u%02d" [string tolower $device] [dict get $count $device]]
            apply $place [dict get $cellOf unit] $name $x $y

            set sourceX [expr {$x + 0.145}]
            set drainX [expr {$x + 3.435}]
            set gateX [expr {$x + 1.79}]
            if {$device eq "DUM"} {
                # dummy: source and drain down to the tap below, gate up to the tap above
                apply $rect metal1 [expr {$sourceX - 0.115}] [expr {$y - 1.1}] [expr {$sourceX + 0.115}] [expr {$y + 0.5}]
                apply $rect metal1 [expr {$drainX - 0.115}] [expr {$y - 1.1}] [expr {$drainX + 0.115}] [expr {$y + 0.5}]
                apply $rect metal1 [expr {$gateX - 0.16}] [expr {$y + 13.79}] [expr {$gateX + 0.16}] [expr {$y + 18.6}]
                continue
            }
            switch $device {
                M1 { set nets {TAIL X1 INP} }
                M2 { set nets {TAIL MIR INN} }
                MA1 { set nets {TAILA S3 AUXP} }
                MA2 { set nets {TAILA S4 AUXN} }
            }
            lassign $nets sourceNet drainNet gateNet
            foreach stripeX [list $sourceX $drainX] net [list $sourceNet $drainNet] {
                lassign [dict get $trackSD [dict get $trackOf $net]] t1 t2
                apply $rect metal1 [expr {$stripeX - 0.16}] [expr {$y + $t1 + 0.03}] [expr {$stripeX + 0.16}] [expr {$y + $t2 - 0.03}]
                apply $via [expr {$stripeX - 0.13}] [expr {$y + $t1}] [expr {$stripeX + 0.13}] [expr {$y + $t2}] 0 0.06
            }
            lassign [dict get $trackGate [dict get $gateTrack $gateNet]] t1 t2
            apply $rect metal1 [expr {$gateX - 0.16}] [expr {$y + 13.79}] [expr {$gateX + 0.16}] [expr {$y + $t2 - 0.09}]
            apply $via [expr {$gateX - 0.13}] [expr {$y + $t1}] [expr {$gateX + 0.13}] [expr {$y + $t2}] 0 0.12
        }

        # source and drain tracks
        set firstX [expr {$arrayX + $pitchX - 0.3}]
        set lastX [expr {$arrayX + ($slots - 2) * $pitchX + $unitWidth + 0.3}]
        set auxX1 [expr {$arrayX + 10 * $pitchX - 0.3}]
        set auxX2 [expr {$arrayX + 11 * $pitchX + $unitWidth + 0.3}]
        set runs [list \
            X1 $firstX [lindex [dict get $trunk X1] 1] \
            MIR $firstX [lindex [dict get $trunk MIR] 1] \
            TAIL [lindex [dict get $trunk TAIL] 0] $lastX]
        if {$auxRow} {
            lappend runs \
                S3 $auxX1 [lindex [dict get $trunk S3] 1] \
                S4 $auxX1 [lindex [dict get $trunk S4] 1] \
                TAILA [lindex [dict get $trunk TAILA] 0] $auxX2
        }
        foreach {net x1 x2} $runs {
            lassign [dict get $trackSD [dict get $trackOf $net]] t1 t2
            apply $rect metal2 $x1 [expr {$y + $t1}] $x2 [expr {$y + $t2}]
            lassign [dict get $trunk $net] a b
            apply $via $a [expr {$y + $t1}] $b [expr {$y + $t2}] 0.1 0.06
        }

        # gate tracks
        set runs [list INP $lastX INN $lastX]
        if {$auxRow} { lappend runs AUXP $auxX2 AUXN $auxX2 }
        foreach {net x2} $runs {
            lassign [dict get $trackGate [dict get $gateTrack $net]] t1 t2
            lassign [dict get $trunk $net] a b
            apply $rect metal2 $a [expr {$y + $t1}] $x2 [expr {$y + $t2}]
            apply $via $a [expr {$y + $t1}] $b [expr {$y + $t2}] 0.1 0.06
        }

        # tap between rows (the top one is the ring)
        if {$row < $rows - 1} {
            apply $tap $ringX1 [expr {$y + 18.0}] $ringX2 [expr {$y + 18.8}]
        }
    }

    # Guard ring of the pair
    apply $tap $ringX1 $ringY1 $ringX2 [expr {$ringY1 + 0.8}]
    apply $tap $ringX1 [expr {$ringY2 - 0.8}] $ringX2 $ringY2
    apply $tap $ringX1 $ringY1 [expr {$ringX1 + 0.8}] $ringY2
    apply $tap [expr {$ringX2 - 0.8}] $ringY1 $ringX2 $ringY2

    # Tails
    # Two rows of eight nf = 2 units, with MA5 at opposite corners so that both
    # tails share the centre. MA5 sits next to the side taps, since its 26.25 um
    # finger would otherwise reach past 15 um from the row taps (LU.2).
    set count [dict create M5 0 MA5 0]
    foreach tailRow {0 1} y $tailY {
        for {set slot 0} {$slot < 8} {incr slot} {
            set x [expr {$tailX0 + $slot * $tailPitch}]
            if {($tailRow == 0 && $slot == 0) || ($tailRow == 1 && $slot == 7)} {
                set device MA5
                set cell [dict get $cellOf ma5]
                set unitH 26.82
            } else {
                set device M5
                set cell [dict get $cellOf m5]
                set unitH 20.57
            }
            dict incr count $device
            set name [format "pair_%s_u%02d" [string tolower $device] [dict get $count $device]]
            apply $place $cell $name $x $y

            # sources down to the rail or the tap below
            set bottom [expr {$tailRow == 0 ? 1.0 : $y - 1.1}]
            foreach stripeX [list [expr {$x + 0.145}] [expr {$x + 8.725}]] {
                apply $rect metal1 [expr {$stripeX - 0.115}] $bottom [expr {$stripeX + 0.115}] [expr {$y + 0.5}]
            }

            # drain
            set drainX [expr {$x + 4.435}]
            if {$device eq "M5"} { set t {8.0 10.0} } else { set t {12.0 13.0} }
            lassign $t t1 t2
            apply $rect metal1 [expr {$drainX - 0.16}] [expr {$y + $t1 + 0.03}] [expr {$drainX + 0.16}] [expr {$y + $t2 - 0.03}]
            apply $via [expr {$drainX - 0.13}] [expr {$y + $t1}] [expr {$drainX + 0.13}] [expr {$y + $t2}] 0 0.06

            # both gates strapped and up to NBIAS
            apply $rect metal1 [expr {$x + 0.31}] [expr {$y + $unitH - 0.28}] [expr {$x + 8.56}] [expr {$y + $unitH - 0.05}]
            apply $rect metal1 [expr {$drainX - 0.16}] [expr {$y + $unitH - 0.28}] [expr {$drainX + 0.16}] [expr {$y + 27.63}]
            apply $via [expr {$drainX - 0.13}] [expr {$y + 27.22}] [expr {$drainX + 0.13}] [expr {$y + 27.72}] 0 0.12
        }

        set lastDrain [expr {$tailX0 + 7 * $tailPitch + 4.435 + 0.5}]
        set firstDrain [expr {$tailX0 + 4.435 + 0.5}]
        if {$tailRow == 0} {
            set runs [list TAIL {8.0 10.0} $lastDrain TAILA {12.0 13.0} $firstDrain]
        } else {
            set runs [list TAIL {8.0 10.0} [expr {$lastDrain - $tailPitch}] TAILA {12.0 13.0} $lastDrain]
        }
        lappend runs NBIAS {27.22 27.72} $lastDrain
        foreach {net t x2} $runs {
            lassign $t t1 t2
            lassign [dict get $trunk $net] a b
            apply $rect metal2 $a [expr {$y + $t1}] $x2 [expr {$y + $t2}]
            apply $via $a [expr {$y + $t1}] $b [expr {$y + $t2}] 0.1 0.06
        }
        if {$tailRow == 0} {
            apply $tap $tailRingX1 [expr {$y + 28.1}] $tailRingX2 [expr {$y + 28.9}]
        }
    }

    # side taps of the tails, down to the rail tap
    apply $tap $tailRingX1 3.2 [expr {$tailRingX1 + 0.8}] [expr {$ringY1 + 0.8}]
    apply $tap [expr {$tailRingX2 - 0.8}] 3.2 $tailRingX2 [expr {$ringY1 + 0.8}]

    # VSS rail
    apply $tap $tailRingX1 3.2 $tailRingX2 4.0
    apply $rect metal1 0 0 $width 4.0
    for {set x 0.5} {$x < $width - 1.0} {set x [expr {$x + 2.0}]} {
        apply $via $x 0.5 [expr {$x + 1.0}] 3.5 0 0
    }
    apply $pin VSS 0 0 $width 4.0

    # Trunks
    set ends [dict create \
        NBIAS [list [expr {[lindex $tailY 0] + 27.22}] [expr {[lindex $tailY 1] + 27.72}]] \
        TAIL [list [expr {[lindex $tailY 0] + 8.0}] [expr {$rowY0 + 3 * $pitchY + 7.88}]] \
        TAILA [list [expr {[lindex $tailY 0] + 12.0}] [expr {$rowY0 + 2 * $pitchY + 13.55}]] \
        INP [list 64.0 [expr {$rowY0 + 3 * $pitchY + 15.85}]] \
        INN [list 66.5 [expr {$rowY0 + 3 * $pitchY + 15.85}]] \
        AUXP [list 69.0 [expr {$rowY0 + 2 * $pitchY + 17.65}]] \
        AUXN [list 71.5 [expr {$rowY0 + 2 * $pitchY + 17.65}]] \
        X1 [list [expr {$rowY0 + 2.81}] $height] \
        MIR [list [expr {$rowY0 + 2.81}] $height] \
        S3 [list [expr {$rowY0 + $pitchY + 1.41}] $height] \
        S4 [list [expr {$rowY0 + $pitchY + 1.41}] $height]]
    dict for {net span} $ends {
        lassign [dict get $trunk $net] a b
        lassign $span y1 y2
        if {$y2 == $height} { set y2 [expr {$height - 0.1}] }
        apply $rect metal1 $a $y1 $b $y2
    }

    # Pins
    foreach net {S3 X1 MIR S4} {
        lassign [dict get $trunk $net] a b
        apply $pin $net $a [expr {$height - 2.0}] $b $height
        apply $via $a [expr {$height - 2.0}] $b [expr {$height - 0.1}] 0.1 0.1
    }
    set pinY [dict create INP 64.0 INN 66.5 AUXP 69.0 AUXN 71.5 NBIAS 45.0]
    dict for {net y} $pinY {
        lassign [dict get $trunk $net] a b
        apply $pin $net 0 $y $b [expr {$y + 1.5}]
        apply $via $a $y $b [expr {$y + 1.5}] 0.1 0.1
    }

    select clear
    box values 0 0 0 0
    units {*}$savedUnits
    return [list $width $height]
}
# OTA load: bleed sources, mirror and cascodes in one N-well (cell elba_ota_load)

# Geometry of the kit's pfet cells in um from the cell origin: finger pitch,
# y extent of the source and drain stripes and of the gate contacts, and
# half the width of a gate contact pad
proc load_shape {cell} {
    switch -glob $cell {
        load_mb* {return {pitch 2.29 sd {-6.055 5.695} top {5.9 6.13} bottom {} pad 0.98}}
        load_m3* {return {pitch 0.54 sd {-5.625 5.625} top {5.83 6.06} bottom {-6.06 -5.83} pad 0.145}}
        load_mc* {return {pitch 1.29 sd {-4.82 5.18} top {} bottom {-5.255 -5.025} pad 0.48}}
    }
}

proc load_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via1 with the metal1 overlap of via.5a on every side
proc load_via {x1 y1 x2 y2} {
    load_paint metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    load_paint via1 $x1 $y1 $x2 $y2
}

proc load_pin {net layer x1 y1 x2 y2} {
    load_paint $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

# N tap strip with local interconnect on top
proc load_tap {x1 y1 x2 y2} {
    load_paint nsubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        load_paint nsubdiffcont [expr {$x1 + 0.3}] [expr {$y1 + 0.2}] [expr {$x2 - 0.3}] [expr {$y2 - 0.2}]
    } else {
        load_paint nsubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.3}] [expr {$x2 - 0.2}] [expr {$y2 - 0.3}]
    }
    load_paint locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Guard ring side: tap strip strapped in metal1
proc load_ring_side {x1 y1 x2 y2} {
    load_tap $x1 $y1 $x2 $y2
    load_paint viali [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    load_paint metal1 $x1 $y1 $x2 $y2
}

proc load_fingers {cell} {
    return [dict get {load_mb 20 load_mb_dummy 2 load_m3 4 load_m3_dummy 2 load_mc 6} $cell]
}

# Place a row of units left to right with a fixed space between outer
# source stripes, and return the centre of every unit.
proc load_row {x0 y0 space units} {
    set x $x0
    set centres {}
    foreach {cell name} $units {
        set shape [load_shape $cell]
        set half [expr {[load_fingers $cell] * [dict get $shape pitch] / 2.0}]
        set x [expr {$x + $half}]
        box values $x $y0 $x $y0
        getcell $cell child 0 0 parent $x $y0
        identify $name
        lappend centres $x
        set x [expr {$x + $half + $space}]
    }
    return $centres
}

# Strap the stripes of one unit to the metal2 tracks: even stripes are
# sources, odd ones drains. tracks maps a net to its {y1 y2}.
proc load_stripes {cell xc y0 source drain tracks} {
    set shape [load_shape $cell]
    set pitch [dict get $shape pitch]
    set nf [load_fingers $cell]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$xc + ($j - $nf / 2.0) * $pitch}]
        set net [expr {$j % 2 ? $drain : $source}]
        lassign [dict get $tracks $net] y1 y2
        load_via [expr {$x - 0.13}] [expr {$y0 + $y1 + 0.1}] [expr {$x + 0.13}] [expr {$y0 + $y2 - 0.1}]
    }
}

# Dummy: every terminal on one metal1 plate, tied to the VDD track
proc load_dummy {cell xc y0 tracks} {
    set shape [load_shape $cell]
    set half [expr {[load_fingers $cell] * [dict get $shape pitch] / 2.0 + 0.115}]
    set sd [dict get $shape sd]
    set top [lindex [concat [lindex $sd 1] [dict get $shape top]] end]
    set bottom [lindex [concat [dict get $shape bottom] [lindex $sd 0]] 0]
    load_paint metal1 [expr {$xc - $half}] [expr {$y0 + $bottom}] [expr {$xc + $half}] [expr {$y0 + $top}]
    lassign [dict get $tracks VDD] y1 y2
    load_via [expr {$xc - $half + 0.1}] [expr {$y0 + $y1 + 0.1}] [expr {$xc + $half - 0.1}] [expr {$y0 + $y2 - 0.1}]
}

# Gate strap of one unit over its poly contacts on one side, with a via1 on
# every contact. Returns the strap's x extent.
proc load_gates {cell xc y0 side {via 1}} {
    set shape [load_shape $cell]
    set pitch [dict get $shape pitch]
    set pad [dict get $shape pad]
    set nf [load_fingers $cell]
    lassign [dict get $shape $side] y1 y2
    set xs {}
    for {set i 0} {$i < $nf} {incr i} {
        # short gates have their contacts on alternate sides
        if {$pitch < 1.0 && (($i % 2 == 1) != ($side eq "top"))} continue
        lappend xs [expr {$xc + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
    set left [expr {[lindex $xs 0] - $pad}]
    set right [expr {[lindex $xs end] + $pad}]
    load_paint metal1 $left [expr {$y0 + $y1}] $right [expr {$y0 + $y2}]
    if {$via} {
        set yc [expr {$y0 + ($y1 + $y2) / 2.0}]
        foreach x $xs {
            load_via [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
        }
    }
    return [list $left $right]
}

proc draw_load {} {
    set units_before [lindex [units] 0]

    # Device cells, renamed so that no other part's cells clash. The
    # generators draw with box commands in the current units, so they must
    # run in internal units.
    units internal
    foreach {name device parameters} {
        load_mb pfet_01v8_lvt {w 11.75 l 2 nf 20 topc 1 botc 0}
        load_mb_dummy pfet_01v8_lvt {w 11.75 l 2 nf 2 topc 1 botc 0}
        load_m3 pfet_01v8 {w 11.25 l 0.25 nf 4}
        load_m3_dummy pfet_01v8 {w 11.25 l 0.25 nf 2}
        load_mc pfet_01v8_lvt {w 10 l 1 nf 6 topc 0 botc 1}
    } {
        set generated [magic::gencell_makecell sky130::sky130_fd_pr__$device \
                guard 0 {*}$parameters]
        cellname rename $generated $name
    }

    cellname create elba_ota_load
    load elba_ota_load
    units microns

    # floorplan
    set width 118.23
    set height 47.2
    set middle [expr {$width / 2.0}]
    set ring_in 1.6
    set pbias_x {2.3 2.9}
    set s3_x {3.7 4.3}
    set s4_x [list [expr {$width - 4.3}] [expr {$width - 3.7}]]
    set bleed_y {37.2 23.2}
    set band_y 9.2

    # N-well, guard ring and VDD rail
    load_paint nwell 0.3 0.3 [expr {$width - 0.3}] 45.9
    set ring_right [expr {$width - 0.6}]
    load_ring_side 0.6 0.6 $ring_right $ring_in
    load_ring_side 0.6 44.4 $ring_right 45.4
    load_ring_side 0.6 0.6 $ring_in 45.4
    load_ring_side [expr {$width - $ring_in}] 0.6 $ring_right 45.4
    load_pin VDD metal2 0 43.9 $width $height
    load_via 0.75 44.55 [expr {$width - 0.75}] 45.25

    # well taps between the rows, for LU.2
    load_tap 1.0 15.9 [expr {$width - 1.0}] 16.5
    load_tap 1.0 29.9 [expr {$width - 1.0}] 30.5

    # bleed sources MB1 (A) and MB2 (B) as a 2 x 2 cross: rows D A B D and D B A D
    set tracks {VDD {2.0 5.0} S4 {-1.8 1.2} S3 {-5.6 -2.6}}
    set bleed_tracks $tracks
    foreach y0 $bleed_y pair {{mb1 mb2} {mb2 mb1}} row {1 2} {
        lassign $pair first second
        set centres [load_row 5.3 $y0 2.29 [list \
                load_mb_dummy load_mb_dummy_r${row}l \
                load_mb load_${first}_r$row \
                load_mb load_${second}_r$row \
                load_mb_dummy load_mb_dummy_r${row}r]]
        lassign $centres left_dummy unit_a unit_b right_dummy
        foreach xc [list $left_dummy $right_dummy] {
            load_dummy load_mb_dummy $xc $y0 $tracks
        }
        foreach xc [list $unit_a $unit_b] device $pair {
            set drain [dict get {mb1 S3 mb2 S4} $device]
            load_stripes load_mb $xc $y0 VDD $drain $tracks
            load_gates load_mb $xc $y0 top
        }

        # tracks to the ring and the S3 and S4 columns
        lassign [dict get $tracks VDD] y1 y2
        load_paint metal2 0.6 [expr {$y0 + $y1}] [expr {$width - 0.6}] [expr {$y0 + $y2}]
        load_via 0.75 [expr {$y0 + $y1 + 0.1}] 1.45 [expr {$y0 + $y2 - 0.1}]
        load_via [expr {$width - 1.45}] [expr {$y0 + $y1 + 0.1}] [expr {$width - 0.75}] [expr {$y0 + $y2 - 0.1}]
        set unit_end [expr {$unit_b + 23.2}]
        set unit_start [expr {$unit_a - 23.2}]
        lassign [dict get $tracks S3] y1 y2
        load_paint metal2 [lindex $s3_x 0] [expr {$y0 + $y1}] $unit_end [expr {$y0 + $y2}]
        load_via [expr {[lindex $s3_x 0] + 0.05}] [expr {$y0 + $y1 + 0.1}] [expr {[lindex $s3_x 1] - 0.05}] [expr {$y0 + $y2 - 0.1}]
        lassign [dict get $tracks S4] y1 y2
        load_paint metal2 $unit_start [expr {$y0 + $y1}] [lindex $s4_x 1] [expr {$y0 + $y2}]
        load_via [expr {[lindex $s4_x 0] + 0.05}] [expr {$y0 + $y1 + 0.1}] [expr {[lindex $s4_x 1] - 0.05}] [expr {$y0 + $y2 - 0.1}]

        # PBIAS line over the gate straps, out to the PBIAS column
        set line_start [expr {$row == 2 ? 0 : [lindex $pbias_x 0]}]
        load_paint metal2 $line_start [expr {$y0 + 5.75}] $unit_end [expr {$y0 + 6.35}]
        load_via [expr {[lindex $pbias_x 0] + 0.05}] [expr {$y0 + 5.85}] [expr {[lindex $pbias_x 1] - 0.05}] [expr {$y0 + 6.25}]
    }
    load_paint metal1 [lindex $pbias_x 0] [expr {[lindex $bleed_y 1] + 5.75}] [lindex $pbias_x 1] [expr {[lindex $bleed_y 0] + 6.35}]
    set pbias_y [expr {[lindex $bleed_y 1] + 6.05}]
    load_pin PBIAS metal2 0 [expr {$pbias_y - 0.8}] 1.6 [expr {$pbias_y + 0.8}]

    # mirror and cascodes in one row: D M3 M4 MC3 MC4 MC4 MC3 M4 M3 D
    set space 2.4
    set band_units {
        load_m3_dummy load_m3_dummy_l
        load_m3 load_m3_u1
        load_m3 load_m4_u1
        load_mc load_mc3_u1
        load_mc load_mc4_u1
        load_mc load_mc4_u2
        load_mc load_mc3_u2
        load_m3 load_m4_u2
        load_m3 load_m3_u2
        load_m3_dummy load_m3_dummy_r
    }
    set span [expr {2 * 0.54 * 2 + 4 * 0.54 * 4 + 4 * 1.29 * 6 + 9 * $space}]
    set start [expr {$middle - $span / 2.0}]
    set y0 $band_y
    set centres [load_row $start $y0 $space $band_units]
    lassign $centres dummy_l m3_a m4_a mc3_a mc4_a mc4_b mc3_b m4_b m3_b dummy_r
    set tracks {VDD {2.9 4.9} MIR {3.5 4.3} X1 {1.0 1.8} S3 {-2.1 -0.1} S4 {-4.6 -2.6}}
    foreach xc [list $dummy_l $dummy_r] {
        load_dummy load_m3_dummy $xc $y0 $tracks
    }
    foreach xc [list $m3_a $m4_a $mc3_a $mc4_a $mc4_b $mc3_b $m4_b $m3_b] \
            nets {{VDD S3} {VDD S4} {S3 X1} {S4 MIR} {S4 MIR} {S3 X1} {VDD S4} {VDD S3}} {
        set cell [expr {[lindex $nets 0] eq "VDD" ? "load_m3" : "load_mc"}]
        load_stripes $cell $xc $y0 {*}$nets $tracks
    }

    # mirror gates: strap both sides, join them on the outer side of the unit
    set half_m3 1.08
    foreach xc [list $m3_a $m4_a $m4_b $m3_b] outer {-1 -1 1 1} {
        set link [expr {$xc + $outer * ($half_m3 + $space / 2.0)}]
        lassign [load_gates load_m3 $xc $y0 top] top_left top_right
        lassign [load_gates load_m3 $xc $y0 bottom 0] bottom_left bottom_right
        load_paint metal1 [expr {$link - 0.15}] [expr {$y0 - 6.06}] [expr {$link + 0.15}] [expr {$y0 + 6.06}]
        if {$outer < 0} {
            load_paint metal1 [expr {$link - 0.15}] [expr {$y0 + 5.83}] $top_right [expr {$y0 + 6.06}]
            load_paint metal1 [expr {$link - 0.15}] [expr {$y0 - 6.06}] $bottom_right [expr {$y0 - 5.83}]
        } else {
            load_paint metal1 $top_left [expr {$y0 + 5.83}] [expr {$link + 0.15}] [expr {$y0 + 6.06}]
            load_paint metal1 $bottom_left [expr {$y0 - 6.06}] [expr {$link + 0.15}] [expr {$y0 - 5.83}]
        }
    }

    # cascode gates on PCAS, out to the left edge
    foreach xc [list $mc3_a $mc4_a $mc4_b $mc3_b] {
        load_gates load_mc $xc $y0 bottom
    }
    set pcas_y [expr {$y0 - 5.25}]
    load_paint metal2 0 [expr {$y0 - 5.6}] [expr {$mc3_b + 4.2}] [expr {$y0 - 4.9}]
    load_pin PCAS metal2 0 [expr {$pcas_y - 0.8}] 1.6 [expr {$pcas_y + 0.8}]

    # band tracks
    set inner_left [expr {$mc3_a - 3.87 - 0.3}]
    set inner_right [expr {$mc3_b + 3.87 + 0.3}]
    lassign [dict get $tracks VDD] y1 y2
    load_paint metal2 0.6 [expr {$y0 + $y1}] [expr {$m4_a + 1.38}] [expr {$y0 + $y2}]
    load_paint metal2 [expr {$m4_b - 1.38}] [expr {$y0 + $y1}] [expr {$width - 0.6}] [expr {$y0 + $y2}]
    load_via 0.75 [expr {$y0 + $y1 + 0.1}] 1.45 [expr {$y0 + $y2 - 0.1}]
    load_via [expr {$width - 1.45}] [expr {$y0 + $y1 + 0.1}] [expr {$width - 0.75}] [expr {$y0 + $y2 - 0.1}]
    foreach net {MIR X1} {
        lassign [dict get $tracks $net] y1 y2
        load_paint metal2 $inner_left [expr {$y0 + $y1}] $inner_right [expr {$y0 + $y2}]
    }
    lassign [dict get $tracks S3] y1 y2
    load_paint metal2 [lindex $s3_x 0] [expr {$y0 + $y1}] [expr {$m3_b + 1.38}] [expr {$y0 + $y2}]
    load_via [expr {[lindex $s3_x 0] + 0.05}] [expr {$y0 + $y1 + 0.1}] [expr {[lindex $s3_x 1] - 0.05}] [expr {$y0 + $y2 - 0.1}]
    lassign [dict get $tracks S4] y1 y2
    load_paint metal2 [expr {$m4_a - 1.38}] [expr {$y0 + $y1}] [lindex $s4_x 1] [expr {$y0 + $y2}]
    load_via [expr {[lindex $s4_x 0] + 0.05}] [expr {$y0 + $y1 + 0.1}] [expr {[lindex $s4_x 1] - 0.05}] [expr {$y0 + $y2 - 0.1}]

    # MIR line over the mirror gates, joined to the MIR track in the middle
    load_paint metal2 [expr {$m3_a - 0.6}] [expr {$y0 + 5.75}] [expr {$m3_b + 1.2}] [expr {$y0 + 6.35}]
    load_paint metal2 [expr {$middle - 0.5}] [expr {$y0 + 4.3}] [expr {$middle + 0.5}] [expr {$y0 + 5.75}]

    # S3 and S4 columns from the top bleed row down to their pins
    set pin_top 2.6
    foreach net {S3 S4} column [list $s3_x $s4_x] {
        lassign $column x1 x2
        set top [expr {[lindex $bleed_y 0] + [lindex [dict get $bleed_tracks $net] 1]}]
        load_paint metal1 $x1 2.0 $x2 $top
        load_via [expr {$x1 + 0.05}] 2.05 [expr {$x2 - 0.05}] 2.5
        set xc [expr {($x1 + $x2) / 2.0}]
        load_pin $net metal2 [expr {$xc - 0.8}] 0 [expr {$xc + 0.8}] $pin_top
    }

    # X1 and MIR drop to the bottom edge through mirrored gaps
    set gap_x1 [expr {$mc3_a + 3.87 + $space / 2.0}]
    set gap_mir [expr {$mc4_b + 3.87 + $space / 2.0}]
    foreach net {X1 MIR} xc [list $gap_x1 $gap_mir] {
        lassign [dict get $tracks $net] y1 y2
        load_paint metal1 [expr {$xc - 0.2}] 2.0 [expr {$xc + 0.2}] [expr {$y0 + $y2}]
        load_via [expr {$xc - 0.15}] [expr {$y0 + $y1 + 0.1}] [expr {$xc + 0.15}] [expr {$y0 + $y2 - 0.1}]
        load_via [expr {$xc - 0.15}] 2.05 [expr {$xc + 0.15}] 2.5
        load_pin $net metal2 [expr {$xc - 0.8}] 0 [expr {$xc + 0.8}] $pin_top
    }

    box values 0 0 0 0
    units $units_before
}
# Second stage of elba_ota: M6, M7, Cc, Rz and the Miller and park switches

proc draw_out {} {
    set units_before [lindex [units] 0]
    units microns
    load elba_ota_out

    # Coordinates are in um, snapped to the 5 nm grid
    set paint {{layer x1 y1 x2 y2} {
        foreach v {x1 y1 x2 y2} {
            set $v [format %.3f [expr {round([set $v] * 200) / 200.0}]]
        }
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }}
    set pin {{name x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint metal2
        label $name c metal2
        port make
    }}
    # Places a kit device with its centre at (cx, cy) and renames its cell
    set device {{name gen cx cy args} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
        cellname rename [instance list celldef $name] $name
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
        select clear
    }}
    # Via1 on a finger strip: the strip is narrower than the via, so its
    # metal1 is widened past both ends to keep the via enclosure
    set finger_via {{x y1 y2} {
        upvar paint paint
        apply $paint metal1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
        apply $paint via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }}

    set width 117.5
    set height 153.5

    # Rails
    foreach {net y1 y2} [list VSS 0 4 VDD [expr {$height - 4}] $height] {
        apply $paint metal1 0 $y1 $width $y2
        apply $paint via1 0.3 [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y2 - 0.3}]
        apply $pin $net 0 $y1 $width $y2
    }

    # Bus lanes: gates on the left, drains and supplies on the right
    apply $paint metal1 0 5.0 2.0 71.0
    apply $paint metal1 0 82.0 2.0 148.2
    apply $paint metal1 84.0 17.0 86.0 136.0
    apply $paint metal1 86.6 0 89.6 71.4
    apply $paint metal1 86.6 84.5 89.6 $height

    # M7, three units of nf = 15 stacked with shared tap rows
    set m7x 35.955
    set m7y {16.6 38.17 59.74}
    foreach suffix {a b c} yc $m7y {
        apply $device out_m7_$suffix nfet_01v8 $m7x $yc w 20 l 4 nf 15
        for {set k 0} {$k <= 15} {incr k} {
            set x [expr {$m7x - 32.175 + 4.29 * $k}]
            if {$k % 2 == 0} {
                apply $finger_via $x [expr {$yc - 9.35}] [expr {$yc - 1.15}]
            } else {
                apply $finger_via $x [expr {$yc + 1.15}] [expr {$yc + 9.35}]
            }
        }
        apply $paint metal2 [expr {$m7x - 32.305}] [expr {$yc - 9.5}] 89.6 [expr {$yc - 1.0}]
        apply $paint via1 86.6 [expr {$yc - 9.35}] 89.6 [expr {$yc - 1.15}]
        apply $paint metal2 [expr {$m7x - 28.015}] [expr {$yc + 1.0}] 86.0 [expr {$yc + 9.5}]
        apply $paint via1 84.0 [expr {$yc + 1.15}] 86.0 [expr {$yc + 9.35}]
        # tap ring tied to the first source finger
        apply $paint metal1 [expr {$m7x - 32.875}] [expr {$yc - 9.8}] [expr {$m7x - 32.06}] [expr {$yc + 9.8}]
        apply $paint mcon [expr {$m7x - 32.83}] [expr {$yc - 9.5}] [expr {$m7x - 32.66}] [expr {$yc + 9.5}]
    }
    set gate_end [expr {$m7x + 32.01}]
    apply $paint metal1 0 5.0 $gate_end [expr {[lindex $m7y 0] - 10.16}]
    apply $paint metal1 0 [expr {[lindex $m7y 0] + 10.16}] $gate_end [expr {[lindex $m7y 1] - 10.16}]
    apply $paint metal1 0 [expr {[lindex $m7y 1] + 10.16}] $gate_end [expr {[lindex $m7y 2] - 10.16}]
    apply $paint metal1 0 [expr {[lindex $m7y 2] + 10.16}] $gate_end 71.0

    # M6, three units of nf = 100 in one N-well
    set m6x 43.335
    set m6y {93.4 115.06 136.72}
    foreach suffix {a b c} yc $m6y {
        apply $device out_m6_$suffix pfet_01v8 $m6x $yc w 20 l 0.5 nf 100
        for {set k 0} {$k <= 100} {incr k} {
            set x [expr {$m6x - 39.5 + 0.79 * $k}]
            if {$k % 2 == 0} {
                apply $finger_via $x [expr {$yc + 1.15}] [expr {$yc + 9.35}]
            } else {
                apply $finger_via $x [expr {$yc - 9.35}] [expr {$yc - 1.15}]
            }
        }
        apply $paint metal2 [expr {$m6x - 39.63}] [expr {$yc + 1.0}] 89.6 [expr {$yc + 9.5}]
        apply $paint via1 86.6 [expr {$yc + 1.15}] 89.6 [expr {$yc + 9.35}]
        apply $paint metal2 [expr {$m6x - 38.84}] [expr {$yc - 9.5}] 86.0 [expr {$yc - 1.0}]
        apply $paint via1 84.0 [expr {$yc - 9.35}] 86.0 [expr {$yc - 1.15}]
        # N-well ring tied to the last source finger
        apply $paint metal1 [expr {$m6x + 39.385}] [expr {$yc - 9.8}] [expr {$m6x + 40.2}] [expr {$yc + 9.8}]
        apply $paint mcon [expr {$m6x + 39.985}] [expr {$yc - 9.5}] [expr {$m6x + 40.155}] [expr {$yc + 9.5}]
    }

    # X1 gate rows, doubled on metal2 to keep the gate resistance low
    set gate_end [expr {$m6x + 39.335}]
    set rows [list 82.0 [expr {[lindex $m6y 0] - 10.205}] \
        [expr {[lindex $m6y 0] + 10.205}] [expr {[lindex $m6y 1] - 10.205}] \
        [expr {[lindex $m6y 1] + 10.205}] [expr {[lindex $m6y 2] - 10.205}]]
    foreach {y1 y2} $rows {
        apply $paint metal1 0 $y1 $gate_end $y2
        apply $paint metal2 0 $y1 $gate_end $y2
        apply $paint via1 0.2 [expr {$y1 + 0.15}] [expr {$gate_end - 0.2}] [expr {$y2 - 0.15}]
    }
    apply $paint metal1 0 [expr {[lindex $m6y 2] + 10.205}] $gate_end 148.2

    # Channel to the switches (X1 on the bottom gate row)
    apply $paint metal2 0 72.0 112.155 73.5
    apply $paint metal2 0 74.0 110.655 75.5
    apply $paint metal2 0 76.0 95.1 77.5
    apply $paint metal2 0 78.0 93.4 79.5
    apply $paint metal2 0 80.0 114.6 81.5
    apply $paint via1 84.0 80.2 86.0 81.3
    apply $paint metal2 0 82.0 96.4 83.195

    # SPLITB, SPLIT and X1 tracks
    apply $paint metal1 94.7 60.01 95.1 77.5
    apply $paint via1 94.7 76.2 95.1 77.3
    apply $paint metal1 93.0 78.0 93.4 86.295
    apply $paint via1 93.0 78.2 93.4 79.3
    apply $paint metal1 96.0 66.0 96.4 94.0
    apply $paint via1 96.0 82.15 96.4 83.05

    # CZ and CC tracks
    apply $paint metal1 101.0 62.7 101.4 88.8
    apply $paint metal1 107.3 57.3 107.7 100.7

    # CAL, CALB and OTAO tracks
    apply $paint metal1 110.345 64.76 110.655 75.5
    apply $paint via1 110.345 74.2 110.655 75.3
    apply $paint metal1 111.845 72.0 112.155 86.795
    apply $paint via1 111.845 72.2 112.155 73.3
    apply $paint metal1 114.2 57.3 114.6 100.7
    apply $paint via1 114.2 80.2 114.6 81.3

    # MSCCN, X1 to CZ, gate SPLITB
    apply $device out_msccn nfet_01v8_lvt 93.0 65.4 w 10 l 0.15 nf 4
    foreach x {92.04 93.0 93.96} {
        apply $finger_via $x 62.9 64.5
    }
    foreach x {92.52 93.48} {
        apply $finger_via $x 66.2 69.8
    }
    apply $paint metal2 92.39 66.0 96.4 70.0
    apply $paint via1 96.0 66.2 96.4 69.8
    # the kit contacts alternate gates top and bottom, so both rows are joined
    apply $paint metal1 92.615 70.56 95.1 70.79
    apply $paint metal1 92.135 60.01 95.1 60.24
    apply $paint metal1 89.6 60.5 91.6 70.0
    apply $paint mcon 91.385 60.7 91.555 69.8

    # Rz, CC to CZ
    apply $device out_rz res_high_po_5p73 103.07 62.4 w 5.73 l 0.51
    apply $paint via1 103.3 62.9 105.7 64.4
    # tap ring to the VSS rail, under Cc
    apply $paint metal1 99.3 3.0 99.78 65.2
    apply $paint mcon 99.555 59.6 99.725 65.1

    # CZ across the lower row
    apply $paint metal2 91.91 62.8 110.31 64.6
    apply $paint via1 101.0 62.9 101.4 64.4

    # MPARKN, CZ to OTAO, gate CAL
    apply $device out_mparkn nfet_01v8 110.5 63.6 w 2 l 0.35 nf 1
    apply $finger_via 110.18 62.95 64.45
    apply $finger_via 110.82 62.95 64.45
    # spare gate contact grown to the metal1 minimum area
    apply $paint metal1 110.345 61.95 110.655 62.44
    apply $paint metal2 110.69 62.8 114.6 64.6
    apply $paint via1 114.2 62.9 114.6 64.4
    # tap ring to the VSS rail, under Cc
    apply $paint metal1 111.245 3.0 112.0 65.4
    apply $paint mcon 111.305 61.9 111.475 65.3

    # MSCCP, CZ to X1, gate SPLIT
    apply $device out_msccp pfet_01v8_lvt 93.2 91.5 w 10 l 0.35 nf 4
    foreach x {91.92 93.2 94.48} {
        apply $finger_via $x 87.35 88.65
    }
    foreach x {92.56 93.84} {
        apply $finger_via $x 92.2 95.8
    }
    apply $paint metal2 92.43 92.0 96.4 96.0
    apply $paint via1 96.0 92.2 96.4 93.8
    apply $paint metal1 92.085 86.065 94.315 86.295
    # spare top gate contacts joined to meet the metal1 minimum area
    apply $paint metal1 92.085 96.705 94.315 96.935
    apply $paint metal1 89.6 87.0 91.48 96.0
    apply $paint mcon 91.265 87.2 91.435 95.8

    # CZ across the upper row
    apply $paint metal2 91.79 87.2 111.81 88.8
    apply $paint via1 101.0 87.35 101.4 88.65

    # MPARKP, OTAO to CZ, gate CALB
    apply $device out_mparkp pfet_01v8 112.0 88.0 w 2 l 0.35 nf 1
    apply $finger_via 111.68 87.35 88.65
    apply $finger_via 112.32 87.35 88.65
    apply $paint metal1 111.845 89.205 112.155 89.9
    apply $paint metal2 112.19 87.2 114.6 88.8
    apply $paint via1 114.2 87.35 114.6 88.65

    # N-well ring to VDD
    apply $paint metal1 112.745 86.2 113.1 98.3
    apply $paint mcon 112.805 86.3 112.975 89.7
    apply $paint metal2 86.6 97.3 113.2 98.3
    apply $paint via1 86.8 97.4 89.4 98.2
    apply $paint via1 112.8 97.4 113.1 98.2

    # Cc, four units of 24.5 x 24.5 in two stacks of two
    # The switches sit between the stacks, level with the channel. Metal3 and
    # metal4 are used only in this column (x above 90.5), which the top-level
    # routing keeps clear of.
    foreach suffix {a b} cy {30.6 127.4} {
        apply $device out_cc_$suffix cap_mim_m3_1 103.8 $cy w 24.5 l 24.5 nx 1 ny 2
    }
    # lower stack: top plate and bottom plate brought down above its top edge
    apply $paint metal4 102.81 56.7 103.33 59.0
    apply $paint metal3 102.45 57.3 103.7 59.0
    apply $paint metal4 102.45 57.3 103.7 59.0
    apply $paint via3 102.6 57.45 103.55 58.85
    apply $paint via2 102.6 57.45 103.55 58.85
    apply $paint metal2 102.45 57.3 107.7 59.0
    apply $paint via1 102.6 57.45 103.55 58.85
    apply $paint via1 107.3 57.45 107.7 58.85
    apply $paint metal1 102.45 57.3 103.7 60.6
    apply $paint metal3 112.3 55.5 116.98 59.0
    apply $paint via2 112.5 57.45 116.8 58.85
    apply $paint metal2 112.3 57.3 116.98 59.0
    apply $paint via1 114.2 57.45 114.6 58.85
    # upper stack: the same below its bottom edge
    apply $paint metal4 102.81 99.0 103.33 101.3
    apply $paint metal3 102.45 99.0 103.7 100.7
    apply $paint metal4 102.45 99.0 103.7 100.7
    apply $paint via3 102.6 99.15 103.55 100.55
    apply $paint via2 102.6 99.15 103.55 100.55
    apply $paint metal2 102.45 99.0 107.7 100.7
    apply $paint via1 107.3 99.15 107.7 100.55
    apply $paint metal3 112.3 99.0 116.98 102.5
    apply $paint via2 112.5 99.15 116.8 100.55
    apply $paint metal2 112.3 99.0 116.98 100.7
    apply $paint via1 114.2 99.15 114.6 100.55

    # Pins
    apply $paint via1 0.2 37.2 1.8 38.8
    apply $pin NBIAS 0 37.0 2.0 39.0
    apply $paint via1 0.2 114.26 1.8 115.86
    apply $pin X1 0 114.06 2.0 116.06
    apply $pin CALB 0 72.0 2.0 73.5
    apply $pin CAL 0 74.0 2.0 75.5
    apply $pin SPLITB 0 76.0 2.0 77.5
    apply $pin SPLIT 0 78.0 2.0 79.5
    apply $pin OTAO 0 80.0 2.0 81.5

    select top cell
    units $units_before
}

# Top cell: the load above the pair, the second stage to their right
proc top_paint {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

proc top_place {cell name x y} {
    box values [expr {round($x * 200)}] [expr {round($y * 200)}] \
        [expr {round($x * 200)}] [expr {round($y * 200)}]
    getcell $cell
    identify $name
}

# via between two metals at (x, y), for example metal2 via2 metal3
proc top_via {lower cut upper x y} {
    top_paint $lower [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    top_paint $upper [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    top_paint $cut [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

proc top_port {net x1 y1 x2 y2} {
    top_paint metal2 $x1 $y1 $x2 $y2
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $net c metal2
    port make
}

draw_pair
draw_load
draw_out

load elba_ota -silent
units internal

# Floorplan (um)
set gap 10.0
set load_y [expr {141.5 + $gap}]
set out_x 124.23
set x1_track [expr {141.5 + 4.0}]
set out_y [expr {$x1_track - 115.06}]

top_place elba_ota_pair pair 0 0
top_place elba_ota_load load 0 $load_y
top_place elba_ota_out out $out_x $out_y

# Pair to load: drains, one metal3 track each in the gap
foreach {net pair_x load_x track} [list \
        S3 108.33 4.0 [expr {141.5 + 2.0}] \
        X1 110.43 48.975 $x1_track \
        MIR 112.53 69.255 [expr {141.5 + 6.0}] \
        S4 114.63 114.23 [expr {141.5 + 8.0}]] {
    if {$net eq "S4"} {
        top_paint metal2 113.88 141.5 115.03 $load_y
        continue
    }
    top_paint metal2 [expr {$pair_x - 0.6}] 141.0 [expr {$pair_x + 0.6}] [expr {$track + 0.7}]
    top_paint metal2 [expr {$load_x - 0.6}] [expr {$track - 0.7}] [expr {$load_x + 0.6}] [expr {$load_y + 0.5}]
    top_paint metal3 [expr {$load_x - 0.7}] [expr {$track - 0.4}] [expr {$pair_x + 0.7}] [expr {$track + 0.4}]
    top_via metal2 via2 metal3 $pair_x $track
    top_via metal2 via2 metal3 $load_x $track
}

# X1 on to M6's gates: the same track straight into the second stage's pin
top_paint metal3 110.43 [expr {$x1_track - 0.4}] [expr {$out_x + 1.0}] [expr {$x1_track + 0.4}]
top_via metal2 via2 metal3 [expr {$out_x + 1.0}] $x1_track

# NBIAS: pair's left pin across the pair on metal3, then up on metal4 to the second stage
set nbias_pair 45.75
set nbias_out [expr {$out_y + 38.0}]
set nbias_x [expr {$out_x - 3.0}]
top_via metal2 via2 metal3 0.9 $nbias_pair
top_paint metal3 0.2 [expr {$nbias_pair - 0.4}] [expr {$nbias_x + 0.4}] [expr {$nbias_pair + 0.4}]
top_via metal3 via3 metal4 $nbias_x $nbias_pair
top_paint metal4 [expr {$nbias_x - 0.4}] $nbias_pair [expr {$nbias_x + 0.4}] $nbias_out
top_via metal3 via3 metal4 $nbias_x $nbias_out
top_paint metal3 $nbias_x [expr {$nbias_out - 0.4}] [expr {$out_x + 1.0}] [expr {$nbias_out + 0.4}]
top_via metal2 via2 metal3 [expr {$out_x + 1.0}] $nbias_out

# Supplies: metal2 jumpers in the channel between the columns
set load_top [expr {$load_y + 47.2}]
set out_top [expr {$out_y + 153.5}]
top_paint metal2 118.0 [expr {$load_top - 3.3}] 122.0 $load_top
top_paint metal2 119.0 [expr {$out_top - 4.0}] 122.0 $load_top
top_paint metal2 119.0 [expr {$out_top - 4.0}] [expr {$out_x + 0.5}] $out_top
top_paint metal2 115.0 0 122.0 4.0
top_paint metal2 119.0 0 122.0 [expr {$out_y + 4.0}]
top_paint metal2 119.0 $out_y [expr {$out_x + 0.5}] [expr {$out_y + 4.0}]

# Ports
top_port VSS 10.0 0.5 12.0 3.5
top_port VDD 10.0 [expr {$load_top - 3.0}] 12.0 [expr {$load_top - 0.5}]
top_port INP 0 64.0 1.5 65.5
top_port INN 0 66.5 1.5 68.0
top_port AUXP 0 69.0 1.5 70.5
top_port AUXN 0 71.5 1.5 73.0
top_port NBIAS 0 45.0 1.5 46.5
top_port PBIAS 0 [expr {$load_y + 28.45}] 1.5 [expr {$load_y + 30.05}]
top_port PCAS 0 [expr {$load_y + 3.15}] 1.5 [expr {$load_y + 4.75}]
foreach {net y1 y2} {CALB 72.0 73.5 CAL 74.0 75.5 SPLITB 76.0 77.5 SPLIT 78.0 79.5 OTAO 80.0 81.5} {
    top_port $net $out_x [expr {$out_y + $y1}] [expr {$out_x + 1.5}] [expr {$out_y + $y2}]
}

gds write build/layout/elba_ota.gds

quit -noprompt
