* One bit of the word

.subckt bit WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 PRE_N SEL SEL_N D WEN SAE Q VDD VSS

* even column, selected while A0 is low
xeven bl_even blb_even dl dlb SEL_N SEL PRE_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 D WEN SAE so so_n VDD VSS column_slice

* odd column
xodd bl_odd blb_odd dl dlb SEL SEL_N PRE_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 VDD VSS column

* output
xlatch so so_n SAE Q VDD VSS output_latch
.ends bit
