purl-pair read access and bitline split

* stimuli and the macro with its pin drivers and loads
.include build/benches/read_stim.spice
.include benches/macro_fixture.spice

.csparam half_supply={vdd/2}

.control
save v(clk_pin) v(q0) v(q7) v(xdut.sae) v(xdut.wl0) v(xdut.xbit0.bl_even) v(xdut.xbit0.blb_even) v(xdut.xbit7.bl_even) v(xdut.xbit7.blb_even)
tran 0.1n 130n

* reads at 70 ns (Q falls), 90 ns (Q rises) and 110 ns (Q falls), after one at 50 ns that sets Q
meas tran access_fall0 trig v(clk_pin) val=$&half_supply td=69n rise=1 targ v(q0) val=$&half_supply td=69n fall=1
meas tran access_rise0 trig v(clk_pin) val=$&half_supply td=89n rise=1 targ v(q0) val=$&half_supply td=89n rise=1
meas tran access_rise7 trig v(clk_pin) val=$&half_supply td=89n rise=1 targ v(q7) val=$&half_supply td=89n rise=1
meas tran access_fall7 trig v(clk_pin) val=$&half_supply td=109n rise=1 targ v(q7) val=$&half_supply td=109n fall=1

* bitlines of the selected column at sense enable, a stored 1 and a stored 0
meas tran bl_one0 find v(xdut.xbit0.bl_even) when v(xdut.sae)=$&half_supply td=89n rise=1
meas tran blb_one0 find v(xdut.xbit0.blb_even) when v(xdut.sae)=$&half_supply td=89n rise=1
meas tran bl_zero0 find v(xdut.xbit0.bl_even) when v(xdut.sae)=$&half_supply td=109n rise=1
meas tran blb_zero0 find v(xdut.xbit0.blb_even) when v(xdut.sae)=$&half_supply td=109n rise=1
meas tran bl_one7 find v(xdut.xbit7.bl_even) when v(xdut.sae)=$&half_supply td=89n rise=1
meas tran blb_one7 find v(xdut.xbit7.blb_even) when v(xdut.sae)=$&half_supply td=89n rise=1
meas tran bl_zero7 find v(xdut.xbit7.bl_even) when v(xdut.sae)=$&half_supply td=109n rise=1
meas tran blb_zero7 find v(xdut.xbit7.blb_even) when v(xdut.sae)=$&half_supply td=109n rise=1

* take the worst of each
let access = vector(4)
let access[0] = access_fall0
let access[1] = access_rise0
let access[2] = access_rise7
let access[3] = access_fall7
let access_ns = 1e9 * vecmax(access)
let split = vector(4)
let split[0] = bl_one0 - blb_one0
let split[1] = blb_zero0 - bl_zero0
let split[2] = bl_one7 - blb_one7
let split[3] = blb_zero7 - bl_zero7
let split_mv = 1000 * vecmin(split)
print access_ns split_mv

* keep the last reads for the datasheet, on the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata read.txt v(clk_pin) v(xdut.wl0) v(xdut.sae) v(xdut.xbit0.bl_even) v(xdut.xbit0.blb_even) v(q0)
.endc
.end
