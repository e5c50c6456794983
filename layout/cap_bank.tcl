load cap_bank
box 0um 0um 0um 0um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y {width 0.29} {height 0.29}} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# metal patches first, then the cuts, so that the stacked vias survive
proc stack {x y bottom top {first_patch ""}} {
    if {$first_patch eq ""} {
        set first_patch $bottom
    }
    for {set level $first_patch} {$level <= $top} {incr level} {
        cut metal$level $x $y 0.4 0.4
    }
    for {set level $bottom} {$level < $top} {incr level} {
        cut via$level $x $y
    }
}

proc place {name device x y turns args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    foreach turn $turns {
        {*}$turn
        select cell $name
    }
    set outline [instance list abutment $name]
    set dx [expr {$x - ([lindex $outline 0] + [lindex $outline 2]) / 2.0}]
    set dy [expr {$y - ([lindex $outline 1] + [lindex $outline 3]) / 2.0}]
    set bounds [box values]
    move to [um [expr {[lindex $bounds 0] + $dx}]] [um [expr {[lindex $bounds 1] + $dy}]]
}

proc trunk {bit} {
    return [expr {1.6 + 0.6 * $bit}]
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
}

# rows from the bottom: rails, the b_n trunks, inverters, rails, gate jogs, bits 0 to 3
set fingers {1 2 4 8}
set mim_sides {2.75 3.74 5.18 7.30}
set gate_lines {-0.9 -0.3 0.3 0.9}
set pitch 0.51
set row_gap 1.5
set cap_gap 1.2
set tab 0.84
set res_half 30.24

set y_center 13.6
for {set bit 0} {$bit < 4} {incr bit} {
    set plate [expr {[lindex $mim_sides $bit] + 1.2}]
    if {$bit > 0} {
        set y_center [expr {$y_center + $previous / 2 + $row_gap + $plate / 2}]
    }
    lappend row_y $y_center
    lappend plates $plate
    set previous $plate
}
set y_top [expr {[lindex $row_y 3] + [lindex $plates 3] / 2 + 1.0}]

