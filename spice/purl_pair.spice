* purl-pair macro, 16 by 16 cells

.subckt purl_pair CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 PAIR LINK VDD VSS

* input latches and timing
xcontrol CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 PAIR LINK
+ pre_n wlen sae wen sel sel_n a1_latched a2_latched a3_latched a4_latched we_latched pair_latched link_latched
+ d0_latched d1_latched d2_latched d3_latched d4_latched d5_latched d6_latched d7_latched VDD VSS control

* row decode, wordline drivers and link control
xrows a1_latched a2_latched a3_latched a4_latched pair_latched we_latched wlen link_latched
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 VDD VSS row_periphery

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
