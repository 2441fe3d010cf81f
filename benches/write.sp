purl-pair write margin of one cell and of a linked pair

.include build/benches/drawn_loads.spice

* supplies, macro apart from the bench cells
vmacro vdd_macro 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock, rising at 2 ns
vclk_source clk_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xdrive_clk clk_source 0 0 vdd_bench vdd_bench clk_pin sky130_fd_sc_hd__buf_8

* Each run writes once, so D, EN, WE, the address, PAIR and LINK hold one level through it
* and come from the rails, as they stand when the latches close. The clock carries the
* 1.9 fF clock gate of each of the 17 latches.
.param linked=0
.param data=1
vmode mode 0 {linked * vdd}
vdata data 0 {data * vdd}
cclk_latches clk_pin 0 32.3f

* timing and column select, with the drawn wiring of each line in the extracted macro less the slice's
xtiming clk_pin vdd_macro vdd_macro 0 pre_n wlen sae wen sel sel_n vdd_macro 0 timing
cpre_n_drawn pre_n 0 {drawn_pre_n}
csae_drawn sae 0 {drawn_sae}
cwen_drawn wen 0 {drawn_wen}
csel_drawn sel 0 {drawn_sel}
csel_n_drawn sel_n 0 {drawn_sel_n}

* row decode and the selected pair's wordline driver, the other rows held low
xdecode 0 0 0 0 mode vdd_macro wlen ena enb
+ pairsel0 pairsel1 pairsel2 pairsel3 pairsel4 pairsel5 pairsel6 pairsel7 vdd_macro 0 predecoder
xrow0 pairsel0 ena enb wl0 wl1 vdd_macro 0 wl_driver
cwl0_drawn wl0 0 {drawn_wordline}
cwl1_drawn wl1 0 {drawn_wordline}

* link control
xctrl mode ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 vdd_macro 0 ctrl_driver
cctrl0_drawn ctrl0 0 {drawn_ctrl}
cctrl1_drawn ctrl1 0 {drawn_ctrl}
cctrl2_drawn ctrl2 0 {drawn_ctrl}
cctrl3_drawn ctrl3 0 {drawn_ctrl}
cctrl4_drawn ctrl4 0 {drawn_ctrl}
cctrl5_drawn ctrl5 0 {drawn_ctrl}
cctrl6_drawn ctrl6 0 {drawn_ctrl}
cctrl7_drawn ctrl7 0 {drawn_ctrl}

* bit 0: the drawn slice, selected, and the odd column's precharge and mux leg
xslice bl blb dl dlb sel_n sel pre_n wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 data wen sae so so_n vdd_macro 0 column_slice
xodd_precharge bl_odd blb_odd pre_n vdd_macro precharge
xodd_mux bl_odd blb_odd dl dlb sel sel_n vdd_macro 0 colmux_leg
cbl_odd_drawn bl_odd 0 {drawn_bitline}
cblb_odd_drawn blb_odd 0 {drawn_bitline}
xlatch so so_n sae q vdd_macro 0 output_latch
xload q 0 0 vdd_bench vdd_bench qbar sky130_fd_sc_hd__inv_2
cq q 0 10f

* The rest of the macro loads each line by the input charge of its leaves over the supply
* (at fs and tt within 10%), beside the drawn wiring above.
* 15 precharges of 1.7 fF less the odd column's here
cpre_n_other pre_n 0 23.8f
* Each select line meets seven mux legs on SEL (4.7 fF) and seven on SEL_N (2.3 fF).
csel_other sel 0 47.3f
csel_n_other sel_n 0 50.7f
* seven write drivers of 5.8 fF
cwen_other wen 0 40.3f
* seven sense amplifiers with their output latches of 7.2 fF
csae_other sae 0 50.1f
* wordline driver 3.2 fF on each enable and 8.2 fF on its pair select
cena_other ena 0 22.4f
cenb_other enb 0 22.4f
cpairsel1 pairsel1 0 8.2f
cpairsel2 pairsel2 0 8.2f
cpairsel3 pairsel3 0 8.2f
cpairsel4 pairsel4 0 8.2f
cpairsel5 pairsel5 0 8.2f
cpairsel6 pairsel6 0 8.2f
cpairsel7 pairsel7 0 8.2f
* access gates of 0.74 fF on 15 cells
cwl0_other wl0 0 11.1f
cwl1_other wl1 0 11.1f
* link gates of 3.6 fF a pair on 15 pairs
cctrl0_other ctrl0 0 54f
cctrl1_other ctrl1 0 54f
cctrl2_other ctrl2 0 54f
cctrl3_other ctrl3 0 54f
cctrl4_other ctrl4 0 54f
cctrl5_other ctrl5 0 54f
cctrl6_other ctrl6 0 54f
cctrl7_other ctrl7 0 54f

