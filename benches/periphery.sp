purl-pair column periphery timing

.include build/benches/drawn_loads.spice
.include spice/pair.spice
.include spice/column.spice
.param wlpulse=0.17n

* supplies, bit apart from the bench cells
vbit vdd_bit 0 {vdd}
vbench vdd_bench 0 {vdd}

* controls from kit buffers with 80 ps edges
* 1.5 ns write 0 into pair 0, 8.3 ns read 1 from row 2, 14.3 ns read 0 from row 4,
* 20.3 ns read 1 from row 2, 26.5 ns write 1 into pair 0
* Reads raise their row for 0.17 ns, shorter than the read wordline at any locked corner,
* so the sense delay is taken at a smaller split than the macro gives.
vpre pre_in 0 pwl(0 0 1n 0 1.08n {vdd} 4n {vdd} 4.08n 0 8n 0 8.08n {vdd} 10.7n {vdd} 10.78n 0
+ 14n 0 14.08n {vdd} 16.7n {vdd} 16.78n 0 20n 0 20.08n {vdd} 22.7n {vdd} 22.78n 0
+ 26n 0 26.08n {vdd} 29n {vdd} 29.08n 0)
vwen wen_in 0 pwl(0 0 1.5n 0 1.58n {vdd} 3.5n {vdd} 3.58n 0 26.5n 0 26.58n {vdd} 28.5n {vdd} 28.58n 0)
vdata data_in 0 pwl(0 0 24n 0 24.08n {vdd})
vwlpair wl_pair_in 0 pwl(0 0 1.2n 0 1.28n {vdd} 3.2n {vdd} 3.28n 0 26.2n 0 26.28n {vdd} 28.2n {vdd} 28.28n 0)
vwlzero wl_zero_in 0 pwl(0 0 14.3n 0 14.38n {vdd} {14.3n + wlpulse} {vdd} {14.38n + wlpulse} 0)
vwlone wl_one_in 0 pwl(0 0 8.3n 0 8.38n {vdd} {8.3n + wlpulse} {vdd} {8.38n + wlpulse} 0
+ 20.3n 0 20.38n {vdd} {20.3n + wlpulse} {vdd} {20.38n + wlpulse} 0)
vsae sae_in 0 pwl(0 0 {8.3n + wlpulse} 0 {8.38n + wlpulse} {vdd} 10.5n {vdd} 10.58n 0
+ {14.3n + wlpulse} 0 {14.38n + wlpulse} {vdd} 16.5n {vdd} 16.58n 0
+ {20.3n + wlpulse} 0 {20.38n + wlpulse} {vdd} 22.5n {vdd} 22.58n 0)
vhigh high_in 0 {vdd}
vlow low_in 0 0
xpre pre_in 0 0 vdd_bench vdd_bench pre_n sky130_fd_sc_hd__buf_4
xwen wen_in 0 0 vdd_bench vdd_bench wen sky130_fd_sc_hd__buf_4
xdata data_in 0 0 vdd_bench vdd_bench data sky130_fd_sc_hd__buf_2
xsae sae_in 0 0 vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_4
xwl0 wl_pair_in 0 0 vdd_bench vdd_bench wl0 sky130_fd_sc_hd__buf_2
xwl1 wl_pair_in 0 0 vdd_bench vdd_bench wl1 sky130_fd_sc_hd__buf_2
xwl2 wl_one_in 0 0 vdd_bench vdd_bench wl2 sky130_fd_sc_hd__buf_2
xwl4 wl_zero_in 0 0 vdd_bench vdd_bench wl4 sky130_fd_sc_hd__buf_2
xctrl0 high_in 0 0 vdd_bench vdd_bench ctrl0 sky130_fd_sc_hd__buf_2
xsel high_in 0 0 vdd_bench vdd_bench sel sky130_fd_sc_hd__buf_4
xsel_n low_in 0 0 vdd_bench vdd_bench sel_n sky130_fd_sc_hd__buf_4

* Even column selected, odd column idle on the same rows, each with the drawn slice's bitline
* wiring. Pair 0 is linked, so each write overcomes two cells, and rows 2 and 4 are read alone.
xeven bl0 blb0 dl dlb sel sel_n pre_n wl0 wl1 wl2 0 wl4 0 0 0 0 0 0 0 0 0 0 0
+ ctrl0 0 0 0 0 0 0 0 vdd_bit 0 column
xodd bl1 blb1 dl dlb sel_n sel pre_n wl0 wl1 wl2 0 wl4 0 0 0 0 0 0 0 0 0 0 0
+ ctrl0 0 0 0 0 0 0 0 vdd_bit 0 column
cbl0_drawn bl0 0 {drawn_bitline}
cblb0_drawn blb0 0 {drawn_bitline}
cbl1_drawn bl1 0 {drawn_bitline}
cblb1_drawn blb1 0 {drawn_bitline}

