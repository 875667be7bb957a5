* Bogsel column: 16 bitcells, precharge, write driver and sense amplifier
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B D_R WEN BOOST_B SAE WPH SLEEP Q_SA VDDP VDD VSS

* array
xcell0 BL BLB WL0 VDD VSS Q0 QB0 bitcell
xcell1 BL BLB WL1 VDD VSS Q1 QB1 bitcell
xcell2 BL BLB WL2 VDD VSS Q2 QB2 bitcell
xcell3 BL BLB WL3 VDD VSS Q3 QB3 bitcell
xcell4 BL BLB WL4 VDD VSS Q4 QB4 bitcell
xcell5 BL BLB WL5 VDD VSS Q5 QB5 bitcell
xcell6 BL BLB WL6 VDD VSS Q6 QB6 bitcell
xcell7 BL BLB WL7 VDD VSS Q7 QB7 bitcell
xcell8 BL BLB WL8 VDD VSS Q8 QB8 bitcell
xcell9 BL BLB WL9 VDD VSS Q9 QB9 bitcell
xcell10 BL BLB WL10 VDD VSS Q10 QB10 bitcell
xcell11 BL BLB WL11 VDD VSS Q11 QB11 bitcell
xcell12 BL BLB WL12 VDD VSS Q12 QB12 bitcell
xcell13 BL BLB WL13 VDD VSS Q13 QB13 bitcell
xcell14 BL BLB WL14 VDD VSS Q14 QB14 bitcell
xcell15 BL BLB WL15 VDD VSS Q15 QB15 bitcell

* periphery
xprecharge BL BLB PCH_B VDDP precharge
xwrite_driver BL BLB D_R WEN BOOST_B VDDP VSS write_driver
xsense_amp BL BLB SAE SLEEP Q_SA VDDP VDD VSS SA_OUT SA_OUTB WPH sense_amp
.ends column
