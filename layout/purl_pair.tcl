# Macro top layout

drc off
set layout_folder [file dirname [info script]]
source [file join $layout_folder bit.tcl]

# Set the floorplan
# The control block stands on the bottom edge, so that its inputs are the pins.
# The channel above it carries every net between the control block, the latch
# row and the row periphery, and the bit tiles stand on the latch row.
set control_x 0.0
set channel_bottom 34.45
set latch_y 59.5
set latch_height 13.58
set array_x 17.1
set array_y [expr {$latch_y + $latch_height - $tile_bottom}]
set periphery_bottom [expr {$array_y - 14.9}]
set bits 8

# Set the channel tracks
set track_base 38.3
set track_pitch 0.7
set data_via_y 58.7
set data_x 5.0
set q_down_x 73.0
set q_pitch 0.7

# Read the tiles that make wrote
foreach tile {bit_tile row_periphery control output_latches} {
    gds read build/layout/$tile.gds
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    select clear
}

proc vertical {layer x y1 y2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Stack metal1 up to metal2 on a point, with the pads that via1 needs
proc stack12 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

# Drop a metal3 run onto a metal4 strap
proc via3_on {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.21}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Run one channel net up on metal2, across its track on metal3 and on up on metal2
proc channel_net {track x_low y_low x_high y_high} {
    global track_base track_pitch
    set y [expr {$track_base + $track * $track_pitch}]
    vertical metal2 $x_low $y_low $y
    bit_via2 $x_low $y
    horizontal metal3 $y $x_low $x_high
    bit_via2 $x_high $y
    vertical metal2 $x_high $y $y_high
}

# Label a port on its metal
proc macro_port {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Draw a signal pin on the bottom edge over a metal2 run
proc bottom_pin {name index x} {
    rect metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.385
    rect via2 [expr {$x - 0.14}] 0.06 [expr {$x + 0.14}] 0.34
    macro_port $name $index metal3 [expr {$x - 0.165}] 0 [expr {$x + 0.165}] 0.8
}

# Abut the bit tiles under the wordline and CTRL straps
load purl_pair_bits
for {set bit 0} {$bit < $bits} {incr bit} {
    place bit_tile [expr {$bit * $tile_width}] 0
}
bit_straps $bits

# Place the tiles
load purl_pair
place control $control_x 0
place output_latches $array_x $latch_y
place purl_pair_bits $array_x $array_y
place row_periphery 0 $array_y

# List the control outputs and the row periphery inputs
array set control_out {
    d0 2.0 d1 2.8 d2 8.8 d3 9.6 d4 15.6 d5 16.4 d6 22.4 d7 23.2
    a1 29.2 a2 30.0 a3 36.0 a4 36.8 pair 42.8 link 43.6
    we 66.0 sel_n 67.6 sel 68.4 pre_n 69.2 wlen 70.0 sae 70.8 wen 71.6
}
array set periphery_in {
    a2 2.065 a3 3.295 a4 4.525 pair 5.755 a1 7.425 wlen 9.095 link 11.835 we 13.6
}

# Take the periphery lines off the last tile's right edge to metal2 tracks
# The tile's SEL port is the slice's SEL_N line at -3.9, because the even
# column takes the select lines swapped.
set edge [expr {$array_x + $bits * $tile_width}]
set line_y [dict create pre_n -2.0 sel -3.9 sel_n -7.9 wen -16.25 sae -20.12]
set right_x [dict create sel_n 91.3 sel 91.8 pre_n 92.3 sae 92.8 wen 93.3]
dict for {name y} $line_y {
    set x [dict get $right_x $name]
    set y [expr {$array_y + $y}]
    horizontal metal1 $y $edge $x 0.29
    stack12 $x $y
}

# join the latch row's SAE to its track
set x [dict get $right_x sae]
set y [expr {$latch_y + 5.19}]
horizontal metal1 $y $edge $x 0.26
stack12 $x $y

# Bring every bit's D pad down to the channel
# The stack stands right of DL, and the metal3 run keeps to x = 5.0 in the
# tile, clear of the latch row's via pads at 0.4 and 3.0.
for {set bit 0} {$bit < $bits} {incr bit} {
    set left [expr {$array_x + $bit * $tile_width}]
    set x [expr {$left + 3.0}]
    set y [expr {$array_y - 12.9}]
    stack12 $x $y
    bit_via2 $x $y
    horizontal metal3 $y $x [expr {$left + $data_x + 0.15}]
    vertical metal3 [expr {$left + $data_x}] [expr {$y + 0.15}] $data_via_y 0.3
    bit_via2 [expr {$left + $data_x}] $data_via_y
}

# Route the channel, lowest track first
# A net that leaves its track upward beside another net's rising run takes the
# higher track, so that their metal2 never overlaps. Q6 and Q7 go below D6,
# whose run up passes next to Q6's run down at x = 77.2.
set track 0
foreach name {sel_n sel pre_n sae wen} {
    channel_net $track $control_out($name) [expr {$channel_bottom - 0.15}] \
        [dict get $right_x $name] [expr {$array_y + [dict get $line_y $name]}]
    incr track
}
foreach bit {6 7 6 7 0 1 2 3 4 5} kind {q q d d d d d d d d} {
    set left [expr {$array_x + $bit * $tile_width}]
    if {$kind eq "q"} {
        channel_net $track [expr {$q_down_x + $bit * $q_pitch}] 0 [expr {$left + 7.05}] [expr {$latch_y + 0.15}]
    } else {
        channel_net $track $control_out(d$bit) [expr {$channel_bottom - 0.15}] [expr {$left + $data_x}] $data_via_y
    }
    incr track
}
foreach name {a1 a2 a3 a4 pair link we wlen} {
    channel_net $track $control_out($name) [expr {$channel_bottom - 0.15}] \
        $periphery_in($name) [expr {$periphery_bottom + 0.15}]
    incr track
}
foreach bit {0 1 2 3 4 5} {
    set left [expr {$array_x + $bit * $tile_width}]
    channel_net $track [expr {$q_down_x + $bit * $q_pitch}] 0 [expr {$left + 7.05}] [expr {$latch_y + 0.15}]
    incr track
}

# Run the supply straps on metal4
# The left pair continues the row periphery's straps down over the control
# block, and every bit tile's odd-column straps run down to the bottom edge.
vertical metal4 0.5 0 $periphery_bottom 0.34
vertical metal4 1.2 0 $periphery_bottom 0.34
for {set bit 0} {$bit < $bits} {incr bit} {
    set left [expr {$array_x + $bit * $tile_width}]
    vertical metal4 [expr {$left + 6.5}] 0 [expr {$array_y - 8.5}] 0.34
    vertical metal4 [expr {$left + 7.3}] 0 [expr {$array_y - 0.5}] 0.34
}

# tie the control block's metal2 straps to the left pair
foreach x {0.4 1.2} y {6.0 14.0} strap {0.5 1.2} {
    bit_via2 $x $y
    via3_on $strap $y
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$strap + 0.21}] [expr {$y + 0.3}]
}

