* Row periphery: predecoder, wordline drivers and link control

.subckt row_periphery A1 A2 A3 A4 PAIR WE WLEN LINK WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 VDD VSS

* row decode and wordline drivers
xdecode A1 A2 A3 A4 PAIR WE WLEN ena enb pairsel0 pairsel1 pairsel2 pairsel3 pairsel4 pairsel5
+ pairsel6 pairsel7 VDD VSS predecoder
xrow0 pairsel0 ena enb WL0 WL1 VDD VSS wl_driver
xrow1 pairsel1 ena enb WL2 WL3 VDD VSS wl_driver
xrow2 pairsel2 ena enb WL4 WL5 VDD VSS wl_driver
xrow3 pairsel3 ena enb WL6 WL7 VDD VSS wl_driver
xrow4 pairsel4 ena enb WL8 WL9 VDD VSS wl_driver
xrow5 pairsel5 ena enb WL10 WL11 VDD VSS wl_driver
xrow6 pairsel6 ena enb WL12 WL13 VDD VSS wl_driver
xrow7 pairsel7 ena enb WL14 WL15 VDD VSS wl_driver

* link control
xctrl LINK CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 VDD VSS ctrl_driver
.ends row_periphery
