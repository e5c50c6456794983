# coordinates are in um with the mirror axis at x = 0, the outp side to the
# left of it; u is the distance from the axis

set out build/gds/vco_core.gds
drc off
snap internal
units microns
load vco_core -force

# helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# a rectangle on side s (-1 left, +1 right), given by distances from the axis
proc mrect {layer s u1 y1 u2 y2} {
    rect $layer [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2
}

# vias from metal lo to metal hi over one box, each metal 0.05 um larger
set viatype {1 via1 2 via2 3 via3 4 via4 5 via5}
proc stack {x1 y1 x2 y2 lo hi} {
    global viatype
    for {set level $lo} {$level <= $hi} {incr level} {
        set grow [expr {$level == 6 ? 0.35 : 0.05}]
        rect metal$level [expr {min($x1, $x2) - $grow}] [expr {min($y1, $y2) - $grow}] \
            [expr {max($x1, $x2) + $grow}] [expr {max($y1, $y2) + $grow}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        rect [dict get $viatype $level] $x1 $y1 $x2 $y2
    }
}

proc mstack {s u1 y1 u2 y2 lo hi} {
    stack [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2 $lo $hi
}

# a kit device with its own origin at (x, y)
proc device {name type x y orient args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc side_orient {s orient} {
    if {$s < 0} { return $orient }
    return [dict get {0 h v 180 h 0 180 v} $orient]
}

# substrate tap ring, outer edges given
proc tapring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 + 0.23}] \
                           [expr {$x1 + 0.07}] [expr {$y2 - 0.23}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}] \
                           [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x1 + 0.23}] [expr {$y2 - 0.07}] \
                           [expr {$x2 - 0.23}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]] {
        rect psc $a $b $c $d
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect metal1 $a $b $c $d
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# floor plan

# tank leads on TopMetal1, from the pins at the bottom edge to the varactor bus
set lead_in 14.4
set lead_out 17.4
set lead_mid 15.9

# cross-coupled pair: two rows, M1 top left and bottom right
set pair_y 48.5
set row_top [expr {$pair_y + 1.6}]
set row_bottom [expr {$pair_y - 1.6}]
set quad_u 4.63

# degeneration row
set degen_y 55.5

# straps between them
set sp_strap {52.0 52.6}
set sn_strap {53.0 53.6}
set gp_strap {57.3 57.7}
set gn_strap {58.1 58.5}

# varactor slices
set slice_y 68.5
set slice_pitch 10.6

# big capacitors
set cf_u 37.095
set cf_y 19.855
set ct_y 21.51
set cx_y 40.65
set cg_y 58.5

# resistors of the degeneration bias
set rg_u 21.0
set rg_y 31.57

# header
set mh_y 4.0

# tank leads

foreach s {-1 1} {
    mrect metal6 $s $lead_in 0 $lead_out [expr {$slice_y - 2.0}]
}

# cross-coupled pair
#
# Each column holds a top quadrant with the side's own transistor (M1 on the
# left) and a bottom quadrant with the other one. The M4 verticals carry, in
# turn, the own tank net, the other tank net, the own source and the other
# source; M5 straps over the rows cross the tank nets to the far lead.

proc pair_column {s} {
    global pair_y row_top row_bottom quad_u sp_strap sn_strap lead_mid
    if {$s < 0} {
        set top M1a; set bottom M2b
        set own_strap $row_top; set other_strap $row_bottom
        set own_source $sp_strap; set other_source $sn_strap
    } else {
        set top M2a; set bottom M1b
        set own_strap $row_bottom; set other_strap $row_top
        set own_source $sn_strap; set other_source $sp_strap
    }
    # 64u as 2 x 16 fingers of 2u, gate contacts on the outer side of each row
    device $top sg13_lv_nmos [expr {$s * $quad_u}] $row_top [side_orient $s 0] w 2 l 0.13 nf 16 topc 1 botc 0
    device $bottom sg13_lv_nmos [expr {$s * $quad_u}] $row_bottom [side_orient $s v] w 2 l 0.13 nf 16 topc 1 botc 0

    set u1 [expr {$quad_u - 4.18}]
    set u2 [expr {$quad_u + 4.18}]

    # gate straps
    mrect metal1 $s [expr {$quad_u - 4.04}] [expr {$row_top + 1.02}] [expr {$quad_u + 4.04}] [expr {$row_top + 1.23}]
    mrect metal2 $s [expr {$quad_u - 3.925}] [expr {$row_top + 0.98}] [expr {$quad_u + 3.925}] [expr {$row_top + 1.40}]
    mrect metal3 $s [expr {$quad_u - 3.925}] [expr {$row_top + 1.00}] [expr {$quad_u + 3.925}] [expr {$row_top + 1.40}]
    mrect metal1 $s [expr {$quad_u - 4.04}] [expr {$row_bottom - 1.23}] [expr {$quad_u + 4.04}] [expr {$row_bottom - 1.02}]
    mrect metal2 $s [expr {$quad_u - 3.925}] [expr {$row_bottom - 1.40}] [expr {$quad_u + 3.925}] [expr {$row_bottom - 0.98}]
    mrect metal3 $s [expr {$quad_u - 3.925}] [expr {$row_bottom - 1.40}] [expr {$quad_u + 3.925}] [expr {$row_bottom - 1.00}]
    for {set j 0} {$j < 16} {incr j 2} {
        set u [expr {$quad_u + ($j - 7.5) * 0.51}]
        mrect via2 $s [expr {$u - 0.1}] [expr {$row_top + 1.09}] [expr {$u + 0.1}] [expr {$row_top + 1.29}]
        mrect via2 $s [expr {$u - 0.1}] [expr {$row_bottom - 1.29}] [expr {$u + 0.1}] [expr {$row_bottom - 1.09}]
    }

    # drain and source bars
    mrect metal3 $s $u1 [expr {$row_top + 0.07}] $u2 [expr {$row_top + 0.67}]
    mrect metal3 $s $u1 [expr {$row_top - 0.86}] $u2 [expr {$row_top - 0.26}]
    mrect metal3 $s $u1 [expr {$row_bottom - 0.67}] $u2 [expr {$row_bottom - 0.07}]
    mrect metal3 $s $u1 [expr {$row_bottom + 0.26}] $u2 [expr {$row_bottom + 0.86}]
    for {set k 0} {$k <= 16} {incr k} {
        set u [expr {$quad_u + ($k - 8) * 0.51}]
        if {$k % 2 == 0} {
            mrect via2 $s [expr {$u - 0.1}] [expr {$row_top + 0.27}] [expr {$u + 0.1}] [expr {$row_top + 0.47}]
            mrect via2 $s [expr {$u - 0.1}] [expr {$row_bottom - 0.47}] [expr {$u + 0.1}] [expr {$row_bottom - 0.27}]
        } else {
            mrect via2 $s [expr {$u - 0.1}] [expr {$row_top - 0.66}] [expr {$u + 0.1}] [expr {$row_top - 0.46}]
            mrect via2 $s [expr {$u - 0.1}] [expr {$row_bottom + 0.46}] [expr {$u + 0.1}] [expr {$row_bottom + 0.66}]
        }
    }

    # verticals
    foreach {u role} {1.0 own 2.05 other 3.1 own_source 4.15 other_source 5.2 own 6.25 other 7.3 own_source 8.35 other_source} {
        set a [expr {$u - 0.25}]
        set b [expr {$u + 0.25}]
        switch $role {
            own {
                mrect metal4 $s $a [expr {$row_bottom - 1.40}] $b [expr {$row_top + 1.40}]
                mrect via3 $s $a [expr {$row_top + 0.12}] $b [expr {$row_top + 0.62}]
                mrect via3 $s $a [expr {$row_bottom - 1.35}] $b [expr {$row_bottom - 1.05}]
                mstack $s $a [expr {$own_strap - 0.25}] $b [expr {$own_strap + 0.25}] 4 5
            }
            other {
                mrect metal4 $s $a [expr {$row_bottom - 1.40}] $b [expr {$row_top + 1.40}]
                mrect via3 $s $a [expr {$row_top + 1.05}] $b [expr {$row_top + 1.35}]
                mrect via3 $s $a [expr {$row_bottom - 0.62}] $b [expr {$row_bottom - 0.12}]
                mstack $s $a [expr {$other_strap - 0.25}] $b [expr {$other_strap + 0.25}] 4 5
            }
            own_source {
                mrect metal4 $s $a [expr {$row_top - 0.86}] $b [lindex $own_source 1]
                mrect via3 $s $a [expr {$row_top - 0.81}] $b [expr {$row_top - 0.31}]
                mrect via3 $s $a [expr {[lindex $own_source 0] + 0.05}] $b [expr {[lindex $own_source 1] - 0.05}]
            }
            other_source {
                mrect metal4 $s $a [expr {$row_bottom + 0.26}] $b [lindex $other_source 1]
                mrect via3 $s $a [expr {$row_bottom + 0.31}] $b [expr {$row_bottom + 0.81}]
                mrect via3 $s $a [expr {[lindex $other_source 0] + 0.05}] $b [expr {[lindex $other_source 1] - 0.05}]
            }
        }
    }

    # M5 strap of the own tank net, out to the own lead
    mrect metal5 $s -8.6 [expr {$own_strap - 0.9}] $lead_mid [expr {$own_strap + 0.9}]
    mstack $s [expr {$lead_mid - 0.65}] [expr {$own_strap - 0.6}] [expr {$lead_mid + 0.65}] [expr {$own_strap + 0.6}] 5 6
}

foreach s {-1 1} { pair_column $s }

# source straps, each from its far column to the C_F tab on its own side
rect metal3 -28.5 [lindex $sp_strap 0] 8.7 [lindex $sp_strap 1]
rect metal3 -8.7 [lindex $sn_strap 0] 28.5 [lindex $sn_strap 1]

# degeneration row: M3 and M4 in common centroid, 8u each as 2 x 2 fingers of 2u
foreach {name x} {M3a -3.3 M4a -1.1 M4b 1.1 M3b 3.3} {
    set s [expr {$x < 0 ? -1 : 1}]
    device $name sg13_lv_nmos $x $degen_y [side_orient $s 0] w 2 l 0.13 nf 2 topc 1 botc 0
    rect metal1 [expr {$x - 0.47}] [expr {$degen_y + 1.02}] [expr {$x + 0.47}] [expr {$degen_y + 1.23}]
    rect metal2 [expr {$x - 0.355}] [expr {$degen_y + 0.98}] [expr {$x + 0.355}] [expr {$degen_y + 1.27}]
    if {[string index $name 1] == 3} {
        set drain_via [list [expr {$degen_y - 0.875}] [expr {$degen_y - 0.675}]]
        set strap $gp_strap
    } else {
        set drain_via [list [expr {$degen_y - 0.315}] [expr {$degen_y - 0.115}]]
        set strap $gn_strap
    }
    foreach d {-0.51 0.51} {
        rect via2 [expr {$x + $d - 0.1}] [lindex $drain_via 0] [expr {$x + $d + 0.1}] [lindex $drain_via 1]
    }
    rect via2 [expr {$x - 0.1}] [expr {$degen_y + 0.245}] [expr {$x + 0.1}] [expr {$degen_y + 0.445}]
    # gate up to its strap
    rect metal2 [expr {$x - 0.1}] [expr {$degen_y + 1.1}] [expr {$x + 0.1}] [expr {[lindex $strap 1] - 0.05}]
    rect via2 [expr {$x - 0.1}] [expr {[lindex $strap 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $strap 1] - 0.1}]
}
rect metal3 -4.0 [expr {$degen_y - 0.95}] 4.0 [expr {$degen_y - 0.60}]
rect metal3 -4.0 [expr {$degen_y - 0.39}] 4.0 [expr {$degen_y - 0.04}]
rect metal3 -9.6 [expr {$degen_y + 0.17}] 9.6 [expr {$degen_y + 0.52}]
rect metal3 -13.45 [lindex $gp_strap 0] 3.65 [lindex $gp_strap 1]
rect metal3 -3.65 [lindex $gn_strap 0] 13.45 [lindex $gn_strap 1]

# drains down to the source straps
rect metal4 -2.45 [lindex $sp_strap 0] -1.95 [expr {$degen_y - 0.60}]
rect via3 -2.45 [expr {[lindex $sp_strap 0] + 0.1}] -1.95 [expr {[lindex $sp_strap 1] - 0.1}]
rect via3 -2.45 [expr {$degen_y - 0.9}] -1.95 [expr {$degen_y - 0.65}]
rect metal4 1.95 [lindex $sn_strap 0] 2.45 [expr {$degen_y - 0.04}]
rect via3 1.95 [expr {[lindex $sn_strap 0] + 0.1}] 2.45 [expr {[lindex $sn_strap 1] - 0.1}]
rect via3 1.95 [expr {$degen_y - 0.34}] 2.45 [expr {$degen_y - 0.09}]

# tap ring around pair and degeneration row, and its sources
tapring -9.6 44.6 9.6 59.2
foreach s {-1 1} {
    mstack $s 9.35 [expr {$degen_y + 0.12}] 9.55 [expr {$degen_y + 0.57}] 1 3
}

# tank capacitors

# CX, top plate on the outp lead, bottom plate on the outn lead
device CX cap_cmim 0 $cx_y 0 w 6.7 l 6.7
rect metal6 -15.0 [expr {$cx_y - 1.5}] -1.2 [expr {$cx_y + 1.5}]
rect metal5 4.0 [expr {$cx_y - 4.35}] 16.6 [expr {$cx_y - 2.85}]
rect metal5 1.6 [expr {$cx_y - 4.35}] 4.0 [expr {$cx_y - 2.2}]
stack 15.25 [expr {$cx_y - 4.2}] 16.55 [expr {$cx_y - 3.0}] 5 6

# C_G under each lead, bottom plate to the degeneration gate strap and to R_G
foreach s {-1 1} name {CG1 CG2} {
    device $name cap_cmim [expr {$s * $lead_mid}] $cg_y [side_orient $s 0] w 2.83 l 2.83
    set lift [expr {$s < 0 ? 0 : [lindex $gn_strap 0] - [lindex $gp_strap 0]}]
    mrect metal5 $s 12.55 [expr {$cg_y - 1.5 + $lift}] 14.2 [expr {$cg_y - 0.5 + $lift}]
    mstack $s 12.75 [expr {$cg_y - 1.3 + $lift}] 13.4 [expr {$cg_y - 0.65 + $lift}] 3 5
    mrect metal5 $s 17.8 [expr {$cg_y + 0.5}] 19.85 [expr {$cg_y + 3.7}]
    mstack $s 19.1 [expr {$cg_y + 2.95}] 19.75 [expr {$cg_y + 3.6}] 2 5
    mrect metal2 $s 19.1 [expr {$rg_y + 30.05}] 21.18 [expr {$rg_y + 30.43}]
}

# C_F beside each lead, top plate up to the source strap
foreach s {-1 1} name {CF1 CF2} {
    device $name cap_cmim [expr {$s * $cf_u}] $cf_y [side_orient $s 0] w 36.51 l 36.51 wmax 40 lmax 40
    mrect metal6 $s 23.5 [expr {$cf_y + 17.5}] 29.5 54.3
    set strap [expr {$s < 0 ? $sp_strap : $sn_strap}]
    mstack $s 25.8 [expr {[lindex $strap 0] - 0.05}] 27.2 [expr {[lindex $strap 1] + 0.05}] 3 6
    # bottom plate joined to that of C_T
    mrect metal5 $s 13.45 [expr {$cf_y - 2.0}] 18.3 [expr {$cf_y + 2.0}]
}

# C_T, top plate down to the ct pin
device CT cap_cmim 0 $ct_y 0 w 25.82 l 25.82
rect metal6 -1.6 0 1.6 [expr {$ct_y - 12.0}]
foreach s {-1 1} {
    mrect metal5 $s 8.9 [expr {$ct_y + 13.3}] 10.0 [expr {$ct_y + 14.3}]
    mstack $s 9.2 [expr {$ct_y + 13.75}] 9.7 [expr {$ct_y + 14.2}] 4 5
    mrect metal4 $s 9.2 [expr {$ct_y + 13.7}] 9.7 45.1
    mstack $s 9.3 44.6 9.6 45.1 1 4
}

# R_G, under C_F, from vbdeg at the bottom edge to the gate strap
foreach s {-1 1} name {RG1 RG2} {
    device $name rppd [expr {$s * $rg_u}] $rg_y [side_orient $s 0] w 0.5 l 60 bar 0
    mrect metal2 $s [expr {$rg_u - 0.18}] 0 [expr {$rg_u + 0.18}] [expr {$rg_y - 30.1}]
    # guard ring to the tap ring of the pair
    mstack $s 20.0 44.5 20.3 45.0 1 2
    mrect metal2 $s 9.3 44.5 20.3 45.0
}
rect metal2 [expr {-$rg_u - 0.18}] 0 [expr {$rg_u + 0.18}] 0.4

# standby header and its inverter
device MH sg13_lv_pmos 0 $mh_y 0 w 4 l 0.13 nf 16 guard 1 botc 1
rect metal1 -4.04 [expr {$mh_y + 2.115}] 4.04 [expr {$mh_y + 2.325}]
rect metal2 -4.1 [expr {$mh_y + 2.075}] 4.1 [expr {$mh_y + 2.365}]
rect metal1 -4.04 [expr {$mh_y - 2.325}] 4.04 [expr {$mh_y - 2.115}]
rect metal2 -3.925 [expr {$mh_y - 2.365}] 3.925 [expr {$mh_y - 2.075}]
rect metal3 -3.925 [expr {$mh_y + 2.0}] 8.1 [expr {$mh_y + 2.5}]
for {set j 0} {$j < 16} {incr j 2} {
    set x [expr {($j - 7.5) * 0.51}]
    rect via2 [expr {$x - 0.1}] [expr {$mh_y + 2.1}] [expr {$x + 0.1}] [expr {$mh_y + 2.3}]
}
rect metal3 -4.2 [expr {$mh_y + 0.2}] 4.2 [expr {$mh_y + 1.5}]
rect metal3 -6.4 [expr {$mh_y - 1.7}] 4.2 [expr {$mh_y - 0.4}]
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {($k - 8) * 0.51}]
    if {$k % 2 == 0} {
        rect via2 [expr {$x - 0.1}] [expr {$mh_y + 0.75}] [expr {$x + 0.1}] [expr {$mh_y + 0.95}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$mh_y - 1.15}] [expr {$x + 0.1}] [expr {$mh_y - 0.95}]
    }
}
stack -1.2 [expr {$mh_y + 0.25}] 1.2 [expr {$mh_y + 1.45}] 3 6

