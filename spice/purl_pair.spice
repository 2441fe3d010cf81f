* purl-pair macro, 16 by 16 cells

.subckt purl_pair CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 PAIR LINK VDD VSS

* input latches and timing
xcontrol CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 PAIR LINK
+ pre_n wlen sae wen sel sel_n a1_latched a2_latched a3_latched a4_latched we_latched pair_latched link_latched
+ d0_latched d1_latched d2_latched d3_latched d4_latched d5_latched d6_latched d7_latched VDD VSS control
xpre_n_wire pre_n control_wire
xsae_wire sae control_wire
xwen_wire wen control_wire
xsel_wire sel control_wire
xsel_n_wire sel_n control_wire

* row decode, wordline drivers and link control
xrows a1_latched a2_latched a3_latched a4_latched pair_latched we_latched wlen link_latched
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 VDD VSS row_periphery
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

* link control lines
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
