# Column slice periphery and assembly

# Paint a piece of metal in the top cell and label a port on it
proc slice_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Find where the periphery labels a port: its layer and its point in um
proc slice_periphery_port {name} {
    set previous [cellname list self]
    load slice_periphery

    # select the cell first: findlabel right after a load leaves the box where it was
    select top cell
    findlabel $name
    units microns
    lassign [lmap value [box values] {string trimright $value um}] x y
    select area labels
    lassign [lindex [what -list] 1 0] found layer
    select clear
    if {$found ne $name} {
        error "the periphery has no label $name"
    }
    load $previous
    return [list $layer $x $y]
}

# Set the slice width and the vertical metal2 tracks
set periphery_width 6.0
set periphery_bl_x 1.5
set periphery_blb_x 4.5
set periphery_dl_x 1.94
set periphery_dlb_x 4.06
set periphery_vss_x 0.3
set periphery_vdd_x 5.7

# Draw a diffusion strip with vertical gates and contacted regions
# The items alternate region and gate widths along x, starting and ending with
# a region. A wide region is contacted at both ends, or at its centre alone when
# centred is set. Returns the x extent of every item.
proc periphery_strip {diffusion contact x top width items {centred 0}} {
    set bottom [expr {$top - $width}]
    set left $x
    set edges {}
    foreach size $items {
        lappend edges [list $left [expr {$left + $size}]]
        set left [expr {$left + $size}]
    }
    rect $diffusion $x $bottom $left $top

    # paint the gates with their 0.13 endcaps
    foreach {region gate} $edges {
        if {$gate eq ""} break
        lassign $gate x1 x2
        rect polysilicon $x1 [expr {$bottom - 0.13}] $x2 [expr {$top + 0.13}]
    }

    # contact each region, at both ends when it is wide
    foreach {region gate} $edges {
        lassign $region x1 x2
        if {$x2 - $x1 < 0.6 || $centred} {
            set columns [list [expr {($x1 + $x2) / 2.0 - 0.085}]]
        } else {
            set columns [list [expr {$x1 + 0.06}] [expr {$x2 - 0.23}]]
        }
        set first [lindex $columns 0]
        set last [expr {[lindex $columns end] + 0.17}]
        rect locali $first [expr {$bottom - 0.02}] $last [expr {$top + 0.02}]
        # inset 0.06 from the diffusion ends and the gates (licon.5c), li 0.08 past the cut (li.5)
        foreach column $columns {
            rect $contact $column [expr {$bottom + 0.06}] [expr {$column + 0.17}] [expr {$top - 0.06}]
        }
    }
    return $edges
}

# Place a poly contact with its poly and li pads
# The li pad takes its 0.08 overlap along x, or along y when vertical is set.
proc periphery_poly_contact {x y {vertical 0}} {
    rect polysilicon [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    if {$vertical} {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Join li to metal1 over a y span, and on to metal2 when asked
proc periphery_stack {x y1 y2 {via 0}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.075}] [expr {$x + 0.13}] [expr {$y2 + 0.075}]
    rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    if {$via} {
        rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.075}] [expr {$x + 0.13}] [expr {$y2 + 0.075}]
        rect via1 [expr {$x - 0.13}] [expr {$y1 - 0.045}] [expr {$x + 0.13}] [expr {$y2 + 0.045}]
    }
}

# Drop one li to metal2 via stack from a contacted region, its mcon edge at y
# Going down from the region's top edge takes a negative direction.
proc periphery_drop {x y {direction -1}} {
    set far [expr {$y + $direction * 0.17}]
    periphery_stack $x $y $far 1
}

# Place one li to metal1 contact centred on a point
proc periphery_mcon {x y} {
    periphery_stack $x [expr {$y - 0.085}] [expr {$y + 0.085}]
}