set inv_x 8.2
device MI2 sg13_lv_pmos $inv_x 2.9 0 w 2 l 0.13 nf 1 guard 1 botc 1
device MI1 sg13_lv_nmos $inv_x 6.475 0 w 1 l 0.13 nf 1 guard 1 topc 1
# en: gates joined across both rings, out to the pin
rect metal2 [expr {$inv_x - 0.1}] 3.975 [expr {$inv_x + 0.1}] 5.9
rect metal2 [expr {$inv_x - 0.1}] 4.9 9.6 5.2
rect via2 9.3 4.95 9.5 5.15
rect metal3 9.2 0 9.6 5.25
rect metal2 [expr {$inv_x - 0.1}] 1.535 9.6 1.825
rect via2 9.3 1.58 9.5 1.78
rect metal2 [expr {$inv_x - 0.1}] 7.05 [expr {$inv_x + 0.1}] 7.77
# en_n: drains to the header's gate strap
rect metal3 7.8 [expr {$mh_y - 1.4}] 8.1 [expr {$mh_y + 2.9}]
rect via2 7.845 2.7 8.045 2.9
rect via2 7.845 6.5 8.045 6.7
# vdd: header sources and both n-type rings
rect metal2 -6.4 0.75 7.9 1.05
stack -6.1 0.8 -5.9 1.0 2 3
rect metal3 -6.4 0 -5.6 [expr {$mh_y - 0.4}]
foreach x {-2.8 2.8 7.75} {
    rect metal1 [expr {$x - 0.25}] 0.75 [expr {$x + 0.25}] 1.39
    stack [expr {$x - 0.1}] 0.8 [expr {$x + 0.1}] 1.0 1 2
}
rect metal1 8.5 2.8 8.95 3.2
# vss: source and ring of MI1 up to C_T's bottom plate
rect metal1 8.5 6.3 8.95 6.7
stack 8.8 7.3 9.1 7.6 1 5
rect metal5 8.75 7.05 9.4 8.2

