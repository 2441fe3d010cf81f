# Control block layout

set rows_only 1
source layout/output_latches.tcl
unset rows_only

array set pins {}
set verticals {}

# Give a latch's own nets their names and their tracks, and wire them
proc latch_wire {side names} {
    global pins track
    foreach {net name} $names {
        set pins($name) $pins($net)
        unset pins($net)
        set track($name) $track($side$net)
        channel_wire $name
        unset pins($name)
    }
}

# Run a net up on metal3 from a channel landing, with a jog along x on the way
# The landing stacks onto the metal2 pad that channel_wire leaves there.
proc feed_up {x y jog_y jog_x top} {
    via2_stack $x $y
    if {$jog_x eq ""} {
        rect metal3 [expr {$x - 0.17}] $y [expr {$x + 0.17}] $top
        return
    }
    rect metal3 [expr {$x - 0.17}] $y [expr {$x + 0.17}] [expr {$jog_y + 0.17}]
    rect metal3 [expr {$x - 0.17}] [expr {$jog_y - 0.17}] [expr {$jog_x + 0.17}] [expr {$jog_y + 0.17}]
    rect metal3 [expr {$jog_x - 0.17}] [expr {$jog_y - 0.17}] [expr {$jog_x + 0.17}] $top
}

# Bring a metal3 feed down to a metal2 pin at the top edge
proc feed_pin {net x top} {
    global verticals
    set y [expr {$top - 0.3}]
    via2_stack $x $y
    rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $top
    lappend verticals [list $net $x $y $top]
    port $net metal2 $x [expr {$top - 0.05}]
}

# Input latches
# Seventeen latches stand in two rows that face one channel, nine columns of
# two, each column with two feed slots for the D inputs at its left. Row B is
# row A turned over, so that every pin of a column meets its twin at the same
# x: all of row A's tracks lie below the clock and all of row B's above it.
# The nfet stacks run in the opposite order to the pfet stacks, so that each
# latch's CLKN drives one shared gate. Row A's CLKN track lies at the edge of
# the channel and row B's next to its D track, away from the latch outputs,
# since CLKN toggles every cycle.
set latch_n {CLKN CLK VSS Q< - CLK X CLKN - D> VSS X Q}
set latch_p {CLKN CLK*0.42 VDD D - CLK*0.42 X CLKN*0.42 - Q*0.42 VDD X Q}
set columns {
    D0 D1  D2 D3  D4 D5  D6 D7  A1 A2  A3 A4  PAIR LINK  EN A0  WE {}
}
set column_pitch 6.8
set latch_start 1.6

load control

# Keep the tap implant, 0.09 outside the VSS rail, inside the tile
set edge 0.33
row_new A $edge 1 0.42 0.84 1
set channel [expr {$edge + $row(A,vdd) + 0.6}]
set last [track_set {A_CLKN A_D A_X A_Q CLK B_D B_CLKN B_X B_Q} $channel]
row_new B 0 -1 0.42 0.84 1
set row(B,base) [expr {$last + 0.6 + $row(B,vdd)}]

set column 0
foreach {lower upper} $columns {
    set x [expr {$latch_start + $column * $column_pitch}]
    foreach side {A B} input [list $lower $upper] slot {0.4 1.2} {
        if {$input eq ""} continue
        set output [string tolower $input]_latched
        row_group $side [expr {$x + 1.7}] $latch_n $latch_p 0.42 0.84

        # feed D up from the bottom edge and land Q for its metal3 feed
        set slot_x [expr {$x + $slot}]
        pin_add D $slot_x 0
        pin_add Q $slot_x $track(${side}_Q)
        set landing($output) [list $slot_x $track(${side}_Q)]
        latch_wire ${side}_ [list D $input CLKN CLKN_$input X X_$input Q $output]
        port $input metal2 $slot_x 0.1
    }
    incr column
}
set clock_x [expr {$latch_start + $column * $column_pitch + 0.4}]
pin_add CLK $clock_x 0
set latch_end [expr {$clock_x + 0.4}]