* data lines with the drawn slice's wiring, write driver, sense amplifier, output latch and pin load
cdl dl 0 2.98f
cdlb dlb 0 2.90f
xwrite dl dlb data wen vdd_bit 0 write_driver
xsense dl dlb sae so so_n vdd_bit 0 sense_amp
xlatch so so_n sae q vdd_bit 0 output_latch
cq q 0 10f
xload q 0 0 vdd_bench vdd_bench qload sky130_fd_sc_hd__inv_2

* Pair 0 holds 1 in both rows, row 2 holds 1 and row 4 holds 0 on the BL side. The odd
* column's pair 0 matches the even one, since its linked rows see the same wordlines.
.ic v(xeven.xpair0.qa)={vdd} v(xeven.xpair0.qbb)={vdd} v(xodd.xpair0.qa)={vdd} v(xodd.xpair0.qbb)={vdd}
.ic v(xeven.xpair1.qa)={vdd} v(xeven.xpair1.qbb)=0 v(xodd.xpair1.qa)={vdd} v(xodd.xpair1.qbb)=0
.ic v(xeven.xpair2.qa)=0 v(xeven.xpair2.qbb)={vdd} v(xodd.xpair2.qa)=0 v(xodd.xpair2.qbb)={vdd}
.ic v(xeven.xpair3.qa)={vdd} v(xeven.xpair3.qbb)=0 v(xodd.xpair3.qa)={vdd} v(xodd.xpair3.qbb)=0
.ic v(xeven.xpair4.qa)=0 v(xeven.xpair4.qbb)={vdd} v(xodd.xpair4.qa)=0 v(xodd.xpair4.qbb)={vdd}
.ic v(xeven.xpair5.qa)={vdd} v(xeven.xpair5.qbb)=0 v(xodd.xpair5.qa)={vdd} v(xodd.xpair5.qbb)=0
.ic v(xeven.xpair6.qa)=0 v(xeven.xpair6.qbb)={vdd} v(xodd.xpair6.qa)=0 v(xodd.xpair6.qbb)={vdd}
.ic v(xeven.xpair7.qa)={vdd} v(xeven.xpair7.qbb)=0 v(xodd.xpair7.qa)={vdd} v(xodd.xpair7.qbb)=0

.tran 5p 32n
.save v(pre_n) v(wen) v(sae) v(bl0) v(blb0) v(so) v(so_n) v(q)

* write 0 and 1 through the selected leg, each from its own WEN edge
.meas tran write0_s trig v(wen) val={vdd/2} rise=1 td=1n targ v(bl0) val=0.2 fall=1 td=1n
.meas tran write0_ns param='write0_s * 1e9'
.meas tran write1_s trig v(wen) val={vdd/2} rise=1 td=26n targ v(blb0) val=0.2 fall=1 td=26n
.meas tran write1_ns param='write1_s * 1e9'

* precharge of the written bitline
.meas tran precharge_s trig v(pre_n) val={vdd/2} fall=1 td=3.9n targ v(bl0) val={vdd - 0.05} rise=1 td=3.9n
.meas tran precharge_ns param='precharge_s * 1e9'

* read 0, then read 1
.meas tran split0_v find par('v(blb0) - v(bl0)') when v(sae)={vdd/2} rise=1 td=14n
.meas tran split0_mv param='split0_v * 1e3'
.meas tran sense0_s trig v(sae) val={vdd/2} rise=1 td=14n targ v(so) val={vdd/2} fall=1 td=14n
.meas tran sense0_ns param='sense0_s * 1e9'
.meas tran clock_q0_s trig v(sae) val={vdd/2} rise=1 td=14n targ v(q) val={vdd/2} fall=1 td=14n
.meas tran clock_q0_ns param='clock_q0_s * 1e9'
.meas tran split1_v find par('v(bl0) - v(blb0)') when v(sae)={vdd/2} rise=1 td=20n
.meas tran split1_mv param='split1_v * 1e3'
.meas tran sense1_s trig v(sae) val={vdd/2} rise=1 td=20n targ v(so_n) val={vdd/2} fall=1 td=20n
.meas tran sense1_ns param='sense1_s * 1e9'
.meas tran clock_q1_s trig v(sae) val={vdd/2} rise=1 td=20n targ v(q) val={vdd/2} rise=1 td=20n
.meas tran clock_q1_ns param='clock_q1_s * 1e9'

* Q through precharge and a write of the other value
.meas tran q_low_v min v(q) from=23n to=32n
.meas tran q_droop_mv param='(vdd - q_low_v) * 1e3'
.end
