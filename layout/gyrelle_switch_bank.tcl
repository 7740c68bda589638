# Gyrelle switch bank, placed and wired on the kit's device generators

# um to Magic's 5 nm internal units
proc u {x} { return [expr {round($x * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# cuts from metal level "from" up to level "to" (1 is metal 1), with the
# metal around each cut grown by 60 nm for the enclosure rules
proc stack {from to x0 y0 x1 y1} {
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex {- via1 via2 via3 via4} $level] $x0 $y0 $x1 $y1
    }
    for {set level $from} {$level <= min($to, 4)} {incr level} {
        rect m$level [expr {min($x0, $x1) - 0.06}] [expr {min($y0, $y1) - 0.06}] [expr {max($x0, $x1) + 0.06}] [expr {max($y0, $y1) + 0.06}]
    }
}

proc tag {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

proc place {cell x y {flip 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$flip} { getcell $cell v child 0 0 } else { getcell $cell child 0 0 }
}

# Source and drain rails on metal 2 over a transistor of 5 um fingers, from
# "low" to 2.35 um off its middle. Even strips go to the outer rail (away from
# the channel), odd strips to the inner.
proc rails {x y nf side {low 0.25}} {
    set half [expr {$nf * 0.24 + 0.2}]
    foreach {sign first} {1 0 -1 1} {
        set s [expr {$side * $sign}]
        rect m2 [expr {$x - $half}] [expr {$y + $s * $low}] [expr {$x + $half}] [expr {$y + $s * 2.35}]
        for {set k $first} {$k <= $nf} {incr k 2} {
            set xs [expr {$x + ($k - $nf / 2.0) * 0.48}]
            rect m1 [expr {$xs - 0.13}] [expr {$y + $s * $low}] [expr {$xs + 0.13}] [expr {$y + $s * 2.35}]
            rect via1 [expr {$xs - 0.13}] [expr {$y + $s * ($low + 0.1)}] [expr {$xs + 0.13}] [expr {$y + $s * 2.25}]
        }
    }
}

# gate contacts alternate between the two ends of the fingers at L = 0.15,
# so both rows of contacts get a metal 1 bar
proc bars {x0 x1 y} {
    foreach s {1 -1} { rect m1 $x0 [expr {$y + $s * 2.645}] $x1 [expr {$y + $s * 2.935}] }
}

# metal 3 strap from both bars of a device to its gate line
proc strap {x y line} {
    foreach s {1 -1} { stack 1 3 [expr {$x - 0.3}] [expr {$y + $s * 2.645}] [expr {$x + 0.3}] [expr {$y + $s * 2.935}] }
    rect m3 [expr {$x - 0.3}] [expr {min($y - 2.935, $line - 0.4)}] [expr {$x + 0.3}] [expr {max($y + 2.935, $line + 0.4)}]
    stack 2 3 [expr {$x - 0.3}] [expr {$line - 0.4}] [expr {$x + 0.3}] [expr {$line + 0.4}]
}

# kit devices
set decap_fingers 230
set decap_cells 7
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 26 guard 1 viagt 100]
set driver_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 20 guard 1 viagt 100]
set driver_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 66 guard 1 viagt 100]
set decap [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 10 l 2 nf $decap_fingers m 2 guard 1 poverlap 1 viagb 100]
set short [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 8 l 0.15 nf 1 guard 1 botc 0 viagt 100]
set bias [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 20.5 viagb 100]
set path_column [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 ny 20]
set coupling_column [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 ny 4]

load gyrelle_switch_bank
snap internal

# Floorplan, in um from the middle of the gate-line channel. The rf_p switch
# row sits at y = +row and the rf_n row is its mirror at -row.
set row 8.3
set pitch 17.15
set lines {gq 3.75 gi 1.25 gqb -1.25 gib -3.75}
set gates {gi gqb gq gi gib gq gqb gib}
set path {bb_ip 0 bb_qp 1 bb_in 2 bb_qn 3}
set path_p {1 bb_ip 3 bb_qp 5 bb_in 7 bb_qn}
set path_n {1 bb_in 3 bb_qn 5 bb_ip 7 bb_qp}
set bus_low 18.5
set column_pitch 33.46
set array_low 44

