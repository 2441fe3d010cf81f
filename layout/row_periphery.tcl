# Row periphery layout

drc off
load row_periphery

# Set the tile frame and the row pitch
set tile_width 17.1
set tile_bottom -14.9
set tile_top 60.9
set row_height 7.5
set array_pairs 8

# Set the heights inside a row, VSS rail at 0 and VDD rail at 7.5
set n_bottom 0.5
set p_top 7.0
set well_bottom 3.3
set input_rows {2.36 2.9 3.44}
set n_bar 0.68
set p_bar 6.855

# Place the metal4 supply straps and the left end of the taps
set vss_x 0.5
set vdd_x 1.2
set gate_start 1.6

# Every row maps its local y to the tile by a base and a direction, so that
# alternate rows are mirrored and share their rails.
set row_base 0
set row_direction 1

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Paint a rectangle given in the current row's local coordinates
proc rect {layer x1 y1 x2 y2} {
    global row_base row_direction
    set ya [expr {$row_base + $row_direction * $y1}]
    set yb [expr {$row_base + $row_direction * $y2}]
    paint_box $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

proc global_y {y} {
    global row_base row_direction
    return [expr {$row_base + $row_direction * $y}]
}

proc enter_row {base direction} {
    global row_base row_direction
    set row_base $base
    set row_direction $direction
}

proc row_line {row} {
    global input_rows
    return [lindex $input_rows [expr {$row - 1}]]
}

# Stack contacts and draw straight wires
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc m1_line {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.115}]
}

