# uxsyncflop

uxsyncflop is a SKY130 standard-cell library of clock-domain-crossing flip-flops and
synchronisers. The cells sit in a sky130_fd_sc_hd row (unithd site, 2.72 um high) next to
the kit's own cells. Every cell is generated from Python as Magic `.mag` text, checked by
Magic in batch, streamed to GDS and signed off by `signoff`.

| Cell | Function | Status |
|---|---|---|
| ux_dff_tg_1 | Q <= D, transmission-gate master-slave | built |
| ux_clkbuf_4 | X = A, balanced clock buffer, drive 4 | built |
| ux_dff_hard_1 | Q <= D, hardened slave loop | built |
| ux_sync2_1 | Q <= D two edges later | built |
| ux_dff_c2mos_1 | Q <= D, C2MOS master-slave | built |
| ux_dff_hard_2 | Q <= D, hardened, drive 2 | planned |
| ux_sync3_1 | Q <= D three edges later | planned |
| ux_syncr2_1 | two-stage synchroniser with asynchronous RESET_B | planned |
| ux_inv_1 | Y = !A | built |
| ux_buf_2 | X = A, drive 2 | built |

Every flop captures on the rising edge of CLK. Pin names follow sky130_fd_sc_hd.

## Set-up

On a fresh machine, from the top of the repository:

```
make
make test
```

`make` creates the Python venv in `.venv` with the pinned packages, then builds every
cell into `build/mag`, `build/gds` and `build/lef` and runs Magic's full DRC on each,
then the front-end rules of the kit's KLayout deck `sky130A.lydrc` on each GDS.
It then extracts each cell with `signoff extract`, takes the committed characterisation
result of each table, cell and corner whose inputs are unchanged and runs ngspice for the
others at tt_025C_1v80 and ss_100C_1v60 (one make job a table, cell and corner, run with
`-j$(nproc)`; see Characterisation results below), and writes the Liberty of each corner
to `build/lib`.
Last, `make block` places and routes the block `block/gray_ptr` with
OpenROAD-flow-scripts (from `FLOW_HOME`, default `/opt/orfs/flow`) on the sky130hd
platform, with our cells beside the kit's. The flow works in `build/block/flow`, and the
step fails unless the routed database holds every row cell of the library and the routed
GDS is clean in the same front-end rules of `sky130A.lydrc`. The routed database and GDS
are copied to `build/block`, where `signoff run` reads them.
`make test` runs pytest and `signoff run signoff/uxsyncflop.toml` side by side on what
`make` built, and does not rebuild it. It fails if either fails. The output of
`signoff run` is also written to `build/signoff.log`, and pytest's output goes to
`build/pytest.log` and is printed after signoff's.

`make quicklook` runs the metastability benches (`python -m uxsf.meta`) of every built
flop and synchroniser, the kit's sky130_fd_sc_hd__dfxtp_1 and ux_clkbuf_4 through
`signoff sim` at both corners and prints tau, tau_slave, T0, the rise and fall balance
and the synchroniser's skew. `make reference` characterises the
kit's dfxtp_1, inv_1 and buf_2 with our own jobs and writes `doc/reference_dfxtp_1.rst`,
`doc/reference_inv_1.rst` and `doc/reference_buf_2.rst`, which set the results beside the
kit's Liberty, and `python -m uxsf.views.reference --pairs` then prints ux_dff_c2mos_1,
ux_inv_1 and ux_buf_2 beside the kit's cells. Neither is part of `make` or `make test`.
`python -m uxsf.views.targets` prints the plan's library targets (hold, D capacitance,
Q slew, setup plus clock-to-Q) of every flop and synchroniser from `lib/` beside the
kit's dfxtp_1, and `python -m uxsf.meta.nodecap CELL NETLIST NODE...` gives the
capacitance on the slave nodes of an extracted netlist. `python -m uxsf.views.tracks`
counts the met1 tracks that reach each signal pin of the committed LEF beside the kit's
cell of the same function, `python -m uxsf.views.access` runs OpenROAD's pin access on
one placed instance of each cell and the kit's, a signal pin at a time, and prints the
access points that it finds, `python -m uxsf.layout.cuts build/gds/CELL.gds` lists licon
columns that hold fewer cuts than fit and rail sites without an mcon, and `make rails`
extracts every cell and the kit's dfxtp_1, clkbuf_4, inv_1 and buf_2 with rc parasitics into
`build/rails` and prints the resistance from VPWR and VGND to each drain and source.
`make views` copies the rebuilt LEF into `lef/`, the characterisation results into
`charz/` and the rebuilt Liberty into `lib/`, and regenerates the specify blocks of
`verilog/` from the typical Liberty. These are committed. Sign-off compares the
committed views with the rebuilt ones, so run it after a layout or characterisation
change and commit the result. `make clean` removes `build/`.

## Characterisation results

