purl-pair pattern, checkerboard and dependable mode

* clock, and the sequencer driving the macro from the controller's requests
.include build/benches/pattern_stim.spice
.include benches/sequenced_fixture.spice

.control
* keep only the outputs, wordlines and CTRL lines that the checker reads
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
save v(xdut.ctrl0) v(xdut.ctrl1) v(xdut.ctrl2) v(xdut.ctrl3) v(xdut.ctrl4) v(xdut.ctrl5) v(xdut.ctrl6) v(xdut.ctrl7)
* and one storage node a cell, for the quiet-cell check
save v(xdut.xbit0_xeven_xcolumn_xpair0_qa) v(xdut.xbit0_xodd_xpair0_qa) v(xdut.xbit1_xeven_xcolumn_xpair0_qa) v(xdut.xbit1_xodd_xpair0_qa) v(xdut.xbit2_xeven_xcolumn_xpair0_qa) v(xdut.xbit2_xodd_xpair0_qa) v(xdut.xbit3_xeven_xcolumn_xpair0_qa) v(xdut.xbit3_xodd_xpair0_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair0_qa) v(xdut.xbit4_xodd_xpair0_qa) v(xdut.xbit5_xeven_xcolumn_xpair0_qa) v(xdut.xbit5_xodd_xpair0_qa) v(xdut.xbit6_xeven_xcolumn_xpair0_qa) v(xdut.xbit6_xodd_xpair0_qa) v(xdut.xbit7_xeven_xcolumn_xpair0_qa) v(xdut.xbit7_xodd_xpair0_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair0_qbb) v(xdut.xbit0_xodd_xpair0_qbb) v(xdut.xbit1_xeven_xcolumn_xpair0_qbb) v(xdut.xbit1_xodd_xpair0_qbb) v(xdut.xbit2_xeven_xcolumn_xpair0_qbb) v(xdut.xbit2_xodd_xpair0_qbb) v(xdut.xbit3_xeven_xcolumn_xpair0_qbb) v(xdut.xbit3_xodd_xpair0_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair0_qbb) v(xdut.xbit4_xodd_xpair0_qbb) v(xdut.xbit5_xeven_xcolumn_xpair0_qbb) v(xdut.xbit5_xodd_xpair0_qbb) v(xdut.xbit6_xeven_xcolumn_xpair0_qbb) v(xdut.xbit6_xodd_xpair0_qbb) v(xdut.xbit7_xeven_xcolumn_xpair0_qbb) v(xdut.xbit7_xodd_xpair0_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair1_qa) v(xdut.xbit0_xodd_xpair1_qa) v(xdut.xbit1_xeven_xcolumn_xpair1_qa) v(xdut.xbit1_xodd_xpair1_qa) v(xdut.xbit2_xeven_xcolumn_xpair1_qa) v(xdut.xbit2_xodd_xpair1_qa) v(xdut.xbit3_xeven_xcolumn_xpair1_qa) v(xdut.xbit3_xodd_xpair1_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair1_qa) v(xdut.xbit4_xodd_xpair1_qa) v(xdut.xbit5_xeven_xcolumn_xpair1_qa) v(xdut.xbit5_xodd_xpair1_qa) v(xdut.xbit6_xeven_xcolumn_xpair1_qa) v(xdut.xbit6_xodd_xpair1_qa) v(xdut.xbit7_xeven_xcolumn_xpair1_qa) v(xdut.xbit7_xodd_xpair1_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair1_qbb) v(xdut.xbit0_xodd_xpair1_qbb) v(xdut.xbit1_xeven_xcolumn_xpair1_qbb) v(xdut.xbit1_xodd_xpair1_qbb) v(xdut.xbit2_xeven_xcolumn_xpair1_qbb) v(xdut.xbit2_xodd_xpair1_qbb) v(xdut.xbit3_xeven_xcolumn_xpair1_qbb) v(xdut.xbit3_xodd_xpair1_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair1_qbb) v(xdut.xbit4_xodd_xpair1_qbb) v(xdut.xbit5_xeven_xcolumn_xpair1_qbb) v(xdut.xbit5_xodd_xpair1_qbb) v(xdut.xbit6_xeven_xcolumn_xpair1_qbb) v(xdut.xbit6_xodd_xpair1_qbb) v(xdut.xbit7_xeven_xcolumn_xpair1_qbb) v(xdut.xbit7_xodd_xpair1_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair2_qa) v(xdut.xbit0_xodd_xpair2_qa) v(xdut.xbit1_xeven_xcolumn_xpair2_qa) v(xdut.xbit1_xodd_xpair2_qa) v(xdut.xbit2_xeven_xcolumn_xpair2_qa) v(xdut.xbit2_xodd_xpair2_qa) v(xdut.xbit3_xeven_xcolumn_xpair2_qa) v(xdut.xbit3_xodd_xpair2_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair2_qa) v(xdut.xbit4_xodd_xpair2_qa) v(xdut.xbit5_xeven_xcolumn_xpair2_qa) v(xdut.xbit5_xodd_xpair2_qa) v(xdut.xbit6_xeven_xcolumn_xpair2_qa) v(xdut.xbit6_xodd_xpair2_qa) v(xdut.xbit7_xeven_xcolumn_xpair2_qa) v(xdut.xbit7_xodd_xpair2_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair2_qbb) v(xdut.xbit0_xodd_xpair2_qbb) v(xdut.xbit1_xeven_xcolumn_xpair2_qbb) v(xdut.xbit1_xodd_xpair2_qbb) v(xdut.xbit2_xeven_xcolumn_xpair2_qbb) v(xdut.xbit2_xodd_xpair2_qbb) v(xdut.xbit3_xeven_xcolumn_xpair2_qbb) v(xdut.xbit3_xodd_xpair2_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair2_qbb) v(xdut.xbit4_xodd_xpair2_qbb) v(xdut.xbit5_xeven_xcolumn_xpair2_qbb) v(xdut.xbit5_xodd_xpair2_qbb) v(xdut.xbit6_xeven_xcolumn_xpair2_qbb) v(xdut.xbit6_xodd_xpair2_qbb) v(xdut.xbit7_xeven_xcolumn_xpair2_qbb) v(xdut.xbit7_xodd_xpair2_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair3_qa) v(xdut.xbit0_xodd_xpair3_qa) v(xdut.xbit1_xeven_xcolumn_xpair3_qa) v(xdut.xbit1_xodd_xpair3_qa) v(xdut.xbit2_xeven_xcolumn_xpair3_qa) v(xdut.xbit2_xodd_xpair3_qa) v(xdut.xbit3_xeven_xcolumn_xpair3_qa) v(xdut.xbit3_xodd_xpair3_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair3_qa) v(xdut.xbit4_xodd_xpair3_qa) v(xdut.xbit5_xeven_xcolumn_xpair3_qa) v(xdut.xbit5_xodd_xpair3_qa) v(xdut.xbit6_xeven_xcolumn_xpair3_qa) v(xdut.xbit6_xodd_xpair3_qa) v(xdut.xbit7_xeven_xcolumn_xpair3_qa) v(xdut.xbit7_xodd_xpair3_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair3_qbb) v(xdut.xbit0_xodd_xpair3_qbb) v(xdut.xbit1_xeven_xcolumn_xpair3_qbb) v(xdut.xbit1_xodd_xpair3_qbb) v(xdut.xbit2_xeven_xcolumn_xpair3_qbb) v(xdut.xbit2_xodd_xpair3_qbb) v(xdut.xbit3_xeven_xcolumn_xpair3_qbb) v(xdut.xbit3_xodd_xpair3_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair3_qbb) v(xdut.xbit4_xodd_xpair3_qbb) v(xdut.xbit5_xeven_xcolumn_xpair3_qbb) v(xdut.xbit5_xodd_xpair3_qbb) v(xdut.xbit6_xeven_xcolumn_xpair3_qbb) v(xdut.xbit6_xodd_xpair3_qbb) v(xdut.xbit7_xeven_xcolumn_xpair3_qbb) v(xdut.xbit7_xodd_xpair3_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair4_qa) v(xdut.xbit0_xodd_xpair4_qa) v(xdut.xbit1_xeven_xcolumn_xpair4_qa) v(xdut.xbit1_xodd_xpair4_qa) v(xdut.xbit2_xeven_xcolumn_xpair4_qa) v(xdut.xbit2_xodd_xpair4_qa) v(xdut.xbit3_xeven_xcolumn_xpair4_qa) v(xdut.xbit3_xodd_xpair4_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair4_qa) v(xdut.xbit4_xodd_xpair4_qa) v(xdut.xbit5_xeven_xcolumn_xpair4_qa) v(xdut.xbit5_xodd_xpair4_qa) v(xdut.xbit6_xeven_xcolumn_xpair4_qa) v(xdut.xbit6_xodd_xpair4_qa) v(xdut.xbit7_xeven_xcolumn_xpair4_qa) v(xdut.xbit7_xodd_xpair4_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair4_qbb) v(xdut.xbit0_xodd_xpair4_qbb) v(xdut.xbit1_xeven_xcolumn_xpair4_qbb) v(xdut.xbit1_xodd_xpair4_qbb) v(xdut.xbit2_xeven_xcolumn_xpair4_qbb) v(xdut.xbit2_xodd_xpair4_qbb) v(xdut.xbit3_xeven_xcolumn_xpair4_qbb) v(xdut.xbit3_xodd_xpair4_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair4_qbb) v(xdut.xbit4_xodd_xpair4_qbb) v(xdut.xbit5_xeven_xcolumn_xpair4_qbb) v(xdut.xbit5_xodd_xpair4_qbb) v(xdut.xbit6_xeven_xcolumn_xpair4_qbb) v(xdut.xbit6_xodd_xpair4_qbb) v(xdut.xbit7_xeven_xcolumn_xpair4_qbb) v(xdut.xbit7_xodd_xpair4_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair5_qa) v(xdut.xbit0_xodd_xpair5_qa) v(xdut.xbit1_xeven_xcolumn_xpair5_qa) v(xdut.xbit1_xodd_xpair5_qa) v(xdut.xbit2_xeven_xcolumn_xpair5_qa) v(xdut.xbit2_xodd_xpair5_qa) v(xdut.xbit3_xeven_xcolumn_xpair5_qa) v(xdut.xbit3_xodd_xpair5_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair5_qa) v(xdut.xbit4_xodd_xpair5_qa) v(xdut.xbit5_xeven_xcolumn_xpair5_qa) v(xdut.xbit5_xodd_xpair5_qa) v(xdut.xbit6_xeven_xcolumn_xpair5_qa) v(xdut.xbit6_xodd_xpair5_qa) v(xdut.xbit7_xeven_xcolumn_xpair5_qa) v(xdut.xbit7_xodd_xpair5_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair5_qbb) v(xdut.xbit0_xodd_xpair5_qbb) v(xdut.xbit1_xeven_xcolumn_xpair5_qbb) v(xdut.xbit1_xodd_xpair5_qbb) v(xdut.xbit2_xeven_xcolumn_xpair5_qbb) v(xdut.xbit2_xodd_xpair5_qbb) v(xdut.xbit3_xeven_xcolumn_xpair5_qbb) v(xdut.xbit3_xodd_xpair5_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair5_qbb) v(xdut.xbit4_xodd_xpair5_qbb) v(xdut.xbit5_xeven_xcolumn_xpair5_qbb) v(xdut.xbit5_xodd_xpair5_qbb) v(xdut.xbit6_xeven_xcolumn_xpair5_qbb) v(xdut.xbit6_xodd_xpair5_qbb) v(xdut.xbit7_xeven_xcolumn_xpair5_qbb) v(xdut.xbit7_xodd_xpair5_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair6_qa) v(xdut.xbit0_xodd_xpair6_qa) v(xdut.xbit1_xeven_xcolumn_xpair6_qa) v(xdut.xbit1_xodd_xpair6_qa) v(xdut.xbit2_xeven_xcolumn_xpair6_qa) v(xdut.xbit2_xodd_xpair6_qa) v(xdut.xbit3_xeven_xcolumn_xpair6_qa) v(xdut.xbit3_xodd_xpair6_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair6_qa) v(xdut.xbit4_xodd_xpair6_qa) v(xdut.xbit5_xeven_xcolumn_xpair6_qa) v(xdut.xbit5_xodd_xpair6_qa) v(xdut.xbit6_xeven_xcolumn_xpair6_qa) v(xdut.xbit6_xodd_xpair6_qa) v(xdut.xbit7_xeven_xcolumn_xpair6_qa) v(xdut.xbit7_xodd_xpair6_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair6_qbb) v(xdut.xbit0_xodd_xpair6_qbb) v(xdut.xbit1_xeven_xcolumn_xpair6_qbb) v(xdut.xbit1_xodd_xpair6_qbb) v(xdut.xbit2_xeven_xcolumn_xpair6_qbb) v(xdut.xbit2_xodd_xpair6_qbb) v(xdut.xbit3_xeven_xcolumn_xpair6_qbb) v(xdut.xbit3_xodd_xpair6_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair6_qbb) v(xdut.xbit4_xodd_xpair6_qbb) v(xdut.xbit5_xeven_xcolumn_xpair6_qbb) v(xdut.xbit5_xodd_xpair6_qbb) v(xdut.xbit6_xeven_xcolumn_xpair6_qbb) v(xdut.xbit6_xodd_xpair6_qbb) v(xdut.xbit7_xeven_xcolumn_xpair6_qbb) v(xdut.xbit7_xodd_xpair6_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair7_qa) v(xdut.xbit0_xodd_xpair7_qa) v(xdut.xbit1_xeven_xcolumn_xpair7_qa) v(xdut.xbit1_xodd_xpair7_qa) v(xdut.xbit2_xeven_xcolumn_xpair7_qa) v(xdut.xbit2_xodd_xpair7_qa) v(xdut.xbit3_xeven_xcolumn_xpair7_qa) v(xdut.xbit3_xodd_xpair7_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair7_qa) v(xdut.xbit4_xodd_xpair7_qa) v(xdut.xbit5_xeven_xcolumn_xpair7_qa) v(xdut.xbit5_xodd_xpair7_qa) v(xdut.xbit6_xeven_xcolumn_xpair7_qa) v(xdut.xbit6_xodd_xpair7_qa) v(xdut.xbit7_xeven_xcolumn_xpair7_qa) v(xdut.xbit7_xodd_xpair7_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair7_qbb) v(xdut.xbit0_xodd_xpair7_qbb) v(xdut.xbit1_xeven_xcolumn_xpair7_qbb) v(xdut.xbit1_xodd_xpair7_qbb) v(xdut.xbit2_xeven_xcolumn_xpair7_qbb) v(xdut.xbit2_xodd_xpair7_qbb) v(xdut.xbit3_xeven_xcolumn_xpair7_qbb) v(xdut.xbit3_xodd_xpair7_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair7_qbb) v(xdut.xbit4_xodd_xpair7_qbb) v(xdut.xbit5_xeven_xcolumn_xpair7_qbb) v(xdut.xbit5_xodd_xpair7_qbb) v(xdut.xbit6_xeven_xcolumn_xpair7_qbb) v(xdut.xbit6_xodd_xpair7_qbb) v(xdut.xbit7_xeven_xcolumn_xpair7_qbb) v(xdut.xbit7_xodd_xpair7_qbb)
* ngspice lowers trtol from 7 to 1 once a deck holds an XSPICE device, which cost half
* again as many time points here, so restore the default that the other macro benches run with
set xtrtol=7

