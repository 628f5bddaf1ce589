# Rail resistance cases

Hand-written netlists for `tests/test_rails.py`, in the form of an rc extraction: each rail is placed in pieces named `VPWR__*` and `VGND__*` and joined to its port by resistors. Resistances are in ohm.

| file | what it holds | expected |
| --- | --- | --- |
| `series_parallel.spice` | VPWR to the source of X0 through 120 and 180 ohm in series, with the drain of X1 between them. VGND to the source of X2 through 300 ohm and 0.6k in parallel, and the source of X3 on the port itself. | VPWR worst 300 (X0), median 210. VGND worst 200 (X2), median 100. |
| `bridge.spice` | VPWR to the source of X0 through a bridge (see below) | 140 |
| `two_sources.spice` | sources of X0 and X1 on VGND at 250 and 50 ohm, the far one written first | worst is X0 in either order of the device lines |
| `no_port.spice` | VPWR pieces, but no VPWR on the `.subckt` line | fails |
| `short_resistor.spice` | a resistor without a value | fails |
| `garbled_resistor.spice` | a resistor of `1.8e2x` | fails |
| `zero_resistor.spice` | a resistor of 0 ohm | fails |
| `loose_piece.spice` | the source of X1 on `VPWR__t1`, which no resistor joins to VPWR | fails |
| `c_only.spice` | an inverter as a C-only extraction leaves it, with every terminal on the ports | fails as not an rc netlist |
| `no_terminals.spice` | resistors on VPWR, but only a gate on them | fails |

The bridge has 100 ohm from VPWR to `n0`, 200 ohm from VPWR to `n1`, 200 ohm from `n0` to `t0`, 100 ohm from `n1` to `t0` and 100 ohm across from `n0` to `n1`. Every single path from VPWR to `t0` sums to 300 ohm, and the two arms in parallel without the cross resistor give 150 ohm. To get the real value we turn the delta of VPWR, `n0` and `n1` (100, 200 and 100 ohm, 400 in all) into a star of 50 ohm at VPWR, 25 ohm at `n0` and 50 ohm at `n1`. That leaves 50 + (25 + 200) || (50 + 100) = 50 + 90 = 140 ohm.
