* Control steps of the assist and write benches: the write of data 1, then
* of data 0, each saving $nodes to {$waves}_one.txt and {$waves}_zero.txt.
* The decks include these lines inside their .control blocks, with $step set
* to the step limit; $nodes must hold v(wl0) and v(wlen). Each stop lands on
* the first point past its level, so a crossing lies between the last two
* points.
set wr_singlescale
set wr_vecnames
option numdgt=6

foreach data 1 0
  if $data = 1
    set write = one
  else
    alterparam data=0
    reset
    set write = zero
  end
  save $nodes

  * Turn-off delay of row driver 0, once a run: PA0 falls once WL0 has
  * settled high, while WLEN is still high, and the delay runs to WL0's fall
  * at half the supply.
  if $?turn_off = 0
    alter @vpa0[pwl] = [ 0 $&supply 1 $&supply ]
    stop when v(wl0) > $&wl_up
    tran 10p 100n 0 $step
    let pa0_fall = time[length(time) - 1] + 0.2n
    delete all
    stop when time > $&pa0_fall
    resume
    let pa0_fall = time[length(time) - 1]
    let pa0_low = pa0_fall + edge
    alter @vpa0[pwl] = [ 0 $&supply $&pa0_fall $&supply $&pa0_low 0 ]
    delete all
    stop when v(wl0) < $&half
    resume
    delete all
    let last = length(time) - 1
    let wl_fall = time[last - 1] + (half - v(wl0)[last - 1]) * (time[last] - time[last - 1]) / (v(wl0)[last] - v(wl0)[last - 1])
    let delay = wl_fall - pa0_fall
    set turn_off = "$&delay"
    reset
    save $nodes
  end

  * The write. PA0 falls t_pulse after WL0's rise, less the turn-off delay. A
  * word line more than 2 ps off t_pulse (a short pulse cut before WL0 has
  * settled) corrects the delay and runs the write again. Where WLEN is
  * already low when WL0 falls, the chain has ended the pulse first, and the
  * write stands as it is.
  set pass = 0
  repeat 3
    if $pass = 1
      reset
      save $nodes
    end
    set pass = 1
    alter @vpa0[pwl] = [ 0 $&supply 1 $&supply ]
    stop when v(wl0) > $&half
    tran 10p 100n 0 $step
    let last = length(time) - 1
    let wl_rise = time[last - 1] + (half - v(wl0)[last - 1]) * (time[last] - time[last - 1]) / (v(wl0)[last] - v(wl0)[last - 1])
    let pa0_fall = wl_rise + pulse - $turn_off
    let pa0_low = pa0_fall + edge
    alter @vpa0[pwl] = [ 0 $&supply $&pa0_fall $&supply $&pa0_low 0 ]
    delete all
    stop when v(wl0) < $&half
    resume
    delete all
    let last = length(time) - 1
    let wl_fall = time[last - 1] + (half - v(wl0)[last - 1]) * (time[last] - time[last - 1]) / (v(wl0)[last] - v(wl0)[last - 1])
    if v(wlen)[last] < half
      break
    end
    let error = wl_fall - wl_rise - pulse
    let delay = $turn_off + error
    set turn_off = "$&delay"
    if abs(error) < 2p
      break
    end
  end

  * The run ends 0.3 ns after WLEN has fallen, so that BOOST_B is back and
  * the driven bitline no longer below ground, and at least 0.5 ns after
  * WL0's fall, for the written cell to settle. At low supply the chain holds
  * WLEN for tens of nanoseconds, so the run stops waiting 2 ns after WL0.
  let wait_end = wl_fall + 2n
  stop when v(wlen) < $&half
  stop when time > $&wait_end
  resume
  delete all
  let run_end = time[length(time) - 1] + 0.3n
  if run_end < wl_fall + 0.5n
    let run_end = wl_fall + 0.5n
  end
  stop when time > $&run_end
  resume
  delete all
  wrdata {$waves}_{$write}.txt $nodes
end
