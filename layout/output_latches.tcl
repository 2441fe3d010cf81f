# Output latch row layout

drc off

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a rectangle of the given size centred on a point
proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Row geometry
# A row runs its VSS rail at local y = 0, the nfet strip, a gap for the gate
# contacts, the pfet strip and the VDD rail. A row turned over (direction -1)
# has its rails swapped in y, so that two rows can face one channel.
# A row with split gates keeps a lower level of contacts for the nfet halves.
proc row_new {name base direction nfet_width pfet_width {split 0}} {
    global row
    set n_bottom 0.7
    set n_top [expr {$n_bottom + $nfet_width}]
    set lower [expr {$n_top + 0.38}]
    set contact [expr {$split ? $lower + 0.56 : $lower}]
    set p_bottom [expr {$contact + 0.38}]
    set p_top [expr {$p_bottom + $pfet_width}]
    set vdd [expr {$p_top + 0.5}]
    foreach key {base direction n_bottom n_top lower contact p_bottom p_top vdd} {
        set row($name,$key) [set $key]
    }
}

# Global y of a local row height
proc row_y {name local} {
    global row
    return [expr {$row($name,base) + $row($name,direction) * $local}]
}

proc row_rect {name layer x1 y1 x2 y2} {
    rect $layer $x1 [row_y $name $y1] $x2 [row_y $name $y2]
}

