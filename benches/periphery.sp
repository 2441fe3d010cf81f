Column periphery timing
.param vdd=1.8
.param wlpulse=0.17n

* supply
vsupply vdd 0 {vdd}

* controls from kit buffers with 80 ps edges
vpre pre_in 0 pwl(0 0 1n 0 1.08n {vdd} 4n {vdd} 4.08n 0 8n 0 8.08n {vdd} 10.7n {vdd} 10.78n 0
+ 14n 0 14.08n {vdd} 16.7n {vdd} 16.78n 0 20n 0 20.08n {vdd} 22.7n {vdd} 22.78n 0
+ 26n 0 26.08n {vdd} 29n {vdd} 29.08n 0)
vwen wen_in 0 pwl(0 0 1.5n 0 1.58n {vdd} 3.5n {vdd} 3.58n 0 26.5n 0 26.58n {vdd} 28.5n {vdd} 28.58n 0)
vdata data_in 0 pwl(0 0 24n 0 24.08n {vdd})
vpullbl pull_bl_in 0 pwl(0 {vdd} 1.2n {vdd} 1.28n 0 3.7n 0 3.78n {vdd})
vpullblb pull_blb_in 0 pwl(0 {vdd} 26.2n {vdd} 26.28n 0 28.7n 0 28.78n {vdd})
vwlbl wl_bl_in 0 pwl(0 0 14.3n 0 14.38n {vdd} {14.3n + wlpulse} {vdd} {14.38n + wlpulse} 0)
vwlblb wl_blb_in 0 pwl(0 0 8.3n 0 8.38n {vdd} {8.3n + wlpulse} {vdd} {8.38n + wlpulse} 0
+ 20.3n 0 20.38n {vdd} {20.3n + wlpulse} {vdd} {20.38n + wlpulse} 0)
vsae sae_in 0 pwl(0 0 {8.3n + wlpulse} 0 {8.38n + wlpulse} {vdd} 10.5n {vdd} 10.58n 0
+ {14.3n + wlpulse} 0 {14.38n + wlpulse} {vdd} 16.5n {vdd} 16.58n 0
+ {20.3n + wlpulse} 0 {20.38n + wlpulse} {vdd} 22.5n {vdd} 22.58n 0)
xpre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xwen wen_in 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xdata data_in 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
xpullbl pull_bl_in 0 0 vdd vdd pull_bl_n sky130_fd_sc_hd__buf_2
xpullblb pull_blb_in 0 0 vdd vdd pull_blb_n sky130_fd_sc_hd__buf_2
xwlbl wl_bl_in 0 0 vdd vdd wl_bl sky130_fd_sc_hd__buf_2
xwlblb wl_blb_in 0 0 vdd vdd wl_blb sky130_fd_sc_hd__buf_2
xsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
csae sae 0 10f

* column 0 selected, column 1 idle
xsel vdd 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xseln 0 0 0 vdd vdd seln sky130_fd_sc_hd__buf_2
xsel1 0 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xseln1 vdd 0 0 vdd vdd seln1 sky130_fd_sc_hd__buf_2

* bitlines with wire and cell drains
cbl0 bl0 0 30f
cblb0 blb0 0 30f
cbl1 bl1 0 30f
cblb1 blb1 0 30f
xpre0 bl0 blb0 pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge
xleg0 bl0 blb0 dl dlb sel seln vdd 0 colmux_leg
xleg1 bl1 blb1 dl dlb sel1 seln1 vdd 0 colmux_leg

* read cells as access and pull-down stacks
* Long devices and a short wordline pulse give about 100 mV of split at ss_cold, so the
* sense delay is taken at the smallest split that a read is built for.
xaccess0 bl0 wl_bl cell0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42
xdown0 cell0 vdd 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42
xaccess1 blb0 wl_blb cell1 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42
xdown1 cell1 vdd 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42

* two cells' pull-ups held on against each write
xpullbl0 bl0 pull_bl_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
xpullbl1 bl0 pull_bl_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
xpullblb0 blb0 pull_blb_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
xpullblb1 blb0 pull_blb_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42

* data lines, write driver, sense amplifier, output latch
cdl dl 0 8f
cdlb dlb 0 8f
xwrite dl dlb data wen vdd 0 write_driver
xsense dl dlb sae so so_n vdd 0 sense_amp
xlatch so so_n sae q vdd 0 output_latch
cq q 0 10f
xload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_2

.tran 5p 32n
.save v(pre_n) v(wen) v(sae) v(bl0) v(blb0) v(so) v(so_n) v(q)

* write 0 and 1 through the selected leg
.meas tran write0_s trig v(wen) val={vdd/2} rise=1 targ v(bl0) val=0.2 fall=1
.meas tran write0_ns param='write0_s * 1e9'
.meas tran write1_s trig v(wen) val={vdd/2} rise=2 targ v(blb0) val=0.2 fall=1
.meas tran write1_ns param='write1_s * 1e9'

* precharge of the written bitline
.meas tran precharge_s trig v(pre_n) val={vdd/2} fall=1 targ v(bl0) val={vdd - 0.05} rise=1
.meas tran precharge_ns param='precharge_s * 1e9'

* read 0, then read 1
.meas tran split0_v find par('v(blb0) - v(bl0)') when v(sae)={vdd/2} rise=2
.meas tran split0_mv param='split0_v * 1e3'
.meas tran sense0_s trig v(sae) val={vdd/2} rise=2 targ v(so) val={vdd/2} fall=1 td=14n
.meas tran sense0_ns param='sense0_s * 1e9'
.meas tran clock_q0_s trig v(sae) val={vdd/2} rise=2 targ v(q) val={vdd/2} fall=1 td=14n
.meas tran clock_q0_ns param='clock_q0_s * 1e9'
.meas tran split1_v find par('v(bl0) - v(blb0)') when v(sae)={vdd/2} rise=3
.meas tran split1_mv param='split1_v * 1e3'
.meas tran sense1_s trig v(sae) val={vdd/2} rise=3 targ v(so_n) val={vdd/2} fall=1 td=20n
.meas tran sense1_ns param='sense1_s * 1e9'
.meas tran clock_q1_s trig v(sae) val={vdd/2} rise=3 targ v(q) val={vdd/2} rise=1 td=20n
.meas tran clock_q1_ns param='clock_q1_s * 1e9'

* Q through precharge and a write of the other value
.meas tran q_low_v min v(q) from=23n to=32n
.meas tran q_droop_mv param='(vdd - q_low_v) * 1e3'
.end
