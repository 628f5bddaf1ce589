# Routed block cases

Hand-written DEFs for `tests/test_block.py`, which checks that a routed block holds every row cell of `cells.toml`. The placements are only there to make the DEFs readable by openroad, which the test uses to turn `complete.def` and `no_sync.def` into databases.

| file | contents | check |
| --- | --- | --- |
| `cells.toml` | the four row cells, as in `signoff/uxsyncflop.toml` | |
| `complete.def` | one instance of each row cell and two kit taps, the synchroniser's component written over two lines | passes |
| `no_sync.def` | `complete.def` without `ux_sync2_1` | fails, naming `ux_sync2_1` |
| `truncated.def` | `complete.def` cut off in the middle of its COMPONENTS section | fails |
