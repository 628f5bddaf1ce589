.. Written by python -m uxsf.views.reference (make reference)
   from build/charz and the kit's Liberty.

Reference: sky130_fd_sc_hd__inv_1
=================================

We run the kit's sky130_fd_sc_hd__inv_1 through our own characterisation, on signoff's
extraction of the kit's layout, and set the results against the kit's own Liberty
(sky130_fd_sc_hd__CORNER.lib). Entries are compared only where both libraries have the
same index values, so no interpolation is involved. A difference is ours minus the
kit's, and the percentage is taken of the kit's value.

Rise and fall name the edge of Y, as in Liberty, so the delay rise is taken on A
falling. In both libraries index_1 is the slew of A and index_2 the load on Y. We run
the kit's cell on the load series of its own Liberty.

Energy is the rise_power and fall_power of Y's internal power, and the capacitance is
the rise_capacitance and fall_capacitance of A. They are quoted at one entry only, with
no greatest or median rows. The two libraries book the load's charge differently. We
take the energy that charges the load (C·V²) off the rise and leave the fall as drawn
from VPWR, while the kit's rise holds about C·V²/2 more than ours and its fall as much
less (5.8 fJ at 3.57 fF and 1.8 V). The sum of rise and fall is the same in both
bookings, so the row of the sum is the one to compare.

tt_025C_1v80
------------

At tt_025C_1v80 the kit's index series are ours, so every entry is compared. The first
row of each figure is the entry that we quote for our own cells. The greatest and median
rows are taken over the absolute differences of every entry of the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Entry
     - Ours (ps)
     - Kit (ps)
     - Difference (ps)
     - Difference (%)
   * - delay rise
     - 0.0531 ns, 3.57 fF
     - 67.3
     - 56.6
     - +10.7
     - +18.9
   * - delay rise
     - 1.5 ns, 181 fF (greatest of 49)
     - 2054.5
     - 1696.9
     - +357.7
     - +21.1
   * - delay rise
     - 0.651 ns, 0.5 fF (median of 49)
     - 174.1
     - 118.4
     - +55.7
     - +47.0
   * - delay fall
     - 0.0531 ns, 3.57 fF
     - 39.6
     - 41.1
     - -1.5
     - -3.6
   * - delay fall
     - 1.5 ns, 0.5 fF (greatest of 49)
     - -22.7
     - 31.7
     - -54.5
     - -171.6
   * - delay fall
     - 0.282 ns, 25.4 fF (median of 49)
     - 195.3
     - 202.4
     - -7.1
     - -3.5
   * - Y slew rise
     - 0.0531 ns, 3.57 fF
     - 52.5
     - 40.4
     - +12.0
     - +29.8
   * - Y slew rise
     - 0.122 ns, 181 fF (greatest of 49)
     - 1917.5
     - 1467.9
     - +449.6
     - +30.6
   * - Y slew rise
     - 0.122 ns, 9.52 fF (median of 49)
     - 115.9
     - 91.7
     - +24.2
     - +26.4
   * - Y slew fall
     - 0.0531 ns, 3.57 fF
     - 25.5
     - 25.4
     - +0.2
     - +0.7
   * - Y slew fall
     - 0.651 ns, 181 fF (greatest of 49)
     - 776.3
     - 812.6
     - -36.3
     - -4.5
   * - Y slew fall
     - 0.651 ns, 25.4 fF (median of 49)
     - 228.6
     - 232.0
     - -3.4
     - -1.5

.. list-table::
   :header-rows: 1

   * - Figure
     - Entry
     - Ours (fJ)
     - Kit (fJ)
     - Difference (fJ)
     - Difference (%)
   * - energy rise
     - 0.0531 ns, 3.57 fF
     - 6.68
     - 12.54
     - -5.86
     - -46.7
   * - energy fall
     - 0.0531 ns, 3.57 fF
     - -0.72
     - -7.12
     - +6.40
     - +89.8
   * - energy rise plus fall
     - 0.0531 ns, 3.57 fF
     - 5.96
     - 5.42
     - +0.54
     - +10.0

.. list-table::
   :header-rows: 1

   * - Figure
     - Entry
     - Ours (fF)
     - Kit (fF)
     - Difference (fF)
     - Difference (%)
   * - A capacitance rise
     - one value
     - 2.43
     - 2.39
     - +0.04
     - +1.5
   * - A capacitance fall
     - one value
     - 2.42
     - 2.21
     - +0.20
     - +9.2

ss_100C_1v60
------------

At ss_100C_1v60 the kit uses other index series (A slews 0.01, 0.0282, 0.0794, 0.224,
0.63, 1.77, 5 ns and loads 0.5, 1.53, 4.68, 14.3, 43.8, 134, 410 fF). Only the entries
below have the same index values in both libraries. The other entries at this corner are
not compared because the index series differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - Entry
     - Ours (ps)
     - Kit (ps)
     - Difference (ps)
     - Difference (%)
   * - delay rise
     - 0.01 ns, 0.5 fF
     - 35.1
     - 30.9
     - +4.3
     - +13.8
   * - delay fall
     - 0.01 ns, 0.5 fF
     - 19.9
     - 25.2
     - -5.3
     - -20.9
   * - Y slew rise
     - 0.01 ns, 0.5 fF
     - 29.4
     - 24.3
     - +5.1
     - +21.1
   * - Y slew fall
     - 0.01 ns, 0.5 fF
     - 13.2
     - 16.7
     - -3.5
     - -20.9

.. list-table::
   :header-rows: 1

   * - Figure
     - Entry
     - Ours (fJ)
     - Kit (fJ)
     - Difference (fJ)
     - Difference (%)
   * - energy rise
     - 0.01 ns, 0.5 fF
     - 5.58
     - 6.76
     - -1.18
     - -17.5
   * - energy fall
     - 0.01 ns, 0.5 fF
     - -0.23
     - -1.29
     - +1.06
     - +81.9
   * - energy rise plus fall
     - 0.01 ns, 0.5 fF
     - 5.35
     - 5.46
     - -0.12
     - -2.2

.. list-table::
   :header-rows: 1

   * - Figure
     - Entry
     - Ours (fF)
     - Kit (fF)
     - Difference (fF)
     - Difference (%)
   * - A capacitance rise
     - one value
     - 2.37
     - 2.31
     - +0.07
     - +2.9
   * - A capacitance fall
     - one value
     - 2.37
     - 2.17
     - +0.20
     - +9.0
