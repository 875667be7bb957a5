* Bogsel Tran-NBL assist: lowest level of the driven bitline in one write
.include assist_circuit.spice

.control
set num_threads=1
save v(xcolumn.BLB)
tran 5p 4n

* BLB is the driven side for D_R = 1
meas tran blb_lowest min v(xcolumn.BLB) from=1.5n to=4n
if blb_lowest < 0
  let nbl_dip_mv = -1000 * blb_lowest
  echo "nbl_dip_mv = $&nbl_dip_mv"
else
  echo "Error: the driven bitline never went below ground"
end
.endc
.end
