Crossings of the ranges
=======================

The five sign-off corners pair each process corner with one end of the supply
and temperature ranges. ``make crossings`` runs each block's shortest bench
once, with nominal devices, at the pairings that those corners leave out. The
corners are defined in ``crossings/bogsel_crossings.toml``, which adds them to
``signoff/bogsel.toml``, and each run is a ``signoff sim`` whose log lands in
``build/crossings/CORNER/BENCH.log``. These runs are kept out of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, temperature
     - MIM and resistors
   * - ss_hot
     - ss
     - 1.62 V, 85 C
     - high
   * - ff_low_hot
     - ff
     - 1.62 V, 85 C
     - low
   * - ff_cold_high
     - ff
     - 1.98 V, -40 C
     - low
   * - ss_passive_low
     - ss
     - 1.62 V, -40 C
     - low (against the transistors)
   * - ff_passive_high
     - ff
     - 1.98 V, 85 C
     - high (against the transistors)

Results
-------

Every figure below is from the extracted column with the rest of the macro on
its schematics. The snm, assist, write and leakage runs were made on the first
drawn column (45.8 um wide, before the periphery was compacted) and the
earlier T2 tap, and the read and wake runs on the final column and timing
chain. The snm and assist benches do not depend on either change, and the
write and leakage benches only through the column's wiring.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_hot
     - ff_low_hot
     - ff_cold_high
     - ss_passive_low
     - ff_passive_high
   * - snm, read_snm_mv
     - 404.8
     - 350.9
     - 440.6
     - 418.7
     - 395.5
   * - assist, nbl_dip_mv (80 to 250)
     - 166.5
     - 123.8
     - 153.0
     - 110.3
     - 205.9
   * - write, written / flipped (both polarities)
     - 1 / 0
     - 1 / 0
     - 1 / 0
     - 1 / 0
     - 1 / 0
   * - leakage, i_pd_ua (at most 5)
     - no figure
     - 1.01
     - no figure
     - 0.006
     - 1.56
   * - leakage_long, i_pd_ua after 1 ms
     - 0.028
     - not run
     - 0.0064
     - not run
     - not run
   * - read, t_access_ns (at most 5)
     - 3.24
     - 2.28
     - 1.57
     - 3.60
     - 1.66
   * - read, split_mv at SAE (at least 100)
     - 572
     - 794
     - 1081
     - 817
     - 923
   * - wake, t_wake_ns (at most 20)
     - 18.46
     - 17.6
     - 12.1
     - 14.2
     - 17.0
   * - wake, READY errors
     - 0
     - 0
     - 0
     - 0
     - 0

The ss_hot wake and leakage runs were made again on the Schmitt rail-good
detector and the wake bench that starts from a collapsed rail (``make
build/crossings/ss_hot/wake.log build/crossings/ss_hot/leakage.log``). The
other wake figures are from the earlier detector and bench, whose worst
event at ss_hot missed the falling edge that samples VDDP_OK by a cycle only
after a collapsed rail, which that bench ran at ff alone. At ss_hot the new
bench gives t_R = 1.20 ns from 0 V, a rising trip at 84.4% of VDD, 23.8 mV
of VDD droop, all 16 words read back after the collapsed-rail wake-up, and
18.46 ns for that wake-up (8.6 to 18.2 ns for the 1 us power-downs). The
leakage bench still prints no current there, as before: VDDP is at 1.00 V
and falling 4.1 mV/us after 100 us.

Every figure that was measured meets its row. The 3 ns stretch access time is
missed at ss_hot (3.24 ns) and ss_passive_low (3.60 ns), as it is at ss.

The table above comes from earlier circuits. On commit 54c40d2 (the chain
started by the replica of the address path, the sense amplifiers' inverters
off their rails in writes, a 2.0 um Cboost, and the controller's cells as
their layouts extract), single runs of ``make
build/crossings/CORNER/BENCH.log`` gave:

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_hot
     - ss_passive_low
     - ff_passive_high
   * - assist, nbl_dip_mv (80 to 250)
     - not run
     - 105.3
     - 241.7
   * - assist, nbl_trip_mv (at least 0)
     - not run
     - 98.1
     - 178.1
   * - read, t_access_ns (at most 5)
     - 3.18
     - 3.39
     - not run
   * - read, split_mv at SAE (at least 100)
     - 326
     - 490
     - not run

The dip at ff_passive_high is 8 mV inside the 250 mV bound, the least
margin of any dip measured; ff (low MIM) gives 177.4 mV and sf_hot (high
MIM, slow PMOS) 186.5 mV in the clean-clone CI run of 54c40d2, so the
pairing of fast transistors with the high MIM corner is the one that sets
the upper side of Cboost. The stretch row is missed at both ss crossings,
as at ss. The other crossings and benches were not run again.

Misses and runs not made
------------------------

The leakage bench prints no current where VDDP is still falling after 100 us
of power-down. At ss_hot it falls 4.0 mV/us (at 1.05 V) and at ff_cold_high
1.0 mV/us (at 1.89 V), because the header leaks little when cold or slow. The
leakage row is judged at ff and 85 C, where VDDP settles, so this is not a
failure of the row, but the bench gives no leakage figure at these two
crossings. The bench
``leakage_long`` of ``crossings/bogsel_crossings.toml`` holds the same
power-down for 1 ms with a 1 us step limit. At ss_hot VDDP then settles at
2.4 mV and the supply draws 0.028 uA, and at ff_cold_high it settles at
1.39 V (0.33 mV/us) with 0.0064 uA, both far under the 5 uA limit (``signoff
sim crossings/bogsel_crossings.toml leakage_long --corner X --samples 0``,
about 130 CPU s each). At tt, where the 100 us bench gives no figure either,
the same run gave 0.0077 uA with VDDP at 0.72 V.

The read and wake runs at ff_cold_high, ss_passive_low and ff_passive_high
were made later than the others, with the benches' KLU solver and step
limits of the final CI decks (the read from a DC solution, as at ss_hot and
ff_low_hot). The first attempt was started beside a CI run, the machine ran
short of memory, and those runs were stopped with nothing printed.
