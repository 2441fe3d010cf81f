purl-pair macro, writes and reads in both modes

* stimuli, with the array set by initial conditions, and the macro with its pin drivers and loads
.include build/benches/macro_stim.spice
.include benches/macro_fixture.spice

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
save v(xdut.ctrl0) v(xdut.ctrl1) v(xdut.ctrl2) v(xdut.ctrl3) v(xdut.ctrl4) v(xdut.ctrl5) v(xdut.ctrl6) v(xdut.ctrl7)
* Hold the largest step to 0.1 ns, as ngspice does without the bound. On the whole extracted
* macro, 0.2 ns held function but moved wordline pulse widths by 6% at ss_cold against 0.1 ns,
* and 0.1 ns has not been halved, so timing figures carry that doubt.
tran 0.1n 620n 0 0.1n

* measure/pattern_check.py judges Q at every read's sample time, and every wordline and CTRL line
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.ctrl0) v(xdut.ctrl1) v(xdut.ctrl2) v(xdut.ctrl3) v(xdut.ctrl4) v(xdut.ctrl5) v(xdut.ctrl6) v(xdut.ctrl7)
.endc
.end
