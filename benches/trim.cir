Goalder trim: code search at 27 C and 1.2 V and both ranges with that code at the corner, or the current over the code's carries

.include ../spice/goalder_core.spice
.include ../spice/goalder.spice
.include lanes.inc
.include trim.inc

* ONE INSTANCE
* search = 1 runs it at 1.2 V, 0 at the corner's supply; range_in selects the range. trim_sweep = 1
* replaces the search by the codes at both ends and at every carry.
.param search=1 range_in=0 trim_sweep=0
vdd vdd 0 {search * 1.2 + (1 - search) * vdd}
vref ref 0 0.4
rref ref vref 10k
ven ens 0 pwl(0 0 0.1u 0 0.1001u 1.2)
ren ens en 1k
vrange rgs 0 {1.2 * range_in}
rrange rgs range 1k
vmode mode 0 {trim_sweep}
rmode mode 0 1k
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_in
xdut vdd 0 vref en range trim0 trim1 trim2 trim3 trim4 trim5 trim6 o1 o2 o3 o4 goalder
xl1 o1 vdd lane
xl2 o2 vdd lane
xl3 o3 vdd lane
xl4 o4 vdd lane

.options method=gear
.control
* Network: shunt A-VC of g0 + code * lsb per unit, unit resistance ru at tt and 27 C.
set g0 = 0.6
set lsb = 0.00625
set ru = 1387.5
set target = 12e-6
set corner_temp = $temp
let sweep_mode = @vmode[dc]
set sweep = $&sweep_mode
set sweep_codes = ( 0 1 2 3 4 7 8 15 16 31 32 63 64 126 127 )
set sweep_ua = ( )

* EVALUATIONS
* Search, 12 evaluations. 0 to 6 at 27 C and 1.2 V, most significant bit first: the current
* falls as the code rises, so a bit stays set while the current is still above the target.
* 7 and 8: the result and the next code. 9: the other neighbour of the chosen code. 10 and 11:
* high and low range with the chosen code at the corner's temperature and supply.
* Sweep, 15 evaluations at 27 C and 1.2 V, the codes of sweep_codes.
set count = 12
if $sweep eq 1
  set count = 15
end
set code = 0
set step = 0
set faults = 0
while $step lt $count
  set range = 0
  set at_corner = 0
  if $sweep eq 1
    let index = $step + 1
    set try = $sweep_codes[$&index]
  else
    if $step lt 7
      let trial = $code + 2 ^ (6 - $step)
      set try = $&trial
    end
    if $step eq 7
      set try = $code
    end
    if $step eq 8
      let trial = $code + 1
      if trial gt 127
        let trial = 127
      end
      set try = $&trial
    end
    if $step eq 9
      set try = $neighbour
    end
    if $step gt 9
      set try = $chosen
      set at_corner = 1
    end
    if $step eq 11
      set range = 1
    end
  end

  alterparam trim_code = $try
  let search_on = 1 - $at_corner
  alterparam search = $&search_on
  alterparam range_in = $range
  reset
  if $at_corner eq 1
    option temp = $corner_temp
  else
    option temp = 27
  end
  save i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense) v(vdd) v(vref)
  + v(xdut.vc) v(xdut.xcore.g) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.xcore.c)
  tran 5n 3u 0 10n

  * SETTLED WINDOW
  let iout = (i(v.xl1.vsense) + i(v.xl2.vsense) + i(v.xl3.vsense) + i(v.xl4.vsense)) / 4
  let vc_err = v(xdut.vc) - v(vref)
  let g_head = v(vdd) - v(xdut.xcore.g)
  let arm = (1 - $range) * (v(xdut.xcore.b) - v(xdut.xcore.a)) + $range * (v(xdut.xcore.c) - v(xdut.xcore.b))
  meas tran i_eval avg iout from=2.5u to=3u
  meas tran vc_eval avg vc_err from=2.5u to=3u
  meas tran head_eval avg g_head from=2.5u to=3u
  meas tran arm_eval avg arm from=2.5u to=3u

  * FALSE STATES
  * The pass current, read across the 4-unit arm into the sensed node, against 0.4 V / R_T.
  * VC carries the buffer's random offset, about 2 mV sigma, so it is held within 10 mV of
  * VREF, and at 27 C within 1 mV of where the first evaluation put it.
  let shunt = $g0 + $try * $lsb
  let rt = $ru * ((1 - $range) * 8 * (1 + 2 * shunt) + $range * 4 * (24 * shunt + 11))
  let pass_off = abs(arm_eval / (4 * $ru) * rt / 0.4 - 1)
  if $step eq 0
    set vc_first = $&vc_eval
  end
  let vc_move = (1 - $at_corner) * abs(vc_eval - $vc_first)
  let bad = (pass_off gt 0.4) + (abs(vc_eval) gt 10m) + (vc_move gt 1m) + (head_eval lt 0.2)
  if bad gt 0
    let total = $faults + 1
    set faults = $&total
    echo trim: evaluation $step at code $try failed its checks
  end
  set current_{$step} = $&i_eval
  let i_ua = i_eval * 1e6
  set sweep_ua = ( $sweep_ua $&i_ua )

  * NEXT
  if $sweep eq 0
    if $step lt 7
      if i_eval gt $target
        set code = $try
      end
    end
    if $step eq 8
      let below = abs($current_7 - $target)
      let above = abs($current_8 - $target)
      if below le above
        set chosen = $code
        let other = $code - 1
      else
        set chosen = $try
        let other = $try + 1
      end
      if other lt 0
        let other = 0
      end
      if other gt 127
        let other = 127
      end
      set neighbour = $&other
    end
  end
  let next = $step + 1
  set step = $&next
