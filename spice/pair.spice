* purl-pair linked cell pair

.subckt pair BL BLB WLA WLB CTRL VDD VSS
* cell A, Q on BL
xa BL BLB WLA CTRL QA QBA QBA QA QBB VDD VSS bitcell7t
* cell B, bitlines swapped
xb BLB BL WLB CTRL QB QBB QBB QB QBA VDD VSS bitcell7t
.ends pair
