* Macro fixture of the pattern, read, power and macro benches

* supplies, macro apart from the bench cells
vmacro vdd_macro 0 {vdd}
vbench vdd_bench 0 {vdd}

* pin edges from kit buffers, fed by the deck's stimuli
xdrive_clk clk_source 0 0 vdd_bench vdd_bench clk_pin sky130_fd_sc_hd__buf_8
xdrive_en en_source 0 0 vdd_bench vdd_bench en_pin sky130_fd_sc_hd__buf_2
xdrive_we we_source 0 0 vdd_bench vdd_bench we_pin sky130_fd_sc_hd__buf_2
xdrive_a0 a0_source 0 0 vdd_bench vdd_bench a0_pin sky130_fd_sc_hd__buf_2
xdrive_a1 a1_source 0 0 vdd_bench vdd_bench a1_pin sky130_fd_sc_hd__buf_2
xdrive_a2 a2_source 0 0 vdd_bench vdd_bench a2_pin sky130_fd_sc_hd__buf_2
xdrive_a3 a3_source 0 0 vdd_bench vdd_bench a3_pin sky130_fd_sc_hd__buf_2
xdrive_a4 a4_source 0 0 vdd_bench vdd_bench a4_pin sky130_fd_sc_hd__buf_2
xdrive_d0 d0_source 0 0 vdd_bench vdd_bench d0_pin sky130_fd_sc_hd__buf_2
xdrive_d1 d1_source 0 0 vdd_bench vdd_bench d1_pin sky130_fd_sc_hd__buf_2
xdrive_d2 d2_source 0 0 vdd_bench vdd_bench d2_pin sky130_fd_sc_hd__buf_2
xdrive_d3 d3_source 0 0 vdd_bench vdd_bench d3_pin sky130_fd_sc_hd__buf_2
xdrive_d4 d4_source 0 0 vdd_bench vdd_bench d4_pin sky130_fd_sc_hd__buf_2
xdrive_d5 d5_source 0 0 vdd_bench vdd_bench d5_pin sky130_fd_sc_hd__buf_2
xdrive_d6 d6_source 0 0 vdd_bench vdd_bench d6_pin sky130_fd_sc_hd__buf_2
xdrive_d7 d7_source 0 0 vdd_bench vdd_bench d7_pin sky130_fd_sc_hd__buf_2
xdrive_pair pair_source 0 0 vdd_bench vdd_bench pair_pin sky130_fd_sc_hd__buf_2
xdrive_link link_source 0 0 vdd_bench vdd_bench link_pin sky130_fd_sc_hd__buf_2

* macro
xdut clk_pin en_pin we_pin a0_pin a1_pin a2_pin a3_pin a4_pin
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin
+ q0 q1 q2 q3 q4 q5 q6 q7 pair_pin link_pin vdd_macro 0 purl_pair

* output loads, a kit inverter and 10 fF of wire each
xload0 q0 0 0 vdd_bench vdd_bench qbar0 sky130_fd_sc_hd__inv_2
cwire0 q0 0 10f
xload1 q1 0 0 vdd_bench vdd_bench qbar1 sky130_fd_sc_hd__inv_2
cwire1 q1 0 10f
xload2 q2 0 0 vdd_bench vdd_bench qbar2 sky130_fd_sc_hd__inv_2
cwire2 q2 0 10f
xload3 q3 0 0 vdd_bench vdd_bench qbar3 sky130_fd_sc_hd__inv_2
cwire3 q3 0 10f
xload4 q4 0 0 vdd_bench vdd_bench qbar4 sky130_fd_sc_hd__inv_2
cwire4 q4 0 10f
xload5 q5 0 0 vdd_bench vdd_bench qbar5 sky130_fd_sc_hd__inv_2
cwire5 q5 0 10f
xload6 q6 0 0 vdd_bench vdd_bench qbar6 sky130_fd_sc_hd__inv_2
cwire6 q6 0 10f
xload7 q7 0 0 vdd_bench vdd_bench qbar7 sky130_fd_sc_hd__inv_2
cwire7 q7 0 10f