# The decoupling block sits below the row region and the RF coupling
# capacitors move down by its height. Its cells of two rows share their
# guard rings, 22.12 um apart.
set decap_top -47.5
set decap_half [expr {$decap_fingers * 1.145 + 0.655}]
set decap_bottom [expr {$decap_top - $decap_cells * 22.12 - 0.17}]
set drop [expr {-46.5 - $decap_bottom}]

proc slot_x {s} { return [expr {($s - 3.5) * $::pitch}] }
proc bus_y {k} { return [expr {$::bus_low + 6 * $k}] }

# half width of a generator transistor with its guard ring
proc half {nf} { return [expr {$nf * 0.24 + 0.835}] }

# last stage on the right: nfet beside the switches, pfet outside it
set xn [expr {[slot_x 7] + [half 26] + 3 + [half 20]}]
set xp [expr {$xn + [half 20] + 3 + [half 66]}]
set xin [expr {$xp + [half 66] + 1.5}]
set line_end [expr {$xn + 3.75}]
set ground_x [expr {$xn + [half 20] + 1.5}]
set supply_x [expr {$xin + 2.5}]

# switch rows
foreach side {1 -1} rf {rf_p rf_n} {
    set y [expr {$side * $row}]
    for {set s 0} {$s < 8} {incr s} {
        set x [slot_x $s]
        place $switch $x $y [expr {$side < 0}]
        rails $x $y 26 $side
        bars [expr {$x - 8.875}] [expr {$x + 6.145}] $y
        strap [expr {$x - 8.575}] $y [dict get $lines [lindex $gates $s]]
        if {$s % 2 == 0} {
            # RF-side device, outer rail to the RF bus, inner rail to its pair
            foreach dx {-5 0 5} {
                stack 2 3 [expr {$x + $dx - 1}] [expr {$y + $side * 0.35}] [expr {$x + $dx + 1}] [expr {$y + $side * 2.25}]
                rect m3 [expr {$x + $dx - 1}] [expr {$y + $side * 0.35}] [expr {$x + $dx + 1}] [expr {$y + $side * 8.2}]
            }
            rect m2 [expr {$x + 6.44}] [expr {$y - $side * 0.25}] [expr {[slot_x [expr {$s + 1}]] - 6.44}] [expr {$y - $side * 2.35}]
        } else {
            # path-side device, outer rail up to its bus on metal 4
            if {$side > 0} {
                set k [dict get $path [dict get $path_p $s]]
                set x0 [expr {$x - 6}]
                set bottom [expr {$y + 0.35}]
            } else {
                set k [dict get $path [dict get $path_n $s]]
                set x0 [expr {$x + 2.5}]
                set bottom -23.4
            }
            stack 2 4 $x0 [expr {$y + $side * 0.35}] [expr {$x0 + 3.5}] [expr {$y + $side * 2.25}]
            rect m4 $x0 $bottom [expr {$x0 + 3.5}] [expr {[bus_y $k] + 4}]
            stack 4 5 $x0 [expr {[bus_y $k] + 0.3}] [expr {$x0 + 3.5}] [expr {[bus_y $k] + 3.7}]
        }
    }

    # ground rail over the guard rings, RF bus above it
    set far [expr {$xn + [half 20] - 0.075}]
    rect m1 -$far [expr {$y + $side * 3.17}] $far [expr {$y + $side * 3.75}]
    rect via1 -$far [expr {$y + $side * 3.3}] $far [expr {$y + $side * 3.65}]
    rect m2 -$far [expr {$y + $side * 3.2}] $far [expr {$y + $side * 4.6}]
    if {$side > 0} {
        tag $rf m3 -146 [expr {$y + 5.2}] [expr {[slot_x 6] + 6}] [expr {$y + 8.2}]
        stack 3 4 -146 [expr {$y + 5.3}] -143 [expr {$y + 8.1}]
    } else {
        tag $rf m3 [expr {[slot_x 0] - 6}] [expr {$y - 5.2}] 146 [expr {$y - 8.2}]
        stack 3 4 143 [expr {$y - 5.3}] 146 [expr {$y - 8.1}]
    }
}