# Place one metal1 to metal2 via centred on a point
# Both pads run 0.32 along y to give the via its 0.03 end overlap.
proc periphery_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a horizontal tap strip under a metal1 rail
# The strip is 0.41 tall so that the tap overlaps its contacts by 0.12 (licon.7).
proc periphery_tap {tap contact x1 x2 y} {
    rect $tap $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# Draw a full-width metal1 line
proc periphery_line {y {half 0.145}} {
    global periphery_width
    rect metal1 0 [expr {$y - $half}] $periphery_width [expr {$y + $half}]
}

proc periphery_precharge {top} {
    global periphery_width periphery_bl_x periphery_blb_x periphery_vdd_x

    # tie the well under the VDD rail
    set rail [expr {$top - 0.45}]
    periphery_line $rail 0.16
    periphery_tap nsubstratendiff nsubstratencontact 0.3 [expr {$periphery_width - 0.3}] $rail
    periphery_via $periphery_vdd_x $rail

    # draw the pull-ups (W 0.55) and the equalizer (W 0.42) on one row
    set row [expr {$top - 1.0}]
    set items {0.29 0.15 0.29}
    periphery_strip pdiffusion pdiffc [expr {$periphery_bl_x - 0.145}] $row 0.55 $items
    periphery_strip pdiffusion pdiffc [expr {$periphery_blb_x - 0.585}] $row 0.55 $items
    periphery_strip pdiffusion pdiffc 2.635 [expr {$row - 0.13}] 0.42 $items

    # take the pull-up sources up to the tap
    foreach x {1.94 4.06} {
        rect locali [expr {$x - 0.085}] [expr {$rail - 0.05}] [expr {$x + 0.085}] $row
    }

    # join the gates to PRE_N
    set bar [expr {$row - 0.68}]
    rect polysilicon 1.645 [expr {$bar - 0.2}] 4.355 $bar
    periphery_poly_contact 3.0 [expr {$row - 1.0}]
    periphery_mcon 3.0 [expr {$row - 1.0}]
    periphery_line [expr {$row - 1.0}]

    # strap the drains to the bitlines on minimum-width metal2
    set strap [expr {$row - 0.34}]
    foreach x [list $periphery_bl_x 2.78 3.22 $periphery_blb_x] {
        periphery_stack $x [expr {$strap - 0.085}] [expr {$strap + 0.085}] 1
    }
    rect metal2 $periphery_bl_x [expr {$strap - 0.07}] 2.78 [expr {$strap + 0.07}]
    rect metal2 3.22 [expr {$strap - 0.07}] $periphery_blb_x [expr {$strap + 0.07}]
}

# Draw one transistor row of a mux leg, a strip under each bitline, with the bitline vias
# at its top and the data line vias at its bottom
proc mux_leg_row {diffusion contact row width bl_x blb_x dl_x dlb_x} {
    set items {0.29 0.15 0.29}
    periphery_strip $diffusion $contact [expr {$bl_x - 0.145}] $row $width $items
    periphery_strip $diffusion $contact [expr {$blb_x - 0.585}] $row $width $items
    foreach x [list $bl_x $blb_x] {
        periphery_drop $x [expr {$row - 0.15}]
    }
    foreach x [list $dl_x $dlb_x] {
        periphery_drop $x [expr {$row - $width + 0.15}] 1
    }
}

proc periphery_colmux {top} {
    global periphery_bl_x periphery_blb_x periphery_dl_x periphery_dlb_x

    # draw the pfets (W 1) on SEL_N, the bitline vias at the top and the data line vias at the bottom
    set row [expr {$top - 0.25}]
    mux_leg_row pdiffusion pdiffc $row 1.0 $periphery_bl_x $periphery_blb_x $periphery_dl_x $periphery_dlb_x
    set bar [expr {$row - 1.13}]
    rect polysilicon 1.645 [expr {$bar - 0.2}] 4.355 $bar
    periphery_poly_contact 3.0 [expr {$row - 1.45}]
    periphery_mcon 3.0 [expr {$row - 1.45}]
    periphery_line [expr {$row - 1.45}]

    # draw the nfets (W 3) on SEL, with the vias placed the same way
    set row [expr {$top - 2.25}]
    mux_leg_row ndiffusion ndiffc $row 3.0 $periphery_bl_x $periphery_blb_x $periphery_dl_x $periphery_dlb_x
    set bar [expr {$row - 3.13}]
    rect polysilicon 1.645 [expr {$bar - 0.2}] 4.355 $bar
    periphery_poly_contact 3.0 [expr {$row - 3.45}]
    periphery_mcon 3.0 [expr {$row - 3.45}]
    periphery_line [expr {$row - 3.45}]
}

proc periphery_write_driver {top} {
    global periphery_width periphery_dl_x periphery_dlb_x periphery_vss_x

    # tie the substrate under the VSS rail
    set rail [expr {$top - 0.7}]
    periphery_line $rail 0.16
    periphery_tap psubstratepdiff psubstratepcontact 0.3 [expr {$periphery_width - 0.3}] $rail
    periphery_via $periphery_vss_x $rail

    # draw the data line pull-downs (W 4) on D_N and D around the shared foot
    set row [expr {$top - 1.35}]
    set bottom [expr {$row - 4.0}]
    # The shared foot is contacted at its centre only, which keeps its li away from the data lines.
    periphery_strip ndiffusion ndiffc [expr {$periphery_dl_x - 0.145}] $row 4.0 {0.29 0.15 1.53 0.15 0.29} 1
    periphery_drop $periphery_dl_x [expr {$row - 0.15}]
    periphery_drop $periphery_dlb_x [expr {$row - 0.15}]

    # contact D_N and D below the strip, D_N left of the DL track so that its li passes under no data line
    set gates [expr {$bottom - 0.3}]
    rect polysilicon 2.085 [expr {$gates - 0.075}] 2.235 $bottom
    rect polysilicon 1.5 [expr {$gates - 0.075}] 2.235 [expr {$gates + 0.075}]
    rect polysilicon 3.765 [expr {$gates + 0.1}] 3.915 $bottom
    periphery_poly_contact 1.5 $gates
    periphery_poly_contact 3.885 $gates

    # draw the foot (two fingers of W 2) on WEN
    set foot [expr {$bottom - 0.6}]
    periphery_strip ndiffusion ndiffc 2.42 $foot 2.0 {0.29 0.15 0.28 0.15 0.29}
    rect locali 2.915 $foot 3.085 $bottom
    set bar [expr {$foot - 2.13}]
    rect polysilicon 2.71 [expr {$bar - 0.2}] 3.29 $bar
    periphery_poly_contact 3.0 [expr {$foot - 2.45}]
    periphery_mcon 3.0 [expr {$foot - 2.45}]
    periphery_line [expr {$foot - 2.45}]

    # draw the inverter nfet (W 0.42) beside the foot
    periphery_strip ndiffusion ndiffc 0.6 $foot 0.42 {0.29 0.15 0.29}

    # return the foot and inverter sources to VSS
    set vss [expr {$foot - 1.0}]
    rect metal1 [expr {$periphery_vss_x - 0.13}] [expr {$vss - 0.145}] 3.55 [expr {$vss + 0.145}]
    rect locali 0.66 [expr {$vss - 0.15}] 0.83 $foot
    foreach x {0.745 2.565 3.435} {
        periphery_mcon $x $vss
    }
    periphery_via $periphery_vss_x $vss

    # run D_N from the inverter to its pull-down gate
    rect locali 1.1 [expr {$gates - 0.085}] 1.665 [expr {$gates + 0.085}]

    # run D from the inverter gate over to the DLB pull-down gate
    set input [expr {$bottom + 0.3}]
    periphery_poly_contact 0.965 $input
    periphery_mcon 0.965 $input
    rect metal1 0.835 [expr {$input - 0.145}] 4.025 [expr {$input + 0.145}]
    rect metal1 3.745 [expr {$gates - 0.145}] 4.025 [expr {$input + 0.145}]
    periphery_mcon 3.885 $gates
    rect polysilicon 0.89 [expr {$input - 0.1}] 1.04 $foot
}

proc periphery_sense_amp {top} {
    global periphery_width periphery_dl_x periphery_dlb_x periphery_vss_x periphery_vdd_x
    global latch_width_left latch_width_right

    # tie the well under the VDD rail, clear of the inverter column
    set rail [expr {$top - 0.75}]
    periphery_line $rail 0.16
    periphery_tap nsubstratendiff nsubstratencontact 1.6 [expr {$periphery_width - 0.3}] $rail
    periphery_via $periphery_vdd_x $rail

    # draw the inverter pfet (W 0.84) and finish the inverter
    set row [expr {$top - 1.35}]
    periphery_strip pdiffusion pdiffc 0.6 $row 0.84 {0.29 0.15 0.29}
    rect polysilicon 0.89 $row 1.04 [expr {$top + 2.5}]
    rect locali 0.66 $row 0.83 [expr {$rail + 0.1}]
    periphery_mcon 0.745 $rail
    rect locali 1.1 $row 1.27 [expr {$top + 2.835}]

    # draw the switches (L 0.15) and the latch pfets (L 0.3) on one strip
    periphery_strip pdiffusion pdiffc [expr {$periphery_dl_x - 0.145}] $row 1.0 \
        {0.29 0.15 0.28 0.3 0.37 0.3 0.28 0.15 0.29}
    rect locali 2.915 [expr {$rail - 0.05}] 3.085 $row
    foreach x [list $periphery_dl_x $periphery_dlb_x] {
        periphery_drop $x [expr {$row - 0.15}]
    }
    foreach x {2.375 3.625} {
        periphery_drop $x [expr {$row - 0.85}] 1
    }

    # cross-couple the pfet gates through SO and SO_N
    set cross [expr {$row - 1.35}]
    rect polysilicon 3.185 [expr {$cross + 0.1}] 3.485 [expr {$row - 1.0}]
    periphery_poly_contact 3.335 $cross
    periphery_mcon 3.335 $cross
    rect metal1 2.245 [expr {$cross - 0.145}] 3.465 [expr {$cross + 0.145}]
    periphery_via 2.375 $cross
    set cross [expr {$row - 1.85}]
    rect polysilicon 2.515 [expr {$cross + 0.1}] 2.815 [expr {$row - 1.0}]
    periphery_poly_contact 2.665 $cross
    periphery_mcon 2.665 $cross
    rect metal1 2.535 [expr {$cross - 0.145}] 3.755 [expr {$cross + 0.145}]
    periphery_via 3.625 $cross

    # join the switch gates and the tail gate to SAE
    set bar [expr {$row - 2.25}]
    rect polysilicon 2.085 [expr {$bar - 0.15}] 2.235 [expr {$row - 1.0}]
    rect polysilicon 3.765 [expr {$bar - 0.15}] 3.915 [expr {$row - 1.0}]
    rect polysilicon 2.085 [expr {$bar - 0.15}] 3.915 $bar
    periphery_poly_contact 3.0 [expr {$row - 2.52}]
    periphery_mcon 3.0 [expr {$row - 2.52}]
    periphery_line [expr {$row - 2.52}]

    # draw the tail (W 2) below SAE
    set tail [expr {$row - 3.0}]
    periphery_strip ndiffusion ndiffc 2.735 $tail 2.0 {0.29 0.15 0.29}
    rect polysilicon 3.025 [expr {$bar - 0.15}] 3.175 $tail
    set vss [expr {$tail - 0.4}]
    periphery_mcon 2.88 $vss
    rect metal1 [expr {$periphery_vss_x - 0.13}] [expr {$vss - 0.145}] 2.995 [expr {$vss + 0.145}]
    periphery_via $periphery_vss_x $vss

    # draw the latch nfets (L 0.5) side by side in one orientation, TAIL on the left
    # The outer devices are dummies with every terminal on VSS, which give both
    # halves of the pair the same neighbours.
    set latch [expr {$tail - 2.8}]
    set items {0.29 0.5 0.29}
    periphery_strip ndiffusion ndiffc 0.315 $latch 2.0 $items
    periphery_strip ndiffusion ndiffc 1.745 $latch $latch_width_left $items
    periphery_strip ndiffusion ndiffc 3.175 $latch $latch_width_right $items
    periphery_strip ndiffusion ndiffc 4.605 $latch 2.0 $items

    # contact the pair's gates above the row
    set gates [expr {$latch + 0.4}]
    foreach x {2.285 3.715} {
        rect polysilicon [expr {$x - 0.25}] [expr {$gates - 0.135}] [expr {$x + 0.25}] $latch
        periphery_poly_contact $x $gates 1
        periphery_mcon $x $gates
    }
    rect metal1 2.155 [expr {$gates - 0.16}] 2.505 [expr {$gates + 0.16}]
    periphery_via 2.375 $gates
    rect metal1 3.495 [expr {$gates - 0.16}] 3.845 [expr {$gates + 0.16}]
    periphery_via 3.625 $gates

    # bring TAIL down to both sources
    rect locali 3.235 [expr {$tail - 2.0}] 3.405 $latch
    set line [expr {$latch - 0.35}]
    rect metal1 1.775 [expr {$line - 0.145}] 3.435 [expr {$line + 0.145}]
    periphery_mcon 1.89 $line
    periphery_mcon 3.32 $line

    # cross the drains over to SO_N and SO
    set line [expr {$latch - 0.83}]
    rect metal1 2.565 [expr {$line - 0.145}] 3.755 [expr {$line + 0.145}]
    periphery_mcon 2.68 $line
    periphery_via 3.625 $line
    rect metal2 3.495 $line 3.755 [expr {$row - 0.7}]
    set line [expr {$latch - 1.31}]
    rect metal1 2.245 [expr {$line - 0.145}] 4.225 [expr {$line + 0.145}]
    periphery_mcon 4.11 $line
    periphery_via 2.375 $line
    rect metal2 2.245 $line 2.505 [expr {$row - 0.7}]

    # tie the dummies' gates and diffusions down to the substrate tap
    set rail [expr {$latch - 2.9}]
    set dummy [expr {$latch - 2.3}]
    foreach x {0.315 4.605} {
        rect polysilicon [expr {$x + 0.29}] [expr {$dummy - 0.135}] [expr {$x + 0.79}] [expr {$latch - 2.0}]
        rect locali [expr {$x + 0.06}] $rail [expr {$x + 0.23}] [expr {$latch - 2.0}]
        rect locali [expr {$x + 0.85}] [expr {$dummy - 0.085}] [expr {$x + 1.02}] [expr {$latch - 2.0}]
        rect locali [expr {$x + 0.06}] [expr {$dummy - 0.085}] [expr {$x + 1.02}] [expr {$dummy + 0.085}]
        periphery_poly_contact [expr {$x + 0.54}] $dummy
    }

    # tie the substrate under the bottom VSS rail
    periphery_line $rail 0.16
    periphery_tap psubstratepdiff psubstratepcontact 0.3 [expr {$periphery_width - 0.3}] $rail
    periphery_via $periphery_vss_x $rail
}

proc draw_periphery {} {
    global periphery_width periphery_bl_x periphery_blb_x periphery_dl_x periphery_dlb_x
    global periphery_vss_x periphery_vdd_x
    set previous [cellname list self]
    load slice_periphery

    # stack the blocks down from the array edge at y = 0
    periphery_precharge 0
    periphery_colmux -2.2
    periphery_write_driver -7.85
    periphery_sense_amp -16.25
    set bottom -26.75

    # cover the pfets with the two n-wells
    rect nwell 0 -3.7 $periphery_width -0.05
    rect nwell 0 -18.8 $periphery_width -16.5

    # run the bitlines and data lines on minimum-width metal2, each only as far as its last via
    foreach x [list $periphery_bl_x $periphery_blb_x] {
        rect metal2 [expr {$x - 0.07}] -4.7 [expr {$x + 0.07}] 0
    }
    foreach x [list $periphery_dl_x $periphery_dlb_x] {
        rect metal2 [expr {$x - 0.07}] -17.9 [expr {$x + 0.07}] -3.2
    }

    # strap VSS and VDD on metal2 over the full height
    foreach x [list $periphery_vss_x $periphery_vdd_x] {
        rect metal2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] 0
    }

    # label the ports on their metal
    foreach {name layer x y} [list \
            BL metal2 $periphery_bl_x -0.1 BLB metal2 $periphery_blb_x -0.1 \
            DL metal2 $periphery_dl_x -8.0 DLB metal2 $periphery_dlb_x -8.0 \
            PRE_N metal1 1.0 -2.0 SEL_N metal1 1.0 -3.9 SEL metal1 1.0 -7.9 \
            D metal1 2.0 -12.9 WEN metal1 1.0 -16.25 SAE metal1 1.0 -20.12 \
            SO metal2 2.375 -20.5 SO_N metal2 3.625 -20.5 \
            VDD metal1 0.1 -0.45 VSS metal1 5.9 -8.55] {
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c $layer
    }

    # return to the caller's cell
    if {$previous ne "(UNNAMED)"} {
        load $previous
    }
}

