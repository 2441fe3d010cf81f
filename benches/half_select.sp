purl-pair half-selected linked pair during dependable writes

.param supply={vdd}
.csparam start_supply={vdd}
.include spice/pair.spice

* supply and the wordline and link drivers, all on the swept supply
* Feed them through resistors, because the kit's buffers lose their levels below about 0.5 V
* at ss and -40 C, as in the vmin bench.
vvdd vdd 0 {supply}
vwla wla_in 0 pulse(0 {supply} 0.5n 80p 80p 2.5n 20n)
vwlb_lag wlb_lag_in 0 pulse(0 {supply} 0.9n 80p 80p 2.1n 20n)
vwlb_short wlb_short_in 0 pulse(0 {supply} 0.72n 80p 80p 2.28n 20n)
vctrl ctrl_in 0 {supply}
rwlb_short wlb_short_in wlb_short 1k
rwla wla_in wla 1k
rwlb_lag wlb_lag_in wlb_lag 1k
rctrl ctrl_in ctrl 1k

* a linked pair whose WLB lags WLA, as the wordline driver makes it
xlag bl_lag blb_lag wla wlb_lag ctrl vdd 0 pair
cbl_lag bl_lag 0 30f
cblb_lag blb_lag 0 30f

* the same with the shortest lag that the wordline driver gives at ff_cold, 0.22 ns
xshort bl_short blb_short wla wlb_short ctrl vdd 0 pair
cbl_short bl_short 0 30f
cblb_short blb_short 0 30f

* the same pair with both wordlines together
xtogether bl_together blb_together wla wla ctrl vdd 0 pair
cbl_together bl_together 0 30f
cblb_together blb_together 0 30f

* floating precharged bitlines, set at the operating point, of the column that is not written, both cells at 1 on BL
.ic v(bl_lag)={supply} v(blb_lag)={supply} v(bl_short)={supply} v(blb_short)={supply} v(bl_together)={supply} v(blb_together)={supply}
.ic v(xlag.qa)={supply} v(xlag.qba)=0 v(xlag.qb)=0 v(xlag.qbb)={supply}
.ic v(xshort.qa)={supply} v(xshort.qba)=0 v(xshort.qb)=0 v(xshort.qbb)={supply}
.ic v(xtogether.qa)={supply} v(xtogether.qba)=0 v(xtogether.qb)=0 v(xtogether.qbb)={supply}

.control
save v(xlag.qa) v(xlag.qba) v(xlag.qb) v(xlag.qbb) v(xshort.qa) v(xshort.qba) v(xshort.qb) v(xshort.qbb) v(xtogether.qa) v(xtogether.qba) v(xtogether.qb) v(xtogether.qbb)
set voltsv = $&start_supply
set lagv = 0
set shortv = 0
set togetherv = 0
set short_heldv = 1
set lag_heldv = 1
set together_heldv = 1

* peak of the '0' nodes at the corner's own supply
alterparam supply = $voltsv
reset
tran 5p 6n
meas tran lag_a max v(xlag.qba) from=0.4n to=4n
meas tran lag_b max v(xlag.qb) from=0.4n to=4n
meas tran short_a max v(xshort.qba) from=0.4n to=4n
meas tran short_b max v(xshort.qb) from=0.4n to=4n
meas tran together_a max v(xtogether.qba) from=0.4n to=4n
meas tran together_b max v(xtogether.qb) from=0.4n to=4n
let bump_lag_mv = 1000 * max(lag_a, lag_b)
let bump_short_mv = 1000 * max(short_a, short_b)
let bump_together_mv = 1000 * max(together_a, together_b)
print bump_lag_mv bump_short_mv bump_together_mv

* step the supply down by 20 mV to 0.2 V, keeping the lowest supply before each pair's first flip
repeat 90
  if $voltsv < 0.19
    break
  end
  alterparam supply = $voltsv
  reset
  tran 5p 6n

  * a pair holds when both cells keep the BL side high after the wordlines fall
  let lag_end = min(v(xlag.qa)[length(v(xlag.qa)) - 1] - v(xlag.qba)[length(v(xlag.qba)) - 1], v(xlag.qbb)[length(v(xlag.qbb)) - 1] - v(xlag.qb)[length(v(xlag.qb)) - 1])
  let short_end = min(v(xshort.qa)[length(v(xshort.qa)) - 1] - v(xshort.qba)[length(v(xshort.qba)) - 1], v(xshort.qbb)[length(v(xshort.qbb)) - 1] - v(xshort.qb)[length(v(xshort.qb)) - 1])
  let together_end = min(v(xtogether.qa)[length(v(xtogether.qa)) - 1] - v(xtogether.qba)[length(v(xtogether.qba)) - 1], v(xtogether.qbb)[length(v(xtogether.qbb)) - 1] - v(xtogether.qb)[length(v(xtogether.qb)) - 1])
  if $lag_heldv and lag_end > 0.5 * $voltsv
    set lagv = $voltsv
  else
    set lag_heldv = 0
  end
  if $short_heldv and short_end > 0.5 * $voltsv
    set shortv = $voltsv
  else
    set short_heldv = 0
  end
  if $together_heldv and together_end > 0.5 * $voltsv
    set togetherv = $voltsv
  else
    set together_heldv = 0
  end
  let next = $voltsv - 0.02
  set voltsv = $&next
end

* a pair that never held reads as 0, and one that held throughout as 0.2
echo "lowest_lag_v = $lagv"
echo "lowest_short_v = $shortv"
echo "lowest_together_v = $togetherv"
.endc
.end
