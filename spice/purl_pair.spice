* purl-pair macro, 16 by 16 cells

.subckt purl_pair CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 PAIR LINK VDD VSS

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
xpre_n_wire pre_n control_wire
xsae_wire sae control_wire
xwen_wire wen control_wire
xsel_wire sel control_wire
xsel_n_wire sel_n control_wire

* row decode and wordline drivers
xdecode a1_latched a2_latched a3_latched a4_latched pair_latched we_latched wlen ena enb
+ pairsel0 pairsel1 pairsel2 pairsel3 pairsel4 pairsel5 pairsel6 pairsel7 VDD VSS predecoder
xrow0 pairsel0 ena enb wl0 wl1 VDD VSS wl_driver
xrow1 pairsel1 ena enb wl2 wl3 VDD VSS wl_driver
xrow2 pairsel2 ena enb wl4 wl5 VDD VSS wl_driver
xrow3 pairsel3 ena enb wl6 wl7 VDD VSS wl_driver
xrow4 pairsel4 ena enb wl8 wl9 VDD VSS wl_driver
xrow5 pairsel5 ena enb wl10 wl11 VDD VSS wl_driver
xrow6 pairsel6 ena enb wl12 wl13 VDD VSS wl_driver
xrow7 pairsel7 ena enb wl14 wl15 VDD VSS wl_driver
xwl0_wire wl0 wordline_wire
xwl1_wire wl1 wordline_wire
xwl2_wire wl2 wordline_wire
xwl3_wire wl3 wordline_wire
xwl4_wire wl4 wordline_wire
xwl5_wire wl5 wordline_wire
xwl6_wire wl6 wordline_wire
xwl7_wire wl7 wordline_wire
xwl8_wire wl8 wordline_wire
xwl9_wire wl9 wordline_wire
xwl10_wire wl10 wordline_wire
xwl11_wire wl11 wordline_wire
xwl12_wire wl12 wordline_wire
xwl13_wire wl13 wordline_wire
xwl14_wire wl14 wordline_wire
xwl15_wire wl15 wordline_wire

* link control
xctrl link_latched ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 VDD VSS ctrl_driver
xctrl0_wire ctrl0 ctrl_wire
xctrl1_wire ctrl1 ctrl_wire
xctrl2_wire ctrl2 ctrl_wire
xctrl3_wire ctrl3 ctrl_wire
xctrl4_wire ctrl4 ctrl_wire
xctrl5_wire ctrl5 ctrl_wire
xctrl6_wire ctrl6 ctrl_wire
xctrl7_wire ctrl7 ctrl_wire

* bits of the word
xbit0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 pre_n sel sel_n d0_latched wen sae Q0 VDD VSS bit
xbit1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 pre_n sel sel_n d1_latched wen sae Q1 VDD VSS bit
xbit2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 pre_n sel sel_n d2_latched wen sae Q2 VDD VSS bit
xbit3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 pre_n sel sel_n d3_latched wen sae Q3 VDD VSS bit
xbit4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 pre_n sel sel_n d4_latched wen sae Q4 VDD VSS bit
xbit5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 pre_n sel sel_n d5_latched wen sae Q5 VDD VSS bit
xbit6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 pre_n sel sel_n d6_latched wen sae Q6 VDD VSS bit
xbit7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 pre_n sel sel_n d7_latched wen sae Q7 VDD VSS bit
.ends purl_pair