Every characterisation job (one table of one cell at one corner) has its result
committed in `charz/CORNER/CELL/JOB.json`, the same file that the job writes to
`build/charz`. Each result carries a key, the SHA-256 of the job's inputs, and the hash
of each input on its own, so that the job line can say which one changed.

| Input | What is hashed |
|---|---|
| netlist | `build/extracted/CELL.spice` as `signoff extract` wrote it, without its comment lines |
| job | the job's name (`delay`, `setup_rise`, ...) |
| corner | its name, process, vdd and temp |
| grid | the input slews, the cell's loads and the constraint slews |
| sources | every Python file under `uxsf/charz` and `uxsf/spice` |
| models | `sky130.lib.spice` and every file that the corner's section loads through `.include` and `.lib` |
| ngspice | the version line of the libngspice that the jobs load (`ngspice-45`) |
| requirements | `requirements.txt` |

`make` looks at every job. Where the committed key equals the present one, the committed
result is copied to `build/charz` and ngspice does not run. Where it differs, or no
result is committed, the job runs and writes its result with the new key. A committed
result that is not JSON, or has no key, a key that is not a SHA-256 or a missing
section, stops the build, with FRESH=1 too, rather than being run again.

So CI re-runs only the jobs whose key changed, and a CI run on an unchanged library runs
none. The Liberty is always written anew from `build/charz`, and the arcs check of
`signoff run` re-simulates the Liberty against the netlist in every run. A job whose key
matches is taken on trust from the commit. A result that a run has changed differs from
the committed one, and the `[[rebuilt]]` entry of `signoff/uxsyncflop.toml` then fails.
After a change to a cell, the characteriser, the models or ngspice, we run `make charz`,
then `make charz-views` (or `make views`), which copies the built results into `charz/`
after checking that each key is the present one, and commit `charz/`.

`make charz FRESH=1` runs every job whatever its key. The jobs run one ngspice thread
each with fixed options, so two fresh runs of the same inputs give byte-identical files,
and a fresh run followed by `cmp` against `charz/` checks the committed results, for
example:

```
make -j5 charz FRESH=1
for f in build/charz/*/ux_*/*.json; do cmp $f ${f#build/}; done
```

## Tools

The build and sign-off need these on PATH, with the PDK under `PDK_ROOT` (default
`/opt/pdk`):

- Magic 8.3
- Netgen
- ngspice, with its shared library libngspice
- KLayout
- OpenROAD with OpenSTA, and OpenROAD-flow-scripts under `FLOW_HOME`
- Yosys
- the sky130A PDK
- `signoff`, the machine's sign-off command

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` (exit 0) means that everything that failed is listed in `signoff/pending`,
and those open items remain. `SIGNOFF FAIL` exits 1 and `SIGNOFF ERROR` exits 2.

## Python packages

Python 3.11, with these versions from `requirements.txt`:

| Package | Version |
|---|---|
| numpy | 2.4.6 |
| scipy | 1.17.1 |
| gdstk | 1.0.2 |
| klayout | 0.30.12 |
| pytest | 9.2.0 |
| liberty-parser | 0.0.29 |
| jinja2 | 3.1.6 |

The Makefile creates the venv with `python3`. Set `PYTHON3` to use another interpreter.

## Layout

| Path | Contents |
|---|---|
| uxsf/template.py | row template, layer table and device rules |
| uxsf/mag.py | `.mag` writer |
| uxsf/magic.py | Magic batch driver (DRC, GDS, extraction, LEF) |
| uxsf/kitdrc.py | the front-end rules of the kit's KLayout deck `sky130A.lydrc` on a GDS, poly.7 among them, which `sky130A_mr.drc`, the deck of signoff's drc, does not code |
| uxsf/layout/ | placement primitives: devices, islands, gates, contacts, routes |
| uxsf/cells/ | generators: the flop pieces (clock pair, core, slave loops), the synchroniser, the buffer |
| uxsf/spice/ | ngspice session through libngspice |
| uxsf/charz/ | characterisation jobs: delay and energy, capacitance and leakage, setup, hold, pulse width |
| uxsf/meta/ | metastability bench: balance point, tau and T0 fit, independent slope, rise and fall balance; the slave nodes' capacitance |
| uxsf/views/ | the comparison of dfxtp_1 by our characterisation with the kit's Liberty; the library targets read from our Liberty |
| uxsf/liberty.py, uxsf/templates/ | Liberty writer and its jinja2 template |
| uxsf/specify.py | specify blocks of the Verilog models, from the typical Liberty |
| cells/ | CDL schematics, written by hand |
| lef/ | committed LEF views |
| charz/ | committed characterisation results with their keys, one file a job |
| lib/ | committed Liberty, one file a corner |
| verilog/ | committed Verilog models with specify blocks |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite, its input cases, fixtures and fault patches |
| doc/ | design notes and review |

GDS, `.mag` files, extraction output and waveforms stay in `build/` and are never
committed.
