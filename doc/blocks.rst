Block ports
===========

Port order is the SPICE subcircuit order. Buses are flattened with the bit
number appended (``A_R0`` .. ``A_R3``). Blocks on the switched rail take
``VDDP``; the array, the controller and the always-on clamps sit on ``VDD``.

============  =====================================================  ======
Block         Ports                                                  Rail
============  =====================================================  ======
bitcell       BL BLB WL VDD VSS                                      VDD
precharge     BL BLB PCH_B VDDP                                      VDDP
write_driver  BL BLB D_R WEN BOOST_B VDDP VSS                        VDDP
sense_amp     BL BLB SAE SLEEP Q_SA VDDP VDD VSS OUT OUTB WPH        VDDP
column        WL0..WL15 PCH_B D_R WEN BOOST_B SAE WPH SLEEP Q_SA     both
              VDDP VDD VSS
predecoder    A_R0..A_R3 PA0..PA3 PB0..PB3 VDDP VSS                  VDDP
row_driver    PA PB WLEN SLEEP WL VDDP VSS                           VDDP
timing_chain  GCLK TOGGLE WE_R WEB_R PCH_B WLEN SAE WPH WEN BOOST_B   VDDP
              TOGGLE_PD VDDP VSS
power_gate    HDR_B VDDP VDDP_OK VDD VSS                             VDD
bogsel_ctrl   CLK CE WE A0..A3 D0..D15 PD Q_SA0..Q_SA15 VDDP_OK      VDD
              Q0..Q15 READY GCLK A_R0..A_R3 D_R0..D_R15 WE_R
              WEB_R TOGGLE SLEEP HDR_B VDD VSS
bogsel        CLK CE WE A0..A3 D0..D15 PD Q0..Q15 READY VDD VSS      both
============  =====================================================  ======

Signal meanings
---------------

=========  =====================================================================
Signal     Meaning
=========  =====================================================================
PCH_B      low: bitlines precharged and equalized to VDDP
WLEN       high: the decoded row's word line is on
SAE        high: sense amplifier fires, isolation off, output latch loads
WEN        high: the write driver pulls the side chosen by D_R down to VNEG
WPH        high from T1 of a write until the precharge is back: the sense
           amplifiers' set and reset inverters are off their rails
TOGGLE     flips at every accepted edge, from a register like A_R's
TOGGLE_PD  TOGGLE through a replica of one predecoder path; a pin for its wire
WEB_R      the inverse of WE_R, registered beside it
BOOST_B    low: footer off and the Cboost plate pulled low (Tran-NBL)
D_R        1 writes Q=1 (BL high, BLB pulled low)
Q_SA       read data, BL side; 1 when the cell holds Q=1
PA0..PA3   one-hot decode of A_R1..A_R0; row r uses PA(r mod 4)
PB0..PB3   one-hot decode of A_R3..A_R2; row r uses PB(r div 4)
SLEEP      high in power-down; word-line clamps on, Q_SA cleared
HDR_B      high: header off (SLEEP and PD)
VDDP_OK    high once VDDP is above about 85% of VDD
=========  =====================================================================

The bitcell stores ``Q`` on the ``BL`` side and ``QB`` on the ``BLB`` side. Its
storage nodes are pins, so the column names them ``Q0`` to ``Q15`` and ``QB0`` to
``QB15``, and the sense amplifier's latch nodes ``SA_OUT`` and ``SA_OUTB``. These
names are the same in the schematic and in the extracted column, so benches probe
and preset them as ``xbogsel.xcore.xcolumn3.Q15``.

Timing chain taps
-----------------

GCLK sets the timing chain's access latch (ACTIVE), which turns the precharge
off. The delay line of inverter pairs starts at T1, which waits for ACTIVE,
for TOGGLE_PD to have moved away from its value at the start of the access
(so for the address and write registers and the predecoder to have settled),
and for WE_R and WEB_R to differ. Each later tap is one pair or more after the
last, and the gates behind the taps choose the read or the write events with
READ and WRITE, both made from WE_R inside the chain. The read taps come
first, so a read is done before a write has started its word line.
``doc/read_path.rst`` gives the read times.

=====  ==============================================================  =========
Tap    Event                                                           Access
=====  ==============================================================  =========
T1     WLEN rises, two gates after the replica has settled; WPH        read,
       rises for a write                                               write
T2     SAE rises; WLEN falls from the middle of the T2 pair            read
T3     WEN rises                                                       write
T6     SAE falls, the chain resets and PCH_B returns                   read
T6     BOOST_B falls and WLEN rises, three gates after T6_W            write
T7     WLEN, WEN and BOOST_B end                                       write
T8     the chain resets and PCH_B returns; WPH falls after it          write
=====  ==============================================================  =========
