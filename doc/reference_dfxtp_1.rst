.. Written by python -m uxsf.views.reference (make reference)
   from build/charz and the kit's Liberty.

Reference: sky130_fd_sc_hd__dfxtp_1
===================================

We run the kit's sky130_fd_sc_hd__dfxtp_1 through our own characterisation, on signoff's
extraction of the kit's layout, and set the results against the kit's own Liberty
(sky130_fd_sc_hd__CORNER.lib). Entries are compared only where both libraries have the
same index values, so no interpolation is involved. A difference is ours minus the
kit's, and the percentage is taken of the kit's value.

Setup and hold are the D rise and D fall tables of setup_rising and hold_rising against
CLK. In both libraries index_1 is the CLK slew and index_2 the D slew.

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
   * - clock-to-Q rise
     - 0.0531 ns, 3.43 fF
     - 312.4
     - 307.0
     - +5.3
     - +1.7
   * - clock-to-Q rise
     - 0.0231 ns, 162 fF (greatest of 49)
     - 1472.6
     - 1313.7
     - +158.9
     - +12.1
   * - clock-to-Q rise
     - 0.0231 ns, 9 fF (median of 49)
     - 343.7
     - 332.7
     - +11.0
     - +3.3
   * - clock-to-Q fall
     - 0.0531 ns, 3.43 fF
     - 318.9
     - 297.2
     - +21.8
     - +7.3
   * - clock-to-Q fall
     - 1.5 ns, 162 fF (greatest of 49)
     - 1032.6
     - 1055.4
     - -22.7
     - -2.2
   * - clock-to-Q fall
     - 0.282 ns, 0.5 fF (median of 49)
     - 371.6
     - 353.9
     - +17.7
     - +5.0
   * - Q slew rise
     - 0.0531 ns, 3.43 fF
     - 53.9
     - 47.5
     - +6.4
     - +13.6
   * - Q slew rise
     - 1.5 ns, 162 fF (greatest of 49)
     - 1716.3
     - 1492.0
     - +224.3
     - +15.0
   * - Q slew rise
     - 0.122 ns, 9 fF (median of 49)
     - 111.3
     - 96.4
     - +14.8
     - +15.4
   * - Q slew fall
     - 0.0531 ns, 3.43 fF
     - 30.8
     - 30.4
     - +0.4
     - +1.2
   * - Q slew fall
     - 0.122 ns, 162 fF (greatest of 49)
     - 692.6
     - 733.1
     - -40.5
     - -5.5
   * - Q slew fall
     - 0.651 ns, 0.5 fF (median of 49)
     - 18.5
     - 17.1
     - +1.4
     - +8.3
   * - setup, D rise
     - CLK 0.5 ns, D 0.5 ns
     - 98.0
     - 83.8
     - +14.2
     - +17.0
   * - setup, D rise
     - CLK 1.5 ns, D 0.01 ns (greatest of 9)
     - -6.0
     - -45.4
     - +39.4
     - +86.8
   * - setup, D rise
     - CLK 0.5 ns, D 0.01 ns (median of 9)
     - 0.0
     - -18.1
     - +18.1
     - +100.0
   * - setup, D fall
     - CLK 0.5 ns, D 0.5 ns
     - 225.0
     - 199.8
     - +25.2
     - +12.6
   * - setup, D fall
     - CLK 1.5 ns, D 1.5 ns (greatest of 9)
     - 476.0
     - 403.6
     - +72.4
     - +17.9
   * - setup, D fall
     - CLK 1.5 ns, D 0.01 ns (median of 9)
     - -61.0
     - -96.7
     - +35.7
     - +36.9
   * - hold, D rise
     - CLK 0.5 ns, D 0.5 ns
     - -63.0
     - -60.3
     - -2.7
     - -4.6
   * - hold, D rise
     - CLK 1.5 ns, D 0.01 ns (greatest of 9)
     - 26.0
     - 57.9
     - -31.9
     - -55.1
   * - hold, D rise
     - CLK 0.5 ns, D 0.01 ns (median of 9)
     - 25.0
     - 35.6
     - -10.6
     - -29.7
   * - hold, D fall
     - CLK 0.5 ns, D 0.5 ns
     - -142.0
     - -140.8
     - -1.2
     - -0.8
   * - hold, D fall
     - CLK 1.5 ns, D 1.5 ns (greatest of 9)
     - -367.0
     - -334.9
     - -32.1
     - -9.6
   * - hold, D fall
     - CLK 0.01 ns, D 0.01 ns (median of 9)
     - -35.0
     - -46.8
     - +11.8
     - +25.3

ss_100C_1v60
------------

At ss_100C_1v60 the kit uses other index series (CLK slews 0.01, 0.0282, 0.0794, 0.224,
0.63, 1.77, 5 ns, loads 0.5, 1.49, 4.42, 13.2, 39.1, 116, 346 fF and constraint slews
0.01, 2.5, 5 ns). Only the entries below have the same index values in both libraries.
The other entries at this corner are not compared because the index series differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - Entry
     - Ours (ps)
     - Kit (ps)
     - Difference (ps)
     - Difference (%)
   * - clock-to-Q rise
     - 0.01 ns, 0.5 fF
     - 455.0
     - 565.7
     - -110.7
     - -19.6
   * - clock-to-Q fall
     - 0.01 ns, 0.5 fF
     - 486.5
     - 523.4
     - -36.9
     - -7.0
   * - Q slew rise
     - 0.01 ns, 0.5 fF
     - 38.3
     - 41.6
     - -3.3
     - -7.9
   * - Q slew fall
     - 0.01 ns, 0.5 fF
     - 27.5
     - 30.5
     - -3.0
     - -9.9
   * - setup, D rise
     - CLK 0.01 ns, D 0.01 ns
     - 142.0
     - 122.8
     - +19.2
     - +15.6
   * - setup, D fall
     - CLK 0.01 ns, D 0.01 ns
     - 217.0
     - 260.2
     - -43.2
     - -16.6
   * - hold, D rise
     - CLK 0.01 ns, D 0.01 ns
     - -68.0
     - -67.6
     - -0.4
     - -0.6
   * - hold, D fall
     - CLK 0.01 ns, D 0.01 ns
     - -51.0
     - -96.9
     - +45.9
     - +47.4