# gate lines, equal in length
foreach {name y} $lines {
    tag $name m2 -$line_end [expr {$y - 0.6}] $line_end [expr {$y + 0.6}]
}

# last LO stage, each inverter at the end of the rows beside its gates
foreach {side end line input} {1 -1 gi drive_i 1 1 gq drive_q -1 -1 gqb drive_qb -1 1 gib drive_ib} {
    set y [expr {$side * $row}]
    set x_n [expr {$end * $xn}]
    set x_p [expr {$end * $xp}]
    set x_in [expr {$end * $xin}]
    place $driver_n $x_n $y [expr {$side < 0}]
    place $driver_p $x_p $y [expr {$side < 0}]
    rails $x_n $y 20 $side 1.6
    rails $x_p $y 66 $side 1.6

    # Sources to the supply rails, drains joined. The rails are kept short over
    # the strips of the other terminal, and the drain rail is doubled on metal 3,
    # because metal 2 over the fingers nearly doubled the gate-line capacitance.
    rect m2 [expr {$x_n - 5}] [expr {$y + $side * 1.6}] [expr {$x_n + 5}] [expr {$y + $side * 3.2}]
    rect m2 [expr {$x_p - 16.04}] [expr {$y + $side * 1.6}] [expr {$x_p + 16.04}] [expr {$y + $side * 4.6}]
    rect m2 $x_n [expr {$y - $side * 1.6}] $x_p [expr {$y - $side * 2.35}]
    rect via2 [expr {$x_n - 4.9}] [expr {$y - $side * 1.7}] [expr {$x_n + 4.9}] [expr {$y - $side * 2.25}]
    rect via2 [expr {$x_p - 15.94}] [expr {$y - $side * 1.7}] [expr {$x_p + 15.94}] [expr {$y - $side * 2.25}]
    rect m3 [expr {min($x_n - 5, $x_p - 16.04)}] [expr {$y - $side * 0.25}] [expr {max($x_n + 5, $x_p + 16.04)}] [expr {$y - $side * 2.35}]
    rect m1 [expr {$x_p - [half 66] + 0.015}] [expr {$y + $side * 3.17}] [expr {$x_p + [half 66] - 0.015}] [expr {$y + $side * 3.75}]
    rect via1 [expr {$x_p - [half 66] + 0.015}] [expr {$y + $side * 3.3}] [expr {$x_p + [half 66] - 0.015}] [expr {$y + $side * 3.65}]

    # input on both gate bars
    bars [expr {$x_in - 0.3}] [expr {$x_n - $end * 4.705}] $y
    foreach s {1 -1} { stack 1 3 [expr {$x_in - 0.3}] [expr {$y + $s * 2.645}] [expr {$x_in + 0.3}] [expr {$y + $s * 2.935}] }
    tag $input m3 [expr {$x_in - 0.3}] [expr {$y - 2.935}] [expr {$x_in + 0.3}] [expr {$y + 2.935}]

    # output straps to the gate line, beside the switches only to keep the line short
    set level [dict get $lines $line]
    foreach x [list [expr {$x_n - 2.5}] [expr {$x_n + 2.5}]] {
        rect m3 [expr {$x - 0.75}] [expr {$y - $side * 0.25}] [expr {$x + 0.75}] [expr {$level - $side * 0.4}]
        stack 2 3 [expr {$x - 0.75}] [expr {$level - 0.4}] [expr {$x + 0.75}] [expr {$level + 0.4}]
    }

    # Supply joins on metal 4, down to the metal 5 bars. They pass beside the
    # inverters, not over them, since a plate over the drains added 15 fF to
    # each gate line.
    set x_g [expr {$end * $ground_x}]
    set x_s [expr {$end * $supply_x}]
    rect m2 $x_p [expr {$y + $side * 3.2}] [expr {$x_s + 1.5}] [expr {$y + $side * 4.6}]
    rect m2 $x_n [expr {$y + $side * 3.2}] [expr {$x_g + $end * 0.9}] [expr {$y + $side * 4.6}]
    if {$side > 0} {
        rect m4 [expr {$x_s - 1.5}] [expr {$row + 4.6}] [expr {$x_s + 1.5}] -40
        rect m4 [expr {$x_g - 0.9}] [expr {$row + 4.6}] [expr {$x_g + 0.9}] -47
        stack 4 5 [expr {$x_s - 1.2}] -39.7 [expr {$x_s + 1.2}] -36.3
        stack 4 5 [expr {$x_g - 0.8}] -45.7 [expr {$x_g + 0.8}] -42.3
    }
    stack 2 4 [expr {$x_s - 1.5}] [expr {$y + $side * 3.3}] [expr {$x_s + 1.5}] [expr {$y + $side * 4.5}]
    stack 2 4 [expr {$x_g - 0.8}] [expr {$y + $side * 3.3}] [expr {$x_g + 0.8}] [expr {$y + $side * 4.5}]
}
tag vdd m5 -$decap_half -40 $decap_half -36
tag vss m5 -$decap_half -46 278 -42

