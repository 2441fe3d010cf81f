control block: latches, timing, predecoder, wordline and CTRL drivers

.param vdd=1.8

* supplies, one a block group so each gets its own energy
vpin vpin 0 {vdd}
vlatch vlatch 0 {vdd}
vtiming vtiming 0 {vdd}
vdecode vdecode 0 {vdd}
vctrl vctrl 0 {vdd}

* clock, 20 ns period, rising at 10 ns + 20 ns k
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* inputs change in the high phase, 5 ns after the edge, for the next cycle
* cycles: 0 idle, 1 read A, 2 write A, 3 idle, 4 read B, 5 idle (mode up),
* 6 dependable write, 7 dependable read, 8 idle (mode down), 9 write B of pair 2
ven en_src 0 pwl(0 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
vwe we_src 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 175n 0 175.1n {vdd})
va0 a0_src 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 75n 0 75.1n {vdd} 115n {vdd} 115.1n 0)
va1 a1_src 0 pwl(0 0 75n 0 75.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})
va2 a2_src 0 pwl(0 0 15n 0 15.1n {vdd} 175n {vdd} 175.1n 0)
va3 a3_src 0 pwl(0 0 175n 0 175.1n {vdd})
va4 a4_src 0 0
vpair pair_src 0 pwl(0 0 115n 0 115.1n {vdd} 175n {vdd} 175.1n 0)
vlink link_src 0 pwl(0 0 115n 0 115.1n {vdd} 175n {vdd} 175.1n 0)
vd d_src 0 pwl(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 175n 0 175.1n {vdd})

* pin buffers
xbclk clk_src 0 0 vpin vpin clk sky130_fd_sc_hd__buf_2
xben en_src 0 0 vpin vpin en_pin sky130_fd_sc_hd__buf_2
xbwe we_src 0 0 vpin vpin we_pin sky130_fd_sc_hd__buf_2
xba0 a0_src 0 0 vpin vpin a0_pin sky130_fd_sc_hd__buf_2
xba1 a1_src 0 0 vpin vpin a1_pin sky130_fd_sc_hd__buf_2
xba2 a2_src 0 0 vpin vpin a2_pin sky130_fd_sc_hd__buf_2
xba3 a3_src 0 0 vpin vpin a3_pin sky130_fd_sc_hd__buf_2
xba4 a4_src 0 0 vpin vpin a4_pin sky130_fd_sc_hd__buf_2
xbpair pair_src 0 0 vpin vpin pair_pin sky130_fd_sc_hd__buf_2
xblink link_src 0 0 vpin vpin link_pin sky130_fd_sc_hd__buf_2
xbd0 d_src 0 0 vpin vpin d0_pin sky130_fd_sc_hd__buf_2
xbd1 d_src 0 0 vpin vpin d1_pin sky130_fd_sc_hd__buf_2
xbd2 d_src 0 0 vpin vpin d2_pin sky130_fd_sc_hd__buf_2
xbd3 d_src 0 0 vpin vpin d3_pin sky130_fd_sc_hd__buf_2
xbd4 d_src 0 0 vpin vpin d4_pin sky130_fd_sc_hd__buf_2
xbd5 d_src 0 0 vpin vpin d5_pin sky130_fd_sc_hd__buf_2
xbd6 d_src 0 0 vpin vpin d6_pin sky130_fd_sc_hd__buf_2
xbd7 d_src 0 0 vpin vpin d7_pin sky130_fd_sc_hd__buf_2

* input latches, all 17 on the clock
xlen en_pin clk en vlatch 0 input_latch
xlwe we_pin clk we vlatch 0 input_latch
xla0 a0_pin clk a0 vlatch 0 input_latch
xla1 a1_pin clk a1 vlatch 0 input_latch
xla2 a2_pin clk a2 vlatch 0 input_latch
xla3 a3_pin clk a3 vlatch 0 input_latch
xla4 a4_pin clk a4 vlatch 0 input_latch
xlpair pair_pin clk pair vlatch 0 input_latch
xllink link_pin clk link vlatch 0 input_latch
xld0 d0_pin clk d0 vlatch 0 input_latch
xld1 d1_pin clk d1 vlatch 0 input_latch
xld2 d2_pin clk d2 vlatch 0 input_latch
xld3 d3_pin clk d3 vlatch 0 input_latch
xld4 d4_pin clk d4 vlatch 0 input_latch
xld5 d5_pin clk d5 vlatch 0 input_latch
xld6 d6_pin clk d6 vlatch 0 input_latch
xld7 d7_pin clk d7 vlatch 0 input_latch

* write driver gates on the data latches
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f

* timing and its loads: 16 precharges, 8 mux legs a select, 8 write drivers, 8 sense amplifiers
xtiming clk en we a0 pre_n wlen sae wen sel sel_n vtiming 0 timing
cpre pre_n 0 30f
csel sel 0 30f
cseln sel_n 0 30f
cwen wen 0 30f
csae sae 0 50f

