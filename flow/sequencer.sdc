# sequencer timing constraints

current_design sequencer

# clock, the macro's CLK at 50 MHz
set period 20.0
create_clock -name clk -period $period [get_ports clk]

# The macro's CLK pin and the sequencer's clk port may differ by this much, so every
# macro-side budget is widened by it.
set clock_skew 0.5

# input latch setup and hold at the pins, the worst over the locked corners rounded up. These are
# the schematic latches' figures (bench latch_timing, drawn wiring on the latched data lines and WEN
# only); the drawn macro's latched lines carry more wiring, and it needs more setup than 0.48 ns
set macro_setup 0.48
set macro_hold -0.02

# Read access, clock edge to latched output, is taken at the specification's bound. Q changes
# only after sense enable, so its earliest change is taken at the edge itself.
set macro_access 5.0
set macro_access_earliest 0.0

# derate every cell and net delay by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# pin drivers and loads
set controller_inputs [get_ports {rst_n valid write address[*] data[*] mode_request}]
set controller_outputs [get_ports {ready mode_active read_data[*]}]
set macro_inputs [get_ports {EN WE A[*] D[*] PAIR LINK}]
set macro_outputs [get_ports {Q[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $controller_inputs $macro_outputs]
set_load 0.01 [concat $controller_outputs $macro_inputs]

# macro pins: EN to LINK are launched on the falling edge and latched at the next rise,
# Q is launched by the rise and taken on the next fall
set_output_delay -clock clk -max [expr {$macro_setup + $clock_skew}] $macro_inputs
set_output_delay -clock clk -min [expr {-($macro_hold + $clock_skew)}] $macro_inputs
set_input_delay -clock clk -max [expr {$macro_access + $clock_skew}] $macro_outputs
set_input_delay -clock clk -min [expr {$macro_access_earliest - $clock_skew}] $macro_outputs

# controller side, 30% of the period outside the port
set_input_delay -clock clk -max [expr {0.3 * $period}] $controller_inputs
set_input_delay -clock clk -min 0.0 $controller_inputs
set_output_delay -clock clk -max [expr {0.3 * $period}] $controller_outputs
set_output_delay -clock clk -min 0.0 $controller_outputs

# Leave the fall of rst_n untimed, since it may come at any time. It clears the release
# synchroniser at once, and reset_meta is the one flop that may sample it changing.
# Its rise keeps the input delay above and must meet the release synchroniser's recovery and
# removal at the rising edge of clk, so that reset releases at a known rising edge. A rise that
# misses them releases reset one cycle later.
set_false_path -fall_from [get_ports rst_n]