# path node shorts to vrf, under the rf_n side path-side devices
set y -24
foreach s {1 3 5 7} {
    set x [expr {[slot_x $s] + 6}]
    place $short $x $y
    rect m1 [expr {$x - 0.35}] [expr {$y + 0.4}] [expr {$x - 0.09}] [expr {$y + 3.5}]
    rect via1 [expr {$x - 0.35}] [expr {$y + 0.5}] [expr {$x - 0.09}] [expr {$y + 3.4}]
    rect m2 [expr {$x - 3}] [expr {$y + 0.4}] [expr {$x - 0.09}] [expr {$y + 3.5}]
    stack 2 4 [expr {$x - 3}] [expr {$y + 0.6}] [expr {$x - 1.5}] [expr {$y + 3.4}]
    rect m1 [expr {$x + 0.09}] [expr {$y - 3.5}] [expr {$x + 0.35}] [expr {$y - 0.4}]
    rect via1 [expr {$x + 0.09}] [expr {$y - 3.4}] [expr {$x + 0.35}] [expr {$y - 0.5}]
    rect m2 [expr {$x + 0.09}] [expr {$y - 3.5}] [expr {$x + 3}] [expr {$y - 0.4}]
    stack 2 3 [expr {$x + 1.5}] [expr {$y - 3.4}] [expr {$x + 3}] [expr {$y - 0.6}]
    rect m3 [expr {$x + 1.5}] -33 [expr {$x + 3}] [expr {$y - 0.6}]
}
tag short_bb m1 [expr {[slot_x 1] + 4}] [expr {$y + 4.005}] [expr {[slot_x 7] + 8}] [expr {$y + 4.235}]
rect m1 [expr {-$ground_x - 0.8}] [expr {$y + 4.515}] [expr {[slot_x 7] + 7}] [expr {$y + 4.95}]
stack 1 4 [expr {-$ground_x - 0.8}] [expr {$y + 4.515}] [expr {-$ground_x + 0.8}] [expr {$y + 4.95}]
tag vrf m3 -140 -33 140 -31

