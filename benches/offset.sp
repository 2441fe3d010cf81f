Sense amplifier offset
.param vdd=1.8
.param mc_mm_switch=1
.param dv=0.1

* supply
vsupply vdd 0 {vdd}

* selected bitlines, one side lowered by the input difference
vbl blsource 0 {vdd - max(-dv, 0)}
vblb blbsource 0 {vdd - max(dv, 0)}
rbl blsource bl 10k
rblb blbsource blb 10k
cbl bl 0 30f
cblb blb 0 30f

* unselected bitlines, precharged
rbl2 vdd bl2 10k
rblb2 vdd blb2 10k
cbl2 bl2 0 30f
cblb2 blb2 0 30f

* mux selects held by kit buffers
xsel vdd 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xseln 0 0 0 vdd vdd seln sky130_fd_sc_hd__buf_2
xsel2 0 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xseln2 vdd 0 0 vdd vdd seln2 sky130_fd_sc_hd__buf_2

* column mux legs of one bit
xleg bl blb dl dlb sel seln vdd 0 colmux_leg
xleg2 bl2 blb2 dl dlb sel2 seln2 vdd 0 colmux_leg

* data lines with the idle write driver
cdl dl 0 8f
cdlb dlb 0 8f
xd 0 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
xwen 0 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xwrite dl dlb data wen vdd 0 write_driver

* sense enable with a real edge
vsaein saein 0 pwl(0 0 0.3n 0 0.38n {vdd})
xsae saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
csae sae 0 10f

* sense amplifier and output latch with the pin load
xsense dl dlb sae so so_n vdd 0 sense_amp
xlatch so so_n sae q vdd 0 output_latch
cq q 0 10f
xload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_2

.control
save v(q) v(vdd)

* check that the range holds both decisions
alterparam dv = -0.1
reset
tran 5p 2.5n
let qlow = v(q)[length(v(q)) - 1]
let supply = v(vdd)[0]
set qlowv = $&qlow
set supplyv = $&supply
alterparam dv = 0.1
reset
tran 5p 2.5n
let qhigh = v(q)[length(v(q)) - 1]
if $qlowv > 0.1 * $supplyv or qhigh < 0.9 * $supplyv
  echo "Error: the offset search saw one decision only, Q is $qlowv V at -100 mV and $&qhigh V at +100 mV"
  quit 1
end

* bisect the input difference down to 0.4 mV
set lowv = -0.1
set highv = 0.1
repeat 9
  let middle = ($lowv + $highv) / 2
  set middlev = $&middle
  alterparam dv = $middlev
  reset
  tran 5p 2.5n
  let qend = v(q)[length(v(q)) - 1]
  if qend > $supplyv / 2
    set highv = $middlev
  else
    set lowv = $middlev
  end
end

let offset = 1000 * ($lowv + $highv) / 2
echo "offset_mv = $&offset"
.endc
.end