proc li_line {x1 x2 y} {
    rect locali [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}

# Jog a signal on metal3 between two metal2 lanes
proc jog {x1 x2 y} {
    paint_box via2 [expr {$x1 - 0.14}] [expr {$y - 0.14}] [expr {$x1 + 0.14}] [expr {$y + 0.14}]
    paint_box via2 [expr {$x2 - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$y + 0.14}]
    foreach x [list $x1 $x2] {
        paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    }
    paint_box metal3 [expr {min($x1, $x2) - 0.17}] [expr {$y - 0.17}] [expr {max($x1, $x2) + 0.17}] [expr {$y + 0.17}]
}

proc lane {x y1 y2} {
    paint_box metal2 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}

# Contact a gate on an input row; with a via the pad reaches metal2
proc gate_pad {x row {level li}} {
    set y [row_line $row]
    rect polysilicon [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    if {$level ne "li"} {
        mcon $x $y
    }
    if {$level eq "metal2"} {
        via1 $x $y
    }
}

# Draw one complementary gate from its nfet and pfet region plans
# A plan alternates regions and gate lengths. A region is a width and a role:
# rail, out, none, or wide, whose contact sits at the far right so that its li
# clears the gate pad beside it by 0.21. The last region carries the output
# across the channel in li.
proc complementary {x0 wn wp nplan pplan} {
    global n_bottom p_top n_bar p_bar
    set gates {}
    set outputs {}
    foreach {plan type contact bottom top} [list \
            $nplan ndiffusion ndiffc $n_bottom [expr {$n_bottom + $wn}] \
            $pplan pdiffusion pdiffc [expr {$p_top - $wp}] $p_top] {
        set x $x0
        set columns {}
        foreach {region gate} $plan {
            lassign $region width role
            set x2 [expr {$x + $width}]
            switch $role {
                rail - out { set cx [expr {$x + $width / 2.0}] }
                wide { set cx [expr {$x2 - 0.145}] }
                default { set cx "" }
            }
            if {$cx ne ""} {
                rect $contact [expr {$cx - 0.085}] [expr {$bottom + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
                rect locali [expr {$cx - 0.085}] [expr {$bottom - 0.02}] [expr {$cx + 0.085}] [expr {$top + 0.02}]
                if {$role eq "rail"} {
                    if {$type eq "ndiffusion"} {
                        rect locali [expr {$cx - 0.085}] 0 [expr {$cx + 0.085}] $bottom
                    } else {
                        rect locali [expr {$cx - 0.085}] $top [expr {$cx + 0.085}] 7.5
                    }
                } else {
                    lappend columns $cx
                }
            }
            if {$gate ne ""} {
                if {$type eq "ndiffusion"} {
                    lappend gates [expr {$x2 + $gate / 2.0}]
                    rect polysilicon $x2 [expr {$n_bottom - 0.13}] [expr {$x2 + $gate}] [expr {$p_top + 0.13}]
                }
                set x2 [expr {$x2 + $gate}]
            }
            set x $x2
        }
        rect $type $x0 $bottom $x $top

        # join the output regions of one strip on metal1
        if {[llength $columns] > 1} {
            set y [expr {$type eq "ndiffusion" ? $n_bar : $p_bar}]
            foreach cx $columns {
                mcon $cx $y
            }
            m1_line [lindex $columns 0] [lindex $columns end] $y
        }
        lappend outputs $columns
    }

    # run the output column across the channel
    set column [lindex $outputs 0 end]
    rect locali [expr {$column - 0.085}] $n_bottom [expr {$column + 0.085}] $p_top
    return [list $gates $column $x]
}

# Draw the gate shapes, each returning its gate centres, output column and right edge
proc inverter {x0 wn wp {length 0.15}} {
    set plan [list {0.29 rail} $length {0.45 wide} {}]
    return [complementary $x0 $wn $wp $plan $plan]
}

# Fold a wide inverter in two fingers, its outputs joined by the bars
proc inverter2 {x0 wn wp row} {
    set plan {{0.29 out} 0.15 {0.29 rail} 0.15 {0.29 out} {}}
    set result [complementary $x0 [expr {$wn / 2.0}] [expr {$wp / 2.0}] $plan $plan]
    lassign [lindex $result 0] first second
    set y [row_line $row]
    rect polysilicon $first [expr {$y - 0.075}] [expr {$second + 0.075}] [expr {$y + 0.075}]
    gate_pad $first $row
    return $result
}

# Draw a NAND, inputs listed from the source side of the nfet stack
proc nand {x0 wn wp inputs} {
    set nplan [list {0.29 rail}]
    set pplan [list [expr {$inputs % 2 ? {0.29 rail} : {0.29 out}}]]
    for {set index 1} {$index <= $inputs} {incr index} {
        set last [expr {$index == $inputs}]
        lappend nplan 0.15 [expr {$last ? {0.45 wide} : {0.29 none}}]
        set role [expr {($inputs - $index) % 2 ? "rail" : "out"}]
        lappend pplan 0.15 [expr {$last ? {0.45 wide} : [list 0.29 $role]}]
    }
    lappend nplan {}
    lappend pplan {}
    return [complementary $x0 $wn $wp $nplan $pplan]
}

# Stack a metal1 point up to a metal3 stub at the right edge
proc output_stub {x y} {
    global tile_width
    via1 $x $y
    via2 $x $y
    rect metal3 $x [expr {$y - 0.15}] $tile_width [expr {$y + 0.15}]
}

# Draw a rail with its tap and its stack to the strap
proc rail {y kind x2} {
    global gate_start tile_width vss_x vdd_x
    paint_box metal1 0.2 [expr {$y - 0.24}] [expr {$tile_width - 0.3}] [expr {$y + 0.24}]
    if {$kind eq "VSS"} {
        set tap psubstratepdiff
        set contact psubstratepcontact
        set x $vss_x
    } else {
        set tap nsubstratendiff
        set contact nsubstratencontact
        set x $vdd_x
    }
    paint_box $tap $gate_start [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    paint_box locali [expr {$gate_start + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    paint_box $contact [expr {$gate_start + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_box viali [expr {$gate_start + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]

    # stack the rail up to its metal4 strap
    paint_box metal2 [expr {$x - 0.17}] [expr {$y - 0.185}] [expr {$x + 0.17}] [expr {$y + 0.185}]
    paint_box metal3 [expr {$x - 0.21}] [expr {$y - 0.31}] [expr {$x + 0.21}] [expr {$y + 0.31}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc well {x2} {
    global well_bottom
    rect nwell 1.4 $well_bottom $x2 7.5
}

# Place the address tracks on metal2
set address_tracks {A2 2.065 A2_N 2.445 A3 3.295 A3_N 3.675 A4 4.525 A4_N 4.905}
proc address_x {name} {
    global address_tracks
    return [dict get $address_tracks $name]
}

# Place the gates of a pair row, which fix the enable tracks
set pair_x {5.4 7.47 8.66 10.29 11.76 13.39 14.86}
lassign $pair_x decode_x pairsel_x nand_a_x driver_a_x nand_b_x driver_b_x ctrl_x
set ena_x [expr {$nand_a_x + 0.805}]
set enb_x [expr {$nand_b_x + 0.805}]
set link_x [expr {$ctrl_x + 0.365}]

# Draw the decoder, both wordline drivers and the CTRL driver of one pair
proc pair_row {pair} {
    global row_height pair_x
    lassign $pair_x decode_x pairsel_x nand_a_x driver_a_x nand_b_x driver_b_x ctrl_x
    set flipped [expr {$pair % 2}]
    if {$flipped} {
        enter_row [expr {0.5 + $row_height * ($pair + 1)}] -1
    } else {
        enter_row [expr {0.5 + $row_height * $pair}] 1
    }

    # decode the pair from the address tracks
    lassign [nand $decode_x 0.84 0.42 3] gates column
    foreach gate $gates bit {0 1 2} name {A2 A3 A4} {
        set track [expr {($pair >> $bit) & 1 ? $name : "${name}_N"}]
        set row [expr {$bit + 1}]
        gate_pad $gate $row metal1
        set x [address_x $track]
        via1 $x [row_line $row]
        m1_line $x $gate [row_line $row]
    }
    set select_n $column

    # invert to PAIRSEL
    lassign [inverter $pairsel_x 0.42 0.84] gates pairsel
    gate_pad [lindex $gates 0] 2
    li_line $select_n [lindex $gates 0] [row_line 2]

    # gate both wordlines with ENA and ENB
    foreach nand_x [list $nand_a_x $nand_b_x] driver_x [list $driver_a_x $driver_b_x] select_row {1 3} {
        lassign [nand $nand_x 1.5 2.0 2] gates column
        lassign $gates select enable
        gate_pad $enable 2 metal2
        if {$select_row == 1} {
            gate_pad $select 1
            li_line $pairsel $select [row_line 1]
        } else {
            gate_pad $select 3 metal1
        }
        lassign [inverter2 $driver_x 2.0 6.0 1] gates
        li_line $column [lindex $gates 0] [row_line 1]
    }

    # run PAIRSEL on to the second NAND on metal1
    mcon $pairsel [row_line 3]
    m1_line $pairsel [expr {$nand_b_x + 0.365}] [row_line 3]

    # stack the wordlines up to their stubs; a mirrored row takes them in turn
    set near 0.545
    set far [expr {$row_height - 0.545}]
    set stub_a [expr {$flipped ? $far : $near}]
    set stub_b [expr {$flipped ? $near : $far}]
    output_stub [expr {$driver_a_x + 0.585}] $stub_a
    output_stub [expr {$driver_b_x + 0.585}] $stub_b

    # drive CTRL from LINK_N
    lassign [inverter2 $ctrl_x 2.0 4.0 2] gates column
    mcon [lindex $gates 0] [row_line 2]
    via1 [lindex $gates 0] [row_line 2]
    set ctrl [expr {$flipped ? $row_height - 3.365 : 3.365}]
    mcon $column $ctrl
    output_stub $column $ctrl

    well [expr {$ctrl_x + 1.17 + 0.3}]
}

for {set pair 0} {$pair < $array_pairs} {incr pair} {
    pair_row $pair
}

# Draw the two rows below the array
# Signals pass between rows on metal2 and change lanes on metal3 jogs.
set pin_y $tile_bottom
enter_row -14.5 1
set pins {}

# invert the address bits under their tracks
foreach x0 {1.7 2.93 4.16} name {A2 A3 A4} {
    lassign [inverter $x0 0.42 0.84] gates column
    set gate [lindex $gates 0]
    gate_pad $gate 1 metal2
    mcon $column [row_line 2]
    via1 $column [row_line 2]
    lappend pins $name $gate [global_y [row_line 1]]
}

# draw PAIR_N and ROWA
lassign [inverter 5.39 0.42 0.84] gates pair_n
set pair_gate [lindex $gates 0]
gate_pad $pair_gate 1 metal2
lappend pins PAIR $pair_gate [global_y [row_line 1]]
lassign [nand 6.62 0.42 0.42 2] gates rowa
lassign $gates source drain
gate_pad $source 2
li_line $pair_n $source [row_line 2]
gate_pad $drain 1 metal2
lappend pins A1 $drain [global_y [row_line 1]]
mcon $rowa [row_line 2]
via1 $rowa [row_line 2]

# draw ENA_N and ENA
lassign [nand 8.29 1.0 2.0 2] gates ena_n
lassign $gates source wlen_gate
gate_pad $source 3
li_line $rowa $source [row_line 3]
gate_pad $wlen_gate 2 metal2
lappend pins WLEN $wlen_gate [global_y [row_line 2]]
lassign [inverter2 9.96 2.5 3.0 1] gates
li_line $ena_n [lindex $gates 0] [row_line 1]
m1_line $ena_x 10.105 $n_bar
via1 $ena_x $n_bar

# draw LINK_N
lassign [inverter 11.47 1.0 2.0] gates link_n
set link_gate [lindex $gates 0]
gate_pad $link_gate 1 metal2
lappend pins LINK $link_gate [global_y [row_line 1]]
mcon $link_n [row_line 2]
via1 $link_n [row_line 2]
well 15.04
set lower_rowa [global_y [row_line 2]]
set lower_pair [global_y [row_line 1]]
set lower_wlen [global_y [row_line 2]]
set lower_link [global_y [row_line 2]]
set address_n_y [global_y [row_line 2]]

# Draw the mirrored row above: the lag path, LATE_N, ROWB, ENB_N and ENB
enter_row 0.5 -1
lassign [inverter 5.3 0.42 0.84 0.43] gates lag
set lag_gate [lindex $gates 0]
gate_pad $lag_gate 2 metal2
lassign [inverter 6.77 0.42 0.84 0.43] gates late
gate_pad [lindex $gates 0] 1
li_line $lag [lindex $gates 0] [row_line 1]
lassign [nand 8.24 0.42 0.42 3] gates late_n
lassign $gates late_pair late_we late_wlen
gate_pad $late_pair 1 metal2
gate_pad $late_we 2 metal2
gate_pad $late_wlen 3
li_line $late $late_wlen [row_line 3]
lassign [nand 10.31 0.42 0.42 2] gates rowb
lassign $gates rowb_rowa rowb_late
gate_pad $rowb_rowa 1 metal2
gate_pad $rowb_late 2
li_line $late_n $rowb_late [row_line 2]
lassign [nand 11.94 1.0 2.0 2] gates enb_n
lassign $gates source enb_wlen
gate_pad $source 3
li_line $rowb $source [row_line 3]
gate_pad $enb_wlen 2 metal2
lassign [inverter2 13.57 2.5 3.0 1] gates
li_line $enb_n [lindex $gates 0] [row_line 1]
m1_line $enb_x 13.715 $n_bar
via1 $enb_x $n_bar
well 15.04
set upper_pad_y1 [global_y [row_line 1]]
set upper_pad_y2 [global_y [row_line 2]]
set enb_y [global_y $n_bar]

# Draw the rails
set top_pair_rail [expr {0.5 + $row_height * $array_pairs}]
for {set y 0.5} {$y <= $top_pair_rail} {set y [expr {$y + 2 * $row_height}]} {
    rail $y VSS 16.1
}
for {set y 8.0} {$y < $top_pair_rail} {set y [expr {$y + 2 * $row_height}]} {
    rail $y VDD 16.1
}
rail -7.0 VDD 14.8
rail -14.5 VSS 12.4

# Run the address tracks up the tile
set track_top [expr {$top_pair_rail - 0.3}]
foreach name {A2 A3 A4} {
    lane [address_x $name] $pin_y $track_top
    lane [address_x ${name}_N] $address_n_y $track_top
}

# Bring the pins up to their gates
foreach {name x y} $pins {
    if {$name ni {A2 A3 A4}} {
        lane $x $pin_y $y
    }
}

# Route the signals that cross from the lower row to the upper one
lane $pair_gate $lower_pair -10.3
jog $pair_gate $late_pair -10.3
lane $late_pair -10.3 $upper_pad_y1
lane $rowa $lower_rowa -9.5
jog $rowa $rowb_rowa -9.5
lane $rowb_rowa -9.5 $upper_pad_y1
lane $wlen_gate $lower_wlen -8.8
jog $lag_gate $enb_wlen -8.8
paint_box via2 [expr {$wlen_gate - 0.14}] -8.94 [expr {$wlen_gate + 0.14}] -8.66
paint_box metal2 [expr {$wlen_gate - 0.14}] -8.985 [expr {$wlen_gate + 0.14}] -8.615
lane $lag_gate -8.8 $upper_pad_y2
lane $enb_wlen -8.8 $upper_pad_y2
set we_x 13.6
lane $we_x $pin_y -8.1
jog $late_we $we_x -8.1
lane $late_we -8.1 $upper_pad_y2
lappend pins WE $we_x -8.1
set link_n_x 12.215
lane $link_n_x $lower_link -7.4
jog $link_n_x $link_x -7.4

# Run ENA, ENB and LINK_N up through the pair rows
lane $ena_x [expr {-14.5 + $n_bar}] $track_top
lane $enb_x $enb_y $track_top
lane $link_x -7.4 $track_top

# Run the straps over the full height
foreach x [list $vss_x $vdd_x] {
    paint_box metal4 [expr {$x - 0.17}] $tile_bottom [expr {$x + 0.17}] $tile_top
}

# Label the ports
proc port {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}
foreach {name x y} $pins {
    paint_box metal2 [expr {$x - 0.07}] $pin_y [expr {$x + 0.07}] [expr {$pin_y + 0.3}]
    port $name metal2 $x [expr {$pin_y + 0.1}]
}
for {set pair 0} {$pair < $array_pairs} {incr pair} {
    set y [expr {$row_height * $pair}]
    port WL[expr {2 * $pair}] metal3 [expr {$tile_width - 0.1}] [expr {$y + 1.045}]
    port WL[expr {2 * $pair + 1}] metal3 [expr {$tile_width - 0.1}] [expr {$y + 7.455}]
    port CTRL$pair metal3 [expr {$tile_width - 0.1}] [expr {$y + 3.865}]
}
port VSS metal4 $vss_x 30.0
port VDD metal4 $vdd_x 30.0

# Write the layout
select top cell
gds write build/layout/row_periphery.gds
quit -noprompt
