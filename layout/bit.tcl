# Bit tile layout

drc off
set layout_folder [file dirname [info script]]
source [file join $layout_folder cell.tcl]
source [file join $layout_folder slice.tcl]

# Size the sense amplifier input pair as in the slice
set latch_width_left 2.0
set latch_width_right 2.0

# Tile pitch and the odd column's periphery tracks
# The odd column's precharge and mux leg sit right of the slice's VDD strap,
# between x = 6.0 and the tile edge.
set tile_width [expr {2 * $cell_width}]
set tile_bottom -26.75
set odd_bl_x 6.41
set odd_dl_x 6.85
set odd_dlb_x 8.41
set odd_blb_x 8.85
set odd_sel_n_x 7.63                   ;# the pfets' jumper down to the SEL_N line
set odd_left 6.0

# Place one metal2 to metal3 via centred on a point
proc bit_via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc odd_precharge {top} {
    global odd_bl_x odd_blb_x odd_left tile_width

    # tie the well under the VDD rail
    set rail [expr {$top - 0.45}]
    periphery_tap nsubstratendiff nsubstratencontact $odd_left [expr {$tile_width - 0.3}] $rail

    # draw the pull-ups (W 0.55) and the equalizer (W 0.42) on one row
    set row [expr {$top - 1.0}]
    set items {0.29 0.15 0.29}
    periphery_strip pdiffusion pdiffc [expr {$odd_bl_x - 0.145}] $row 0.55 $items
    periphery_strip pdiffusion pdiffc [expr {$odd_bl_x + 0.855}] [expr {$row - 0.13}] 0.42 $items
    periphery_strip pdiffusion pdiffc [expr {$odd_blb_x - 0.585}] $row 0.55 $items

    # take the pull-up sources up to the tap
    foreach x [list [expr {$odd_bl_x + 0.44}] [expr {$odd_blb_x - 0.44}]] {
        rect locali [expr {$x - 0.085}] [expr {$rail - 0.05}] [expr {$x + 0.085}] $row
    }

    # join the gates to PRE_N
    set bar [expr {$row - 0.68}]
    set middle [expr {($odd_bl_x + $odd_blb_x) / 2.0}]
    rect polysilicon [expr {$odd_bl_x + 0.145}] [expr {$bar - 0.2}] [expr {$odd_blb_x - 0.145}] $bar
    periphery_poly_contact $middle [expr {$row - 1.0}]
    periphery_mcon $middle [expr {$row - 1.0}]

    # strap the drains to the bitlines on minimum-width metal2
    set strap [expr {$row - 0.34}]
    set left [expr {$odd_bl_x + 1.0}]
    set right [expr {$odd_blb_x - 1.0}]
    foreach x [list $odd_bl_x $left $right $odd_blb_x] {
        periphery_stack $x [expr {$strap - 0.085}] [expr {$strap + 0.085}] 1
    }
    rect metal2 $odd_bl_x [expr {$strap - 0.07}] $left [expr {$strap + 0.07}]
    rect metal2 $right [expr {$strap - 0.07}] $odd_blb_x [expr {$strap + 0.07}]
}

# Draw the odd column's mux leg, its gates crossed over to the other select line
# The even leg takes SEL_N on its nfets and SEL on its pfets, so here the nfets
# reach up to the upper line on poly, and the pfets jump down over it on li and
# metal2 to the lower one.
proc odd_colmux {top upper lower} {
    global odd_bl_x odd_blb_x odd_dl_x odd_dlb_x odd_sel_n_x odd_left

    # draw the pfets (W 1), the bitline vias at the top and the data line vias at the bottom
    set row [expr {$top - 0.25}]
    mux_leg_row pdiffusion pdiffc $row 1.0 $odd_bl_x $odd_blb_x $odd_dl_x $odd_dlb_x

    # jump from the pfet gates under the upper line and down to the lower line
    set bar [expr {$row - 1.13}]
    rect polysilicon [expr {$odd_bl_x + 0.145}] [expr {$bar - 0.2}] [expr {$odd_blb_x - 0.145}] $bar
    set x $odd_sel_n_x
    periphery_poly_contact $x [expr {$bar - 0.1}] 1
    set landing [expr {$upper - 0.6}]
    rect locali [expr {$x - 0.085}] [expr {$landing - 0.085}] [expr {$x + 0.085}] [expr {$bar - 0.1}]
    periphery_mcon $x $landing
    periphery_via $x $landing
    rect metal2 [expr {$x - 0.07}] $lower [expr {$x + 0.07}] $landing
    periphery_via $x $lower

    # draw the nfets (W 3), with the vias placed the same way
    set row [expr {$top - 2.25}]
    mux_leg_row ndiffusion ndiffc $row 3.0 $odd_bl_x $odd_blb_x $odd_dl_x $odd_dlb_x

    # join the nfet gates above the row to a contact under the upper line, left of the strips
    set bar [expr {$row + 0.13}]
    set x [expr {$odd_left + 0.165}]
    rect polysilicon [expr {$x - 0.165}] $bar [expr {$odd_blb_x - 0.145}] [expr {$bar + 0.2}]
    rect polysilicon [expr {$x - 0.165}] $bar [expr {$x + 0.165}] $upper
    periphery_poly_contact $x $upper
    periphery_mcon $x $upper
}

