# Node capacitance cases

Hand-written netlists for `tests/test_nodecap.py`. Values are in farads and sizes in um, as Magic writes them.

| file | subcircuit | what it holds | expected |
| --- | --- | --- | --- |
| `wiring_c.spice` | wiring_c | s on five capacitors (one over a continuation line, one written 0.5f) and two capacitors elsewhere | 1.265 fF on s |
| `wiring_rc.spice` | wiring_rc | s1 in three pieces joined by resistors, a capacitor between two of its pieces, and nets named s10, s1_b and sb1 | 1.150 fF on s1, 1.500 fF on sb1, 0.700 fF between them |
| `hold_cell.spice` | hold_1 | n follows D through two inverters, nb is its inverse, and n drives the gate of a 1 um nfet | 0.260 fF of wiring on n, 0.350 fF on nb |
| `devices.spice` | devices | g on one nfet gate of 1 um by 0.15 um, z on one drain of 1 um2, and n on drains and sources in both orientations | compared with a hand calculation and an ac run |
| `garbled_capacitor.spice` | garbled | a capacitor whose value is not a number | fails |
| `short_capacitor.spice` | garbled | a capacitor without a value | fails |
| `loose_piece.spice` | loose | a piece named s__t1 that no resistor joins to s | fails |
| `fingers.spice` | fingers | a transistor written with m=2 | fails |
| `mosfet_card.spice` | mosfet | an M card | fails |

In `devices.spice` the devices on n carry nrd=0 and nrs=0. With the kit's default source and drain squares, the model puts about 200 ohm in series with the diffusion, and the on devices' channel conductance then takes up to 1.4% of the ac current away from their junctions. The instance values leave that resistance out, so the ac comparison does too.
