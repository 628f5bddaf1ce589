# Track cases

Hand-written LEF macros for `tests/test_tracks.py`. Every macro is 2.30 by 2.72 um, and its pin A has a single li1 rectangle. The pins sit around the track at y = 1.19, where an mcon needs y 1.105 to 1.275.

| file | macro | pin A on li1 | other met1 | tracks |
| --- | --- | --- | --- | --- |
| `width.lef` | `narrow` | 0.16 wide | none | none |
| `width.lef` | `exact` | 0.17 wide | none | 1.19 |
| `edge.lef` | `edge` | y 0.765 to 1.275 | VGND rail, an OBS strap at x 2.00 | 0.85, 1.19 |
| `spacing.lef` | `above_near` | 0.57 wide | OBS bar 0.13 above the pad | none |
| `spacing.lef` | `above_clear` | 0.57 wide | OBS bar 0.14 above the pad | 1.19 |
| `spacing.lef` | `beside_near` | 0.17 square | OBS 0.13 right of the rotated pad | none |
| `spacing.lef` | `beside_clear` | 0.17 square | OBS 0.14 right of the rotated pad | 1.19 |
| `spacing.lef` | `corner_near` | 0.17 square | OBS 0.09 right and 0.10 above the pad | none |
| `spacing.lef` | `corner_clear` | 0.17 square | OBS 0.10 right and 0.10 above the pad | 1.19 |
| `spacing.lef` | `own` | 0.17 square | A's own met1, as in `above_near` | 1.19 |
| `spacing.lef` | `other_pin` | 0.17 square | pin B's met1, as in `above_near` | none |

Distances are from the plain L1M1_PR pad (0.29 wide, 0.23 tall) unless the rotated one (0.23 by 0.29) is named. The bars above span every x that the pad can take, and the rotated pad reaches 0.03 nearer to them. The `beside` pair is kept only by the rotated pad, which is 0.03 further from the strap than the plain one. In `corner_near` the rotated pad's corner is 0.139 from the obstruction, so neither pad clears it, while in `corner_clear` the plain pad's corner is 0.141 away.

`garbled.lef` is `edge.lef` with one coordinate dropped from the RECT of pin A. The tests make the unterminated PIN, OBS and MACRO by deleting one END line of `edge.lef`.
