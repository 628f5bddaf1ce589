.. Written by python -m uxsf.views.reference (make reference)
   from build/charz and the kit's Liberty.

Reference: sky130_fd_sc_hd__buf_2
=================================

We run the kit's sky130_fd_sc_hd__buf_2 through our own characterisation, on signoff's
extraction of the kit's layout, and set the results against the kit's own Liberty
(sky130_fd_sc_hd__CORNER.lib). Entries are compared only where both libraries have the
same index values, so no interpolation is involved. A difference is ours minus the
kit's, and the percentage is taken of the kit's value.

Rise and fall name the edge of X, as in Liberty. In both libraries index_1 is the slew
of A and index_2 the load on X. We run the kit's cell on the load series of its own
Liberty.

Energy is the rise_power and fall_power of X's internal power, and the capacitance is
the rise_capacitance and fall_capacitance of A. They are quoted at one entry only, with
no greatest or median rows. The two libraries book the load's charge differently. We
take the energy that charges the load (C·V²) off the rise and leave the fall as drawn
from VPWR, while the kit's rise holds about C·V²/2 more than ours and its fall as much
less (7.0 fJ at 4.29 fF and 1.8 V). The sum of rise and fall is the same in both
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
     - 0.0531 ns, 4.29 fF
     - 100.3
     - 100.0
     - +0.3
     - +0.3
   * - delay rise
     - 0.01 ns, 316 fF (greatest of 49)
     - 1235.9
     - 1106.4
     - +129.5
     - +11.7
   * - delay rise
     - 0.651 ns, 4.29 fF (median of 49)
     - 213.9
     - 222.7
     - -8.7
     - -3.9
   * - delay fall
     - 0.0531 ns, 4.29 fF
     - 135.9
     - 122.5
     - +13.5
     - +11.0
   * - delay fall
     - 1.5 ns, 316 fF (greatest of 49)
     - 1127.2
     - 1063.5
     - +63.7
     - +6.0
   * - delay fall
     - 0.122 ns, 108 fF (median of 49)
     - 353.2
     - 336.7
     - +16.5
     - +4.9
   * - X slew rise
     - 0.0531 ns, 4.29 fF
     - 37.7
     - 34.2
     - +3.5
     - +10.1
   * - X slew rise
     - 1.5 ns, 316 fF (greatest of 49)
     - 1671.2
     - 1499.1
     - +172.1
     - +11.5
   * - X slew rise
     - 0.122 ns, 12.6 fF (median of 49)
     - 79.6
     - 71.6
     - +8.0
     - +11.2
   * - X slew fall
     - 0.0531 ns, 4.29 fF
     - 30.9
     - 27.9
     - +3.0
     - +10.7
   * - X slew fall
     - 0.122 ns, 316 fF (greatest of 49)
     - 676.7
     - 698.3
     - -21.6
     - -3.1
   * - X slew fall
     - 0.0531 ns, 4.29 fF (median of 49)
     - 30.9
     - 27.9
     - +3.0
     - +10.7

.. list-table::
   :header-rows: 1

   * - Figure
     - Entry
     - Ours (fJ)
     - Kit (fJ)
     - Difference (fJ)
     - Difference (%)
   * - energy rise
     - 0.0531 ns, 4.29 fF
     - 11.37
     - 17.88
     - -6.51
     - -36.4
   * - energy fall
     - 0.0531 ns, 4.29 fF
     - 17.40
     - 8.42
     - +8.98
     - +106.7
   * - energy rise plus fall
     - 0.0531 ns, 4.29 fF
     - 28.77
     - 26.29
     - +2.47
     - +9.4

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
     - 1.92
     - 1.81
     - +0.12
     - +6.4
   * - A capacitance fall
     - one value
     - 1.92
     - 1.65
     - +0.28
     - +16.7

ss_100C_1v60
------------

At ss_100C_1v60 the kit uses other index series (A slews 0.01, 0.0282, 0.0794, 0.224,
0.63, 1.77, 5 ns and loads 0.5, 1.66, 5.51, 18.3, 60.8, 202, 670 fF). Only the entries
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
     - 108.6
     - 122.3
     - -13.7
     - -11.2
   * - delay fall
     - 0.01 ns, 0.5 fF
     - 156.2
     - 179.3
     - -23.1
     - -12.9
   * - X slew rise
     - 0.01 ns, 0.5 fF
     - 29.5
     - 30.5
     - -1.0
     - -3.3
   * - X slew fall
     - 0.01 ns, 0.5 fF
     - 31.0
     - 32.6
     - -1.7
     - -5.1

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
     - 9.10
     - 9.86
     - -0.76
     - -7.7
   * - energy fall
     - 0.01 ns, 0.5 fF
     - 13.70
     - 11.41
     - +2.29
     - +20.1
   * - energy rise plus fall
     - 0.01 ns, 0.5 fF
     - 22.79
     - 21.26
     - +1.53
     - +7.2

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
     - 1.88
     - 1.75
     - +0.13
     - +7.3
   * - A capacitance fall
     - one value
     - 1.88
     - 1.62
     - +0.25
     - +15.5
