# Bit cell, pair and array

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Cell pitch
# The 1.8 um link devices, side by side under the shared CTRL gate, set the width.
set cell_width 4.6
set cell_height 3.75                    ;# the well, 0.34 clear of the link strips, and the link contacts
set pair_height [expr {2 * $cell_height}]
set array_pairs 8
set array_height [expr {$array_pairs * $pair_height}]

# Vertical tracks of the array: bitlines on metal2, supply straps on metal4
set array_bl_x 1.165
set array_blb_x [expr {$cell_width - $array_bl_x}]
set array_vdd_x 2.7
set array_vss_x 1.9

# Paint a rectangle and its mirror image about the cell's vertical centre line
proc cell_both {layer x1 y1 x2 y2} {
    global cell_width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] $y1 [expr {$cell_width - $x1}] $y2
}

# Draw one 7T cell: the 6T core and its halves of the pair's two link devices
# Cell A sits at the bottom of a pair as drawn, and cell B is this cell turned by
# 180 degrees. Every shape stays inside the cell frame, so that the turned copy
# lands exactly in place.
proc cell_draw {} {
    global cell_width cell_height
    load bitcell7t

    # run the VDD rail from the n-tap to the strap, clear of the far bitline
    rect metal1 0.83 2.75 2.9 3.07

    # draw the nfet strip: 0.42 under the access gates, 0.55 under the pull-downs
    rect ndiffusion 1.02 0.96 3.58 1.38
    rect ndiffusion 1.68 0.96 2.92 1.51       ;# steps out 0.27 before each pull-down gate

    # draw the pfet strip with its n-tap in one well
    rect nwell 0.59 1.9 3.33 3.05             ;# 0.34 from every n-diffusion
    rect pdiffusion 1.45 2.45 3.15 2.87       ;# 0.235 above the upper poly contact (licon.9)
    rect nsubstratendiff 0.77 2.45 1.18 2.87  ;# 0.12 around its contact across x

    # draw the p-tap at the VSS rail, clear of the wordline
    rect psubstratepdiff 3.4 0 3.81 0.41

    # draw this cell's halves of the link devices, Q on the left and QB on the right
    # The gate lies on the top edge and is drawn with the pair.
    cell_both ndiffusion 0.225 3.39 2.025 $cell_height

    # run the wordline on poly below the strip, with its contact pad at the left
    rect polysilicon 0.15 0.47 3.295 0.62     ;# 0.21 below the inverter gates' endcaps
    rect polysilicon 0.15 0.38 0.42 0.71
    cell_both polysilicon 1.305 0.47 1.455 1.51

    # draw the inverter gates across both strips, each with a pad for its cross-coupling contact
    cell_both polysilicon 1.95 0.83 2.1 3.0   ;# 0.27 from Q and QB, so their li clears the pads
    rect polysilicon 2.44 1.62 2.71 1.95
    rect polysilicon 1.89 1.96 2.16 2.29

    # wire the wordline contact to its metal1 pad
    rect locali 0.12 0.46 0.75 0.63
    rect metal1 0.44 0.4 0.73 0.69

    # stack the bitline contacts up to a minimum-width metal2 bitline
    cell_both locali 1.08 1.0 1.25 1.34
    cell_both metal1 1.035 1.0 1.295 1.34
    cell_both metal2 1.095 0 1.235 $cell_height
    cell_both metal2 1.035 1.01 1.295 1.33

    # wire Q and QB from the nfet strip through the pfet strip to the link strips
    cell_both locali 1.51 1.005 1.68 3.62
    cell_both locali 0.205 3.45 1.895 3.62

    # cross-couple Q to GQB and QB to GQ in the gap between the strips
    rect locali 1.51 1.7 2.74 1.87
    rect locali 1.86 2.04 3.09 2.21

    # wire the sources and the taps to the rails
    rect locali 2.215 0 2.385 1.4
    rect locali 2.215 2.495 2.385 3.0
    rect locali 0.89 2.495 1.06 3.0
    rect locali 2.215 0.06 3.77 0.29

    # cut the diffusion contacts
    foreach x {1.08 1.51 2.92 3.35} {
        rect ndiffc $x 1.085 [expr {$x + 0.17}] 1.255
    }
    rect ndiffc 2.215 1.15 2.385 1.32
    foreach x {1.51 2.215 2.92} {
        rect pdiffc $x 2.575 [expr {$x + 0.17}] 2.745
    }
    foreach x {0.285 0.625 0.965 1.305 1.645} {
        cell_both ndiffc $x 3.45 [expr {$x + 0.17}] 3.62
    }
    rect nsubstratencontact 0.89 2.575 1.06 2.745
    rect psubstratepcontact 3.52 0.12 3.69 0.29

    # cut the poly contacts
    rect pc 0.2 0.46 0.37 0.63
    rect pc 2.49 1.7 2.66 1.87
    rect pc 1.94 2.04 2.11 2.21

    # cut the li and metal1 vias
    rect viali 0.5 0.46 0.67 0.63
    cell_both viali 1.08 1.085 1.25 1.255
    rect viali 2.215 2.83 2.385 3.0
    rect viali 0.89 2.83 1.06 3.0
    cell_both via1 1.035 1.04 1.295 1.3
}

