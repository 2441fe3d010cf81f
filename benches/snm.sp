purl-pair read SNM butterflies

.param vdd=1.8
.param mc_mm_switch=1
.csparam supply={vdd}

* supply and precharged bitlines
vvdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* wordline and link drivers
vwla wla_in 0 {vdd}
vwlb wlb_in 0 0
vctrl ctrl_in 0 0
xwla wla_in 0 0 vdd vdd wla sky130_fd_sc_hd__buf_2
xwlb wlb_in 0 0 vdd vdd wlb sky130_fd_sc_hd__buf_2
xctrl ctrl_in 0 0 vdd vdd ctrl sky130_fd_sc_hd__buf_2

* pair with every inverter gate on the sweep
* One sweep on all four gates breaks both loops at once. Each side's output then depends only
* on the inverters that drive it, so V(qa) and V(qba) are the two curves of one butterfly.
vin gate 0 0
xa bl blb wla ctrl qa qba gate gate qbb vdd 0 bitcell7t
xb blb bl wlb ctrl qb qbb gate gate qba vdd 0 bitcell7t

.control
let step = supply / 500

* butterfly of cell A alone, link off
dc vin 0 $&supply $&step
wrdata normal.txt v(qa) v(qba)

* butterfly of the linked pair
alter vctrl dc = $&supply
dc vin 0 $&supply $&step
wrdata dependable.txt v(qa) v(qba)
.endc
.end
