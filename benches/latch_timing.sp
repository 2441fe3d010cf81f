purl-pair input latch setup and hold

* The schematic latches' setup and hold. Only the latched data lines and WEN carry their drawn
* wiring; the other latched lines carry their gates alone, so the drawn macro needs more setup.
.include build/benches/drawn_loads.spice

* supplies, macro apart from the bench cells
vmacro vdd_macro 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock, 20 ns period, rising at 10 ns + 20 ns k
vclk_source clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* input edges, moved by the search below
ven_source en_source 0 pwl(0 0)
vwe_source we_source 0 pwl(0 0)
va0_source a0_source 0 pwl(0 0)
va1_source a1_source 0 pwl(0 0)
va2_source a2_source 0 pwl(0 0)
va3_source a3_source 0 pwl(0 0)
va4_source a4_source 0 pwl(0 0)
vd0_source d0_source 0 pwl(0 0)
vd1_source d1_source 0 pwl(0 0)
vd2_source d2_source 0 pwl(0 0)
vd3_source d3_source 0 pwl(0 0)
vd4_source d4_source 0 pwl(0 0)
vd5_source d5_source 0 pwl(0 0)
vd6_source d6_source 0 pwl(0 0)
vd7_source d7_source 0 pwl(0 0)
vpair_source pair_source 0 pwl(0 0)
vlink_source link_source 0 pwl(0 0)

* pin edges from kit buffers, as in the macro benches
xdrive_clk clk_source 0 0 vdd_bench vdd_bench clk_pin sky130_fd_sc_hd__buf_8
xdrive_en en_source 0 0 vdd_bench vdd_bench en_pin sky130_fd_sc_hd__buf_2
xdrive_we we_source 0 0 vdd_bench vdd_bench we_pin sky130_fd_sc_hd__buf_2
xdrive_a0 a0_source 0 0 vdd_bench vdd_bench a0_pin sky130_fd_sc_hd__buf_2
xdrive_a1 a1_source 0 0 vdd_bench vdd_bench a1_pin sky130_fd_sc_hd__buf_2
xdrive_a2 a2_source 0 0 vdd_bench vdd_bench a2_pin sky130_fd_sc_hd__buf_2
xdrive_a3 a3_source 0 0 vdd_bench vdd_bench a3_pin sky130_fd_sc_hd__buf_2
xdrive_a4 a4_source 0 0 vdd_bench vdd_bench a4_pin sky130_fd_sc_hd__buf_2
xdrive_d0 d0_source 0 0 vdd_bench vdd_bench d0_pin sky130_fd_sc_hd__buf_2
xdrive_d1 d1_source 0 0 vdd_bench vdd_bench d1_pin sky130_fd_sc_hd__buf_2
xdrive_d2 d2_source 0 0 vdd_bench vdd_bench d2_pin sky130_fd_sc_hd__buf_2
xdrive_d3 d3_source 0 0 vdd_bench vdd_bench d3_pin sky130_fd_sc_hd__buf_2
xdrive_d4 d4_source 0 0 vdd_bench vdd_bench d4_pin sky130_fd_sc_hd__buf_2
xdrive_d5 d5_source 0 0 vdd_bench vdd_bench d5_pin sky130_fd_sc_hd__buf_2
xdrive_d6 d6_source 0 0 vdd_bench vdd_bench d6_pin sky130_fd_sc_hd__buf_2
xdrive_d7 d7_source 0 0 vdd_bench vdd_bench d7_pin sky130_fd_sc_hd__buf_2
xdrive_pair pair_source 0 0 vdd_bench vdd_bench pair_pin sky130_fd_sc_hd__buf_2
xdrive_link link_source 0 0 vdd_bench vdd_bench link_pin sky130_fd_sc_hd__buf_2