# Draw a linked pair: cell A, and above it cell B turned by 180 degrees
# B's bitlines land swapped, and the two link devices meet under one CTRL gate on
# the boundary: A's Q to B's QB on the BL side, B's Q to A's QB on the BLB side.
proc cell_pair {} {
    global cell_width cell_height pair_height
    load bitcell_pair
    box values 0 0 0 0
    getcell bitcell7t child 0 0 parent 0 0
    getcell bitcell7t 180 child 0 0 parent ${cell_width}um ${pair_height}um

    # draw the CTRL gate across both link devices with its contact in the gap
    # The gate runs to both cell edges and merges with the next column's, which is
    # the same CTRL net; ends 0.095 inside the frame would stand 0.19 apart.
    set gate [expr {$cell_height - 0.075}]
    rect polysilicon 0 $gate $cell_width [expr {$gate + 0.15}]
    rect polysilicon 2.165 [expr {$cell_height - 0.165}] 2.435 [expr {$cell_height + 0.165}]
    rect locali 2.215 3.28 2.385 [expr {$cell_height + 0.165}]
    rect metal1 2.1 3.22 2.5 3.51
    rect pc 2.215 [expr {$cell_height - 0.085}] 2.385 [expr {$cell_height + 0.085}]
    rect viali 2.215 3.28 2.385 3.45
}

# Stack vias from a metal1 rail up to a metal4 strap
# The metal3 pad is sized for its minimum area. A lift moves the via2 and via3
# along the strap, on a metal2 run, to keep the pad clear of the WL and CTRL
# metal3 straps that the top draws through every pad.
proc cell_stack {x y {lift 0}} {
    set top [expr {$y + $lift}]
    if {$lift == 0} {
        rect metal2 [expr {$x - 0.17}] [expr {$y - 0.185}] [expr {$x + 0.17}] [expr {$y + 0.185}]
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {min($y, $top) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $top) + 0.16}]
        rect metal2 [expr {$x - 0.14}] [expr {$top - 0.185}] [expr {$x + 0.14}] [expr {$top + 0.185}]
    }
    rect metal3 [expr {$x - 0.21}] [expr {$top - 0.31}] [expr {$x + 0.21}] [expr {$top + 0.31}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$top - 0.14}] [expr {$x + 0.14}] [expr {$top + 0.14}]
    rect via3 [expr {$x - 0.16}] [expr {$top - 0.16}] [expr {$x + 0.16}] [expr {$top + 0.16}]
}

# Stack the pairs and strap the supplies on metal4 between the bitlines
# Magic searches the kit's libraries for a cell before it makes one, and the SRAM
# macros there already hold a bitcell_array, so the array takes another name.
# The straps sit on metal4 and the rails stop short of the bitlines where they
# can, because metal2 straps and full-width rails beside and under the bitlines
# loaded each bitline with about 14 fF of wiring.
proc cell_array {} {
    global cell_width cell_height pair_height array_pairs array_height array_vdd_x array_vss_x
    load column_array
    for {set pair 0} {$pair < $array_pairs} {incr pair} {
        set y [expr {$pair * $pair_height}]
        getcell bitcell_pair child 0 0 parent 0 ${y}um
    }

    # tap VSS at each pair boundary from the shared source li
    # One mcon serves both cells: two beside the shared edge would be 0.12 apart.
    for {set pair 0} {$pair <= $array_pairs} {incr pair} {
        set y [expr {$pair * $pair_height}]
        if {$pair == 0} {
            set y [expr {$y + 0.145}]
        } elseif {$pair == $array_pairs} {
            set y [expr {$y - 0.145}]
        }
        rect metal1 [expr {$array_vss_x - 0.2}] [expr {$y - 0.16}] 2.45 [expr {$y + 0.16}]
        rect viali 2.215 [expr {$y - 0.085}] 2.385 [expr {$y + 0.085}]
        cell_stack $array_vss_x $y [expr {$pair == $array_pairs ? -1.35 : 1.35}]
    }

    # tap VDD on every cell's rail
    for {set pair 0} {$pair < $array_pairs} {incr pair} {
        foreach rail {2.91 4.59} lift {-0.46 0} {
            cell_stack $array_vdd_x [expr {$pair * $pair_height + $rail}] $lift
        }
    }

    # run both straps over the full height
    foreach x [list $array_vss_x $array_vdd_x] {
        rect metal4 [expr {$x - 0.17}] -0.3 [expr {$x + 0.17}] [expr {$array_height + 0.3}]
    }
}
