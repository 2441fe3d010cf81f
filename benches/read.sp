purl-pair read access and bitline split

* stimuli and the macro with its pin drivers and loads
.include build/benches/read_stim.spice
.include benches/macro_fixture.spice

.control
save v(clk_pin) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.sae) v(xdut.wl0)
+ v(xdut.xbit0_bl_even) v(xdut.xbit0_blb_even) v(xdut.xbit7_bl_even) v(xdut.xbit7_blb_even)
* Hold the largest step to 0.1 ns, as ngspice does without the bound. On the whole extracted
* macro, 0.2 ns held function but moved wordline pulse widths by 6% at ss_cold against 0.1 ns,
* and 0.1 ns has not been halved, so timing figures carry that doubt.
tran 0.1n 130n 0 0.1n

* Reads at 50, 70, 90 and 110 ns toggle every bit of Q. measure/read_check.py judges each word at the
* next edge and times access to the output's last crossing of half supply, so a glitch that ends on
* the wrong word fails the read instead of passing as a fast access.
set wr_singlescale
set wr_vecnames
wrdata read.txt v(clk_pin) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.sae) v(xdut.wl0)
+ v(xdut.xbit0_bl_even) v(xdut.xbit0_blb_even) v(xdut.xbit7_bl_even) v(xdut.xbit7_blb_even)
.endc
.end
