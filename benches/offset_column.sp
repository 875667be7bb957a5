* Bogsel sense-amplifier offset on the drawn column: bitline split at which the decision turns
.include ../build/netlist/column_lvs.spice
.option klu
.param split=0
.param rsource=500

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
rperiphery VDD VDDP 1

* column, precharge off and every word line low
* The bitlines float from the preset split on their own drawn load, with the
* cells, precharge, write driver and the amplifier's isolation on them. The
* preset is an initial condition only, so nothing drives a bitline once the
* transient starts.
vword word_source 0 0
rword word_source WL_OFF {rsource}
vpch_b pch_b_source 0 {vdd}
rpch_b pch_b_source PCH_B {rsource}
vdata data_source 0 0
rdata data_source D_R {rsource}
vwen wen_source 0 0
rwen wen_source WEN {rsource}
vwph wph_source 0 0
rwph wph_source WPH {rsource}
vboost boost_source 0 {vdd}
rboost boost_source BOOST_B {rsource}
xcolumn WL_OFF WL_OFF WL_OFF WL_OFF WL_OFF WL_OFF WL_OFF WL_OFF WL_OFF WL_OFF
+ WL_OFF WL_OFF WL_OFF WL_OFF WL_OFF WL_OFF
+ PCH_B D_R WEN BOOST_B SAE WPH SLEEP Q_SA VDDP VDD 0 column
.ic v(xcolumn.BL)={vdd - max(-split, 0) / 1000} v(xcolumn.BLB)={vdd - max(split, 0) / 1000}

* cells, half of each data so that their leakage does not favour a side
.ic v(xcolumn.Q0)=0 v(xcolumn.QB0)={vdd} v(xcolumn.Q1)=0 v(xcolumn.QB1)={vdd}
.ic v(xcolumn.Q2)=0 v(xcolumn.QB2)={vdd} v(xcolumn.Q3)=0 v(xcolumn.QB3)={vdd}
.ic v(xcolumn.Q4)=0 v(xcolumn.QB4)={vdd} v(xcolumn.Q5)=0 v(xcolumn.QB5)={vdd}
.ic v(xcolumn.Q6)=0 v(xcolumn.QB6)={vdd} v(xcolumn.Q7)=0 v(xcolumn.QB7)={vdd}
.ic v(xcolumn.Q8)={vdd} v(xcolumn.QB8)=0 v(xcolumn.Q9)={vdd} v(xcolumn.QB9)=0
.ic v(xcolumn.Q10)={vdd} v(xcolumn.QB10)=0 v(xcolumn.Q11)={vdd} v(xcolumn.QB11)=0
.ic v(xcolumn.Q12)={vdd} v(xcolumn.QB12)=0 v(xcolumn.Q13)={vdd} v(xcolumn.QB13)=0
.ic v(xcolumn.Q14)={vdd} v(xcolumn.QB14)=0 v(xcolumn.Q15)={vdd} v(xcolumn.QB15)=0

* sense enable, from an inv_2 as in the offset bench
vsae_source SAE_IN_SOURCE 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0)
rsae SAE_IN_SOURCE SAE_IN {rsource}
xsae_driver SAE_IN 0 0 VDDP VDDP SAE sky130_fd_sc_hd__inv_2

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

* bisection over the split, BL minus BLB, as in the offset bench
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
