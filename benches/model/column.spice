* Model bench: one bit of the word, the drawn bit tile extracted with its output latch

* supplies, bit apart from the bench cells
vmacro vdd_macro 0 {vdd}
vbench vdd_bench 0 {vdd}

* Six reads of the even column, 10 ns apart, each after 4 ns of precharge. Read 0 sets Q. Reads
* 1 and 2 (row 0 holds 1, row 2 holds 0) are sensed as late as the control path senses, reads
* 3 and 4 repeat them sensed twice as early, and read 5 is a dependable read of pair 2 with its link on. The
* wordline falls as it falls in the control run, tail after the sense enable edge. Sense enable
* stays high until 3.5 ns after the wordline rises, because on the extracted macro at ss_cold it
* rises 1.8 ns after the wordline and the latch still needs its pulse.
vpre_n_source pre_n_source 0 pwl(0 0
+ 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0
+ 14n 0 14.1n {vdd} 19n {vdd} 19.1n 0
+ 24n 0 24.1n {vdd} 29n {vdd} 29.1n 0
+ 34n 0 34.1n {vdd} 39n {vdd} 39.1n 0
+ 44n 0 44.1n {vdd} 49n {vdd} 49.1n 0
+ 54n 0 54.1n {vdd} 59n {vdd} 59.1n 0)
vwl0_source wl0_source 0 pwl(0 0
+ 15n 0 15.1n {vdd} {15n + late + tail} {vdd} {15.1n + late + tail} 0
+ 35n 0 35.1n {vdd} {35n + early + tail} {vdd} {35.1n + early + tail} 0)
vwl2_source wl2_source 0 pwl(0 0
+ 5n 0 5.1n {vdd} {5n + late + tail} {vdd} {5.1n + late + tail} 0
+ 25n 0 25.1n {vdd} {25n + late + tail} {vdd} {25.1n + late + tail} 0
+ 45n 0 45.1n {vdd} {45n + early + tail} {vdd} {45.1n + early + tail} 0)
vwl4_source wl4_source 0 pwl(0 0
+ 55n 0 55.1n {vdd} {55n + late + tail} {vdd} {55.1n + late + tail} 0)
vsae_source sae_source 0 pwl(0 0
+ {5n + late} 0 {5.1n + late} {vdd} 8.5n {vdd} 8.6n 0
+ {15n + late} 0 {15.1n + late} {vdd} 18.5n {vdd} 18.6n 0
+ {25n + late} 0 {25.1n + late} {vdd} 28.5n {vdd} 28.6n 0
+ {35n + early} 0 {35.1n + early} {vdd} 38.5n {vdd} 38.6n 0
+ {45n + early} 0 {45.1n + early} {vdd} 48.5n {vdd} 48.6n 0
+ {55n + late} 0 {55.1n + late} {vdd} 58.5n {vdd} 58.6n 0)
vhigh_source high_source 0 {vdd}
vlow_source low_source 0 0

* control edges from kit buffers, loaded as the macro loads them
xdrive_pre_n pre_n_source 0 0 vdd_bench vdd_bench pre_n sky130_fd_sc_hd__buf_4
xdrive_sel low_source 0 0 vdd_bench vdd_bench sel sky130_fd_sc_hd__buf_2
xdrive_sel_n high_source 0 0 vdd_bench vdd_bench sel_n sky130_fd_sc_hd__buf_2
xdrive_low low_source 0 0 vdd_bench vdd_bench low sky130_fd_sc_hd__buf_2
xdrive_ctrl2 high_source 0 0 vdd_bench vdd_bench ctrl2 sky130_fd_sc_hd__buf_2
xdrive_wl0 wl0_source 0 0 vdd_bench vdd_bench wl0 sky130_fd_sc_hd__buf_4
cwl0 wl0 0 {other_wordline}
xdrive_wl2 wl2_source 0 0 vdd_bench vdd_bench wl2 sky130_fd_sc_hd__buf_4
cwl2 wl2 0 {other_wordline}
xdrive_wl4 wl4_source 0 0 vdd_bench vdd_bench wl4 sky130_fd_sc_hd__buf_4
cwl4 wl4 0 {other_wordline}

* A weak buffer on the seven other bits' share of the line gives sense enable the edge that
* the timing block gives it in the macro, so the latch fires at the same point of the ramp.
xdrive_sae sae_source 0 0 vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_2
csae sae 0 {other_sae}
cpre_n pre_n 0 {other_pre_n}