# Draw the odd column's periphery and join it to the slice's lines
proc odd_periphery {} {
    global odd_bl_x odd_blb_x odd_dl_x odd_dlb_x odd_left tile_width
    global periphery_dl_x periphery_dlb_x cell_width array_bl_x array_blb_x array_vdd_x array_vss_x
    global slice_gap

    # find the slice's lines
    foreach name {PRE_N SEL SEL_N VDD VSS WEN SAE} {
        set line($name) [lindex [slice_periphery_port $name] 2]
    }
    load bit_tile

    # run the lines on to the tile's right edge, so that abutted tiles join them
    foreach name {PRE_N SEL SEL_N WEN SAE} {
        rect metal1 5.9 [expr {$line($name) - 0.145}] $tile_width [expr {$line($name) + 0.145}]
    }
    foreach name {VDD VSS} {
        rect metal1 5.9 [expr {$line($name) - 0.16}] $tile_width [expr {$line($name) + 0.16}]
    }

    # draw the precharge and the mux leg under one n-well
    # The slice's SEL_N line carries the tile's SEL, since the even leg takes
    # the select lines swapped.
    odd_precharge 0
    odd_colmux -2.2 $line(SEL_N) $line(SEL)
    rect nwell $odd_left -3.7 $tile_width -0.05
    periphery_tap psubstratepdiff psubstratepcontact $odd_left [expr {$tile_width - 0.3}] $line(VSS)

    # jog the bitlines in the gap over to their tracks, clear of the slice's VDD strap
    foreach from [list $array_bl_x $array_blb_x] to [list $odd_bl_x $odd_blb_x] {
        set from [expr {$cell_width + $from}]
        rect metal2 [expr {$from - 0.07}] 0.15 [expr {$from + 0.07}] $slice_gap
        rect metal2 [expr {min($from, $to) - 0.07}] 0.15 [expr {max($from, $to) + 0.07}] 0.29
        rect metal2 [expr {$to - 0.07}] -4.7 [expr {$to + 0.07}] 0.29
    }

    # run the data lines between their vias, and share them with the slice's on metal3
    foreach x [list $odd_dl_x $odd_dlb_x] {
        rect metal2 [expr {$x - 0.07}] -7.3 [expr {$x + 0.07}] -3.3
    }
    foreach from [list $periphery_dl_x $periphery_dlb_x] to [list $odd_dl_x $odd_dlb_x] y {-5.0 -6.0} {
        bit_via2 $from $y
        bit_via2 $to $y
        rect metal3 [expr {$from - 0.165}] [expr {$y - 0.165}] [expr {$to + 0.165}] [expr {$y + 0.165}]
    }

    # drop the odd column's supply straps onto the VDD and VSS rails
    set x [expr {$cell_width + $array_vdd_x}]
    rect metal4 [expr {$x - 0.17}] [expr {$line(VDD) - 0.17}] [expr {$x + 0.17}] $slice_gap
    cell_stack $x $line(VDD)
    set x [expr {$cell_width + $array_vss_x}]
    rect metal4 [expr {$x - 0.17}] [expr {$line(VSS) - 0.17}] [expr {$x + 0.17}] $slice_gap
    cell_stack $x $line(VSS)
}

