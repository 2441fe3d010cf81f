* Column slice with write driver and sense amplifier

.subckt column_slice BL BLB DL DLB SEL SEL_N PRE_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 D WEN SAE SO SO_N VDD VSS
xcolumn BL BLB DL DLB SEL SEL_N PRE_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 VDD VSS column
xwrite DL DLB D WEN VDD VSS write_driver
xsense DL DLB SAE SO SO_N VDD VSS sense_amp
.ends column_slice