* Hold the largest step to 0.2 ns, since with it free (up to 5 ns) quiet cells of the extracted
* macro flipped within one long step. Against 0.1 ns on the whole extracted macro at tt and ss_cold
* (trtol 7), 0.2 ns gave the same errors, every Q sample within 0.04 mV, the lowest raised wordline
* within 0.4% and every written cell in the same state at every edge. Wordline pulse widths are not
* resolved: 0.1 ns shortened read pulses by 16 ps at tt and 82 ps (6%) at ss_cold, so this bench
* judges function and not timing.
tran 0.2n $&stop_time 0 0.2n

* write them on the simulator's own time points, which catch every short wordline pulse
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.ctrl0) v(xdut.ctrl1) v(xdut.ctrl2) v(xdut.ctrl3) v(xdut.ctrl4) v(xdut.ctrl5) v(xdut.ctrl6) v(xdut.ctrl7)
+ v(xdut.xbit0_xeven_xcolumn_xpair0_qa) v(xdut.xbit0_xodd_xpair0_qa) v(xdut.xbit1_xeven_xcolumn_xpair0_qa) v(xdut.xbit1_xodd_xpair0_qa) v(xdut.xbit2_xeven_xcolumn_xpair0_qa) v(xdut.xbit2_xodd_xpair0_qa) v(xdut.xbit3_xeven_xcolumn_xpair0_qa) v(xdut.xbit3_xodd_xpair0_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair0_qa) v(xdut.xbit4_xodd_xpair0_qa) v(xdut.xbit5_xeven_xcolumn_xpair0_qa) v(xdut.xbit5_xodd_xpair0_qa) v(xdut.xbit6_xeven_xcolumn_xpair0_qa) v(xdut.xbit6_xodd_xpair0_qa) v(xdut.xbit7_xeven_xcolumn_xpair0_qa) v(xdut.xbit7_xodd_xpair0_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair0_qbb) v(xdut.xbit0_xodd_xpair0_qbb) v(xdut.xbit1_xeven_xcolumn_xpair0_qbb) v(xdut.xbit1_xodd_xpair0_qbb) v(xdut.xbit2_xeven_xcolumn_xpair0_qbb) v(xdut.xbit2_xodd_xpair0_qbb) v(xdut.xbit3_xeven_xcolumn_xpair0_qbb) v(xdut.xbit3_xodd_xpair0_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair0_qbb) v(xdut.xbit4_xodd_xpair0_qbb) v(xdut.xbit5_xeven_xcolumn_xpair0_qbb) v(xdut.xbit5_xodd_xpair0_qbb) v(xdut.xbit6_xeven_xcolumn_xpair0_qbb) v(xdut.xbit6_xodd_xpair0_qbb) v(xdut.xbit7_xeven_xcolumn_xpair0_qbb) v(xdut.xbit7_xodd_xpair0_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair1_qa) v(xdut.xbit0_xodd_xpair1_qa) v(xdut.xbit1_xeven_xcolumn_xpair1_qa) v(xdut.xbit1_xodd_xpair1_qa) v(xdut.xbit2_xeven_xcolumn_xpair1_qa) v(xdut.xbit2_xodd_xpair1_qa) v(xdut.xbit3_xeven_xcolumn_xpair1_qa) v(xdut.xbit3_xodd_xpair1_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair1_qa) v(xdut.xbit4_xodd_xpair1_qa) v(xdut.xbit5_xeven_xcolumn_xpair1_qa) v(xdut.xbit5_xodd_xpair1_qa) v(xdut.xbit6_xeven_xcolumn_xpair1_qa) v(xdut.xbit6_xodd_xpair1_qa) v(xdut.xbit7_xeven_xcolumn_xpair1_qa) v(xdut.xbit7_xodd_xpair1_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair1_qbb) v(xdut.xbit0_xodd_xpair1_qbb) v(xdut.xbit1_xeven_xcolumn_xpair1_qbb) v(xdut.xbit1_xodd_xpair1_qbb) v(xdut.xbit2_xeven_xcolumn_xpair1_qbb) v(xdut.xbit2_xodd_xpair1_qbb) v(xdut.xbit3_xeven_xcolumn_xpair1_qbb) v(xdut.xbit3_xodd_xpair1_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair1_qbb) v(xdut.xbit4_xodd_xpair1_qbb) v(xdut.xbit5_xeven_xcolumn_xpair1_qbb) v(xdut.xbit5_xodd_xpair1_qbb) v(xdut.xbit6_xeven_xcolumn_xpair1_qbb) v(xdut.xbit6_xodd_xpair1_qbb) v(xdut.xbit7_xeven_xcolumn_xpair1_qbb) v(xdut.xbit7_xodd_xpair1_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair2_qa) v(xdut.xbit0_xodd_xpair2_qa) v(xdut.xbit1_xeven_xcolumn_xpair2_qa) v(xdut.xbit1_xodd_xpair2_qa) v(xdut.xbit2_xeven_xcolumn_xpair2_qa) v(xdut.xbit2_xodd_xpair2_qa) v(xdut.xbit3_xeven_xcolumn_xpair2_qa) v(xdut.xbit3_xodd_xpair2_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair2_qa) v(xdut.xbit4_xodd_xpair2_qa) v(xdut.xbit5_xeven_xcolumn_xpair2_qa) v(xdut.xbit5_xodd_xpair2_qa) v(xdut.xbit6_xeven_xcolumn_xpair2_qa) v(xdut.xbit6_xodd_xpair2_qa) v(xdut.xbit7_xeven_xcolumn_xpair2_qa) v(xdut.xbit7_xodd_xpair2_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair2_qbb) v(xdut.xbit0_xodd_xpair2_qbb) v(xdut.xbit1_xeven_xcolumn_xpair2_qbb) v(xdut.xbit1_xodd_xpair2_qbb) v(xdut.xbit2_xeven_xcolumn_xpair2_qbb) v(xdut.xbit2_xodd_xpair2_qbb) v(xdut.xbit3_xeven_xcolumn_xpair2_qbb) v(xdut.xbit3_xodd_xpair2_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair2_qbb) v(xdut.xbit4_xodd_xpair2_qbb) v(xdut.xbit5_xeven_xcolumn_xpair2_qbb) v(xdut.xbit5_xodd_xpair2_qbb) v(xdut.xbit6_xeven_xcolumn_xpair2_qbb) v(xdut.xbit6_xodd_xpair2_qbb) v(xdut.xbit7_xeven_xcolumn_xpair2_qbb) v(xdut.xbit7_xodd_xpair2_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair3_qa) v(xdut.xbit0_xodd_xpair3_qa) v(xdut.xbit1_xeven_xcolumn_xpair3_qa) v(xdut.xbit1_xodd_xpair3_qa) v(xdut.xbit2_xeven_xcolumn_xpair3_qa) v(xdut.xbit2_xodd_xpair3_qa) v(xdut.xbit3_xeven_xcolumn_xpair3_qa) v(xdut.xbit3_xodd_xpair3_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair3_qa) v(xdut.xbit4_xodd_xpair3_qa) v(xdut.xbit5_xeven_xcolumn_xpair3_qa) v(xdut.xbit5_xodd_xpair3_qa) v(xdut.xbit6_xeven_xcolumn_xpair3_qa) v(xdut.xbit6_xodd_xpair3_qa) v(xdut.xbit7_xeven_xcolumn_xpair3_qa) v(xdut.xbit7_xodd_xpair3_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair3_qbb) v(xdut.xbit0_xodd_xpair3_qbb) v(xdut.xbit1_xeven_xcolumn_xpair3_qbb) v(xdut.xbit1_xodd_xpair3_qbb) v(xdut.xbit2_xeven_xcolumn_xpair3_qbb) v(xdut.xbit2_xodd_xpair3_qbb) v(xdut.xbit3_xeven_xcolumn_xpair3_qbb) v(xdut.xbit3_xodd_xpair3_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair3_qbb) v(xdut.xbit4_xodd_xpair3_qbb) v(xdut.xbit5_xeven_xcolumn_xpair3_qbb) v(xdut.xbit5_xodd_xpair3_qbb) v(xdut.xbit6_xeven_xcolumn_xpair3_qbb) v(xdut.xbit6_xodd_xpair3_qbb) v(xdut.xbit7_xeven_xcolumn_xpair3_qbb) v(xdut.xbit7_xodd_xpair3_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair4_qa) v(xdut.xbit0_xodd_xpair4_qa) v(xdut.xbit1_xeven_xcolumn_xpair4_qa) v(xdut.xbit1_xodd_xpair4_qa) v(xdut.xbit2_xeven_xcolumn_xpair4_qa) v(xdut.xbit2_xodd_xpair4_qa) v(xdut.xbit3_xeven_xcolumn_xpair4_qa) v(xdut.xbit3_xodd_xpair4_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair4_qa) v(xdut.xbit4_xodd_xpair4_qa) v(xdut.xbit5_xeven_xcolumn_xpair4_qa) v(xdut.xbit5_xodd_xpair4_qa) v(xdut.xbit6_xeven_xcolumn_xpair4_qa) v(xdut.xbit6_xodd_xpair4_qa) v(xdut.xbit7_xeven_xcolumn_xpair4_qa) v(xdut.xbit7_xodd_xpair4_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair4_qbb) v(xdut.xbit0_xodd_xpair4_qbb) v(xdut.xbit1_xeven_xcolumn_xpair4_qbb) v(xdut.xbit1_xodd_xpair4_qbb) v(xdut.xbit2_xeven_xcolumn_xpair4_qbb) v(xdut.xbit2_xodd_xpair4_qbb) v(xdut.xbit3_xeven_xcolumn_xpair4_qbb) v(xdut.xbit3_xodd_xpair4_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair4_qbb) v(xdut.xbit4_xodd_xpair4_qbb) v(xdut.xbit5_xeven_xcolumn_xpair4_qbb) v(xdut.xbit5_xodd_xpair4_qbb) v(xdut.xbit6_xeven_xcolumn_xpair4_qbb) v(xdut.xbit6_xodd_xpair4_qbb) v(xdut.xbit7_xeven_xcolumn_xpair4_qbb) v(xdut.xbit7_xodd_xpair4_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair5_qa) v(xdut.xbit0_xodd_xpair5_qa) v(xdut.xbit1_xeven_xcolumn_xpair5_qa) v(xdut.xbit1_xodd_xpair5_qa) v(xdut.xbit2_xeven_xcolumn_xpair5_qa) v(xdut.xbit2_xodd_xpair5_qa) v(xdut.xbit3_xeven_xcolumn_xpair5_qa) v(xdut.xbit3_xodd_xpair5_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair5_qa) v(xdut.xbit4_xodd_xpair5_qa) v(xdut.xbit5_xeven_xcolumn_xpair5_qa) v(xdut.xbit5_xodd_xpair5_qa) v(xdut.xbit6_xeven_xcolumn_xpair5_qa) v(xdut.xbit6_xodd_xpair5_qa) v(xdut.xbit7_xeven_xcolumn_xpair5_qa) v(xdut.xbit7_xodd_xpair5_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair5_qbb) v(xdut.xbit0_xodd_xpair5_qbb) v(xdut.xbit1_xeven_xcolumn_xpair5_qbb) v(xdut.xbit1_xodd_xpair5_qbb) v(xdut.xbit2_xeven_xcolumn_xpair5_qbb) v(xdut.xbit2_xodd_xpair5_qbb) v(xdut.xbit3_xeven_xcolumn_xpair5_qbb) v(xdut.xbit3_xodd_xpair5_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair5_qbb) v(xdut.xbit4_xodd_xpair5_qbb) v(xdut.xbit5_xeven_xcolumn_xpair5_qbb) v(xdut.xbit5_xodd_xpair5_qbb) v(xdut.xbit6_xeven_xcolumn_xpair5_qbb) v(xdut.xbit6_xodd_xpair5_qbb) v(xdut.xbit7_xeven_xcolumn_xpair5_qbb) v(xdut.xbit7_xodd_xpair5_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair6_qa) v(xdut.xbit0_xodd_xpair6_qa) v(xdut.xbit1_xeven_xcolumn_xpair6_qa) v(xdut.xbit1_xodd_xpair6_qa) v(xdut.xbit2_xeven_xcolumn_xpair6_qa) v(xdut.xbit2_xodd_xpair6_qa) v(xdut.xbit3_xeven_xcolumn_xpair6_qa) v(xdut.xbit3_xodd_xpair6_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair6_qa) v(xdut.xbit4_xodd_xpair6_qa) v(xdut.xbit5_xeven_xcolumn_xpair6_qa) v(xdut.xbit5_xodd_xpair6_qa) v(xdut.xbit6_xeven_xcolumn_xpair6_qa) v(xdut.xbit6_xodd_xpair6_qa) v(xdut.xbit7_xeven_xcolumn_xpair6_qa) v(xdut.xbit7_xodd_xpair6_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair6_qbb) v(xdut.xbit0_xodd_xpair6_qbb) v(xdut.xbit1_xeven_xcolumn_xpair6_qbb) v(xdut.xbit1_xodd_xpair6_qbb) v(xdut.xbit2_xeven_xcolumn_xpair6_qbb) v(xdut.xbit2_xodd_xpair6_qbb) v(xdut.xbit3_xeven_xcolumn_xpair6_qbb) v(xdut.xbit3_xodd_xpair6_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair6_qbb) v(xdut.xbit4_xodd_xpair6_qbb) v(xdut.xbit5_xeven_xcolumn_xpair6_qbb) v(xdut.xbit5_xodd_xpair6_qbb) v(xdut.xbit6_xeven_xcolumn_xpair6_qbb) v(xdut.xbit6_xodd_xpair6_qbb) v(xdut.xbit7_xeven_xcolumn_xpair6_qbb) v(xdut.xbit7_xodd_xpair6_qbb)
+ v(xdut.xbit0_xeven_xcolumn_xpair7_qa) v(xdut.xbit0_xodd_xpair7_qa) v(xdut.xbit1_xeven_xcolumn_xpair7_qa) v(xdut.xbit1_xodd_xpair7_qa) v(xdut.xbit2_xeven_xcolumn_xpair7_qa) v(xdut.xbit2_xodd_xpair7_qa) v(xdut.xbit3_xeven_xcolumn_xpair7_qa) v(xdut.xbit3_xodd_xpair7_qa)
+ v(xdut.xbit4_xeven_xcolumn_xpair7_qa) v(xdut.xbit4_xodd_xpair7_qa) v(xdut.xbit5_xeven_xcolumn_xpair7_qa) v(xdut.xbit5_xodd_xpair7_qa) v(xdut.xbit6_xeven_xcolumn_xpair7_qa) v(xdut.xbit6_xodd_xpair7_qa) v(xdut.xbit7_xeven_xcolumn_xpair7_qa) v(xdut.xbit7_xodd_xpair7_qa)
+ v(xdut.xbit0_xeven_xcolumn_xpair7_qbb) v(xdut.xbit0_xodd_xpair7_qbb) v(xdut.xbit1_xeven_xcolumn_xpair7_qbb) v(xdut.xbit1_xodd_xpair7_qbb) v(xdut.xbit2_xeven_xcolumn_xpair7_qbb) v(xdut.xbit2_xodd_xpair7_qbb) v(xdut.xbit3_xeven_xcolumn_xpair7_qbb) v(xdut.xbit3_xodd_xpair7_qbb)
+ v(xdut.xbit4_xeven_xcolumn_xpair7_qbb) v(xdut.xbit4_xodd_xpair7_qbb) v(xdut.xbit5_xeven_xcolumn_xpair7_qbb) v(xdut.xbit5_xodd_xpair7_qbb) v(xdut.xbit6_xeven_xcolumn_xpair7_qbb) v(xdut.xbit6_xodd_xpair7_qbb) v(xdut.xbit7_xeven_xcolumn_xpair7_qbb) v(xdut.xbit7_xodd_xpair7_qbb)
rusage all
.endc
.end