# Draw bit_tile: the column slice and the odd column beside it
proc bit_tile_draw {} {
    global cell_width pair_height array_pairs slice_gap tile_bottom

    slice_draw
    load bit_tile
    box values 0 0 0 0
    getcell column_slice child 0 0 parent 0 0
    box values 0 0 0 0
    getcell column_array child 0 0 parent ${cell_width}um ${slice_gap}um
    select clear
    odd_periphery

    # label every cell's wordline pads, both columns', and the CTRL lines
    foreach column {0 1} {
        set x [expr {$column * $cell_width}]
        for {set pair 0} {$pair < $array_pairs} {incr pair} {
            set y [expr {$slice_gap + $pair * $pair_height}]
            set top [expr {$y + $pair_height}]
            slice_port WL[expr {2 * $pair}] metal1 [expr {$x + 0.44}] [expr {$y + 0.4}] [expr {$x + 0.73}] [expr {$y + 0.69}]
            slice_port WL[expr {2 * $pair + 1}] metal1 [expr {$x + $cell_width - 0.73}] [expr {$top - 0.69}] \
                [expr {$x + $cell_width - 0.44}] [expr {$top - 0.4}]
            if {$column == 0} {
                slice_port CTRL$pair metal1 2.1 [expr {$y + 3.22}] 2.5 [expr {$y + 3.51}]
            }
        }
    }

    # run SO and SO_N down to the bottom edge for the output latch below
    foreach name {SO SO_N} {
        lassign [slice_periphery_port $name] layer x y
        load bit_tile
        rect metal2 [expr {$x - 0.13}] $tile_bottom [expr {$x + 0.13}] $y
        slice_port $name metal2 [expr {$x - 0.13}] $tile_bottom [expr {$x + 0.13}] [expr {$tile_bottom + 0.3}]
    }

    # label the periphery's ports, the select lines by the tile's names
    foreach name {PRE_N SEL_N SEL D WEN SAE} tile {PRE_N SEL SEL_N D WEN SAE} {
        lassign [slice_periphery_port $name] layer x y
        load bit_tile
        slice_port $tile $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    }
    load bit_tile
    slice_port VDD metal4 2.53 -0.13 2.87 0.01
    slice_port VSS metal2 0.1 0.03 0.5 0.17
}

# Draw the top's wordline and CTRL straps over a row of tiles
# Every cell's WL pads and the CTRL pad get a via1 and via2 stack up to a
# 0.3 um metal3 strap that runs across all tiles at the pad's height.
proc bit_straps {tiles} {
    global cell_width pair_height array_pairs slice_gap tile_width
    set right [expr {$tiles * $tile_width}]
    for {set pair 0} {$pair < $array_pairs} {incr pair} {
        set y [expr {$slice_gap + $pair * $pair_height}]
        set pads [list 0.585 [expr {$y + 0.545}] 1 \
                      [expr {$cell_width - 0.585}] [expr {$y + $pair_height - 0.545}] 1 \
                      2.3 [expr {$y + 3.365}] 0]
        foreach {x0 y0 wordline} $pads {
            rect metal3 0 [expr {$y0 - 0.15}] $right [expr {$y0 + 0.15}]
            for {set column 0} {$column < 2 * $tiles} {incr column} {
                set x [expr {$x0 + $column * $cell_width}]
                # widen the wordline pads for the via1 end rule; a wider CTRL pad would stand 0.135 from the VDD rail
                if {$wordline} {
                    rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.16}] [expr {$x + 0.13}] [expr {$y0 + 0.16}]
                }
                rect via1 [expr {$x - 0.13}] [expr {$y0 - 0.13}] [expr {$x + 0.13}] [expr {$y0 + 0.13}]
                rect metal2 [expr {$x - 0.14}] [expr {$y0 - 0.185}] [expr {$x + 0.14}] [expr {$y0 + 0.185}]
                rect via2 [expr {$x - 0.14}] [expr {$y0 - 0.14}] [expr {$x + 0.14}] [expr {$y0 + 0.14}]
                rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.165}] [expr {$x + 0.2}] [expr {$y0 + 0.165}]
            }
        }
    }
}

# Draw and write the tile when Magic runs this script itself
if {[file normalize [info script]] eq [file normalize [lindex $argv end]]} {
    bit_tile_draw
    load bit_tile
    select top cell
    gds write build/layout/bit_tile.gds
    quit -noprompt
}
