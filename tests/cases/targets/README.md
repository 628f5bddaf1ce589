# Library target cases

Hand-written Liberty files for `tests/test_targets.py`. None of the numbers are measured. Each file holds one cell, ux_dff_tg_1, with the header templates and index values of our own Liberty and only the groups that the targets read.

`inside.lib` meets every target just so, against the kit's sky130_fd_sc_hd__dfxtp_1 at tt: hold 0 ps for D rise and D fall, 2.00 fF on D, Q slews at 1.20 times the kit's, and setup plus clock-to-Q equal to the kit's sums (split differently from the kit's, and for D fall so that the sum in floating point comes out one ulp over the kit's). Every entry other than the quoted ones is 9 ns, so a check that reads the wrong entry misses.

Each `NAME_past.lib` is `inside.lib` with one number changed (and its own first comment line and library name), so it misses target NAME alone:

| file | change |
| --- | --- |
| `hold_rise_past.lib` | hold, D rise, 1 ps |
| `hold_fall_past.lib` | hold, D fall, 1 ps |
| `d_cap_past.lib` | capacitance 2.01 fF |
| `q_slew_rise_past.lib` | Q rise slew 1.21 times the kit's |
| `q_slew_fall_past.lib` | Q fall slew 1.21 times the kit's |
| `d_to_q_rise_past.lib` | setup for D rise 1 ps longer |
| `d_to_q_fall_past.lib` | clock-to-Q fall 1 ps longer |

The tests make the other faulty inputs from `inside.lib` by one text change each: the three capacitances in every order, a missing hold group, a missing delay table, an index without the quoted entry, and garbled numbers.
