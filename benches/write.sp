* Bogsel assisted write: 1.5 ns word-line pulse, selected cell and disturb on the driven bitline
.include assist_circuit.spice

.control
set num_threads=1
save v(VDD) v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(xcolumn.xcell1.q) v(xcolumn.xcell1.qb)
+ v(xcolumn.xcell2.q) v(xcolumn.xcell2.qb) v(xcolumn.xcell3.q) v(xcolumn.xcell3.qb)
+ v(xcolumn.xcell4.q) v(xcolumn.xcell4.qb) v(xcolumn.xcell5.q) v(xcolumn.xcell5.qb)
+ v(xcolumn.xcell6.q) v(xcolumn.xcell6.qb) v(xcolumn.xcell7.q) v(xcolumn.xcell7.qb)
+ v(xcolumn.xcell8.q) v(xcolumn.xcell8.qb) v(xcolumn.xcell9.q) v(xcolumn.xcell9.qb)
+ v(xcolumn.xcell10.q) v(xcolumn.xcell10.qb) v(xcolumn.xcell11.q) v(xcolumn.xcell11.qb)
+ v(xcolumn.xcell12.q) v(xcolumn.xcell12.qb) v(xcolumn.xcell13.q) v(xcolumn.xcell13.qb)
+ v(xcolumn.xcell14.q) v(xcolumn.xcell14.qb) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)
tran 5p 4.5n

* The word line falls at about 3.2 ns, so 4.5 ns leaves over a
* nanosecond for the cells to settle. A cell counts as holding a value only
* when its nodes are at least half the supply apart.
let last = length(time) - 1
let half = v(VDD)[last] / 2

* the selected cell must start from the opposite data
meas tran selected_q_start find v(xcolumn.xcell0.q) at=1.4n
meas tran selected_qb_start find v(xcolumn.xcell0.qb) at=1.4n
if selected_qb_start - selected_q_start < half
  echo "Error: the selected cell did not start with Q = 0"
end

let written = 0
if v(xcolumn.xcell0.q)[last] - v(xcolumn.xcell0.qb)[last] > half
  let written = 1
end
echo "written = $&written"

let flipped = 0
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set cell = "xcolumn.xcell$row"
  let held = v({$cell}.qb)[last] - v({$cell}.q)[last]
  if held < half
    let flipped = flipped + 1
  end
end
echo "flipped = $&flipped"
.endc
.end
