purl-pair column slice, writes and reads in both modes

* stimuli, the slice's own levels and the leaves of the bench
.include build/benches/slice_stim.spice
.include build/slice/column_slice.spice
.include build/slice/bench_leaves.spice

.csparam stop_time={stop_time}

* supplies, slice apart from the bench cells
vslice vdd_slice 0 {vdd}
vbench vdd_bench 0 {vdd}
vsel_source sel_source 0 {vdd}
vsel_n_source sel_n_source 0 0

* control edges from kit buffers, as strong as the macro's drivers
xdrive_pre_n pre_n_source 0 0 vdd_bench vdd_bench pre_n sky130_fd_sc_hd__buf_4
xdrive_sae sae_source 0 0 vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_4
xdrive_wen wen_source 0 0 vdd_bench vdd_bench wen sky130_fd_sc_hd__buf_4
xdrive_sel sel_source 0 0 vdd_bench vdd_bench sel sky130_fd_sc_hd__buf_4
xdrive_sel_n sel_n_source 0 0 vdd_bench vdd_bench sel_n sky130_fd_sc_hd__buf_4
xdrive_d d_source 0 0 vdd_bench vdd_bench d sky130_fd_sc_hd__buf_2

* wordlines and CTRL lines, one buffer each
xdrive_wl0 wl0_source 0 0 vdd_bench vdd_bench wl0 sky130_fd_sc_hd__buf_2
xdrive_wl1 wl1_source 0 0 vdd_bench vdd_bench wl1 sky130_fd_sc_hd__buf_2
xdrive_wl2 wl2_source 0 0 vdd_bench vdd_bench wl2 sky130_fd_sc_hd__buf_2
xdrive_wl3 wl3_source 0 0 vdd_bench vdd_bench wl3 sky130_fd_sc_hd__buf_2
xdrive_wl4 wl4_source 0 0 vdd_bench vdd_bench wl4 sky130_fd_sc_hd__buf_2
xdrive_wl5 wl5_source 0 0 vdd_bench vdd_bench wl5 sky130_fd_sc_hd__buf_2
xdrive_wl6 wl6_source 0 0 vdd_bench vdd_bench wl6 sky130_fd_sc_hd__buf_2
xdrive_wl7 wl7_source 0 0 vdd_bench vdd_bench wl7 sky130_fd_sc_hd__buf_2
xdrive_wl8 wl8_source 0 0 vdd_bench vdd_bench wl8 sky130_fd_sc_hd__buf_2
xdrive_wl9 wl9_source 0 0 vdd_bench vdd_bench wl9 sky130_fd_sc_hd__buf_2
xdrive_wl10 wl10_source 0 0 vdd_bench vdd_bench wl10 sky130_fd_sc_hd__buf_2
xdrive_wl11 wl11_source 0 0 vdd_bench vdd_bench wl11 sky130_fd_sc_hd__buf_2
xdrive_wl12 wl12_source 0 0 vdd_bench vdd_bench wl12 sky130_fd_sc_hd__buf_2
xdrive_wl13 wl13_source 0 0 vdd_bench vdd_bench wl13 sky130_fd_sc_hd__buf_2
xdrive_wl14 wl14_source 0 0 vdd_bench vdd_bench wl14 sky130_fd_sc_hd__buf_2
xdrive_wl15 wl15_source 0 0 vdd_bench vdd_bench wl15 sky130_fd_sc_hd__buf_2
xdrive_ctrl0 ctrl_source 0 0 vdd_bench vdd_bench ctrl0 sky130_fd_sc_hd__buf_2
xdrive_ctrl1 ctrl_source 0 0 vdd_bench vdd_bench ctrl1 sky130_fd_sc_hd__buf_2
xdrive_ctrl2 ctrl_source 0 0 vdd_bench vdd_bench ctrl2 sky130_fd_sc_hd__buf_2
xdrive_ctrl3 ctrl_source 0 0 vdd_bench vdd_bench ctrl3 sky130_fd_sc_hd__buf_2
xdrive_ctrl4 ctrl_source 0 0 vdd_bench vdd_bench ctrl4 sky130_fd_sc_hd__buf_2
xdrive_ctrl5 ctrl_source 0 0 vdd_bench vdd_bench ctrl5 sky130_fd_sc_hd__buf_2
xdrive_ctrl6 ctrl_source 0 0 vdd_bench vdd_bench ctrl6 sky130_fd_sc_hd__buf_2
xdrive_ctrl7 ctrl_source 0 0 vdd_bench vdd_bench ctrl7 sky130_fd_sc_hd__buf_2

* slice, selected
xdut bl blb dl dlb sel sel_n pre_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 d wen sae so so_n vdd_slice 0 column_slice

* odd column of the bit on the same data lines, wordlines and CTRL lines, not selected
xodd bl_odd blb_odd dl dlb sel_n sel pre_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 vdd_slice 0 column

* output latch and its load
xlatch so so_n sae q vdd_slice 0 output_latch
xload q 0 0 vdd_bench vdd_bench qbar sky130_fd_sc_hd__inv_2
cwire q 0 10f

* odd column's pairs hold equal rows, so dependable writes leave them intact
.ic v(xodd.xpair0.qa)=0 v(xodd.xpair0.qbb)=0 v(xodd.xpair0.qba)={vdd} v(xodd.xpair0.qb)={vdd}
.ic v(xodd.xpair1.qa)={vdd} v(xodd.xpair1.qbb)={vdd} v(xodd.xpair1.qba)=0 v(xodd.xpair1.qb)=0
.ic v(xodd.xpair2.qa)=0 v(xodd.xpair2.qbb)=0 v(xodd.xpair2.qba)={vdd} v(xodd.xpair2.qb)={vdd}
.ic v(xodd.xpair3.qa)={vdd} v(xodd.xpair3.qbb)={vdd} v(xodd.xpair3.qba)=0 v(xodd.xpair3.qb)=0
.ic v(xodd.xpair4.qa)=0 v(xodd.xpair4.qbb)=0 v(xodd.xpair4.qba)={vdd} v(xodd.xpair4.qb)={vdd}
.ic v(xodd.xpair5.qa)={vdd} v(xodd.xpair5.qbb)={vdd} v(xodd.xpair5.qba)=0 v(xodd.xpair5.qb)=0
.ic v(xodd.xpair6.qa)=0 v(xodd.xpair6.qbb)=0 v(xodd.xpair6.qba)={vdd} v(xodd.xpair6.qb)={vdd}
.ic v(xodd.xpair7.qa)={vdd} v(xodd.xpair7.qbb)={vdd} v(xodd.xpair7.qba)=0 v(xodd.xpair7.qb)=0

.control
save v(q) v(bl) v(blb) v(sae)
tran 0.1n $&stop_time 0 1n

* write the latched output on the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata slice.txt v(q) v(bl) v(blb) v(sae)
.endc
.end
