* Bogsel sense-amplifier offset: bitline split at which the decision turns
.include ../build/netlist/sense_amp.spice
.option klu
.param split=0
.param rsource=500

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
rperiphery VDD VDDP 1

* reads only, so WPH stays low
vwph WPH_SOURCE 0 0
rwph WPH_SOURCE WPH {rsource}
xsense_amp BL BLB SAE SLEEP Q_SA VDDP VDD 0 SA_OUT SA_OUTB WPH sense_amp

* bitline load
* The schematic column's 28 fF bitline (16 cells, precharge, write driver and
* wire) less the amplifier's own isolation drain. It has not been checked
* against the extracted column's bitline. Both lines float from the preset split,
* so kickback through the isolation devices lands on a realistic load.
cbl BL 0 27f
cblb BLB 0 27f
.ic v(BL)={vdd - max(-split, 0) / 1000} v(BLB)={vdd - max(split, 0) / 1000}

* sense enable
* One sixteenth of the timing chain's SAE driver (24/12 um for 16 amplifiers)
* is 1.5/0.75 um, between an inv_1 and an inv_2. The inv_2 gives the sharper
* edge, which leaves the latch less time to integrate the split, so the
* offset comes out on the high side.
vsae_source SAE_IN_SOURCE 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0)
rsae SAE_IN_SOURCE SAE_IN {rsource}
xsae_driver SAE_IN 0 0 VDDP VDDP SAE sky130_fd_sc_hd__inv_2
cwire_sae SAE 0 0.75f

* output latch cleared first, as after a power-down
vsleep_source SLEEP_SOURCE 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
rsleep SLEEP_SOURCE SLEEP {rsource}

* Q_SA drives its isolation cell in the controller
cwire_q_sa Q_SA 0 3f
xiso Q_SA 0 0 0 VDD VDD Q sky130_fd_sc_hd__lpflow_inputiso0p_1

.csparam vdd_level={vdd}

.control
set num_threads=1
echo "split_mv q_sa_v" > offset_trials.txt

* bisection over the split, BL minus BLB
* The ends are tried first, then seven halvings leave a 1 mV bracket. A sample
* whose offset lies outside the ends leaves only one decision in the trials, and
* scripts/offset.tcl fails it.
let low = -64
let high = 64
let trial = 0
while trial < 9
  if trial = 0
    let split_mv = low
  else
    if trial = 1
      let split_mv = high
    else
      let split_mv = (low + high) / 2
    end
  end
  alterparam split = $&split_mv
  reset
  tran 10p 4n
  let q_end = v(Q_SA)[length(v(Q_SA)) - 1]
  echo "$&split_mv $&q_end" >> offset_trials.txt
  if trial > 1
    if q_end > vdd_level / 2
      let high = split_mv
    else
      let low = split_mv
    end
  end
  let trial = trial + 1
end
.endc
.end
