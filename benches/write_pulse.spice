* Control steps of the assist and write benches: the write of data 1, then
* of data 0, each saving $nodes to {$waves}_one.txt and {$waves}_zero.txt.
* The decks include these lines inside their .control blocks, with $step set
* to the step limit; $nodes must hold v(wl0) and v(wlen).
* Each stop lands on the first point past its level, so a crossing lies
* between the last two points.
*
* Each write is a transient pass that stops as WL0 rises through half the
* supply and has PA0 fall t_pulse later, less row driver 0's turn-off delay,
* from PA0's fall to WL0's fall through half the supply. The first pass of a run sets PA0's fall at that stop, from the
* estimate t_off. A PWL corner set during a run is no breakpoint, so the
* solver steps across it, and the delay measured on such a pass is off by up
* to about 10 ps with a 50 ps step limit. Every later pass therefore sets
* PA0's fall before it starts, from the last pass's WL0 rise and delay, and
* its corners are breakpoints. A pass whose WL0 falls while WLEN is still
* high measures the delay; a pulse more than 2 ps off t_pulse runs the write
* again, at most three passes a write. Where WLEN has fallen before WL0, the
* chain has ended the pulse first, and the write stands as it is if the
* pulse is no longer than t_pulse and PA0 fell after WL0, or within 2 ps of
* it; otherwise it runs again with PA0's fall moved by the pulse's error.
* Figures carried from pass to pass are shell variables, since each pass
* makes a new plot and a vector stays in the plot it was made in.
set wr_singlescale
set wr_vecnames
option numdgt=6
set turn_off = "$&t_off"
set preset = 0

foreach data 1 0
  if $data = 1
    set write = one
  else
    alterparam data=0
    reset
    set write = zero
  end
  save $nodes

  set pass = 0
  repeat 3
    let pass = $pass + 1
    set pass = "$&pass"
    if $preset = 1
      let pa0_fall = $wl_rise + pulse - $turn_off
      let pa0_low = pa0_fall + edge
      set pa0_fall = "$&pa0_fall"
      alter @vpa0[pwl] = [ 0 $&supply $&pa0_fall $&supply $&pa0_low 0 ]
    else
      alter @vpa0[pwl] = [ 0 $&supply 1 $&supply ]
    end
    stop when v(wl0) > $&half
    tran 10p 100n 0 $step
    delete all
    let last = length(time) - 1
    let wl_rise = time[last - 1] + (half - v(wl0)[last - 1]) * (time[last] - time[last - 1]) / (v(wl0)[last] - v(wl0)[last - 1])
    if $preset = 0
      let pa0_fall = wl_rise + pulse - $turn_off
      let pa0_low = pa0_fall + edge
      set pa0_fall = "$&pa0_fall"
      alter @vpa0[pwl] = [ 0 $&supply $&pa0_fall $&supply $&pa0_low 0 ]
    end
    set wl_rise = "$&wl_rise"
    stop when v(wl0) < $&half
    resume
    delete all
    let last = length(time) - 1
    let wl_fall = time[last - 1] + (half - v(wl0)[last - 1]) * (time[last] - time[last - 1]) / (v(wl0)[last] - v(wl0)[last - 1])
    let given = wl_fall - wl_rise
    echo "WL0 pulse given:" $&given "s, pass" $pass "of data" $data
    let error = given - pulse
    set preset = 1
    if v(wlen)[last] < half
      let chain_first = $pa0_fall gt wl_fall
      if error lt 2p & (error gt -2p | chain_first)
        break
      end
      let delay = $turn_off + error
    else
      let delay = wl_fall - $pa0_fall
      if abs(error) < 2p
        break
      end
    end
    set turn_off = "$&delay"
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
