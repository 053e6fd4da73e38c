* OBRA constraint deck: {cell}, {timing_type} of {pin} at {related_pin}, judged on {output}, corner {corner}, view {view}.
* Rendered by `obra run` from templates/constraint.sp. Each point searches the
* grid points of one table in turn inside the .control block; every trial is a
* fresh transient from the operating point, with the latch open there.
.include "{models}"
.include "{netlist}"
.temp {temp}

* Supplies at the levels of the kit's voltage_map for this corner.
{supplies}
* Other inputs at their levels.
{side_inputs}

* Enable. Setup and hold use the first source: open until it closes at tshut50
* (its 50% point). A pulse uses the second: close and open again as a preset,
* then open at topen and close at tshut50. A pulse narrower than its ramps is a
* runt that peaks at vtop, where the two ramps meet. With closing=0 the latch
* never closes after the operating point (setup, hold) or after topen (pulse).
.param ven_open={ven_open} ven_shut={ven_shut} closing=1
.param tpreset={tpreset} tfast={tfast} topen={topen}
.param tramp_open=10p tramp_shut=10p tshut50='topen+1n'
.param tshut0='tshut50-tramp_shut/2'
.param tcross='(tramp_open*tramp_shut+topen*tramp_shut+tshut0*tramp_open)/(tramp_open+tramp_shut)'
.param vtop='ven_shut+min(1,(tcross-topen)/tramp_open)*(ven_open-ven_shut)'
.param ttop='min(topen+tramp_open,tcross)' tfall='max(tshut0,ttop+1f)'
{once}V{related_pin} {related_pin} 0 PWL(0 'ven_open' 'tshut0' 'ven_open' 'tshut0+tramp_shut' 'ven_open+closing*(ven_shut-ven_open)')
{pulse}V{related_pin} {related_pin} 0 PWL(0 'ven_open' 'tpreset' 'ven_open' 'tpreset+tfast' 'ven_shut' 'topen' 'ven_shut' 'ttop' 'vtop' 'tfall' 'vtop' 'tshut0+tramp_shut' 'vtop+closing*(ven_shut-vtop)')

* Data: one straight ramp with its 50% point at tdata50.
.param vd_old=0 vd_new=0 tramp_data=10p tdata50=1n
V{data_pin} {data_pin} 0 PWL(0 'vd_old' 'tdata50-tramp_data/2' 'vd_old' 'tdata50+tramp_data/2' 'vd_new')
Cload {output} 0 {cload}
Xdut {ports} {cell}