# bit rows
for {set bit 0} {$bit < 4} {incr bit} {
    set nf [lindex $fingers $bit]
    set mim [lindex $mim_sides $bit]
    set plate [lindex $plates $bit]
    set y_row [lindex $row_y $bit]
    set half [expr {0.35 + $nf * $pitch / 2}]
    set x_inner [expr {0.5 + $nf * $pitch + $cap_gap}]
    set x_outer [expr {$x_inner + $plate}]

    # switch in two mirrored halves with drain and source exchanged, so that
    # dp and dn reach the same diffusion strips
    place ms${bit}a sg13_lv_nmos [expr {-$half}] $y_row {} w 2 l 0.13 nf $nf topc 1 botc 1 viadrn 0 viasrc 0 diffcov 50
    place ms${bit}b sg13_lv_nmos $half $y_row {} w 2 l 0.13 nf $nf topc 1 botc 1 viadrn 0 viasrc 0 diffcov 50
    set dp_strips {}
    set dn_strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {-$half + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            lappend dp_strips $x
            lappend dn_strips [expr {-$x}]
        } else {
            lappend dn_strips $x
            lappend dp_strips [expr {-$x}]
        }
    }
    # half-length contacts and short metal2 stubs at staggered heights: the
    # strips of a full-width finger pair couple drain to source by 0.53 fF
    foreach strips [list $dp_strips $dn_strips] side {1 -1} {
        foreach x $strips {
            rect metal2 [expr {$x - 0.1}] [expr {$y_row + $side * 0.12}] [expr {$x + 0.1}] [expr {$y_row + $side * 0.86}]
            cut via1 $x [expr {$y_row + $side * 0.3}] 0.2 0.29
            cut via2 $x [expr {$y_row + $side * 0.6}] 0.2 0.29
        }
    }
    set x_stack [expr {$x_inner - 0.495}]
    rect metal3 [expr {-$x_stack - 0.2}] [expr {$y_row + 0.41}] \
        [expr {[tcl::mathfunc::max {*}$dp_strips] + 0.1}] [expr {$y_row + 0.79}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$dn_strips] - 0.1}] [expr {$y_row - 0.79}] \
        [expr {$x_stack + 0.2}] [expr {$y_row - 0.41}]

    # gate straps above and below, one metal1 and one metal2 bar each, so that
    # dp and dn lie equally close to the gate
    set x_gate [expr {max($half + ($nf / 2.0 - 0.5) * $pitch + 0.215, 1.1)}]
    foreach side {1 -1} {
        rect metal1 [expr {-$x_gate}] [expr {$y_row + $side * 1.115}] $x_gate [expr {$y_row + $side * 1.325}]
        rect metal2 [expr {-$x_gate}] [expr {$y_row + $side * 1.075}] $x_gate [expr {$y_row + $side * 1.365}]
    }
    set x_gate_line [lindex $gate_lines $bit]
    # no metal2 patch, which would come too close to the diffusion strips
    stack $x_gate_line [expr {$y_row + 1.22}] 2 4 3
    rect metal4 [expr {$x_gate_line - 0.1}] 0 [expr {$x_gate_line + 0.1}] [expr {$y_row + 1.22}]

    # capacitors, tabs and resistors of the two sides
    foreach side {-1 1} name {p n} {
        set y_tab [expr {$y_row - $side * 0.6}]
        place c${name}${bit} cap_cmim [expr {$side * ($x_inner + $plate / 2)}] $y_row {} w $mim l $mim
        # via4 stays 0.81 um clear of the MIM, so the plate is reached by metal5 tabs
        rect metal5 [expr {$side * ($x_inner - $tab)}] [expr {$y_tab - 0.35}] \
            [expr {$side * ($x_inner + 0.3)}] [expr {$y_tab + 0.35}]
        rect metal5 [expr {$side * ($x_outer - 0.3)}] [expr {$y_row - 0.35}] \
            [expr {$side * ($x_outer + $tab)}] [expr {$y_row + 0.35}]
        stack [expr {$side * $x_stack}] $y_tab 3 5
        set x_res [expr {$x_outer + 0.495}]
        stack [expr {$side * $x_res}] $y_row 2 5
        set turns [list {clockwise 90}]
        if {$side > 0} {
            lappend turns sideways
        }
        place r${name}${bit} rppd [expr {$side * ($x_res + $res_half)}] $y_row $turns \
            w 0.5 l 60 bar 0
        set x_end [expr {$x_res + 2 * $res_half}]
        set x_bias_line [expr {$x_end + 1.6}]
        rect metal2 [expr {$side * ($x_end - 0.1)}] [expr {$y_row - 0.15}] \
            [expr {$side * $x_bias_line}] [expr {$y_row + 0.15}]
        rect metal2 [expr {$side * ($x_bias_line - 0.15)}] [expr {[trunk $bit] - 0.15}] \
            [expr {$side * ($x_bias_line + 0.15)}] [expr {$y_row + 0.15}]
        cut via2 [expr {$side * $x_bias_line}] [trunk $bit] 0.2 0.29
    }
    set trunk_end($bit) [expr {$x_bias_line + 0.15}]
    set top_plate($bit) [list [expr {$x_inner + 0.8}] [expr {$x_outer - 0.8}]]
}
set x_edge [expr {$trunk_end(3) + 1.0}]

# b_n trunks across the cell
for {set bit 0} {$bit < 4} {incr bit} {
    set y [trunk $bit]
    rect metal3 [expr {-$trunk_end($bit)}] [expr {$y - 0.15}] $trunk_end($bit) [expr {$y + 0.15}]
}

