* Output latches, one a bit

.subckt output_latches SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO_N0 SO_N1 SO_N2 SO_N3 SO_N4 SO_N5 SO_N6 SO_N7
+ SAE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
xlatch0 SO0 SO_N0 SAE Q0 VDD VSS output_latch
xlatch1 SO1 SO_N1 SAE Q1 VDD VSS output_latch
xlatch2 SO2 SO_N2 SAE Q2 VDD VSS output_latch
xlatch3 SO3 SO_N3 SAE Q3 VDD VSS output_latch
xlatch4 SO4 SO_N4 SAE Q4 VDD VSS output_latch
xlatch5 SO5 SO_N5 SAE Q5 VDD VSS output_latch
xlatch6 SO6 SO_N6 SAE Q6 VDD VSS output_latch
xlatch7 SO7 SO_N7 SAE Q7 VDD VSS output_latch
.ends output_latches
