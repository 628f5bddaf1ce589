# Reference comparison cases

Hand-written inputs for `tests/test_reference.py`. None of the numbers are measured.

| file | what it holds |
| --- | --- |
| `small.lib` | a Liberty in the kit's layout with 2 by 2 tables: a cell before `sky130_fd_sc_hd__dfxtp_1`, the flop's delay, setup and hold tables, `sky130_fd_sc_hd__inv_1` with its delay, energy and pin capacitance, and a cell after them |
| `charz/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/*.json` | our five job results for the same index values, in the format that `uxsf.charz` writes |
| `charz/tt_025C_1v80/sky130_fd_sc_hd__inv_1/*.json` | our delay and static results of the inverter, a few picoseconds, femtojoules or tenths of a femtofarad from the kit's |
| `garbled.json` | a setup_fall result cut off in the middle |

The tests make the faulty Liberty files from `small.lib` by one text replacement each, so that every case differs from it in exactly one place.