* predecoder, eight wordline drivers, row enable wire
xpredecoder a1 a2 a3 a4 pair we wlen ena enb ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 vdecode 0 predecoder
cena ena 0 10f
cenb enb 0 10f
xwl0 ps0 ena enb wla0 wlb0 vdecode 0 wl_driver
xwl1 ps1 ena enb wla1 wlb1 vdecode 0 wl_driver
xwl2 ps2 ena enb wla2 wlb2 vdecode 0 wl_driver
xwl3 ps3 ena enb wla3 wlb3 vdecode 0 wl_driver
xwl4 ps4 ena enb wla4 wlb4 vdecode 0 wl_driver
xwl5 ps5 ena enb wla5 wlb5 vdecode 0 wl_driver
xwl6 ps6 ena enb wla6 wlb6 vdecode 0 wl_driver
xwl7 ps7 ena enb wla7 wlb7 vdecode 0 wl_driver

* wordlines, 16 access gates and wire each
cwla0 wla0 0 35f
cwlb0 wlb0 0 35f
cwla1 wla1 0 35f
cwlb1 wlb1 0 35f
cwla2 wla2 0 35f
cwlb2 wlb2 0 35f
cwla3 wla3 0 35f
cwlb3 wlb3 0 35f
cwla4 wla4 0 35f
cwlb4 wlb4 0 35f
cwla5 wla5 0 35f
cwlb5 wlb5 0 35f
cwla6 wla6 0 35f
cwlb6 wlb6 0 35f
cwla7 wla7 0 35f
cwlb7 wlb7 0 35f

* CTRL driver, 32 link gates and wire a line
xctrl link ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 vctrl 0 ctrl_driver
cctrl0 ctrl0 0 80f
cctrl1 ctrl1 0 80f
cctrl2 ctrl2 0 80f
cctrl3 ctrl3 0 80f
cctrl4 ctrl4 0 80f
cctrl5 ctrl5 0 80f
cctrl6 ctrl6 0 80f
cctrl7 ctrl7 0 80f

.save v(vpin) v(clk_src) v(clk) v(pre_n) v(wlen) v(sae) v(wen) v(sel) v(sel_n) v(a0)
.save v(ena) v(wla0) v(wlb0) v(wla1) v(wlb1) v(wla2) v(wlb2) v(ctrl0) v(ctrl7)
.save i(vlatch) i(vtiming) i(vdecode)
.tran 20p 210n

.control
run
let half = v(vpin)[0] / 2
let supply = v(vpin)[0]

* read of row A (edge at 30 ns)
meas tran pin_buffer trig v(clk_src) val=$&half rise=1 td=29n targ v(clk) val=$&half rise=1 td=29n
meas tran clk_pre trig v(clk) val=$&half rise=1 td=29n targ v(pre_n) val=$&half rise=1 td=29n
meas tran clk_wla trig v(clk) val=$&half rise=1 td=29n targ v(wla1) val=$&half rise=1 td=29n
meas tran ena_wla trig v(ena) val=$&half rise=1 td=29n targ v(wla1) val=$&half rise=1 td=29n
meas tran wla_sae trig v(wla1) val=$&half rise=1 td=29n targ v(sae) val=$&half rise=1 td=29n
meas tran sae_wla_off trig v(sae) val=$&half rise=1 td=29n targ v(wla1) val=$&half fall=1 td=29n
meas tran wlb_read_a_max max v(wlb1) from=29.5n to=49.5n
meas tran wen_read_max max v(wen) from=29.5n to=49.5n
let pin_buffer_ns = pin_buffer * 1e9
let clk_pre_ns = clk_pre * 1e9
let clk_wla_ns = clk_wla * 1e9
let ena_wla_ns = ena_wla * 1e9
let wla_sae_ns = wla_sae * 1e9
let sae_wla_off_ns = sae_wla_off * 1e9
let wlb_read_a_max_mv = wlb_read_a_max * 1e3
let wen_read_max_mv = wen_read_max * 1e3
print pin_buffer_ns clk_pre_ns clk_wla_ns ena_wla_ns wla_sae_ns sae_wla_off_ns wlb_read_a_max_mv wen_read_max_mv

* write of row A (edge at 50 ns)
meas tran clk_wla_write trig v(clk) val=$&half rise=1 td=49n targ v(wla1) val=$&half rise=1 td=49n
meas tran write_pulse trig v(wla1) val=$&half rise=1 td=49n targ v(wla1) val=$&half fall=1 td=49n
meas tran wen_lead trig v(wen) val=$&half rise=1 td=49n targ v(wla1) val=$&half rise=1 td=49n
meas tran wen_hold trig v(wla1) val=$&half fall=1 td=49n targ v(wen) val=$&half fall=1 td=49n
meas tran clk_wen_off trig v(clk) val=$&half rise=1 td=49n targ v(wen) val=$&half fall=1 td=49n
meas tran sae_write_max max v(sae) from=49.5n to=69.5n
let clk_wla_write_ns = clk_wla_write * 1e9
let write_pulse_ns = write_pulse * 1e9
let wen_lead_ns = wen_lead * 1e9
let wen_hold_ns = wen_hold * 1e9
let sae_write_max_mv = sae_write_max * 1e3
let clk_wen_off_ns = clk_wen_off * 1e9
print clk_wla_write_ns write_pulse_ns wen_lead_ns wen_hold_ns clk_wen_off_ns sae_write_max_mv