end
echo checks_failed = $faults

* SEARCH FIGURES
* The neighbours bracket the target: the lower code sits at or above it, the higher below it.
if $sweep eq 0
  if $chosen eq $code
    let i_27 = $current_7
    let i_low = $current_9
    let i_high = $current_8
  else
    let i_27 = $current_8
    let i_low = $current_7
    let i_high = $current_9
  end
  let bracket = (i_low ge $target) * (i_high le $target)
  echo trim_code = $chosen
  echo neighbours_bracket = $&bracket
  if $faults eq 0
    if bracket gt 0
      let i_27_ua = i_27 * 1e6
      let err_27 = (i_27 / $target - 1) * 100
      let err_hi = ($current_10 / $target - 1) * 100
      let err_lo = ($current_11 / ($target * 6 / 35) - 1) * 100
      let trim_ratio = $current_10 / $current_11
      echo i_27_ua = $&i_27_ua
      echo err_27_pct = $&err_27
      echo err_hi_pct = $&err_hi
      echo err_lo_pct = $&err_lo
      echo ratio = $&trim_ratio
    end
  end
end

* SWEEP FIGURES
* Steps at both ends and at every carry, from the lower code, positive as the current falls.
* The reach is the largest untrimmed sigma whose four-sigma dies the end codes still bring to
* the target: a die at -4 sigma with code 0, a die at +4 sigma with code 127.
if $sweep eq 1
  let steps = vector(8)
  let steps[0] = ($current_0 - $current_1) / $current_0 * 100
  let steps[1] = ($current_1 - $current_2) / $current_1 * 100
  let steps[2] = ($current_3 - $current_4) / $current_3 * 100
  let steps[3] = ($current_5 - $current_6) / $current_5 * 100
  let steps[4] = ($current_7 - $current_8) / $current_7 * 100
  let steps[5] = ($current_9 - $current_10) / $current_9 * 100
  let steps[6] = ($current_11 - $current_12) / $current_11 * 100
  let steps[7] = ($current_13 - $current_14) / $current_13 * 100
  let step_max = vecmax(steps)
  let step_min = vecmin(steps)
  let i_first = $current_0 * 1e6
  let i_last = $current_14 * 1e6
  let reach_up = (1 - $target / $current_0) / 4 * 100
  let reach_down = ($target / $current_14 - 1) / 4 * 100
  let reach = reach_up
  if reach_down lt reach_up
    let reach = reach_down
  end
  if $faults eq 0
    echo i_code0_ua = $&i_first
    echo i_code127_ua = $&i_last
    echo step_max_pct = $&step_max
    echo step_min_pct = $&step_min
    echo reach_sigma_pct = $&reach
    set index = 1
    foreach code $sweep_codes
      echo i_code_{$code}_ua = $sweep_ua[$index]
      let next = $index + 1
      set index = $&next
    end
  end
end
.endc
.end