* the bit, with the even column selected
xtile wl0 low wl2 low wl4 low low low low low low low low low low low
+ low low ctrl2 low low low low low pre_n sel sel_n low low sae so so_n vdd_macro 0 bit_tile
xlatch so so_n sae q vdd_macro 0 output_latch
xload q 0 0 vdd_bench vdd_bench qbar sky130_fd_sc_hd__inv_2
cq q 0 10f

* stored bits: rows 0, 4 and 5 hold 1, row 2 holds 0, in both columns
.ic v(xtile.xeven_xcolumn_xpair0_qa)={vdd} v(xtile.xodd_xpair0_qa)={vdd}
.ic v(xtile.xeven_xcolumn_xpair1_qa)=0 v(xtile.xodd_xpair1_qa)=0
.ic v(xtile.xeven_xcolumn_xpair2_qa)={vdd} v(xtile.xodd_xpair2_qa)={vdd}
.ic v(xtile.xeven_xcolumn_xpair2_qbb)={vdd} v(xtile.xodd_xpair2_qbb)={vdd}

.csparam half_supply={vdd/2}
.csparam low_share={vdd/10}
.csparam high_share={vdd*0.9}

.control
set num_threads=1
save v(xtile.bl_even) v(xtile.blb_even) v(wl0) v(wl2) v(wl4) v(sae) v(q)
tran 0.01n 64n
let split = v(xtile.bl_even) - v(xtile.blb_even)
let unsplit = v(xtile.blb_even) - v(xtile.bl_even)

* bitline slope between 100 and 300 mV of split, normal read 1
meas tran normal_100 trig v(wl0) val=$&half_supply td=14n rise=1 targ split val=0.1 td=14n rise=1
meas tran normal_300 trig v(wl0) val=$&half_supply td=14n rise=1 targ split val=0.3 td=14n rise=1

* split at sense enable and sense enable to Q, each read
meas tran split1 find split when v(sae)=$&half_supply td=14n rise=1
meas tran delay1 trig v(sae) val=$&half_supply td=14n rise=1 targ v(q) val=$&half_supply td=14n rise=1
let split1_mv = split1 * 1e3
let delay1_ns = delay1 * 1e9
meas tran split2 find unsplit when v(sae)=$&half_supply td=24n rise=1
meas tran delay2 trig v(sae) val=$&half_supply td=24n rise=1 targ v(q) val=$&half_supply td=24n fall=1
let split2_mv = split2 * 1e3
let delay2_ns = delay2 * 1e9
meas tran split3 find split when v(sae)=$&half_supply td=34n rise=1
meas tran delay3 trig v(sae) val=$&half_supply td=34n rise=1 targ v(q) val=$&half_supply td=34n rise=1
let split3_mv = split3 * 1e3
let delay3_ns = delay3 * 1e9
meas tran split4 find unsplit when v(sae)=$&half_supply td=44n rise=1
meas tran delay4 trig v(sae) val=$&half_supply td=44n rise=1 targ v(q) val=$&half_supply td=44n fall=1
let split4_mv = split4 * 1e3
let delay4_ns = delay4 * 1e9
meas tran split5 find split when v(sae)=$&half_supply td=54n rise=1
meas tran delay5 trig v(sae) val=$&half_supply td=54n rise=1 targ v(q) val=$&half_supply td=54n rise=1
let split5_mv = split5 * 1e3
let delay5_ns = delay5 * 1e9
meas tran window1 trig v(wl0) val=$&half_supply td=14n rise=1 targ v(sae) val=$&half_supply td=14n rise=1
meas tran window5 trig v(wl4) val=$&half_supply td=54n rise=1 targ v(sae) val=$&half_supply td=54n rise=1
let window1_ns = window1 * 1e9
let window5_ns = window5 * 1e9
meas tran wordline_fall1 trig v(sae) val=$&half_supply td=14n rise=1 targ v(wl0) val=$&half_supply td=14n fall=1
let wordline_fall1_ns = wordline_fall1 * 1e9
meas tran sae_10 when v(sae)=$&low_share td=14n rise=1
meas tran sae_90 when v(sae)=$&high_share td=14n rise=1
let sense_edge_ns = (sae_90 - sae_10) * 1e9
let normal_100_ns = normal_100 * 1e9
let normal_300_ns = normal_300 * 1e9
print normal_100_ns normal_300_ns sense_edge_ns window1_ns window5_ns wordline_fall1_ns
print split1_mv delay1_ns split2_mv delay2_ns split3_mv delay3_ns split4_mv delay4_ns split5_mv delay5_ns
.endc