# Draw both rails with their taps and the n-well between x1 and x2
proc row_rails {name x1 x2} {
    global row
    set vdd $row($name,vdd)
    foreach {y tap contact} [list 0 psubstratepdiff psubstratepcontact $vdd nsubstratendiff nsubstratencontact] {
        row_rect $name metal1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
        row_rect $name $tap [expr {$x1 + 0.2}] [expr {$y - 0.205}] [expr {$x2 - 0.2}] [expr {$y + 0.205}]
        row_rect $name locali [expr {$x1 + 0.24}] [expr {$y - 0.085}] [expr {$x2 - 0.24}] [expr {$y + 0.085}]
        row_rect $name $contact [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
        row_rect $name viali [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    }
    row_rect $name nwell $x1 [expr {$row($name,p_bottom) - 0.26}] $x2 [expr {$vdd + 0.4}]
}

# Pins
# Every net outside a gate is a metal1 track of a channel, and each of its
# terminals reaches the track on a metal2 line of its own x. A pin records the
# point where that line starts.
proc pin_add {net x y} {
    global pins
    lappend pins($net) [list [snap $x] [snap $y]]
}

# Stack li, metal1 and metal2 pads on a point, and make it a pin of the net
proc pin_stack {net x y} {
    pad locali $x $y 0.17 0.33
    pad viali $x $y 0.17 0.17
    pad metal1 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
    pad metal2 $x $y 0.26 0.32
    pin_add $net $x $y
}

proc gate_contact {x y} {
    pad polysilicon $x $y 0.27 0.33
    pad pc $x $y 0.17 0.17
}

# Split a gate token NET/L*W with its contact jogged left (<) or right (>)
# The length defaults to 0.15 and the width to the strip's.
proc gate_parse {token {strip_width ""}} {
    regexp {^([^/*<>]+)(/([0-9.]+))?(\*([0-9.]+))?([<>]?)$} $token -> net - length - width jog
    if {$length eq ""} {set length 0.15}
    if {$width eq ""} {set width $strip_width}
    return [list $net $length $width $jog]
}

# Draw a group of devices on one or both strips
# The lists alternate region and gate nets from left to right, beginning and
# ending with a region, where "-" marks a node inside a series stack. When both
# strips are given, their gates share columns, and a column whose two halves
# differ is split. Region widths leave 0.4 between the metal2 lines of pins and
# 0.48 between gate contacts. Returns the right end.
proc row_group {name x nets_n nets_p width_n width_p} {
    global row
    set strips {}
    if {[llength $nets_n]} {lappend strips n $nets_n}
    if {[llength $nets_p]} {lappend strips p $nets_p}
    set count [expr {([llength [lindex $strips 1]] - 1) / 2}]

    # collect the gate lengths and the regions that hold pins
    set lengths {}
    set jogs {}
    for {set column 0} {$column < $count} {incr column} {
        set length 0
        foreach {strip nets} $strips {
            set strip_width [expr {$strip eq "n" ? $width_n : $width_p}]
            lassign [gate_parse [lindex $nets [expr {2 * $column + 1}]] $strip_width] net gate_length gate_width jog
            set length [expr {max($length, $gate_length)}]
            set gate_widths($strip,$column) $gate_width
            if {$jog eq "<"} {lappend jogs $column}
            if {$jog eq ">"} {lappend jogs [expr {$column + 1}]}
        }
        lappend lengths $length
    }

    # size the regions
    set widths {}
    for {set region 0} {$region <= $count} {incr region} {
        set left [expr {$region > 0 ? [lindex $lengths [expr {$region - 1}]] : ""}]
        set right [expr {$region < $count ? [lindex $lengths $region] : ""}]
        set pin [expr {$region in $jogs}]
        set contacted 0
        set step 0
        foreach {strip nets} $strips {
            set net [lindex $nets [expr {2 * $region}]]
            if {$net ne "-"} {set contacted 1}
            if {$net ni {- VSS VDD}} {set pin 1}
            if {$left ne "" && $right ne "" && $gate_widths($strip,[expr {$region - 1}]) != $gate_widths($strip,$region)} {
                set step 1
            }
        }
        set width [expr {$contacted ? 0.29 : 0.21}]
        if {$step} {set width 0.45}
        if {$pin} {
            foreach length [list $left $right] {
                if {$length ne ""} {set width [expr {max($width, 0.8 - $length)}]}
            }
        } elseif {$left ne "" && $right ne ""} {
            set width [expr {max($width, 0.48 - ($left + $right) / 2.0)}]
        }
        lappend widths [snap $width]
    }

    # place the regions and gates along x
    set regions {}
    set gates {}
    set position $x
    for {set region 0} {$region <= $count} {incr region} {
        set width [lindex $widths $region]
        lappend regions [expr {$position + $width / 2.0}]
        set position [expr {$position + $width}]
        if {$region < $count} {
            set length [lindex $lengths $region]
            lappend gates [expr {$position + $length / 2.0}]
            set position [expr {$position + $length}]
        }
    }
    set end $position

    # draw the strips and contact every region that is not inside a stack
    # Where two gates of a strip differ in width, the region between them steps
    # up 0.2 away from the narrower gate, clear of its poly end, and is contacted
    # over the narrower width only.
    foreach {strip nets} $strips {
        if {$strip eq "n"} {
            set bottom $row($name,n_bottom)
            lassign {ndiffusion ndiffc 0 VSS} diffusion contact rail supply
        } else {
            set bottom $row($name,p_bottom)
            lassign [list pdiffusion pdiffc $row($name,vdd) VDD] diffusion contact rail supply
        }
        for {set column 0} {$column < $count} {incr column} {
            set gate_x [lindex $gates $column]
            set half [expr {[lindex $lengths $column] / 2.0}]
            row_rect $name $diffusion [expr {$gate_x - $half}] $bottom [expr {$gate_x + $half}] \
                [expr {$bottom + $gate_widths($strip,$column)}]
        }
        set region 0
        foreach region_x $regions {net gate} $nets {
            set half [expr {[lindex $widths $region] / 2.0}]
            set left [expr {$region > 0 ? $gate_widths($strip,[expr {$region - 1}]) : ""}]
            set right [expr {$region < $count ? $gate_widths($strip,$region) : ""}]
            set sides [lsearch -all -inline -not [list $left $right] ""]
            set low [expr {$bottom + [tcl::mathfunc::min {*}$sides]}]
            set high [expr {$bottom + [tcl::mathfunc::max {*}$sides]}]
            row_rect $name $diffusion [expr {$region_x - $half}] $bottom [expr {$region_x + $half}] $low
            if {$high > $low} {
                if {$left > $right} {
                    row_rect $name $diffusion [expr {$region_x - $half}] $bottom [expr {$region_x + $half - 0.2}] $high
                } else {
                    row_rect $name $diffusion [expr {$region_x - $half + 0.2}] $bottom [expr {$region_x + $half}] $high
                }
            }
            if {$net ne "-"} {
                row_rect $name $contact [expr {$region_x - 0.085}] [expr {$bottom + 0.06}] \
                    [expr {$region_x + 0.085}] [expr {$low - 0.06}]
                row_rect $name locali [expr {$region_x - 0.085}] [expr {$bottom - 0.02}] \
                    [expr {$region_x + 0.085}] [expr {$low + 0.02}]
            }
            if {$net eq $supply} {
                row_rect $name locali [expr {$region_x - 0.085}] $rail [expr {$region_x + 0.085}] \
                    [expr {$strip eq "n" ? $bottom : $low}]
            } elseif {$net ni {- VSS VDD}} {
                pin_stack $net $region_x [row_y $name [expr {($bottom + $low) / 2.0}]]
            }
            incr region
        }
    }

    # draw the gates and their contacts
    for {set column 0} {$column < $count} {incr column} {
        set gate_x [lindex $gates $column]
        set halves {}
        foreach {strip nets} $strips {
            lappend halves $strip {*}[gate_parse [lindex $nets [expr {2 * $column + 1}]]]
        }
        set shared [expr {[llength $halves] == 10 && [lindex $halves 1] eq [lindex $halves 6]}]
        foreach {strip net length - jog} $halves {
            set level [expr {[llength $halves] == 10 && !$shared && $strip eq "n" ? "lower" : "contact"}]
            set y $row($name,$level)
            if {$strip eq "n"} {
                set far [expr {$row($name,n_bottom) - 0.13}]
            } else {
                set far [expr {$row($name,p_bottom) + $gate_widths(p,$column) + 0.13}]
            }
            row_rect $name polysilicon [expr {$gate_x - $length / 2.0}] $far [expr {$gate_x + $length / 2.0}] $y
            if {$shared && $strip eq "p"} continue

            # contact the gate up to metal1, jogging along the lower level when asked
            set contact_y [row_y $name $y]
            gate_contact $gate_x $contact_y
            pad locali $gate_x $contact_y 0.17 0.33
            pad viali $gate_x $contact_y 0.17 0.17
            pad metal1 $gate_x $contact_y 0.26 0.32
            set pin_x $gate_x
            if {$jog ne ""} {
                set pin_x [lindex $regions [expr {$jog eq "<" ? $column : $column + 1}]]
                row_rect $name metal1 $gate_x [expr {$y - 0.13}] $pin_x [expr {$y + 0.13}]
            }
            pad metal1 $pin_x $contact_y 0.26 0.32
            pad via1 $pin_x $contact_y 0.26 0.26
            pad metal2 $pin_x $contact_y 0.26 0.32

            # tie a gate on VDD to the rail on its way to the channel
            if {$net eq "VDD"} {
                set rail_y [row_y $name $row($name,vdd)]
                rect metal2 [expr {$pin_x - 0.07}] $contact_y [expr {$pin_x + 0.07}] $rail_y
                pad via1 $pin_x $rail_y 0.26 0.26
                pad metal2 $pin_x $rail_y 0.26 0.32
                lappend ::verticals [list VDD $pin_x $contact_y $rail_y]
            } else {
                pin_add $net $pin_x $contact_y
            }
        }
    }
    return $end
}

# Channels
# Tracks are 0.26 wide at a 0.4 pitch. Give each net its track before wiring,
# where a "-" leaves a track empty.
proc track_set {nets first} {
    global track
    set y $first
    foreach net $nets {
        if {$net ne "-"} {set track($net) [snap $y]}
        set y [expr {$y + 0.4}]
    }
    return [expr {$y - 0.4}]
}

# Draw a net's track and run each of its pins to it on metal2
proc channel_wire {net} {
    global pins track verticals
    set y $track($net)
    set xs {}
    foreach point $pins($net) {
        lassign $point x from
        lappend xs $x
        if {abs($from - $y) > 0.001} {
            rect metal2 [expr {$x - 0.07}] $from [expr {$x + 0.07}] $y
        }
        pad via1 $x $y 0.26 0.26
        pad metal2 $x $y 0.26 0.32
        lappend verticals [list $net $x $from $y]
    }

    # bridge pads that stand closer than the metal2 spacing
    set xs [lsort -real $xs]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left < 0.45} {
            rect metal2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
        }
    }
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
}

# Stop if two metal2 lines of different nets come closer than 0.4 along x and 0.5 along y
proc verticals_check {} {
    global verticals
    set sorted [lsort -real -index 1 $verticals]
    set count [llength $sorted]
    set errors 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] other other_x other_y1 other_y2
            if {$other_x - $x > 0.395} break
            if {$other eq $net} continue
            if {max($y1, $y2) + 0.5 < min($other_y1, $other_y2)} continue
            if {max($other_y1, $other_y2) + 0.5 < min($y1, $y2)} continue
            puts "metal2 of $net at x $x meets $other at x $other_x"
            incr errors
        }
    }
    if {$errors} {
        error "$errors metal2 conflicts"
    }
}

# Stack metal2 to metal3 on a point (the metal3 line is drawn apart)
proc via2_stack {x y} {
    pad metal2 $x $y 0.28 0.37
    pad via2 $x $y 0.28 0.28
    pad metal3 $x $y 0.34 0.34
}

# Stack metal1 up to a metal4 strap on a point
proc strap_stack {x y} {
    pad via1 $x $y 0.26 0.26
    pad metal2 $x $y 0.28 0.37
    pad via2 $x $y 0.28 0.28
    pad metal3 $x $y 0.62 0.4
    pad via3 $x $y 0.32 0.32
}

if {[info exists rows_only]} return

# Bit pitch and the sense amplifier outputs that arrive at the top edge
set bit_pitch 9.2
set bit_count 8
set so_x 2.375
set so_n_x 3.625
set width [expr {$bit_pitch * $bit_count}]
array set pins {}
set verticals {}

load output_latches

# Keep the tap implant, 0.09 outside the VSS rail, inside the tile
set edge 0.33

# Rows and channel
# Row A holds the SAE inverter and the two set and reset gates, row B above it
# (turned over) the output inverter and the latch with its set and reset
# pull-downs. Each keeper pfet stands in series with a pfet that SET or RESET
# turns off, so that the pull-down flips the latch without a fight.
row_new A $edge 1 0.64 1.26
set channel [expr {$edge + $row(A,vdd) + 0.6}]
set last [track_set {SAE_N SAE SET Q SO SO_N RESET - QB QI} $channel]
row_new B 0 -1 1.0 1.3
set row(B,base) [expr {$last + 0.6 + $row(B,vdd)}]
set height [snap [expr {$row(B,base) + $edge}]]
row_rails A 0 $width
row_rails B 0 $width

# Draw the bits
# The VDD straps take the first 0.8 of every bit in both rows, and the feeds of
# SO, SO_N and Q cross the rows where no device stands.
for {set bit 0} {$bit < $bit_count} {incr bit} {
    set x0 [expr {$bit * $bit_pitch}]

    # draw row A
    set x [expr {$x0 + 0.8}]
    set x [row_group A $x {SAE_N SAE VSS} {SAE_N SAE VDD} 0.64 0.42]
    set x [row_group A [expr {$x + 0.3}] {SET SO_N VSS SAE_N SET} {SET SO_N - SAE_N VDD} 0.42 1.0]
    set x [row_group A [expr {$x + 0.3}] {RESET SAE_N VSS SO RESET} {VDD SAE_N - SO RESET} 0.42 1.0]
    set q_x [expr {$x + 0.7}]

    # draw row B around the SO and SO_N feeds
    set x [row_group B [expr {$x0 + 0.8}] {Q QB VSS} {Q QB VDD} 1.0 1.3]
    set x [row_group B [expr {$x0 + $so_n_x + 0.85}] \
        {VSS QB*0.42 QI RESET*0.64 VSS SET*0.64 QB QI*0.42 VSS} {QI QB - RESET VDD SET - QI QB} 1.0 1.3]

    # feed SO and SO_N down from the top edge and Q down to the bottom edge
    pin_add SO [expr {$x0 + $so_x}] $height
    pin_add SO_N [expr {$x0 + $so_n_x}] $height
    pin_add Q $q_x 0

    # wire the bit's channel
    foreach net {Q SAE_N SO SO_N SET RESET QI QB} {
        set pins($net$bit) $pins($net)
        set track($net$bit) $track($net)
        unset pins($net)
        channel_wire $net$bit
    }
    port SO$bit metal2 [expr {$x0 + $so_x}] [expr {$height - 0.1}]
    port SO_N$bit metal2 [expr {$x0 + $so_n_x}] [expr {$height - 0.1}]
    port Q$bit metal2 $q_x 0.1
}

# Run SAE across the whole row
lappend pins(SAE) [list 0.2 $track(SAE)] [list [expr {$width - 0.2}] $track(SAE)]
channel_wire SAE
port SAE metal1 0.03 $track(SAE)
port SAE metal1 [expr {$width - 0.03}] $track(SAE)
verticals_check

# Strap the supplies on metal4
# The VDD rails face the channel, so their straps stand in the free slot at the
# start of each bit. The VSS straps stand between the SO and SO_N feeds.
for {set bit 0} {$bit < $bit_count} {incr bit} {
    set x0 [expr {$bit * $bit_pitch}]
    set vdd_x [expr {$x0 + 0.4}]
    set vss_x [expr {$x0 + ($so_x + $so_n_x) / 2.0}]
    foreach name {A B} {
        strap_stack $vdd_x [row_y $name $row($name,vdd)]
        strap_stack $vss_x [row_y $name 0]
    }
    rect metal4 [expr {$vdd_x - 0.2}] 0 [expr {$vdd_x + 0.2}] $height
    rect metal4 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] $height
}
port VDD metal1 0.1 [row_y A $row(A,vdd)]
port VSS metal1 0.1 [row_y A 0]
port VDD metal4 0.4 [expr {$height / 2.0}]
port VSS metal4 [expr {($so_x + $so_n_x) / 2.0}] [expr {$height / 2.0}]

# Write the layout
select top cell
gds write build/layout/output_latches.gds
puts "output_latches: [snap $width] by $height um"
quit -noprompt