# wire the latches' clock apart from the timing block's
set pins(CLK_latches) $pins(CLK)
set track(CLK_latches) $track(CLK)
unset pins(CLK)
channel_wire CLK_latches
unset pins(CLK_latches)
port CLK metal2 $clock_x 0.1

# Timing row
# Every stage of the timing block, the delay chain among them, stands in one
# row above the latches and shares their VSS rail.
row_new T $row(B,base) 1 2.0 4.0
set stages {
    {WE_N we_latched VSS} {WE_N we_latched VDD} 0.42 0.84
    {sel_n a0_latched VSS} {sel_n a0_latched VDD} 1 2
    {A0_N a0_latched VSS} {A0_N a0_latched VDD} 0.42 0.84
    {sel A0_N VSS} {sel A0_N VDD} 1 2
    {GO_N CLK - en_latched VSS} {GO_N CLK VDD en_latched GO_N} 1.26 0.84
    {pre_n GO_N VSS} {pre_n GO_N VDD} 1.5 3
    {GO GO_N VSS} {GO GO_N VDD} 0.64 1.26
    {KILL_N WE_N - REP2 VSS WRITE_STOP - we_latched KILL_N} {} 0.42 0
    {} {kill_m WE_N VDD REP2 kill_m WRITE_STOP KILL_N we_latched kill_m} 0 0.84
    {WLEN_N GO - KILL_N VSS} {WLEN_N GO VDD KILL_N WLEN_N} 1 0.84
    {wlen WLEN_N VSS} {wlen WLEN_N VDD} 1 2
    {REP1_N GO - VDD VSS} {REP1_N GO VDD VDD REP1_N} 1 0.84
    {REP1 REP1_N VSS} {REP1 REP1_N VDD} 1 2
    {VSS REP1 VSS} {} 2 0
    {REP2_N REP1 - VDD VSS} {REP2_N REP1 VDD VDD REP2_N} 1 0.84
    {REP2 REP2_N VSS} {REP2 REP2_N VDD} 0.49 0.99
    {VSS REP2/0.9 VSS} {VDD REP2/0.9 VDD} 0.7 0.7
    {REP3_N REP2 - VDD VSS} {REP3_N REP2 VDD VDD REP3_N} 0.49 0.42
    {SENSE REP3_N VSS} {SENSE REP3_N VDD} 0.66 1.98
    {VSS SENSE/0.8 VSS} {VDD SENSE/0.8 VDD} 0.7 0.7
    {SENSE_D SENSE/1.0 - WE_N - CLK VSS} {SENSE_D SENSE VDD WE_N SENSE_D CLK VDD} 0.42 0.42
    {SENSE_LATE SENSE_D VSS} {SENSE_LATE SENSE_D VDD} 0.42 0.84
    {SAE_N SENSE_LATE - WE_N - CLK VSS} {SAE_N SENSE_LATE VDD WE_N SAE_N CLK VDD} 1.26 0.84
    {sae SAE_N VSS} {sae SAE_N VDD} 2 4
    {WR1 SENSE/0.7 - we_latched - CLK VSS} {WR1 SENSE/0.7 VDD we_latched WR1 CLK VDD} 0.42 0.42
    {WRITE_STOP WR1/0.7 VSS} {WRITE_STOP WR1/0.7 VDD} 0.42 0.42
    {OFF1 WRITE_STOP/0.8 VSS} {OFF1 WRITE_STOP/0.8 VDD} 0.42 0.42
    {OFF2 OFF1/0.8 VSS} {OFF2 OFF1/0.8 VDD} 0.42 0.42
    {WEN_OFF_N OFF2/0.8 VSS} {WEN_OFF_N OFF2/0.8 VDD} 0.42 0.42
    {WEN_N WEN_OFF_N - we_latched - GO VSS} {WEN_N WEN_OFF_N VDD we_latched WEN_N GO VDD} 0.84 0.84
    {wen WEN_N VSS} {wen WEN_N VDD} 1 2
}
set x $latch_start
foreach {nets_n nets_p width_n width_p} $stages {
    set x [expr {[row_group T $x $nets_n $nets_p $width_n $width_p] + 0.3}]
}
set timing_end $x

