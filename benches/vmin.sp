purl-pair read SNM against supply

.param vdd=1.62
.param mc_mm_switch=1
.csparam supply={vdd}

* supply and precharged bitlines
vvdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* wordline and link drivers
* Feed WLA and CTRL through resistors, because the kit's buffers lose their levels below
* about 0.5 V at ss and -40 C and would hide the cell's own limit.
vwla wla_in 0 {vdd}
vwlb wlb_in 0 0
vctrl ctrl_in 0 0
rwla wla_in wla 1k
rwlb wlb_in wlb 1k
rctrl ctrl_in ctrl 1k

* pair with every inverter gate on the sweep, as in the snm bench
vin gate 0 0
xa bl blb wla ctrl qa qba gate gate qbb vdd 0 bitcell7t
xb blb bl wlb ctrl qb qbb gate gate qba vdd 0 bitcell7t

.control
let index = 0
while supply > 0.03

  * set the supply, the precharged bitlines and WLA
  alter vvdd dc = $&supply
  alter vbl dc = $&supply
  alter vblb dc = $&supply
  alter vwla dc = $&supply
  let step = supply / 400

  * butterfly with the link off
  alter vctrl dc = 0
  dc vin 0 $&supply $&step
  set file = normal_{$&index}.txt
  wrdata $file v(qa) v(qba)

  * butterfly of the linked pair
  alter vctrl dc = $&supply
  dc vin 0 $&supply $&step
  set file = dependable_{$&index}.txt
  wrdata $file v(qa) v(qba)

  * step coarsely down to 0.8 V, finely below
  let index = index + 1
  if supply > 0.85
    let supply = supply - 0.1
  else
    let supply = supply - 0.02
  end
end
.endc
.end