* input latches, wired as in the macro
xlatch_en en_pin clk_pin en_latched vdd_macro 0 input_latch
xlatch_we we_pin clk_pin we_latched vdd_macro 0 input_latch
xlatch_a0 a0_pin clk_pin a0_latched vdd_macro 0 input_latch
xlatch_a1 a1_pin clk_pin a1_latched vdd_macro 0 input_latch
xlatch_a2 a2_pin clk_pin a2_latched vdd_macro 0 input_latch
xlatch_a3 a3_pin clk_pin a3_latched vdd_macro 0 input_latch
xlatch_a4 a4_pin clk_pin a4_latched vdd_macro 0 input_latch
xlatch_d0 d0_pin clk_pin d0_latched vdd_macro 0 input_latch
xlatch_d1 d1_pin clk_pin d1_latched vdd_macro 0 input_latch
xlatch_d2 d2_pin clk_pin d2_latched vdd_macro 0 input_latch
xlatch_d3 d3_pin clk_pin d3_latched vdd_macro 0 input_latch
xlatch_d4 d4_pin clk_pin d4_latched vdd_macro 0 input_latch
xlatch_d5 d5_pin clk_pin d5_latched vdd_macro 0 input_latch
xlatch_d6 d6_pin clk_pin d6_latched vdd_macro 0 input_latch
xlatch_d7 d7_pin clk_pin d7_latched vdd_macro 0 input_latch
xlatch_pair pair_pin clk_pin pair_latched vdd_macro 0 input_latch
xlatch_link link_pin clk_pin link_latched vdd_macro 0 input_latch

* timing block, its lines loaded as in the control bench
xtiming clk_pin en_latched we_latched a0_latched pre_n wlen sae wen sel sel_n vdd_macro 0 timing
cpre pre_n 0 30f
csel sel 0 30f
cseln sel_n 0 30f
csae sae 0 50f
cwen_drawn wen 0 {drawn_wen}

* predecoder and the eight wordline drivers
xdecode a1_latched a2_latched a3_latched a4_latched pair_latched we_latched wlen ena enb
+ pairsel0 pairsel1 pairsel2 pairsel3 pairsel4 pairsel5 pairsel6 pairsel7 vdd_macro 0 predecoder
cena ena 0 10f
cenb enb 0 10f
xrow0 pairsel0 ena enb wl0 wl1 vdd_macro 0 wl_driver
xrow1 pairsel1 ena enb wl2 wl3 vdd_macro 0 wl_driver
xrow2 pairsel2 ena enb wl4 wl5 vdd_macro 0 wl_driver
xrow3 pairsel3 ena enb wl6 wl7 vdd_macro 0 wl_driver
xrow4 pairsel4 ena enb wl8 wl9 vdd_macro 0 wl_driver
xrow5 pairsel5 ena enb wl10 wl11 vdd_macro 0 wl_driver
xrow6 pairsel6 ena enb wl12 wl13 vdd_macro 0 wl_driver
xrow7 pairsel7 ena enb wl14 wl15 vdd_macro 0 wl_driver
cwl0 wl0 0 35f
cwl1 wl1 0 35f
cwl2 wl2 0 35f
cwl3 wl3 0 35f
cwl4 wl4 0 35f
cwl5 wl5 0 35f
cwl6 wl6 0 35f
cwl7 wl7 0 35f
cwl8 wl8 0 35f
cwl9 wl9 0 35f
cwl10 wl10 0 35f
cwl11 wl11 0 35f
cwl12 wl12 0 35f
cwl13 wl13 0 35f
cwl14 wl14 0 35f
cwl15 wl15 0 35f

* CTRL driver, 32 link gates and wire a line
xctrl link_latched ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 vdd_macro 0 ctrl_driver
cctrl0 ctrl0 0 80f
cctrl1 ctrl1 0 80f
cctrl2 ctrl2 0 80f
cctrl3 ctrl3 0 80f
cctrl4 ctrl4 0 80f
cctrl5 ctrl5 0 80f
cctrl6 ctrl6 0 80f
cctrl7 ctrl7 0 80f

