purl-pair cell write at the weak-access corner

.param vdd=1.8
.csparam half_supply={vdd/2}
.include spice/pair.spice

vvdd vdd 0 {vdd}

* wordline, link and write enable drivers
vwla wla_in 0 pwl(0 0 0.5n 0 0.58n {vdd})
vwlb wlb_in 0 pwl(0 0 0.9n 0 0.98n {vdd})
vwen wen_in 0 pwl(0 0 0.2n 0 0.28n {vdd})
vlink link_in 0 {vdd}
vunlink unlink_in 0 0
xwla_single wla_in 0 0 vdd vdd wla_single sky130_fd_sc_hd__buf_2
xwla_linked wla_in 0 0 vdd vdd wla_linked sky130_fd_sc_hd__buf_2
xwlb_linked wlb_in 0 0 vdd vdd wlb_linked sky130_fd_sc_hd__buf_2
xwen wen_in 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xctrl link_in 0 0 vdd vdd ctrl sky130_fd_sc_hd__buf_2
xctrl_off unlink_in 0 0 vdd vdd ctrl_off sky130_fd_sc_hd__buf_2

* single cell, link off, row B idle
xsingle bl_single blb_single wla_single 0 ctrl_off vdd 0 pair
cbl_single bl_single 0 30f
cblb_single blb_single 0 30f
xmux_n_single bl_single vdd dl_single 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
xmux_p_single bl_single 0 dl_single vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xdrive_single dl_single wen 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
cdl_single dl_single 0 10f

* linked pair, WLB after WLA
xlinked bl_linked blb_linked wla_linked wlb_linked ctrl vdd 0 pair
cbl_linked bl_linked 0 30f
cblb_linked blb_linked 0 30f
xmux_n_linked bl_linked vdd dl_linked 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
xmux_p_linked bl_linked 0 dl_linked vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xdrive_linked dl_linked wen 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
cdl_linked dl_linked 0 10f

* precharged bitlines, BL side of every cell at 1
.ic v(bl_single)={vdd} v(blb_single)={vdd} v(dl_single)={vdd}
.ic v(bl_linked)={vdd} v(blb_linked)={vdd} v(dl_linked)={vdd}
.ic v(xsingle.qa)={vdd} v(xsingle.qba)=0 v(xsingle.qb)=0 v(xsingle.qbb)={vdd}
.ic v(xlinked.qa)={vdd} v(xlinked.qba)=0 v(xlinked.qb)=0 v(xlinked.qbb)={vdd}

.control
tran 2p 3n uic

* differences across each cell, falling as it flips
let single = v(xsingle.qa) - v(xsingle.qba)
let linked_a = v(xlinked.qa) - v(xlinked.qba)
let linked_b = v(xlinked.qbb) - v(xlinked.qb)
meas tran single_flip TRIG v(wla_single) VAL=$&half_supply RISE=1 TARG single VAL=0 FALL=1
meas tran linked_a_flip TRIG v(wla_linked) VAL=$&half_supply RISE=1 TARG linked_a VAL=0 FALL=1
meas tran linked_b_flip TRIG v(wla_linked) VAL=$&half_supply RISE=1 TARG linked_b VAL=0 FALL=1

* print in ns, failing on any measure that found no flip
let write_single_ns = single_flip * 1e9
let write_linked_a_ns = linked_a_flip * 1e9
let write_linked_b_ns = linked_b_flip * 1e9
print write_single_ns write_linked_a_ns write_linked_b_ns
.endc
.end