# Gap between the periphery's top rail and the array
# The gap keeps the array's p-taps clear of the periphery's top VDD rail and
# n-well, and holds the metal2 jogs of the bitlines and the metal4 jog of VSS.
set slice_gap 0.5                       ;# also 0.13 from the p-taps to the periphery's n-well

# Draw the cells, the periphery and the column_slice cell that joins them
proc slice_draw {} {
    global cell_width pair_height array_pairs array_bl_x array_blb_x array_vdd_x array_vss_x
    global periphery_bl_x periphery_blb_x periphery_vss_x slice_gap

    # draw the cells
    cell_draw
    cell_pair
    cell_array

    # place the array above the periphery's top rail
    load column_slice
    box values 0 0 0 0
    getcell column_array child 0 0 parent 0 ${slice_gap}um

    # label the wordlines and CTRL lines on their pads
    for {set pair 0} {$pair < $array_pairs} {incr pair} {
        set y [expr {$slice_gap + $pair * $pair_height}]
        set top [expr {$y + $pair_height}]
        slice_port WL[expr {2 * $pair}] metal1 0.44 [expr {$y + 0.4}] 0.73 [expr {$y + 0.69}]
        slice_port WL[expr {2 * $pair + 1}] metal1 \
            [expr {$cell_width - 0.73}] [expr {$top - 0.69}] [expr {$cell_width - 0.44}] [expr {$top - 0.4}]
        slice_port CTRL$pair metal1 2.1 [expr {$y + 3.22}] 2.5 [expr {$y + 3.51}]
    }

    # draw the periphery below the array and join them
    draw_periphery
    load column_slice
    box values 0 0 0 0
    getcell slice_periphery child 0 0 parent 0 0

    # jog the bitlines over to the periphery's tracks at the foot of the gap
    foreach name {BL BLB} from [list $array_bl_x $array_blb_x] to [list $periphery_bl_x $periphery_blb_x] {
        rect metal2 [expr {$from - 0.07}] 0 [expr {$from + 0.07}] $slice_gap
        slice_port $name metal2 [expr {min($from, $to) - 0.07}] 0 [expr {max($from, $to) + 0.07}] 0.14
    }

    # drop the array's VDD strap onto the periphery's top VDD rail
    lassign [slice_periphery_port VDD] layer x rail
    slice_port VDD metal4 [expr {$array_vdd_x - 0.17}] [expr {$rail - 0.17}] [expr {$array_vdd_x + 0.17}] $slice_gap
    cell_stack $array_vdd_x $rail

    # take the periphery's VSS strap up to a metal4 jog into the array's VSS strap
    # The metal3 pad is flat, to stay 0.3 below the first wordline strap, and lies right of x = 0.
    set x $periphery_vss_x
    set y [expr {$slice_gap - 0.13}]
    slice_port VSS metal2 [expr {$x - 0.2}] -0.4 [expr {$x + 0.2}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.41}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$array_vss_x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]

    # label the periphery's own ports on a square of metal over each label
    foreach name {DL DLB SEL SEL_N PRE_N D WEN SAE SO SO_N} {
        lassign [slice_periphery_port $name] layer x y
        slice_port $name $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    }
}
