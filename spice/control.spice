* Control block: input latches and timing

.subckt control CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 PAIR LINK
+ pre_n wlen sae wen sel sel_n a1_latched a2_latched a3_latched a4_latched we_latched pair_latched link_latched
+ d0_latched d1_latched d2_latched d3_latched d4_latched d5_latched d6_latched d7_latched VDD VSS

* input latches, transparent while CLK is low
xlatch_en EN CLK en_latched VDD VSS input_latch
xlatch_we WE CLK we_latched VDD VSS input_latch
xlatch_a0 A0 CLK a0_latched VDD VSS input_latch
xlatch_a1 A1 CLK a1_latched VDD VSS input_latch
xlatch_a2 A2 CLK a2_latched VDD VSS input_latch
xlatch_a3 A3 CLK a3_latched VDD VSS input_latch
xlatch_a4 A4 CLK a4_latched VDD VSS input_latch
xlatch_d0 D0 CLK d0_latched VDD VSS input_latch
xlatch_d1 D1 CLK d1_latched VDD VSS input_latch
xlatch_d2 D2 CLK d2_latched VDD VSS input_latch
xlatch_d3 D3 CLK d3_latched VDD VSS input_latch
xlatch_d4 D4 CLK d4_latched VDD VSS input_latch
xlatch_d5 D5 CLK d5_latched VDD VSS input_latch
xlatch_d6 D6 CLK d6_latched VDD VSS input_latch
xlatch_d7 D7 CLK d7_latched VDD VSS input_latch
xlatch_pair PAIR CLK pair_latched VDD VSS input_latch
xlatch_link LINK CLK link_latched VDD VSS input_latch

* timing and column select
xtiming CLK en_latched we_latched a0_latched pre_n wlen sae wen sel sel_n VDD VSS timing
.ends control
