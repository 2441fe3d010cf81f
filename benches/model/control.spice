* Model bench: the control path in the whole extracted macro

* edges at 30, 50 and 70 ns; a normal read of word 0, an idle cycle that raises PAIR and LINK,
* a dependable read of word 0
vclk_source clk_source 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
ven_source en_source 0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 62n 0 62.1n {vdd})
vpair_source pair_source 0 pwl(0 0 42n 0 42.1n {vdd})
vlink_source link_source 0 pwl(0 0 42n 0 42.1n {vdd})
vwe_source we_source 0 0
va0_source a0_source 0 0
va1_source a1_source 0 0
va2_source a2_source 0 0
va3_source a3_source 0 0
va4_source a4_source 0 0
vd0_source d0_source 0 0
vd1_source d1_source 0 0
vd2_source d2_source 0 0
vd3_source d3_source 0 0
vd4_source d4_source 0 0
vd5_source d5_source 0 0
vd6_source d6_source 0 0
vd7_source d7_source 0 0

* the macro with its pin drivers and loads, and every cell at 1 so that rows A and B agree
.include benches/macro_fixture.spice
.include control_cells.spice

.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(clk_pin) v(xdut.wl0) v(xdut.wl1) v(xdut.sae)
tran 0.05n 82n

* normal read at 30 ns, dependable read at 70 ns
meas tran wordline trig v(clk_pin) val=$&half_supply td=29n rise=1 targ v(xdut.wl0) val=$&half_supply td=29n rise=1
meas tran sense_enable trig v(clk_pin) val=$&half_supply td=29n rise=1 targ v(xdut.sae) val=$&half_supply td=29n rise=1
meas tran dependable_wordline trig v(clk_pin) val=$&half_supply td=69n rise=1 targ v(xdut.wl0) val=$&half_supply td=69n rise=1
meas tran dependable_sense_enable trig v(clk_pin) val=$&half_supply td=69n rise=1 targ v(xdut.sae) val=$&half_supply td=69n rise=1
meas tran wordline_fall trig v(xdut.sae) val=$&half_supply td=29n rise=1 targ v(xdut.wl0) val=$&half_supply td=29n fall=1
meas tran row_b_peak max v(xdut.wl1) from=69n to=80n
let wordline_ns = wordline * 1e9
let sense_enable_ns = sense_enable * 1e9
let dependable_wordline_ns = dependable_wordline * 1e9
let dependable_sense_enable_ns = dependable_sense_enable * 1e9
let wordline_fall_ns = wordline_fall * 1e9
let row_b_peak_mv = row_b_peak * 1e3
print wordline_ns sense_enable_ns dependable_wordline_ns dependable_sense_enable_ns wordline_fall_ns row_b_peak_mv
.endc