# RF node bias resistors, rf_p and rf_n each dropped to its coupling capacitor
place $bias -140 -17
rect m1 -146 -6.8 -139.875 -4.7
stack 1 4 -146 -6.7 -143 -4.8
rect m1 -140.125 -29.2 -137 -27.3
stack 1 3 -138.5 -29.2 -137 -27.3
rect m3 -138.5 -33 -137 -27.3
rect m4 -146 [expr {$row + 8.2}] -143 [expr {-48 - $drop}]
place $bias 140 -33
rect m1 139.875 -45.2 146 -43.3
stack 1 4 143 -45.2 146 -43.3
rect m1 137 -22.7 140.125 -20.8
stack 1 3 137 -22.7 138.5 -20.8
rect m3 137 -31 138.5 -20.8
rect m4 143 [expr {-$row - 5.2}] 146 [expr {-48 - $drop}]
foreach end {-1 1} y {-30.05 -46.05} {
    rect m1 [expr {$end * 140}] $y [expr {$end * ($ground_x - 0.8)}] [expr {$y + 0.35}]
    stack 1 4 [expr {$end * $ground_x - 0.8}] $y [expr {$end * $ground_x + 0.8}] [expr {$y + 0.35}]
}

# Local decoupling of the last stage, one MOS capacitor block below the rows.
# Each gate-contact row carries a metal 2 vdd line and each row of source and
# drain strips a metal 2 vss plate. Metal 4 columns, vdd and vss in turn,
# come down from the metal 5 bars and tap their own lines on every row, so no
# row is fed through more than a few microns of metal 2.
set left [expr {-$decap_fingers * 1.145}]
set right [expr {$decap_fingers * 1.145}]
set gate_rows {}
for {set c 0} {$c < $decap_cells} {incr c} {
    set y [expr {$decap_bottom + 11.145 + $c * 22.12}]
    place $decap 0 $y
    lappend gate_rows [expr {$y - 10.55}] $y [expr {$y + 10.55}]
}

# gate rows
foreach y $gate_rows {
    rect m1 [expr {$left + 0.165}] [expr {$y - 0.115}] [expr {$right - 0.165}] [expr {$y + 0.115}]
    for {set f 0} {$f < $decap_fingers} {incr f} {
        set x [expr {$left + ($f + 0.5) * 2.29}]
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$left + 0.5}] [expr {$y - 0.3}] [expr {$right - 0.5}] [expr {$y + 0.3}]
}

# source and drain rows, above each gate row that has one
set strip_rows {}
foreach {low middle high} $gate_rows { lappend strip_rows $low $middle }
foreach y0 $strip_rows {
    set y1 [expr {$y0 + 10.55}]
    for {set k 0} {$k <= $decap_fingers} {incr k} {
        set x [expr {$left + $k * 2.29}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.275}] [expr {$x + 0.13}] [expr {$y1 - 0.275}]
        rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.6}] [expr {$x + 0.13}] [expr {$y1 - 0.6}]
    }
    rect m2 [expr {$left - 0.25}] [expr {$y0 + 0.6}] [expr {$right + 0.25}] [expr {$y1 - 0.6}]
}

# guard ring tie along the bottom
set y $decap_bottom
rect m1 [expr {$left - 0.5}] [expr {$y - 0.43}] [expr {$right + 0.5}] [expr {$y + 0.2}]
rect via1 [expr {$left - 0.5}] [expr {$y - 0.4}] [expr {$right + 0.5}] [expr {$y + 0.1}]
rect m2 [expr {$left - 0.5}] [expr {$y - 0.4}] [expr {$right + 0.5}] [expr {$y + 0.1}]