* idle cycles (edges at 70, 110 and 170 ns)
let idle_max = 0
foreach start 69.5n 109.5n 169.5n
  let stop = $start + 20n
  foreach node wlen sae wen pre_n wla1 wlb1
    meas tran idle_peak max v($node) from=$start to=$&stop
    let idle_max = max(idle_max, idle_peak)
  end
end
let idle_max_mv = idle_max * 1e3
print idle_max_mv

* read of row B (edge at 90 ns)
meas tran clk_wlb trig v(clk) val=$&half rise=1 td=89n targ v(wlb1) val=$&half rise=1 td=89n
meas tran wlb_sae trig v(wlb1) val=$&half rise=1 td=89n targ v(sae) val=$&half rise=1 td=89n
meas tran wla_read_b_max max v(wla1) from=89.5n to=109.5n
let clk_wlb_ns = clk_wlb * 1e9
let wlb_sae_ns = wlb_sae * 1e9
let wla_read_b_max_mv = wla_read_b_max * 1e3
print clk_wlb_ns wlb_sae_ns wla_read_b_max_mv

* dependable write (edge at 130 ns)
meas tran ctrl_at_write min v(ctrl0) from=129.5n to=149.5n
meas tran lag trig v(wla1) val=$&half rise=1 td=129n targ v(wlb1) val=$&half rise=1 td=129n
meas tran pair_write_pulse trig v(wla1) val=$&half rise=1 td=129n targ v(wla1) val=$&half fall=1 td=129n
meas tran pair_fall_skew trig v(wla1) val=$&half fall=1 td=129n targ v(wlb1) val=$&half fall=1 td=129n
meas tran pair_wen_hold trig v(wlb1) val=$&half fall=1 td=129n targ v(wen) val=$&half fall=1 td=129n
let ctrl_at_write_mv = ctrl_at_write * 1e3
let lag_ns = lag * 1e9
let pair_write_pulse_ns = pair_write_pulse * 1e9
let pair_fall_skew_ns = pair_fall_skew * 1e9
let pair_wen_hold_ns = pair_wen_hold * 1e9
print ctrl_at_write_mv lag_ns pair_write_pulse_ns pair_fall_skew_ns pair_wen_hold_ns

* dependable read (edge at 150 ns)
meas tran pair_wla_sae trig v(wla1) val=$&half rise=1 td=149n targ v(sae) val=$&half rise=1 td=149n
meas tran pair_read_wlb_max max v(wlb1) from=149.5n to=169.5n
let pair_wla_sae_ns = pair_wla_sae * 1e9
let pair_read_wlb_max_mv = pair_read_wlb_max * 1e3
print pair_wla_sae_ns pair_read_wlb_max_mv

* write of row B, pair 2 (edge at 190 ns)
meas tran clk_wlb_write trig v(clk) val=$&half rise=1 td=189n targ v(wlb2) val=$&half rise=1 td=189n
meas tran pair2_wla_max max v(wla2) from=189.5n to=209.5n
meas tran ctrl_after max v(ctrl7) from=189.5n to=209.5n
let clk_wlb_write_ns = clk_wlb_write * 1e9
let pair2_wla_max_mv = pair2_wla_max * 1e3
let ctrl_after_mv = ctrl_after * 1e3
print clk_wlb_write_ns pair2_wla_max_mv ctrl_after_mv

* unselected pair over the whole run
meas tran pair0_wla_max max v(wla0) from=5n to=209n
meas tran pair0_wlb_max max v(wlb0) from=5n to=209n
let unselected_max_mv = 1e3 * max(pair0_wla_max, pair0_wlb_max)
print unselected_max_mv

* pulses over the run, one for each access that should raise the line
foreach node wlen sae wen wla1 wlb1 wla2 wlb2
  let above = v($node) gt half
  let samples = length(above)
  let {$node}_pulses = floor(0.5 + mean(above[1,samples-1] gt above[0,samples-2]) * (samples - 1))
end
print wlen_pulses sae_pulses wen_pulses wla1_pulses wlb1_pulses wla2_pulses wlb2_pulses

* energy a cycle over the read and the write (29.5 ns to 69.5 ns)
meas tran charge_latch integ i(vlatch) from=29.5n to=69.5n
meas tran charge_timing integ i(vtiming) from=29.5n to=69.5n
meas tran charge_decode integ i(vdecode) from=29.5n to=69.5n
let clock_energy_pj = -0.5e12 * supply * (charge_latch + charge_timing)
let decode_energy_pj = -0.5e12 * supply * charge_decode
let latch_energy_pj = -0.5e12 * supply * charge_latch
print clock_energy_pj latch_energy_pj decode_energy_pj
.endc

.end