.control
set noaskquit
*@point
* Point {id}: {timing_type}, {data_pin} {data_note}.
echo "@obra begin {id}"
alterparam vd_old={vd_old}
alterparam vd_new={vd_new}
* 0 setup, 1 hold, 2 pulse width; single: one trial at x_single instead of a search.
set kind = {kind}
set single = {single}
set x_single = {x_single}
set max_steps = {max_steps}
set have_prev = 0
set prev = 0
* ---- grid point ----
* Grid point ({i}, {j}): {related_pin} transition {slew_1} ns{slew_2_note}.
set tr_open = {tramp_open}
set tr_shut = {tramp_shut}
set tr_data = {tramp_data}
set tmax = {tmax}
set span_grid = {span}
set phase = 0
set steps = 0
set d0 = failed
set value = failed
set found = 0
set verdict = failed
set lo = 0
set hi = 0
set dmax = 0
set pass = 0
set crossed = 0
* SEARCH
* Phases: 0 the unconstrained delay d0, 1 the passing end of the bracket,
* 2 its failing end, 3 and 4 the neighbour's result +- delta, 5 bisection,
* 6 the single trial, 9 done. x is the setup time, the hold time or the pulse
* width, and the search assumes that a larger x never passes less easily.
while $phase < 9
  set run = 1
  set closing = 1
  if $phase = 0
    set closing = 0
    set x = 0
    if $kind = 2
      let xx = $span_grid + $tr_open + $tr_shut
      set x = "$&xx"
    end
  end
  if $phase = 1
    set x = $hi
  end
  if $phase = 2
    set x = $lo
  end
  if $phase = 3
    let xx = $prev + {delta}
    set x = "$&xx"
  end
  if $phase = 4
    let xx = $prev - {delta}
    set x = "$&xx"
  end
  if ($phase = 3) | ($phase = 4)
    if ($have_prev = 0) | ($x <= $lo) | ($x >= $hi)
      set run = 0
    end
  end
  if $phase = 5
    let xx = ($lo + $hi) / 2
    set x = "$&xx"
  end
  if $phase = 6
    set x = $x_single
  end
  if $run > 0
    * Times of this trial: the first ramp starts at tstart, and Q is read
    * tsettle after the last ramp ends. tc is the close's 50% point, td the
    * data edge's.
    if $kind < 2
      let tc = {tstart} + $tr_shut / 2
      let tl = {tstart} + $tr_data / 2 - {data_sign} * $x
      if tl > tc
        let tc = tl
      end
      let td = tc + {data_sign} * $x
      let te = tc + $tr_shut / 2
      if td + $tr_data / 2 > te
        let te = td + $tr_data / 2
      end
      let te = te + {tsettle}
    else
      let tc = {topen} + $tr_open / 2 + $x
      let td = {tdata50}
      let te = tc + $tr_shut / 2 + {tsettle}
    end
    let tq = te - $tmax
    set tshut50 = "$&tc"
    set tdata50 = "$&td"
    set tstop = "$&te"
    set tsample = "$&tq"
    * ---- trial ----
    alterparam tramp_open = $tr_open
    alterparam tramp_shut = $tr_shut
    alterparam tramp_data = $tr_data
    alterparam tshut50 = $tshut50
    alterparam tdata50 = $tdata50
    alterparam closing = $closing
    reset
    tran $tmax $tstop 0 $tmax
    meas tran q_end_m FIND v({output}) AT=$tsample
    meas tran q_high_m MAX v({output}) FROM=0 TO=$tsample
    meas tran q_low_m MIN v({output}) FROM=0 TO=$tsample
    meas tran trig_peak_m {trig_peak} v({trig_pin}) FROM={trig_from} TO=$tsample
    set q_end = "$&q_end_m"
    set q_high = "$&q_high_m"
    set q_low = "$&q_low_m"
    * A measure that finds no crossing prints an error, so the delay is
    * measured only where both crossings exist.
    set crossed = 0
    set delay = 0
    if ({q_crossing}) & ({trig_crossing})
      meas tran delay_m TRIG v({trig_pin}) VAL={vin} {trig_edge}=1 TD={trig_from} TARG v({output}) VAL={vout} {q_edge}=1 TD={trig_from}
      set delay = "$&delay_m"
      set crossed = 1
    end
    destroy all
    * ---- end trial ----
    * PASS CRITERION
    * Hold: the captured level at the sampling time, and no glitch past vtol.
    * Setup and pulse width: the new level at the sampling time, reached
    * within the degraded delay dmax.
    set pass = 0
    if $kind = 1
      if (abs($q_end - {v_old}) <= {vtol}) & ($q_high - {v_old} <= {vtol}) & ({v_old} - $q_low <= {vtol})
        set pass = 1
      end
    else
      if $crossed > 0
        if (abs($q_end - {v_new}) <= {vtol}) & ($delay <= $dmax)
          set pass = 1
        end
      end
    end
    * A pulse narrower than its two half ramps peaks below the rail: it is
    * no pulse of this transition, whatever the latch does with it.
    if $kind = 2
      let full = ($tr_open + $tr_shut) / 2
      set full_ramp = "$&full"
      if $x < $full_ramp
        set pass = 0
      end
    end
  end
  * NEXT PHASE
  set next = 9
  if $phase = 0
    set settled = 0
    if $crossed > 0
      if abs($q_end - {v_new}) <= {vtol}
        set settled = 1
      end
    end
    if $settled > 0
      set d0 = $delay
      let bb = $span_grid + abs($delay)
      set hi = "$&bb"
      let ll = -bb
      if $kind = 2
        let ll = 0
      end
      set lo = "$&ll"
      let dd = $delay + {degrade} * abs($delay)
      set dmax = "$&dd"
      set next = 1
      if $single > 0
        set next = 6
      end
    else
      echo "grid point ({i}, {j}): failed, {output} did not cross {vout} V and settle at {v_new} V in the unconstrained run"
    end
  end
  if $phase = 1
    if $pass > 0
      set next = 2
    else
      echo "grid point ({i}, {j}): no bracket, the trial at the passing end x = $x s failed"
    end
  end
  if $phase = 2
    if $pass > 0
      echo "grid point ({i}, {j}): no bracket, the trial at the failing end x = $x s passed, so the search failed"
    else
      set next = 3
    end
  end
  if ($phase > 2) & ($phase < 6)
    if $run > 0
      if $pass > 0
        set hi = $x
      else
        set lo = $x
      end
    end
    if $phase = 5
      let ns = $steps + 1
      set steps = "$&ns"
    end
    set next = 5
    if $phase < 4
      let np = $phase + 1
      set next = "$&np"
    end
    let ww = $hi - $lo
    if ($phase > 3) & ((ww <= {resolution}) | ($steps >= $max_steps))
      set next = 9
      if ww <= {resolution}
        set value = $hi
        set found = 1
      else
        set width_left = "$&ww"
        echo "grid point ({i}, {j}): failed, the bracket is still $width_left s wide after $steps steps"
      end
    end
  end
  if $phase = 6
    set verdict = $pass
  end
  set phase = $next
end
* RESULTS
if $single > 0
  echo "@obra {id} pass $verdict"
else
  echo "@obra {id} v_{i}_{j} $value"
  echo "@obra {id} d0_{i}_{j} $d0"
  set have_prev = 0
  if $found > 0
    set prev = $value
    set have_prev = 1
  end
end
* ---- end grid point ----
echo "@obra end {id}"
*@end point
quit
.endc
.end
