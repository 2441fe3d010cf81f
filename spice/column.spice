* Column of sixteen cells

.subckt column BL BLB DL DLB SEL SEL_N PRE_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 VDD VSS
xpair0 BL BLB WL0 WL1 CTRL0 VDD VSS pair
xpair1 BL BLB WL2 WL3 CTRL1 VDD VSS pair
xpair2 BL BLB WL4 WL5 CTRL2 VDD VSS pair
xpair3 BL BLB WL6 WL7 CTRL3 VDD VSS pair
xpair4 BL BLB WL8 WL9 CTRL4 VDD VSS pair
xpair5 BL BLB WL10 WL11 CTRL5 VDD VSS pair
xpair6 BL BLB WL12 WL13 CTRL6 VDD VSS pair
xpair7 BL BLB WL14 WL15 CTRL7 VDD VSS pair

* precharge and mux leg
xprecharge BL BLB PRE_N VDD precharge
xmux BL BLB DL DLB SEL SEL_N VDD VSS colmux_leg
.ends column