# varactor slices: C_V on the tank bus, the varactor above it and its
# 10 kohm feed above that
proc slice {s k} {
    global slice_y slice_pitch
    set x [expr {$s * (5.3 + $slice_pitch * ($k - 1))}]
    set y $slice_y
    set tag [expr {$s < 0 ? "P" : "N"}]
    device CV$tag$k cap_cmim $x $y [side_orient $s 0] w 8 l 8
    # bottom plate, via4 0.85 um clear of the MIM, up to the varactor gate
    rect metal5 [expr {$x - 0.5}] [expr {$y + 4.5}] [expr {$x + 0.5}] [expr {$y + 5.6}]
    stack [expr {$x - 0.325}] [expr {$y + 4.85}] [expr {$x + 0.325}] [expr {$y + 5.5}] 2 5
    device MV$tag$k sg13_lv_rfnmos $x [expr {$y + 7.87}] [side_orient $s 0] w 1.6 l 0.3 nf 4
    rect metal2 [expr {$x - 0.3}] [expr {$y + 5.3}] [expr {$x + 0.3}] [expr {$y + 6.95}]
    rect metal2 [expr {$x - 0.44}] [expr {$y + 8.8}] [expr {$x + 0.44}] [expr {$y + 10.75}]
    foreach d {-1.36 -0.68 0 0.68 1.36} {
        rect via2 [expr {$x + $d - 0.1}] [expr {$y + 7.77}] [expr {$x + $d + 0.1}] [expr {$y + 7.97}]
    }
    device RV$tag$k rppd $x [expr {$y + 20.69}] [side_orient $s 0] w 0.5 l 19.56 bar 0
    # rings joined
    rect metal1 [expr {$x - 0.9}] [expr {$y + 9.2}] [expr {$x - 0.5}] [expr {$y + 9.95}]
    rect metal1 [expr {$x + 0.5}] [expr {$y + 9.2}] [expr {$x + 0.9}] [expr {$y + 9.95}]
    # feed up to its bias line
    set line [expr {$y + 32.2 + 0.8 * ($k - 1)}]
    rect metal2 [expr {$x - 0.18}] [expr {$y + 30.6}] [expr {$x + 0.18}] [expr {$line + 0.35}]
    rect via2 [expr {$x - 0.1}] [expr {$line + 0.1}] [expr {$x + 0.1}] [expr {$line + 0.3}]
}