* write drivers on the data latches, with the drawn wiring of the latched data lines
* and data lines held by a precharge in place of the selected column's
xwrite0 dl0 dlb0 d0_latched wen vdd_macro 0 write_driver
xwrite1 dl1 dlb1 d1_latched wen vdd_macro 0 write_driver
xwrite2 dl2 dlb2 d2_latched wen vdd_macro 0 write_driver
xwrite3 dl3 dlb3 d3_latched wen vdd_macro 0 write_driver
xwrite4 dl4 dlb4 d4_latched wen vdd_macro 0 write_driver
xwrite5 dl5 dlb5 d5_latched wen vdd_macro 0 write_driver
xwrite6 dl6 dlb6 d6_latched wen vdd_macro 0 write_driver
xwrite7 dl7 dlb7 d7_latched wen vdd_macro 0 write_driver
cdwire0 d0_latched 0 {drawn_data}
cdwire1 d1_latched 0 {drawn_data}
cdwire2 d2_latched 0 {drawn_data}
cdwire3 d3_latched 0 {drawn_data}
cdwire4 d4_latched 0 {drawn_data}
cdwire5 d5_latched 0 {drawn_data}
cdwire6 d6_latched 0 {drawn_data}
cdwire7 d7_latched 0 {drawn_data}
xprecharge0 dl0 dlb0 pre_n vdd_macro precharge
xprecharge1 dl1 dlb1 pre_n vdd_macro precharge
xprecharge2 dl2 dlb2 pre_n vdd_macro precharge
xprecharge3 dl3 dlb3 pre_n vdd_macro precharge
xprecharge4 dl4 dlb4 pre_n vdd_macro precharge
xprecharge5 dl5 dlb5 pre_n vdd_macro precharge
xprecharge6 dl6 dlb6 pre_n vdd_macro precharge
xprecharge7 dl7 dlb7 pre_n vdd_macro precharge
cdl0 dl0 0 40f
cdlb0 dlb0 0 40f
cdl1 dl1 0 40f
cdlb1 dlb1 0 40f
cdl2 dl2 0 40f
cdlb2 dlb2 0 40f
cdl3 dl3 0 40f
cdlb3 dlb3 0 40f
cdl4 dl4 0 40f
cdlb4 dlb4 0 40f
cdl5 dl5 0 40f
cdlb5 dlb5 0 40f
cdl6 dl6 0 40f
cdlb6 dlb6 0 40f
cdl7 dl7 0 40f
cdlb7 dlb7 0 40f

.control
save v(clk_pin)
+ v(en_pin) v(we_pin) v(a0_pin) v(a1_pin) v(a2_pin) v(a3_pin) v(a4_pin)
+ v(d0_pin) v(d1_pin) v(d2_pin) v(d3_pin) v(d4_pin) v(d5_pin) v(d6_pin) v(d7_pin)
+ v(pair_pin) v(link_pin)
+ v(en_latched) v(we_latched) v(a0_latched) v(a1_latched) v(a2_latched) v(a3_latched) v(a4_latched)
+ v(d0_latched) v(d1_latched) v(d2_latched) v(d3_latched) v(d4_latched) v(d5_latched) v(d6_latched) v(d7_latched)
+ v(pair_latched) v(link_latched)

set inputs = ( en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 pair link )
let supply = @vbench[dc]
let half = supply / 2

* The write driver's gate couples about a tenth of the supply onto a data latch when its
* data line falls, so a value counts when it is within a fifth of the supply of its rail.
let top = 0.8 * supply
let bottom = 0.2 * supply

* Each input sees four tests a run, one at each clock edge: setup of a rising and of a
* falling input, then hold of a rising and of a falling input. Entry 4 i + k of the search
* vectors belongs to input i and test k, and holds source edge offsets from the clock edge.
let first_edge = 10.05e-9
let period = 20e-9
let ramp = 0.1e-9
let window = 9.5e-9

* Setup is judged from 0.4 ns after the edge, the budget for the latches to close at
* ss_cold, and hold from the edge itself, both up to the end of the high phase.
let settle = 0.4e-9
let entries = 68
let good = vector(entries) * 0
let bad = vector(entries) * 0
let good_offset = vector(entries) * 0
let seen_good = vector(entries) * 0
let seen_bad = vector(entries) * 0
let broken = 0

* start each search across 2 ns either side of the edge
let entry = 0
while entry < entries
  let test = entry - 4 * floor(entry / 4)
  if test < 2
    let good[entry] = -2e-9
    let bad[entry] = 2e-9
  else
    let good[entry] = 2e-9
    let bad[entry] = -2e-9
  end
  let entry = entry + 1
end

