# Layout cases

Hand-made layouts with known DRC results, used by `tests/test_magic_driver.py`.

| file | cell | expected DRC in the tapped row |
| --- | --- | --- |
| `li_spacing.mag` | 3 sites (1.38 um) | li.3 only |

`li_spacing.mag` was written from `uxsf.layout.new_cell("li_spacing", 3)` plus two li1 rectangles, x 0.30 to 0.55 and 0.67 to 0.92, y 1.10 to 1.60. The 0.12 um gap between them is under the 0.17 um that li.3 asks for, and nothing else in the cell is near them. The test draws a clean twin with a 0.17 um gap itself.

The file is kept as text on purpose, so a change in `new_cell` does not move the case. If the row template changes enough that the case no longer matches the kit rows, it has to be regenerated the same way.
