* Sequencer-driven fixture of the pattern bench

* clock and Q from the macro's pins into the controller
aprobe [clk_pin q7 q6 q5 q4 q3 q2 q1 q0]
+ [clk_logic q7_logic q6_logic q5_logic q4_logic q3_logic q2_logic q1_logic q0_logic] pin_probe
.model pin_probe adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* request player and sequencer in Icarus
* The output delay puts the pin edges 2 ns after the falling clock edge, where the PWL stimuli
* of the other benches change, so that no input edge lands on a clock edge.
acontroller [clk_logic q7_logic q6_logic q5_logic q4_logic q3_logic q2_logic q1_logic q0_logic]
+ [en_logic we_logic a4_logic a3_logic a2_logic a1_logic a0_logic
+ d7_logic d6_logic d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic pair_logic link_logic] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/pattern_controller.vvp"] delay=1.85n

* controller outputs to the sources of the pin buffers
adrive [en_logic we_logic a4_logic a3_logic a2_logic a1_logic a0_logic
+ d7_logic d6_logic d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic pair_logic link_logic]
+ [en_source we_source a4_source a3_source a2_source a1_source a0_source
+ d7_source d6_source d5_source d4_source d3_source d2_source d1_source d0_source pair_source link_source] pin_source
.model pin_source dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* buffers, macro and loads, shared with the other macro benches
.include benches/macro_fixture.spice