# inverters driving the off-state bias
set y_inverter 5.6
for {set bit 0} {$bit < 4} {incr bit} {
    set x_nmos [expr {-11.3 + 6.0 * $bit}]
    set x_pmos [expr {$x_nmos + 3.0}]
    place mn$bit sg13_lv_nmos $x_nmos $y_inverter {} w 0.5 l 0.13 nf 1 guard 1 viadrn 0 viasrc 0
    place mp$bit sg13_lv_pmos $x_pmos $y_inverter {} w 1 l 0.13 nf 1 guard 1
    # sources to the rings, and the unused lower gate pads grown to the least metal2 area
    foreach x [list $x_nmos $x_pmos] pad {0.4 0.7} {
        rect metal1 [expr {$x + 0.3}] [expr {$y_inverter - 0.15}] [expr {$x + 0.75}] [expr {$y_inverter + 0.15}]
        rect metal2 [expr {$x - 0.1}] [expr {$y_inverter - 1.4}] [expr {$x + 0.1}] [expr {$y_inverter - $pad}]
    }

    # the kit's drain pad of a 0.5 um finger sits too close to its gate pad,
    # so the nmos drain leaves through a via1 set off towards the ring
    cut via1 [expr {$x_nmos - 0.34}] $y_inverter 0.24 0.29
    rect metal2 [expr {$x_nmos - 1.45}] [expr {$y_inverter - 0.145}] [expr {$x_nmos - 0.22}] [expr {$y_inverter + 0.145}]
    cut via2 [expr {$x_nmos - 1.3}] $y_inverter
    cut via2 [expr {$x_pmos - 0.255}] $y_inverter 0.2 0.29
    rect metal3 [expr {$x_nmos - 1.45}] [expr {$y_inverter - 0.15}] [expr {$x_pmos - 0.1}] [expr {$y_inverter + 0.15}]
    set y_trunk [trunk $bit]
    rect metal2 [expr {$x_nmos - 1.45}] [expr {$y_trunk - 0.15}] [expr {$x_nmos - 1.15}] $y_inverter
    cut via2 [expr {$x_nmos - 1.3}] $y_trunk
    rect metal1 [expr {$x_nmos - 0.3}] 0.5 [expr {$x_nmos + 0.3}] [expr {$y_inverter - 0.8}]
    rect metal1 [expr {$x_pmos - 0.3}] [expr {$y_inverter + 1.05}] [expr {$x_pmos + 0.3}] 7.8

    set y_jog [expr {8.9 + 0.6 * $bit}]
    set x_gate_line [lindex $gate_lines $bit]
    rect metal2 [expr {$x_nmos - 0.1}] [expr {$y_inverter + 0.4}] [expr {$x_nmos + 0.1}] $y_jog
    rect metal2 [expr {$x_pmos - 0.1}] [expr {$y_inverter + 0.7}] [expr {$x_pmos + 0.1}] $y_jog
    cut via2 $x_nmos $y_jog 0.2 0.29
    cut via2 $x_pmos $y_jog 0.2 0.29
    rect metal3 [expr {min($x_nmos, $x_gate_line) - 0.2}] [expr {$y_jog - 0.15}] \
        [expr {max($x_pmos, $x_gate_line) + 0.2}] [expr {$y_jog + 0.15}]
    stack $x_gate_line $y_jog 3 4
}

# substrate ties of the resistor guard rings
foreach side {-1 1} {
    rect metal1 [expr {$side * 39.5}] 0 [expr {$side * 40.5}] [expr {[lindex $row_y 3] + 1.5}]
}

# tank plates, stepped from row to row
foreach side {-1 1} name {outp outn} index {1 2} {
    for {set bit 0} {$bit < 3} {incr bit} {
        set low [tcl::mathfunc::max [lindex $top_plate($bit) 0] [lindex $top_plate([expr {$bit + 1}]) 0]]
        set high [tcl::mathfunc::min [lindex $top_plate($bit) 1] [lindex $top_plate([expr {$bit + 1}]) 1]]
        rect metal6 [expr {$side * $low}] [expr {[lindex $row_y $bit]}] \
            [expr {$side * $high}] [expr {[lindex $row_y [expr {$bit + 1}]]}]
    }
    set low [lindex $top_plate(3) 0]
    set high [lindex $top_plate(3) 1]
    pin $name metal6 $index [expr {$side * $low}] [lindex $row_y 3] [expr {$side * $high}] $y_top
}

for {set bit 0} {$bit < 4} {incr bit} {
    set x_gate_line [lindex $gate_lines $bit]
    pin b$bit metal4 [expr {$bit + 3}] [expr {$x_gate_line - 0.1}] 0 [expr {$x_gate_line + 0.1}] 0.6
}
pin vdd metal1 7 -12.5 7.3 10.5 8.3
pin vss metal1 8 [expr {-$x_edge}] 0 $x_edge 1.0

select top cell
gds write build/gds/cap_bank.gds
quit -noprompt