# tie the latch row's straps to the odd-column straps beside them
# The last bit has no VDD strap of the next latch to its right.
for {set bit 0} {$bit < $bits} {incr bit} {
    set left [expr {$array_x + $bit * $tile_width}]
    rect metal4 [expr {$left + 2.8}] [expr {$latch_y + 6.0}] [expr {$left + 6.67}] [expr {$latch_y + 6.6}]
    if {$bit < $bits - 1} {
        rect metal4 [expr {$left + 7.13}] [expr {$latch_y + 7.0}] [expr {$left + 9.8}] [expr {$latch_y + 7.6}]
    }
}

# join the left pair to the bit straps across the foot of the channel on metal3
set right [expr {$array_x + ($bits - 1) * $tile_width + 7.6}]
foreach y {35.3 36.5} x0 {0.5 1.2} offset {6.5 7.3} {
    horizontal metal3 $y 0.2 $right 0.8
    via3_on $x0 $y
    for {set bit 0} {$bit < $bits} {incr bit} {
        via3_on [expr {$array_x + $bit * $tile_width + $offset}] $y
    }
}

# Label the pins in the schematic's port order
set index 0
foreach {name x} {CLK 63.2 EN 49.6 WE 56.4 A0 50.4 A1 29.2 A2 30.0 A3 36.0 A4 36.8
                  D0 2.0 D1 2.8 D2 8.8 D3 9.6 D4 15.6 D5 16.4 D6 22.4 D7 23.2} {
    bottom_pin $name [incr index] [expr {$control_x + $x}]
}
for {set bit 0} {$bit < $bits} {incr bit} {
    bottom_pin Q$bit [incr index] [expr {$q_down_x + $bit * $q_pitch}]
}
foreach {name x} {PAIR 42.8 LINK 43.6} {
    bottom_pin $name [incr index] [expr {$control_x + $x}]
}

# label every strap's foot as its supply pin
# The abstract takes a strap as pin only up to its first via3, so each foot
# that reaches the bottom edge gets a label of its own.
set vdd_index [incr index]
set vss_index [incr index]
macro_port VDD $vdd_index metal4 1.03 0 1.37 0.5
macro_port VSS $vss_index metal4 0.33 0 0.67 0.5
for {set bit 0} {$bit < $bits} {incr bit} {
    set left [expr {$array_x + $bit * $tile_width}]
    macro_port VSS $vss_index metal4 [expr {$left + 6.33}] 0 [expr {$left + 6.67}] 0.5
    macro_port VDD $vdd_index metal4 [expr {$left + 7.13}] 0 [expr {$left + 7.47}] 0.5
}

# Write the layout and its abstract
select top cell
gds write build/layout/purl_pair.gds
lef write build/layout/purl_pair.lef -hide
quit -noprompt