* bisect every entry at once, 10 runs to 4 ps
let round = 0
while round < 10

  * place each input's edges halfway between its good and bad offsets
  let input = 0
  foreach name $inputs
    let base = 4 * input
    let rise0 = first_edge + (good[base] + bad[base]) / 2 - ramp / 2
    let fall1 = first_edge + period + (good[base + 1] + bad[base + 1]) / 2 - ramp / 2
    let rise2 = first_edge + 2 * period + (good[base + 2] + bad[base + 2]) / 2 - ramp / 2
    let fall3 = first_edge + 3 * period + (good[base + 3] + bad[base + 3]) / 2 - ramp / 2
    let top0 = rise0 + ramp
    let low1 = fall1 + ramp
    let top2 = rise2 + ramp
    let low3 = fall3 + ramp
    alter @v{$name}_source[pwl] = [ 0 0 $&rise0 0 $&top0 $&supply $&fall1 $&supply $&low1 0 $&rise2 0 $&top2 $&supply $&fall3 $&supply $&low3 0 ]
    let input = input + 1
  end

  tran 20p 80n 0 0.5n
  let samples = length(time)

  * find the clock's rising edges at the pin
  let clock_edge = vector(4)
  let test = 0
  while test < 4
    let from = first_edge + test * period - 4e-9
    let to = from + 8e-9
    let inside = (time ge from) * (time le to)
    let index = floor(0.5 + mean(time lt from) * samples) + floor(0.5 + mean(inside * (v(clk_pin) lt half)) * samples)
    let before = v(clk_pin)[index - 1]
    let after = v(clk_pin)[index]
    if before ge half or after lt half
      let broken = broken + 1
    end
    let clock_edge[test] = time[index - 1] + (half - before) * (time[index] - time[index - 1]) / (after - before)
    let test = test + 1
  end

  * time each pin edge and judge each latch output
  let input = 0
  foreach name $inputs
    let pin = v({$name}_pin)
    let latched = v({$name}_latched)
    let test = 0
    while test < 4
      let entry = 4 * input + test
      let rising = 1 - (test - 2 * floor(test / 2))
      let direction = 2 * rising - 1
      let from = clock_edge[test] - 4e-9
      let to = clock_edge[test] + 4e-9
      let inside = (time ge from) * (time le to)
      let index = floor(0.5 + mean(time lt from) * samples) + floor(0.5 + mean(inside * (direction * (pin - half) lt 0)) * samples)
      let before = pin[index - 1]
      let after = pin[index]
      if direction * (before - half) ge 0 or direction * (after - half) lt 0
        let broken = broken + 1
      end
      let offset = time[index - 1] + (half - before) * (time[index] - time[index - 1]) / (after - before) - clock_edge[test]

      * setup: the new value is at the rail once the latch has closed; hold: the old value never leaves it
      if test < 2
        let judged = (time ge clock_edge[test] + settle) * (time le clock_edge[test] + window)
        let wanted = rising
      else
        let judged = (time ge clock_edge[test]) * (time le clock_edge[test] + window)
        let wanted = 1 - rising
      end
      if wanted > 0
        let passed = vecmin(latched + (1 - judged) * 10) ge top
      else
        let passed = vecmax(latched - (1 - judged) * 10) le bottom
      end

      let middle = (good[entry] + bad[entry]) / 2
      if passed > 0
        let good[entry] = middle
        let good_offset[entry] = offset
        let seen_good[entry] = 1
      else
        let bad[entry] = middle
        let seen_bad[entry] = 1
      end
      let test = test + 1
    end
    let input = input + 1
  end

  destroy all
  let round = round + 1
end

* fail unless every search saw both outcomes on clean pin edges
if broken > 0 or vecmin(seen_good) < 1 or vecmin(seen_bad) < 1
  echo "Error: latch timing search failed, $&broken unclean edges, good seen $&seen_good, bad seen $&seen_bad"
  quit 1
end

* worst edge of each input, then the worst input
let setup_all = vector(17)
let hold_all = vector(17)
let input = 0
foreach name $inputs
  let base = 4 * input
  let {$name}_setup_ns = -1e9 * min(good_offset[base], good_offset[base + 1])
  let {$name}_hold_ns = 1e9 * max(good_offset[base + 2], good_offset[base + 3])
  let setup_all[input] = {$name}_setup_ns
  let hold_all[input] = {$name}_hold_ns
  print {$name}_setup_ns {$name}_hold_ns
  let input = input + 1
end
let setup_ns = vecmax(setup_all)
let hold_ns = vecmax(hold_all)
print setup_ns hold_ns
.endc
.end
