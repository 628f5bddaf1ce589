# Layout cases

Hand-made layouts with a known DRC result, used by `tests/test_magic_driver.py`.

| file | cell | DRC in the tapped row |
| --- | --- | --- |
| `li_spacing.mag` | 3 sites (1.38 um) | li.3 only |

`li_spacing.mag` was written from `uxsf.layout.new_cell("li_spacing", 3)` plus two li1 rectangles at x 0.30 to 0.55 and 0.67 to 0.92, both from y 1.10 to 1.60. The 0.12 um gap between them is under the 0.17 um that li.3 needs, and nothing else in the cell comes near them. We keep it as fixed text so that a change in `new_cell` does not quietly move the case. The clean twin with a 0.17 um gap is drawn by the test itself.