# Timing channel and the top edge
set timing_nets {
    CLK en_latched we_latched a0_latched WE_N A0_N GO_N GO KILL_N kill_m WLEN_N
    REP1_N REP1 REP2_N REP2 REP3_N SENSE SENSE_D SENSE_LATE SAE_N WR1 WRITE_STOP
    OFF1 OFF2 WEN_OFF_N WEN_N sel_n sel pre_n wlen sae wen
}
set channel [expr {[row_y T $row(T,vdd)] + 0.6}]
set last [track_set $timing_nets $channel]
set top [snap [expr {$last + 1.2}]]

# Latch feeds into the timing block
# EN, A0, WE and CLK climb on metal3 and jog past the end of the timing row,
# the feed on the left jogging highest, so that no jog crosses another feed.
set jog_y [row_y T 6.5]
set land_x [expr {max($timing_end, $latch_end) + 0.8}]
set landing(CLK) [list $clock_x $track(CLK_latches)]
foreach net {en_latched a0_latched we_latched CLK} {
    set feed($net) [list {*}$landing($net) $jog_y $land_x]
    pin_add $net $land_x $track($net)
    set jog_y [expr {$jog_y - 0.8}]
    set land_x [expr {$land_x + 0.8}]
}

# take the timing outputs up past the end of the row, where no other line stands
foreach net {sel_n sel pre_n wlen sae wen} {
    pin_add $net $land_x $track($net)
    pin_add $net $land_x $top
    lappend outputs $net $land_x
    set land_x [expr {$land_x + 0.8}]
}
set width [snap [expr {max($latch_end, $land_x)}]]

foreach net $timing_nets {
    channel_wire $net
}
foreach net {en_latched a0_latched we_latched CLK} {
    lassign $feed($net) x y jog landing_x
    if {$net eq "we_latched"} {
        feed_up $x $y $jog $landing_x $top
        feed_pin $net $landing_x $top
    } else {
        feed_up $x $y $jog $landing_x $track($net)
    }
    via2_stack $landing_x $track($net)
}

# take the other latch outputs straight up
foreach net [lsort -dictionary [array names landing]] {
    if {$net in {en_latched a0_latched we_latched CLK}} continue
    lassign $landing($net) x y
    feed_up $x $y "" "" [expr {$top - 0.3}]
    feed_pin $net $x $top
}
verticals_check
foreach {net x} $outputs {
    port $net metal2 $x [expr {$top - 0.05}]
}

# Rails and supply straps
# Row B and the timing row share one VSS rail. Two metal2 straps at the left
# end join the rails of each supply, where no feed or pin stands.
foreach name {A B T} {
    row_rails $name 0 $width
}
rect metal2 0.26 [row_y A 0] 0.54 [row_y B 0]
rect metal2 1.06 [row_y A $row(A,vdd)] 1.34 [row_y T $row(T,vdd)]
foreach {x y} [list 0.4 [row_y A 0] 0.4 [row_y B 0] \
        1.2 [row_y A $row(A,vdd)] 1.2 [row_y B $row(B,vdd)] 1.2 [row_y T $row(T,vdd)]] {
    pad via1 $x $y 0.26 0.26
    pad metal2 $x $y 0.28 0.37
}
port VSS metal1 0.1 [row_y A 0]
port VDD metal1 0.1 [row_y T $row(T,vdd)]

# Write the layout
select top cell
gds write build/layout/control.gds
puts "control: $width by $top um, timing row ends at [snap $timing_end]"
quit -noprompt