# Metal 4 columns, 2.8 um on a 4 um pitch. A column is left out where it
# would meet an RF drop, or where a vdd column would meet a ground join.
set n 0
for {set x [expr {$left + 0.5}]} {$x + 2.8 < $right} {set x [expr {$x + 4}]} {
    set net [expr {$n % 2 ? "vss" : "vdd"}]
    incr n
    set keep 1
    foreach {low high net_ok} [list 142.7 146.3 none [expr {$ground_x - 1.3}] [expr {$ground_x + 1.3}] vss] {
        foreach sign {1 -1} {
            set a [expr {min($sign * $low, $sign * $high)}]
            set b [expr {max($sign * $low, $sign * $high)}]
            if {$x < $b && $x + 2.8 > $a && $net ne $net_ok} { set keep 0 }
        }
    }
    if {!$keep} { continue }
    if {$net eq "vdd"} {
        rect m4 $x [expr {$decap_bottom - 0.4}] [expr {$x + 2.8}] -36.3
        stack 4 5 [expr {$x + 0.2}] -39.7 [expr {$x + 2.6}] -36.3
        foreach y $gate_rows {
            stack 2 4 [expr {$x + 0.3}] [expr {$y - 0.2}] [expr {$x + 2.5}] [expr {$y + 0.2}]
        }
    } else {
        rect m4 $x [expr {$decap_bottom - 0.4}] [expr {$x + 2.8}] -42.3
        stack 4 5 [expr {$x + 0.2}] -45.7 [expr {$x + 2.6}] -42.3
        foreach y $strip_rows {
            stack 2 4 [expr {$x + 0.3}] [expr {$y + 0.7}] [expr {$x + 2.5}] [expr {$y + 9.85}]
        }
        stack 2 4 [expr {$x + 0.3}] [expr {$decap_bottom - 0.34}] [expr {$x + 2.5}] [expr {$decap_bottom + 0.04}]
    }
}

# RF coupling capacitors, seven columns of four units each
foreach end {-1 1} top {rf_p rf_n} bottom {rfp rfn} {
    for {set j 0} {$j < 7} {incr j} {
        set x [expr {$end * (252.07 - $j * $column_pitch)}]
        place $coupling_column $x [expr {-115.2 - $drop}]
        rect m4 [expr {$x - 0.99}] [expr {-52 - $drop}] [expr {$x - 0.47}] [expr {-48 - $drop}]
        rect m4 [expr {$x + 15.41}] [expr {-180 - $drop}] [expr {$x + 15.93}] [expr {-178.4 - $drop}]
    }
    set inner [expr {$end * (252.07 - 6 * $column_pitch)}]
    set outer [expr {$end * 252.07}]
    rect m4 [expr {min($inner, $outer) - 1}] [expr {-51 - $drop}] [expr {max($inner, $outer) + 1}] [expr {-48 - $drop}]
    tag $bottom m4 [expr {min($inner, $outer) + 15}] [expr {-183 - $drop}] [expr {max($inner, $outer) + 16}] [expr {-180 - $drop}]
}

# path capacitors, interleaved columns ABCDDCBA twice about the centre
set order {0 1 2 3 3 2 1 0 0 1 2 3 3 2 1 0}
for {set c 0} {$c < 16} {incr c} {
    set x [expr {($c - 7.5) * $column_pitch}]
    set k [lindex $order $c]
    place $path_column $x [expr {$array_low + 316}]
    rect m4 [expr {$x - 1.53}] [bus_y $k] [expr {$x + 0.07}] [expr {$array_low + 0.5}]
    stack 4 5 [expr {$x - 1.33}] [expr {[bus_y $k] + 0.3}] [expr {$x - 0.13}] [expr {[bus_y $k] + 3.7}]
    rect m4 [expr {$x + 15.41}] [expr {$array_low + 632}] [expr {$x + 15.93}] [expr {$array_low + 638}]
}
rect m4 -268 [expr {$array_low + 634}] 278 [expr {$array_low + 638}]
rect m5 270 -46 278 [expr {$array_low + 638}]
stack 4 5 270.4 [expr {$array_low + 634.3}] 277.6 [expr {$array_low + 637.7}]
foreach {name k} $path {
    tag $name m5 -253 [bus_y $k] 253 [expr {[bus_y $k] + 4}]
}

select top cell
file mkdir build/layout
gds write build/layout/gyrelle_switch_bank.gds