* Pair 0 holds the opposite of the data in both rows. Every pair holds equal rows, so that
* the links join matching nodes.
.ic v(xslice.xcolumn_xpair0_qa)={(1 - data) * vdd} v(xslice.xcolumn_xpair0_qba)={data * vdd}
.ic v(xslice.xcolumn_xpair0_qbb)={(1 - data) * vdd} v(xslice.xcolumn_xpair0_qb)={data * vdd}
.ic v(xslice.xcolumn_xpair1_qa)={vdd} v(xslice.xcolumn_xpair1_qbb)={vdd}
.ic v(xslice.xcolumn_xpair2_qa)=0 v(xslice.xcolumn_xpair2_qbb)=0
.ic v(xslice.xcolumn_xpair3_qa)={vdd} v(xslice.xcolumn_xpair3_qbb)={vdd}
.ic v(xslice.xcolumn_xpair4_qa)=0 v(xslice.xcolumn_xpair4_qbb)=0
.ic v(xslice.xcolumn_xpair5_qa)={vdd} v(xslice.xcolumn_xpair5_qbb)={vdd}
.ic v(xslice.xcolumn_xpair6_qa)=0 v(xslice.xcolumn_xpair6_qbb)=0
.ic v(xslice.xcolumn_xpair7_qa)={vdd} v(xslice.xcolumn_xpair7_qbb)={vdd}

.csparam half_supply={vdd/2}

.control
save v(wl0) v(wl1) v(xslice.xcolumn_xpair0_qa) v(xslice.xcolumn_xpair0_qba) v(xslice.xcolumn_xpair0_qb) v(xslice.xcolumn_xpair0_qbb)
let supply = $&half_supply * 2
let share = 0 * vector(4)
let pulse = 0 * vector(4)
let lag = 0 * vector(4)
let index = 0

* write 1 and 0 into row A alone, then into the linked pair with PAIR and LINK up
foreach linked 0 1
  foreach data 1 0
    alterparam linked = $linked
    alterparam data = $data
    reset

    * Hold the step to a tight truncation error, since the default one puts 8% on the
    * wordline pulse against a 10 ps step. The option goes after reset, which drops it.
    option trtol=1
    tran 0.1n 11n 0 1n

    * storage node differences, rising on a write of 1 into either row
    let cell_a = v(xslice.xcolumn_xpair0_qa) - v(xslice.xcolumn_xpair0_qba)
    let cell_b = v(xslice.xcolumn_xpair0_qbb) - v(xslice.xcolumn_xpair0_qb)
    let wanted = 2 * $data - 1

    * A measure that finds no event leaves these negative.
    let rise_a = -1
    let fall_a = -1
    let rise_b = -1
    let flip_a = -1
    let flip_b = 0
    let end_a = 0
    let end_b = 0
    meas tran rise_a when v(wl0)=$&half_supply rise=1
    meas tran fall_a when v(wl0)=$&half_supply fall=1
    meas tran flip_a when cell_a=0 cross=1
    meas tran end_a find cell_a at=11n
    meas tran end_b find cell_b at=11n
    if $linked
      let flip_b = -1
      meas tran rise_b when v(wl1)=$&half_supply rise=1
      meas tran flip_b when cell_b=0 cross=1
    end
    let flip = max(flip_a, flip_b)

    * fail on a wordline that did not pulse, a cell that did not flip, or a flip lost after it
    if rise_a < 2n or fall_a < rise_a or flip_a < rise_a or flip_b < 0 or ($linked and rise_b < rise_a)
      echo "Error: the write of $data, linked $linked, found no wordline pulse or no flip"
      quit 1
    end

    * Row B takes the data only through the link and WLB, so a normal write leaves it as it was.
    let wanted_b = wanted * (2 * $linked - 1)
    if wanted * end_a < 0.8 * supply or wanted_b * end_b < 0.8 * supply
      echo "Error: the write of $data, linked $linked, left row A at $&end_a V and row B at $&end_b V"
      quit 1
    end
    let share[index] = 100 * (flip - rise_a) / (fall_a - rise_a)
    let pulse[index] = (fall_a - rise_a) * 1e9
    let lag[index] = (rise_b - rise_a) * 1e9
    let index = index + 1
  end
end

* worse direction of each mode, and the pulses that the control path gave
let normal_pct = max(share[0], share[1])
let dependable_pct = max(share[2], share[3])
let normal_to_1_pct = share[0]
let normal_to_0_pct = share[1]
let dependable_to_1_pct = share[2]
let dependable_to_0_pct = share[3]
let normal_pulse_ns = min(pulse[0], pulse[1])
let dependable_pulse_ns = min(pulse[2], pulse[3])
let lag_ns = max(lag[2], lag[3])
print normal_pct dependable_pct normal_to_1_pct normal_to_0_pct dependable_to_1_pct dependable_to_0_pct
print normal_pulse_ns dependable_pulse_ns lag_ns
.endc
.end