set edge 55.95
foreach s {-1 1} {
    mrect metal6 $s 1.5 [expr {$slice_y - 3.8}] 51.5 [expr {$slice_y + 3.8}]
    for {set k 1} {$k <= 5} {incr k} { slice $s $k }
}
rect metal3 -$edge [expr {$slice_y + 7.57}] $edge [expr {$slice_y + 8.17}]
rect metal1 -49.91 [expr {$slice_y + 6.40}] 49.91 [expr {$slice_y + 6.56}]
for {set k 1} {$k <= 5} {incr k} {
    set line [expr {$slice_y + 32.2 + 0.8 * ($k - 1)}]
    rect metal3 -$edge $line $edge [expr {$line + 0.4}]
}

# substrate ties of the slices down to the tap ring
stack -0.3 [expr {$slice_y + 6.2}] 0.3 [expr {$slice_y + 6.75}] 1 4
rect metal4 -0.25 58.9 0.25 [expr {$slice_y + 6.5}]
stack -0.3 58.9 0.3 59.2 1 4

# ports

pin outp metal6 -$lead_out 0 -$lead_in 2.0
pin outn metal6 $lead_in 0 $lead_out 2.0
pin ct metal6 -1.6 0 1.6 1.5
pin vctrl metal3 -$edge [expr {$slice_y + 7.57}] [expr {1.0 - $edge}] [expr {$slice_y + 8.17}]
pin en metal3 9.2 0 9.6 1.0
pin vbdeg metal2 -1.0 0 1.0 0.4
for {set k 1} {$k <= 5} {incr k} {
    set line [expr {$slice_y + 32.2 + 0.8 * ($k - 1)}]
    pin vbv$k metal3 -$edge $line [expr {1.0 - $edge}] [expr {$line + 0.4}]
}
pin vdd metal3 -6.4 0 -5.6 1.0
pin vss metal5 -40.0 0 -35.0 1.1

gds write $out
quit -noprompt
