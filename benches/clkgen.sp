* clkgen block bench
.include ../spice/clkgen.sp

* SUPPLY AND INPUTS
* The supply ramps up in 200 ns so the run starts from an all-zero operating point.
* A DC solution at full supply often fails to converge around the cross-coupled loop.
Vdd vdd 0 PWL(0 0 0.2u {vdd})
Vclock clock_source 0 PULSE(0 {vdd} 1u 5n 5n 1.995u 4u)
Rclock clock_source clock 100
* RANGE rises in the middle of a p2 and falls 200 ns before the end of a p1.
Vrange range 0 PWL(0 0 8u 0 8.01u {vdd} 18.8u {vdd} 18.81u 0)
* G32 rises in the middle of a p2 and falls 100 ns before a p1, so the p1 edges see RANGE and G32
* at 00, 00, 10, 11, 10 and 00.
Vg32 g32 0 PWL(0 0 12u 0 12.01u {vdd} 16.9u {vdd} 16.91u 0)

xdut vdd 0 clock range g32 p1 p1b p1e p1eb p2 p2b p2e p2eb rng rngb sel32 sel32b clkgen

* LOADS
Cp1 p1 0 300f
Cp1b p1b 0 300f
Cp2 p2 0 300f
Cp2b p2b 0 300f
Cp1e p1e 0 150f
Cp1eb p1eb 0 150f
Cp2e p2e 0 250f
Cp2eb p2eb 0 100f
Crng rng 0 100f
Crngb rngb 0 100f
Cg32 sel32 0 150f
Cg32b sel32b 0 150f

.option method=gear reltol=1e-4
.save v(vdd) v(range) v(g32) v(p1) v(p1e) v(p2) v(p2e) v(rng) v(rngb) v(sel32) v(sel32b) i(Vdd)

.control
tran 5n 25u

* CLK rises at 1 us + k * 4 us and falls 2 us later.
let period = 4e-6
let cycles = 6
let supply = vecmax(v(vdd))
let half = supply / 2
let family1 = (v(p1) + v(p1e) + abs(v(p1) - v(p1e))) / 2
let family2 = (v(p2) + v(p2e) + abs(v(p2) - v(p2e))) / 2

* NON-OVERLAP AND EARLY LEADS
* Every measured time is preset to a value that turns its figure negative, and a
* missing family edge also forces the largest gap to 1 s, so a measure that fails
* shows up as a failing result.
let gap_min = 1
let gap_max = -1
let lead1_min = 1
let lead2_min = 1
let failed = 0
let k = 0
while k < cycles
  let start = 0.5e-6 + k * period
  let stop1 = 1
  let start2 = -1
  let stop2 = 1
  let start1 = -1
  let p1e_fall = 1
  let p1_fall = -1
  let p2e_fall = 1
  let p2_fall = -1
  meas tran stop2 when family2=$&half fall=1 td=$&start
  meas tran start1 when family1=$&half rise=1 td=$&start
  meas tran p2e_fall when v(p2e)=$&half fall=1 td=$&start
  meas tran p2_fall when v(p2)=$&half fall=1 td=$&start
  let start = start + period / 2
  meas tran stop1 when family1=$&half fall=1 td=$&start
  meas tran start2 when family2=$&half rise=1 td=$&start
  meas tran p1e_fall when v(p1e)=$&half fall=1 td=$&start
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&start
  if stop1 = 1 | start2 = -1 | stop2 = 1 | start1 = -1
    let failed = 1
  end
  let gaps = vector(2)
  let gaps[0] = start1 - stop2
  let gaps[1] = start2 - stop1
  if vecmin(gaps) < gap_min
    let gap_min = vecmin(gaps)
  end
  if vecmax(gaps) > gap_max
    let gap_max = vecmax(gaps)
  end
  if p1_fall - p1e_fall < lead1_min
    let lead1_min = p1_fall - p1e_fall
  end
  if p2_fall - p2e_fall < lead2_min
    let lead2_min = p2_fall - p2e_fall
  end
  let k = k + 1
end
if failed = 1
  let gap_max = 1
end

* SUPPLY CURRENT
let idd_average = -1
meas tran idd_average avg i(Vdd) from=5e-6 to=25e-6

* RANGE AND GAIN-32 LATCHES
* rng and sel32 must each hold one level from 20 ns after each p1 rising edge to 2 ns before
* the next. That level is RANGE and not G32 at the edge for rng, G32 at the edge for sel32, and
* rngb and sel32b hold the opposite levels.
let rng_ok = 1
let g32_ok = 1
let k = 0
while k < cycles
  let start = 0.5e-6 + k * period
  let edge = 1
  meas tran edge when v(p1)=$&half rise=1 td=$&start
  let next_edge = 25e-6 + 2e-9
  if k < cycles - 1
    let start = start + period
    let next_edge = -1
    meas tran next_edge when v(p1)=$&half rise=1 td=$&start
  end
  let window_start = edge + 20e-9
  let window_stop = next_edge - 2e-9
  let range_level = -100
  let g32_level = -100
  let g32_low = -100
  let g32_high = -100
  let g32b_low = -100
  let g32b_high = -100
  let rng_low = -100
  let rng_high = -100
  let rngb_low = -100
  let rngb_high = -100
  meas tran range_level find v(range) at=$&edge
  meas tran g32_level find v(g32) at=$&edge
  meas tran g32_low min v(sel32) from=$&window_start to=$&window_stop
  meas tran g32_high max v(sel32) from=$&window_start to=$&window_stop
  meas tran g32b_low min v(sel32b) from=$&window_start to=$&window_stop
  meas tran g32b_high max v(sel32b) from=$&window_start to=$&window_stop
  meas tran rng_low min v(rng) from=$&window_start to=$&window_stop
  meas tran rng_high max v(rng) from=$&window_start to=$&window_stop
  meas tran rngb_low min v(rngb) from=$&window_start to=$&window_stop
  meas tran rngb_high max v(rngb) from=$&window_start to=$&window_stop
  let missing = 0
  if window_stop <= window_start | range_level < -50 | rng_low < -50
    let missing = 1
  end
  if rng_high < -50 | rngb_low < -50 | rngb_high < -50
    let missing = 1
  end
  if g32_level < -50 | g32_low < -50 | g32_high < -50 | g32b_low < -50 | g32b_high < -50
    let missing = 1
  end
  if missing = 1
    let rng_ok = 0
    let g32_ok = 0
  end
  if g32_level > half
    if g32_low < 0.9 * supply | g32b_high > 0.1 * supply
      let g32_ok = 0
    end
  else
    if g32_high > 0.1 * supply | g32b_low < 0.9 * supply
      let g32_ok = 0
    end
  end
  if range_level > half & g32_level < half
    if rng_low < 0.9 * supply | rngb_high > 0.1 * supply
      let rng_ok = 0
    end
  else
    if rng_high > 0.1 * supply | rngb_low < 0.9 * supply
      let rng_ok = 0
    end
  end
  let k = k + 1
end

* RESULTS
let nonoverlap_min_ns = gap_min * 1e9
let nonoverlap_max_ns = gap_max * 1e9
let p1e_lead_ns = lead1_min * 1e9
let p2e_lead_ns = lead2_min * 1e9
let idd_ua = -idd_average * 1e6
print nonoverlap_min_ns
print nonoverlap_max_ns
print p1e_lead_ns
print p2e_lead_ns
print idd_ua
print rng_ok
print g32_ok
rusage all
.endc

.end
