uxsyncflop design
=================

uxsyncflop cells drop into a sky130_fd_sc_hd row next to the kit's own cells. Each cell
is written by a Python generator as Magic ``.mag`` text, checked by Magic in batch,
streamed to GDS and judged by ``signoff run signoff/uxsyncflop.toml``. This page
describes the cells as they are built now: ux_dff_tg_1, ux_clkbuf_4, ux_dff_hard_1,
ux_sync2_1, ux_dff_c2mos_1, ux_inv_1 and ux_buf_2.

Row template
------------

Every number of the row lives in ``uxsf/template.py``, and the generators read it from
there. The values match the kit's cells, so our cells abut them in every flip.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - site
     - unithd, 0.46 x 2.72 um
   * - rails
     - met1 0.48 um wide and li1 0.17 um wide on y = 0 and y = 2.72, with an mcon in
       every site at x = 0.145 + 0.46 n
   * - nwell
     - x from -0.19 to W + 0.19, y from 1.305 to 2.91
   * - implants
     - nsdm y -0.19 to 1.015, psdm y 1.355 to 2.91, hvtp y 1.25 to 2.72, all full
       width, given to Magic as MASKHINTS_NSDM, MASKHINTS_PSDM and MASKHINTS_HVTP
   * - pwell
     - drawn from y = 0.105 to 1.015 to carry the VNB label
   * - lvt band
     - lvt nfet gates between y = 0.37 and 0.89 and at least 0.37 um from a side
       edge (``check_lvt_gate``)
   * - hvtp hole
     - spacing, island span and far spacing add up to 0.74 um or more
       (``check_hvtp_hole``)
   * - pins
     - li1, labelled as ports in the top cell and numbered in name order, as in the
       CDL

Magic writes nsdm, psdm, hvtp, npc and areaid.sc itself when it streams GDS, so the
``.mag`` holds only the drawn layers, the mask hints and FIXED_BBOX. The standard-cell
device types (scnmos, scpmoshvt) bring areaid.sc and the relaxed standard-cell rules.

How a cell is generated
-----------------------

A generator places columns along the row. A contact column has licon cuts in the n and
p diffusions and li1 over them. A gate column has poly from the n diffusion to the p
diffusion, or two separate halves where the n and p gates are on different nets.
``uxsf/layout`` provides the pieces:

* ``new_cell`` draws rails, wells, implant hints and the supply ports.
* ``Row`` draws a diffusion strip, its devices and contact columns. A wide column
  takes its li1 enclosure at the sides so the li1 ends flush with the cuts and clears
  the li1 rail by 0.17 um.
* ``poly_contact``, ``mcon``, ``li`` and ``met1_path`` join the nets.
* ``cut_hvtp`` redraws the hvtp hint with holes over svt loop devices.

The flops share ``uxsf/cells/flop.py``. It draws the front inverters (CLK and D), a
core (the master and slave latches) and the back inverters (CKB and the output) at a
given x, so ux_dff_tg_1 and ux_dff_hard_1 differ only in the slave loop that the core is
given, and ux_sync2_1 places two hard cores after a shared clock pair
(``uxsf/cells/sync.py``).

``uxsf/mag.py`` writes the result plane by plane. Contacts cut holes in the li1 and met1
around them and devices cut the diffusion and poly, because Magic keeps each as its own
tile type and would otherwise repaint them.

``python -m uxsf.build`` (called by ``make``) runs one Magic process a cell, each in its
own folder under ``build/run``. The driver loads the cell, places it between two of the
kit's ``sky130_fd_sc_hd__tapvpwrvgnd_1`` cells, flattens the row and runs
``drc(full)``. It fails on a Tcl error, a non-zero exit, a missing end marker, a load
message that shows Magic read a broken file as an empty cell, a missing FIXED_BBOX, a
DRC line it cannot read and any DRC error. It then writes ``build/gds/CELL.gds`` and
``build/lef/CELL.lef``. The committed LEF in ``lef/`` is copied from there by
``make views`` and must equal the rebuilt one.

Last, ``uxsf/kitdrc.py`` runs the front-end rules of the kit's KLayout deck
``sky130A.lydrc`` on the GDS, from a copy of the deck in the run folder with that group
switched on and the back-end and grid groups off, and the build fails on any item, on a
KLayout error and on a report that it cannot read or that lacks poly.7. ``make block``
runs the same rules on the routed GDS. They hold poly.7 (diffusion 0.25 um past a gate),
which neither of the other checks makes for our pull-ups: signoff's drc runs the kit's
``sky130A_mr.drc``, which does not code poly.7, and Magic's poly.7 rules in the kit's
``sky130A.tech`` name neither the hvt pfets (``scpfethvt``, ``pfethvt``) nor the lvt
nfets (``nfetlvt``).

Characterisation and LVS use the netlist that ``signoff extract`` writes from the GDS.
The CDL files in ``cells/`` are written by hand and list devices by their full kit
names.

ux_clkbuf_4
-----------

Two inverters, the second with four fingers, in 7 sites (3.22 um). The output nfets
are wider than the first stage's so that the hvt pull-ups and the nfets give nearly the
same delay at both corners.

.. list-table::
   :header-rows: 1

   * - Device
     - Net
     - W (um)
     - Model
   * - MN0, MP0
     - A to AB
     - 0.42, 1.0
     - nfet_01v8, pfet_01v8_hvt
   * - MN1, MP1 (m = 4)
     - AB to X
     - 0.60, 1.0
     - nfet_01v8, pfet_01v8_hvt

The four output gates are tied by a horizontal poly bar in the channel, with its
contact over the middle rail column. AB leaves the first stage's contact column on met1
at y = 1.87 and drops to that contact. The two X columns are joined on met1 at
y = 2.21, above AB, so the rail column between them is free of li1 from the bar's
contact up and carries all three p cuts. A sits on li1 between the first gate and the
rail column, from y = 0.765 to 1.325, where it reaches the met1 tracks at y = 0.85 and
1.19 as the kit's A does. The rail column beside it keeps its n cut at the bottom of
the diffusion and its p cuts from y = 1.585 up to leave room for it. The 0.60 um output
nfets take two cuts in every column.

ux_inv_1 and ux_buf_2
---------------------

ux_inv_1 (Y = !A, 3 sites) and ux_buf_2 (X = A, drive 2, 4 sites) are the combinational
cells that a user places around a synchroniser. Both come from ``uxsf/cells/gates.py``
and are sized for equal rise and fall, as ux_clkbuf_4 is.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices (W in um, nfet / hvt pfet)
     - Kit's cell of the same function
   * - ux_inv_1
     - 0.42 / two fingers of 0.68
     - inv_1: 0.65 / 1.0
   * - ux_buf_2
     - 0.42 / 1.0, then two fingers of 0.42 / 1.0
     - buf_2: 0.42 / 0.64, then two fingers of 0.65 / 1.0

An hvt pfet carries about a third of an nfet's current per um, so the inverter's
pull-up is about three times its pull-down. Two 0.68 um fingers put Y's rise a few
percent late at tt and a few percent early at ss, where the hvt pfet gains on the nfet.
The buffer's two stages have the same ratio. X rises through the first stage's fall and
falls through its rise, so the two stages' late edges cancel where their delays are
equal, near 20 fF at tt. Below that X falls late and above it X rises late, by up to
about 15% and 22% at the ends of the table. A pfet finger taller than 1.0 um does not
fit the p row.

In ux_inv_1, Y is an li1 loop that joins the n drain and both p drains through a bar
across the channel at y = 0.85. The VGND cut sits low and the VPWR cuts high, so the bar
and A pass between them, and the cell uses no met1. In ux_buf_2, AB reaches the output
gates' poly bar on met1 at y = 1.87, as in ux_clkbuf_4. The bar's contact sits 0.08 um
from the right edge, so the generator draws its npc out to the edge along the kit's band
(y = 0.975 to 1.345) with MASKHINTS_NPC, which keeps npc.2 clean against the kit's
nand2_1 and dfxtp_1 in the abutment check.

ux_dff_tg_1
-----------

A static transmission-gate master-slave flop in 18 sites (8.28 um), rising edge. CLK
is inverted to CKB and again to CKP inside the cell. D reaches the master through an
inverter, as in the kit's dfxtp_1, so D sees only that inverter's gates and a D edge just
after CLK must pass the inverter before it reaches the closing pass gate. The master is
transparent while CLK is low and the slave while CLK is high. Each latch holds its state
with a clocked inverter. The master therefore holds the inverse of D, S carries Q's
level, and the output inverter hangs on SB.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices (W in um, nfet / hvt pfet)
   * - D inverter D to DB
     - 0.42 / 0.42
   * - clock inverters CLK to CKB, CKB to CKP
     - 0.42 / 0.64 each
   * - master pass gate DB to M
     - 0.42 / 0.42, n gate CKB, p gate CKP
   * - master inverter M to MB
     - 0.42 / 0.42
   * - master feedback MB to M
     - stacks of 0.42, clocked by CKP (n) and CKB (p)
   * - slave pass gate MB to S
     - 0.42 / 0.80, n gate CKP, p gate CKB
   * - slave inverter S to SB
     - 0.42 / 0.68
   * - slave feedback SB to S
     - stacks of 0.42, clocked by CKB (n) and CKP (p)
   * - output SB to Q
     - 0.65 / 1.0, as the kit's Q inverter

The layout is three diffusion chains side by side. The front chain holds the CLK
inverter and the D inverter on one rail column, and the D inverter's drain is the
master's input column, so the front and the latches share one diffusion. The latch chain
ends with the slave loop. The back chain holds the CKB inverter and the output inverter
on one rail column. Between the diffusions the channel carries three met1 tracks: CKB
at y = 0.93 from the master to the CKB inverter's gate, M and S at y = 1.36, and CKP at
y = 1.74 from the back to the master. In front of the master CKB runs at y = 0.80, under
the CLK and D pins, and rises to y = 0.93 at the master's first clock gate. SB reaches the output gate on met1 at y = 2.20.
Each latch has one straight split gate, whose n half sits on CKB and p half on CKP, and
one crossed split gate. The crossed gate's n half is joined in poly to the straight
gate's p half over the latch's contact column (M or S), and its p half drops to a
contact at y = 1.26 that reaches CKB on li1. MB and SB run back to their feedback gates
on li1 at y = 1.74 under the CKP track. The inner nodes M, MB, S, SB, CKB and CKP carry
labels, so they keep their names in the extracted netlist for the later benches.

Next to the 1.0 um output pfet the gap between the diffusions is 0.60 um, and a gate
contact fits there only at y = 1.165. The rail column between the CKB inverter and the
output inverter therefore keeps its cuts where both diffusions overlap (one n cut and
two p cuts), so that the two gate contacts beside it keep li1 space. CLK and D are
li1 pins on poly contacts at y = 1.40, each run on li1 from y = 1.105 to 1.615 so that
the met1 tracks at y = 1.19 and 1.53 reach it, as they reach the kit's CLK. Q's column
is widened on li1 to the right through the channel, where its track at y = 1.19 would
otherwise come too close to the output gate's met1 pad (Pin access).

ux_dff_hard_1
-------------

ux_dff_tg_1 with a hardened slave loop, in 22 sites (10.12 um). The front and back
inverters, the master, the slave pass gate and the clocked feedback devices keep the
sizes and device types of ux_dff_tg_1, except that the master inverter's pfet is 0.53 um
wide (Rise and fall balance). The slave's cross-coupled pair changes: its nfets are
nfet_01v8_lvt and its pfets pfet_01v8, each with two fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - Net
     - W (um) x fingers
     - Model
   * - MN10, MP10
     - S to SB (slave inverter)
     - 0.52 x 2, 0.60 x 2
     - nfet_01v8_lvt, pfet_01v8
   * - MN9, MP9
     - SB to N2 and P2 (feedback, in series with the clocked MN8 and MP8)
     - 0.52 x 2, 0.60 x 2
     - nfet_01v8_lvt, pfet_01v8

We took two fingers because, with one finger each, a schematic estimate did not reach
the 25 ps slave row at tt, while two fingers did, with little margin. A third lvt
finger bought nothing in the same estimate, because the output inverter's gate, the
pass pfet's drain and the wiring dominate the capacitance of S. On the extracted netlist
the metastability bench gives 31.4 ps at tt, over the row, and 56.4 ps at ss, under it
(Slave tau of the hard cells).

The loop sits in an island of its own between the latch and the back inverters. Its
columns, left to right, are SB, S gate, rail, SB gate, N2 and P2, SB gate, rail, S gate
and SB, so the two fingers of each device share a rail column and the feedback devices
share the N2 and P2 column in the middle. The island follows three placement rules,
and ``flop.check_hole`` and ``template.check_lvt_gate`` refuse a layout that breaks one:

* The lvt nfets lie in the lvt band (y from 0.37 to 0.89), so they are 0.52 um wide.
* The hvtp hint has a hole from 0.515 um left of the first lvt gate to 0.515 um right
  of the last one. Magic grows lvtn 0.18 um around the lvt gates, and lvtn must keep
  0.38 um from hvtp (lvtn.9), which starts at y = 1.25, only 0.18 um above lvtn. The
  hvt gates on either side, grown by 0.18 um, stay outside the hole, so Magic never
  closes it.
* The hole stops at y = 2.34, 0.38 um below the cell top, so an hvtp strip of full
  width remains above it. A hole that ran to the top met the hole of a cell mirrored
  above it at an offset and left necks and gaps under 0.38 um (hvtp.1 and hvtp.2 in
  signoff's abutment check). The svt pfets therefore end 0.18 um below the hole, at
  y = 2.16, and run from y = 1.56.

With the pfets low in the p region the island's channel is only 0.67 um high, so the
wiring differs from ux_dff_tg_1. The S and SB gates take their contacts at y = 1.24,
as high as the 0.235 um from a poly contact to the p diffusion allows, the S gates over
the rail columns and the SB gates over the N2 and P2 column. A li1 bus from y = 0.80 to
0.97 joins both SB columns with the SB gate contact. It runs under the gate contacts and
just above the n cuts of the rail and N2 columns, which keep to the bottom of the lvt
band, so the p columns above are free of li1 and take both cuts that fit in their
0.60 um. S runs on met1 at y = 1.24 from a drop just right of b10 into the island, and
N2 and P2 reach the island
on met1 at y = 0.50 and y = 2.20. SB leaves the island's last column on met1 at
y = 1.36 for the output gate. CKB drops to y = 0.84 over the island, to pass under the
S wire and over the N2 wire, and rises again before the CKB inverter's gate. CKP runs
back over the island at y = 1.74.

The plan hangs the output stage of a hardened cell on the slave through a minimum
inverter, so that the kit-size gate loads neither S nor SB. ux_dff_hard_1 has five
inverters outside its latches (CLK, CKB, D, the minimum one and the output), and a rail
column serves at most two, so one of them would need a diffusion chain of its own. That
arrangement needs 10.715 um of columns against the 9.85 um that 22 sites leave inside
the edge spacing, so the output inverter hangs on SB directly, as in ux_dff_tg_1, and
the minimum inverter is listed as missed (Slave tau of the hard cells).

ux_sync2_1
----------

Two hard cores share one clock pair, in 42 sites (19.32 um). The order is the clock
pair, the D inverter, stage 1, a minimum inverter, stage 2, and a minimum inverter with
the output inverter. The clock pair drives both stages, so each inverter has two fingers
(0.42 um nfets, 0.64 um hvt pfets). CLK drives both first fingers through a poly bar,
and CKB reaches the second pair's gates through met1. The D inverter (0.42 / 0.42 um)
shares the pair's right rail column and drains into stage 1's input column, as in the
flops. Stage 1 hands over through a minimum inverter on SB1 (0.42 / 0.42 um), whose
drain is stage 2's input column Q1, so Q1 has D's level and the inner stage drives only
stage 2's pass gate. Stage 2 drives Q through a minimum inverter on SB2 and the
0.65 / 1.0 um output inverter on one rail column, which is the hardened output stage of
the plan. The input buffer and the output stage are drawn once, ahead of stage 1 and
after stage 2. CKB and CKP run on met1 from the clock pair to stage 2's b10. CKB drops to
y = 0.84 from stage 1's b10 to stage 2's b1, to pass under stage 1's S wire and over its
N2 wire.

The cell is extracted with RC parasitics (``parasitics = "rc"`` in
signoff/uxsyncflop.toml), so the clock wires' resistance counts in the skew between
the stages. The bench probes these labelled nodes, which keep their names in the
extraction (``tests/test_netlist.py`` reads them back):

.. list-table::
   :header-rows: 1

   * - Node
     - Meaning
   * - Q1
     - stage 1's output through the minimum inverter, stage 2's input
   * - S1, SB1
     - stage 1's slave storage nodes
   * - M1, MB1, M2, MB2, S2, SB2
     - the other latch nodes of both stages
   * - CKB, CKP
     - the shared internal clocks

In the RC netlist every clocked gate ends on its own piece of CKB or CKP
(``ckb__*``, ``ckp__*``), which is where the skew between the stages is taken.

The RC netlist also carries the resistance of the supply nets, which is mostly the
licon cuts between the li1 columns and the diffusion (Rail resistance). The Liberty is
characterised on the full RC netlist, so it includes this cost, while the flops are
extracted with C only, so the comparison between ux_sync2_1 and the flops favours the
flops.

CLK is a li1 pin over the clock pair's left rail column, run from y = 1.105 to 1.615 to
reach the met1 tracks at y = 1.19 and 1.53. CKB and CKP cross the D gate on met1 at
y = 0.93 and 1.74, so no track between them keeps its spacing there, and D instead runs
on li1 over the whole D gate, from y = 0.425 to 2.295, where the tracks at y = 0.51 and
2.21 reach it. Q is drawn as in the flops.

ux_dff_c2mos_1
--------------

A static C2MOS master-slave flop, rising edge, in 18 sites (8.28 um). Both latches take
their input through a clocked inverter in place of the tg core's pass gate, and each
holds with a clocked keeper as in the tg core. D drives the master's clocked inverter
directly. Its data devices are the same 0.42 / 0.42 um gate pair as the tg core's D
inverter, so the D pin sees one gate pair in both clock states and needs no inverter of
its own. The master therefore holds the inverse of D as in the tg core, the slave takes
M, S carries Q's level and the output inverter hangs on SB. The labelled nodes (M, MB,
S, SB, CKB, CKP) have the levels of ux_dff_tg_1's, so the bench and the characterisation
read both cells the same way.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices (W in um, nfet / hvt pfet)
   * - clock inverters CLK to CKB, CKB to CKP
     - 0.42 / 0.64 each
   * - master clocked inverter D to M
     - stacks of 0.42 / 0.42, clocked by CKB (n) and CKP (p)
   * - master inverter M to MB
     - 0.42 / 0.42
   * - master keeper MB to M
     - stacks of 0.42, clocked by CKP (n) and CKB (p)
   * - slave clocked inverter M to S
     - stacks of 0.42 / 0.50, clocked by CKP (n) and CKB (p)
   * - slave inverter S to SB
     - 0.62 / 0.64
   * - slave keeper SB to S
     - stacks of 0.42, clocked by CKB (n) and CKP (p)
   * - output SB to Q
     - 0.65 / 1.0

The master's clocked inverter and the slave's keeper are on while CLK is low, and the
master's keeper and the slave's clocked inverter while CLK is high. Each of these pairs
sits either side of one rail column, so the two split clock gates beside that rail carry
the same nets. Their n halves are joined by a poly bar below the channel and their p
halves by one above it, and each rail has one low and one high clock pad. Nothing
crosses in poly, so stacked gates are 0.36 um apart where the tg core's crossed pair
needs 0.42 um. Each clocked stack therefore has its clock device on the rail side and
its data device at the output. We first drew the usual order, with the clock device at
the output and the tg core's crossed pair around M and S. It needed 20 sites, because the
crossed pair takes 0.84 um around each output column and D's pad must keep 0.21 um of
poly space from the master's clock pads at y = 0.93 and 1.74, which cannot move further
apart (licon.14 below, licon.9 with psdm.5a above).

With the clock device at the rail, the node between the two devices of an off stack is
left at the rail, and when the stack's data gate then opens, it shares its charge with
the held M or S. ``tests/test_c2mos_charge.py`` opens each of the four kinds of node
against the held level that it disturbs most, on the extracted netlist at tt, and holds
each step under a quarter of VDD. On the netlist of 81f5c65, M moved by 1 to 2 mV,
because D's own edge couples the other way through the data device's overlap
capacitance, and S by 25 mV (held low) and 42 mV (held high), well clear of the
threshold of the inverters that read it. Q did not move.

The layout is four diffusion chains: the output inverter (Q at the left edge), S's and
M's inverters, the latch strip, and the clock inverters (CLK at the right). M is drawn
twice in the latch strip, at the master's clocked inverter and at its keeper, joined on
met1. Each clock net has two met1 tracks, joined only through its own contact column in
the clock strip, so CKB and CKP cross without an li1 jumper. CLK and D are li1 pins run
from y = 1.105 to 1.615, and no met1 lies between y = 0.935 and 1.785 over them, so the
tracks at y = 1.19 and 1.53 reach both.

The slave's pull-ups set the balance. Q rises through the slave clocked inverter's two
series pfets into S, whose load is S's inverter, and falls through SB's pull-up into the
output gate. The series pfets are 0.50 um, the most that the rail's high clock pad
allows beside their diffusion, and S's inverter takes a 0.64 um pfet so that its gate
loads S less. The bench gives clock-to-Q of 422 / 409 ps at tt (3.2% apart) and a
master tau of 87.2 ps at tt against dfxtp_1's 67.9 ps, because M is two contact columns
joined on met1 across the latch strip (CI run on bbf2ca3, Metastability bench). At ss
the bench's D is not settled for this cell, and its settled clock-to-Q there is the ss
Liberty's (Rise and fall balance).

Area beside the kit
-------------------

The kit's cells are the yardstick. Their widths below are the SIZE lines of
sky130_fd_sc_hd.lef in the PDK, and ours are the committed LEF. Timing and energy are
compared under Characterisation below.

.. list-table::
   :header-rows: 1

   * - Our cell
     - Sites
     - Kit cell
     - Sites
   * - ux_dff_tg_1
     - 18
     - sky130_fd_sc_hd__dfxtp_1
     - 16
   * - ux_dff_hard_1
     - 22
     - sky130_fd_sc_hd__dfxtp_1
     - 16
   * - ux_sync2_1
     - 42
     - two sky130_fd_sc_hd__dfxtp_1
     - 32
   * - ux_clkbuf_4
     - 7
     - sky130_fd_sc_hd__clkbuf_4
     - 6
   * - ux_dff_c2mos_1
     - 18
     - sky130_fd_sc_hd__dfxtp_1
     - 16
   * - ux_inv_1
     - 3
     - sky130_fd_sc_hd__inv_1
     - 3
   * - ux_buf_2
     - 4
     - sky130_fd_sc_hd__buf_2
     - 4

The buffered-D core added no sites. Before drawing it we counted its columns against
the old layout of each cell, whose diffusion met the side edges 0.165 um (ux_dff_tg_1),
0.25 um (ux_dff_hard_1) and 0.385 um (ux_sync2_1) in from the edge, where abutment needs
0.135 um:

* The D inverter shares its rail column with the CLK inverter, and its drain is the
  master's input column. Its gate takes 0.62 um of the front chain, where the CKB
  inverter (0.57 um) and the 0.52 um diffusion break before the master used to be.
* The CKB inverter moves to the back, where it shares its rail column with the output
  inverter. That chain is 0.52 um longer than the old output chain.
* In ux_sync2_1 the clock pair moves to the front, where its right rail serves the D
  inverter, and the minimum inverter between the stages drains into stage 2's input
  column, so the met1 link over the clock pair and one diffusion break are gone.

The cores came out 0.05 um longer (ux_dff_tg_1 and ux_dff_hard_1) and 0.24 um shorter
(ux_sync2_1), leaving 0.14, 0.225 and 0.265 um at each side edge. The one thing that did
not fit is the minimum inverter ahead of the output of ux_dff_hard_1 (ux_dff_hard_1).

The core of ux_dff_hard_1 is 1.67 um longer than that of ux_dff_tg_1. Its loop island
has four gates where the tg loop has two, and the hvtp hole keeps the hvt gates on
either side at least 0.695 um from the lvt gates. ux_sync2_1 costs ten sites more than
two kit flops, with one clock pair for both stages and hardened slaves.

Pin access
----------

sky130hd routes met1 horizontally on tracks at y = 0.17 + 0.34 m um. We count a track as
reaching an li1 pin where an mcon centred on it fits inside one of the pin's LEF
rectangles and the via's met1 pad (L1M1_PR, 0.29 x 0.23 um, in either orientation) keeps
0.14 um from every other net's met1, corners measured straight across
(``python -m uxsf.views.tracks``). Counted that way, the kit's dfxtp_1 gives CLK 2, D 2
and Q 4, and its clkbuf_4 gives A 2 and X 3. Every signal pin of ours is held to the
kit's count by ``tests/test_tracks.py``.

.. list-table:: Tracks that reach each pin, from the committed LEF
   :header-rows: 1

   * - Cell
     - Pin
     - 93149c3
     - Now
     - Kit
   * - ux_dff_tg_1, ux_dff_hard_1
     - CLK
     - 0
     - 2 (1.19, 1.53)
     - 2 (1.19, 1.53)
   * - ux_dff_tg_1, ux_dff_hard_1
     - D
     - 0
     - 2 (1.19, 1.53)
     - 2 (0.85, 1.19)
   * - ux_sync2_1
     - CLK
     - 0
     - 2 (1.19, 1.53)
     - 2 (1.19, 1.53)
   * - ux_sync2_1
     - D
     - 0
     - 2 (0.51, 2.21)
     - 2 (0.85, 1.19)
   * - all three
     - Q
     - 3 (0.51, 1.87, 2.21)
     - 4 (0.51, 1.19, 1.87, 2.21)
     - 4 (0.51, 1.19, 1.87, 2.21)
   * - ux_clkbuf_4
     - A
     - 1 (1.19)
     - 2 (0.85, 1.19)
     - 2 (0.85, 1.19)
   * - ux_clkbuf_4
     - X
     - 4 (0.85, 1.19, 1.87, 2.21)
     - 4 (0.51, 1.19, 1.87, 2.21)
     - 3 (0.51, 1.19, 2.21)

Before this layout the CLK and D pins were poly-contact pads of 0.17 x 0.33 um, too
short for an mcon on any track, and the track at y = 1.19 under CKB at y = 0.93 would
not have kept its pad's spacing anyway. Now CKB runs at y = 0.80 in front of the
master, and the pads run on li1 from y = 1.105 to 1.615. Q lost its track at y = 1.19 to
the output gate's met1 pad 0.08 um away, until its channel li1 was widened to the right.

The router does not need an mcon wholly inside the pin. It adds the via's own li1, and
it found access on every pin before and after the change, also on the old pads, where
the routed block of 93149c3 has its vias on the tracks at y = 1.19 and 1.53, with the
via's li1 up to 0.13 um past the pad. ``python -m uxsf.views.access`` runs OpenROAD's
pin access on one placed instance of a cell with one signal pin on a net, and prints the
points that the router generated and found valid (all of them via points). Its counts
fell on some pins where ours rose (ux_dff_tg_1's CLK from 7 to 5 valid points) and rose
on others (ux_sync2_1's D from 1 to 3), and every pin of ours keeps at least three. The
figures below are from runs on the LEF built from 93149c3 and on the committed LEF of
bbf2ca3.

.. list-table:: Access points that OpenROAD generated / found valid
   :header-rows: 1

   * - Cell
     - CLK, 93149c3
     - CLK, now
     - D, 93149c3
     - D, now
     - Q, 93149c3
     - Q, now
   * - ux_dff_tg_1
     - 10 / 7
     - 5 / 5
     - 10 / 5
     - 6 / 3
     - 6 / 6
     - 6 / 6
   * - ux_dff_hard_1
     - 5 / 5
     - 5 / 5
     - 10 / 7
     - 5 / 5
     - 3 / 3
     - 6 / 6
   * - ux_sync2_1
     - 10 / 8
     - 5 / 5
     - 10 / 1
     - 22 / 3
     - 3 / 3
     - 6 / 6
   * - sky130_fd_sc_hd__dfxtp_1
     - 8 / 7
     -
     - 15 / 5
     -
     - 6 / 3
     -

ux_clkbuf_4 went from 10 / 5 to 6 / 3 on A and from 15 / 8 to 14 / 14 on X, where the
kit's clkbuf_4 gives 6 / 4 and 14 / 9.

Contacts and rail resistance
----------------------------

Magic's rc extraction charges about 585 ohm for a p-diffusion licon and 185 ohm for an
n-diffusion licon, so the cuts between a column's li1 and its diffusion, not the li1
itself, set most of the resistance from a rail to a source. Every source and drain
column therefore carries as many cuts as the kit's rules fit (licon.2, licon.5a and
licon.5c). A column with diffusion 0.06 um past its cuts on both sides needs only
0.04 um above and below, so a 0.60 um interior column takes two cuts. ``python -m
uxsf.layout.cuts`` reads a cell's GDS and lists every column that holds fewer cuts than
fit and every rail site without an mcon, and ``tests/test_cuts.py`` holds the four built
cells to none. On 93149c3 it found 3 short p columns in ux_dff_hard_1 and 6 in
ux_sync2_1 (the loop island's pfet columns, one cut above the SB bus where two fit), and
4 n and 2 p columns in ux_clkbuf_4. The kit's own cells leave room too: audited with
the 0.05 um from licon to gate that the kit's standard-cell rules allow, dfxtp_1 has 3
columns and clkbuf_4 has 5 that hold fewer cuts than fit.

Two faults keep every net connected and leave the C-only extraction as it was, so
signoff's drc and lvs pass them: one rail mcon of ux_clkbuf_4 removed
(``tests/faults/rail_mcon_removed.py``) and one of the two cuts of a VPWR column in the
loop island of ux_dff_hard_1 removed (``tests/faults/vpwr_licon_removed.py``). The cut
audit finds both, as a missing mcon in site 3 of VPWR and as a short column
(``tests/test_cuts.py``).

``make rails`` extracts every cell and the kit's dfxtp_1 and clkbuf_4 with rc parasitics
(through ``signoff extract``, as ux_sync2_1 is extracted for sign-off) into
``build/rails`` and solves the resistor network of each rail for the two-point
resistance from the port to every drain or source on it (``uxsf/rails.py``).
``tests/test_rails.py`` checks the
solve on hand-worked networks and compares the worst VPWR figure of ux_sync2_1 with an
ngspice run of the same resistors.

.. list-table:: Rail resistance in ohm, worst / median over the drains and sources on the rail
   :header-rows: 1

   * - Cell
     - VPWR, 93149c3
     - VPWR, now
     - VGND, 93149c3
     - VGND, now
   * - ux_dff_tg_1
     - 704 / 565
     - 704 / 565
     - 283 / 269
     - 283 / 269
   * - ux_dff_hard_1
     - 758 / 693
     - 747 / 412
     - 317 / 272
     - 310 / 273
   * - ux_sync2_1
     - 759 / 695
     - 746 / 443
     - 325 / 274
     - 325 / 271
   * - sky130_fd_sc_hd__dfxtp_1
     - 675 / 550
     -
     - 281 / 251
     -
   * - ux_clkbuf_4
     - 381 / 369
     - 285 / 275
     - 286 / 262
     - 280 / 167
   * - sky130_fd_sc_hd__clkbuf_4
     - 638 / 355
     -
     - 265 / 251
     -

The figures come from ``make rails`` on the builds of 93149c3 and bbf2ca3. In the hard
cells the island's pfets went from one cut for two fingers (757 ohm) to two, which takes
the median down by 250 to 280 ohm. The worst VPWR path of each cell runs through a
rail column of 0.42 um diffusion, which fits one cut: the slave inverter's pull-up in
ux_dff_tg_1 (0.80 um wide, on a 0.42 um rail column), and in both hard cells the master
inverter's 0.53 um pfet. Its gate sits 0.15 um right of its column (Rise and fall
balance), so 0.22 um of source diffusion lies between the gate and the cuts of the
shared rail column b5, where there was 0.07 um. ``make rails`` on the build of a9d6ca5,
before that move, gave 695 ohm for ux_dff_hard_1's worst VPWR (the master feedback's
pfet), 290 ohm for its worst VGND (now the master inverter's nfet, 310 ohm) and 730 ohm
for ux_sync2_1's worst VPWR (the minimum inverter between the stages). dfxtp_1's worst,
675 ohm, is a 0.42 um pfet too.

Rise and fall balance
---------------------

With D settled, clock-to-Q rise and fall follow the slave's path from the pass gate's
opening to Q, and the buffered-D core changed that path. Q now hangs on SB, so in
ux_dff_tg_1 the slave inverter drives the 1.65 um output gate, and its 0.42 um hvt
pfet made Q fall 17% late (bench on ef66e9b, tt and ss). It is now 0.62 / 0.80 um. In
ux_dff_hard_1 the loop's strong inverter drives SB, but S still rises from MB through
the pass gate, and Q rose 4.5% late at tt and 7.7% at ss. Its master inverter's pfet is
now 0.53 um. Its wider diffusion steps down into the channel and runs 0.25 um past the
gate on both sides (poly.7), and on the rail side it keeps 0.235 um from b4's MB contact
(licon.9 with psdm.5a, as Magic checks it). So the gate sits 0.15 um right of its column
b6, where its M contact stays, and MB's column b7 sits 0.025 um further out than in the tg
core (``flop.master_offset``).
Both sizes came from bench runs on copies of the extracted netlists with device widths
changed (not kept), and were then drawn. ux_sync2_1 needed no change, because its
stage 1 drives only stage 2's pass gate.

The bench (next section) takes the balance on the extracted netlist with 50 ps ramps
(20% to 80%) on CLK, D and A, 50% thresholds, 5 fF on Q and 20 fF on X. ux_sync2_1 is
read at stage 1's output Q1. D leads CLK by 583 ps. At ss that is within about 80 ps of
ux_dff_c2mos_1's setup time for a falling D (506 ps at 50 ps slews), so its ss figures
include setup push-out and are not the settled clock-to-Q. The ss Liberty gives the
settled values, with the fall earlier than the rise: 676 / 662 ps (2.0%), read
bilinearly between its entries at CLK slew 50 ps and 5 fF
(``lib/uxsyncflop__ss_100C_1v60.lib`` as committed in 8a037e6). The figures below come
from ``signoff run`` in the CI run on bbf2ca3.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 25 C
     - ss, 1.6 V, 100 C
   * - ux_dff_tg_1 tcq rise / fall
     - 339.5 / 351.3 ps (3.4%)
     - 549.6 / 566.6 ps (3.0%)
   * - ux_dff_hard_1 tcq rise / fall
     - 345.0 / 354.0 ps (2.6%)
     - 552.7 / 566.1 ps (2.4%)
   * - ux_dff_c2mos_1 tcq rise / fall
     - 422.0 / 408.7 ps (3.2%)
     - 687.0 / 692.4 ps (0.79%), D not settled
   * - ux_sync2_1 tcq rise / fall at Q1
     - 328.6 / 329.4 ps (0.25%)
     - 536.3 / 522.3 ps (2.6%)
   * - sky130_fd_sc_hd__dfxtp_1 tcq rise / fall
     - 322.4 / 324.7 ps (0.7%)
     - 523.0 / 537.3 ps (2.7%)
   * - ux_clkbuf_4 tpd rise / fall
     - 159.1 / 167.0 ps (4.89%)
     - 246.8 / 236.1 ps (4.45%)

All four flops meet the 5% row at both corners. ux_dff_tg_1's clock-to-Q grew by
about 35 ps, because Q is now two stages from S where it was one, and in the hard cells
the late fall of up to 60 ps is gone.

ux_clkbuf_4 meets the 5% row at tt by 0.11 point, which is hardly a margin. Its
mismatch changes sign between the corners, because the hvt pull-up loses more strength
than the nfet from tt to ss, so no single p to n ratio is balanced at both. The output
nfet width of 0.60 um puts the two corners on either side of zero. A trial layout with
0.65 um nfets, never committed, gave 2.5% at tt but 7.0% at ss on the old quick-look
deck, so a wider nfet trades the tt margin for an ss miss. A finer step (0.62 um) is the
next thing to try when the buffer is redrawn.

Slave tau of the hard cells
---------------------------

The bench (Metastability bench, Slave tau) measures the slave of every flop on the
extracted netlist. In the CI run on bbf2ca3 both hard cells meet their ss row of 60 ps and
miss their tt row of 25 ps. The last column is the CI run on 8ca5fcc, before the loop
island was rewired for its contacts (Contacts and rail resistance):

.. list-table::
   :header-rows: 1

   * - Cell
     - tau_slave, tt
     - tau_slave, ss
     - 8ca5fcc, tt / ss
   * - ux_dff_hard_1
     - 31.4 ps
     - 56.4 ps
     - 30.8 / 55.3 ps
   * - ux_sync2_1, stage 1
     - 30.5 ps
     - 54.5 ps
     - 31.2 / 56.4 ps
   * - ux_dff_tg_1
     - 72.2 ps
     - 188.7 ps
     - 72.6 / 189.6 ps
   * - sky130_fd_sc_hd__dfxtp_1
     - 67.8 ps
     - 176.1 ps
     - 67.8 / 176.1 ps

The slave resolves at a rate set by the capacitance on both of its nodes, about
sqrt(C_S C_SB) / gm, so we measured both before and after the change with
``python -m uxsf.meta.nodecap`` at tt. It sums the extracted capacitors on every piece
of the node and takes each device's gate, junction and overlap capacitance from
ngspice's operating point, averaged over the slave holding 0 and 1. Before is the
extraction of 6ff4bdf, after that of 8ca5fcc:

.. list-table::
   :header-rows: 1

   * - Cell
     - C_S before / after
     - C_SB before / after
     - sqrt(C_S C_SB) before / after
   * - ux_dff_hard_1
     - 7.54 / 5.72 fF
     - 5.38 / 7.82 fF
     - 6.37 / 6.69 fF
   * - ux_sync2_1, stage 1
     - 7.83 / 5.72 fF
     - 5.47 / 6.80 fF
     - 6.54 / 6.24 fF
   * - ux_dff_tg_1
     - 5.62 / 4.24 fF
     - 2.68 / 5.68 fF
     - 3.88 / 4.91 fF

The rewired island of 3f8337f leaves ux_dff_hard_1 at 5.70 and 7.84 fF and stage 1 of
ux_sync2_1 at 5.69 and 6.81 fF (the same command on the netlists of the CI run on
9c4fd5c), within 0.02 fF of the figures above.

Moving the output inverter from S to SB moved its gate load across the loop and added
SB's wire to the output, so the product grew 5% in ux_dff_hard_1. Only ux_sync2_1, whose
stage 1 now hands over through a minimum inverter, got lighter. The plan puts a minimum
inverter between the slave and the kit-size output in every hardened cell, but in
ux_dff_hard_1 it does not fit (ux_dff_hard_1 above). We tried the other way to lighten
SB on a copy of the extracted netlist (not kept): a minimum output inverter on SB gave
28.5 ps at tt, still over the row, and Q rose 18% late, so the kit-size output stays.
The clocked feedback still pulls S up through a 0.42 um hvt pfet in series with the
loop's pfets. A probe of
issue 10 made that pfet svt and twice as wide and gained 3 ps at tt, so it is left for
a later core change, and the rows stay in ``signoff/pending``.

Metastability bench
-------------------

The bench gives the figures that a user picks a synchroniser by: the resolution
constant tau, T0, the slave's own constant tau_slave, the balance of rise and fall
clock-to-Q, and for a synchroniser the clock skew between its stages. It is one command,
``python -m uxsf.meta CELL``, which signoff runs at each corner as the [[bench]]
meta_CELL of ``signoff/uxsyncflop.toml``. The command includes signoff's
``$SIGNOFF_HEADER`` (models, temperature and vdd of the corner) and ``$SIGNOFF_NETLIST``
(signoff's own extraction of the cell) in its deck, works in ``$SIGNOFF_DIR`` and
prints its figures as ``name = number``. It runs one libngspice session with the models
loaded once and one thread, and every run differs from the others only in deck
parameters. The kit's sky130_fd_sc_hd__dfxtp_1, extracted by signoff from the kit's
layout, runs on the same bench as meta_hd_dfxtp_1, as the reference of the study.

CLK and D are straight ramps of 83.3 ps from rail to rail (50 ps from 20% to 80%), and
Q drives 5 fF. A first CLK pulse at 0.1 ns with D low clears Q. The tested edge starts at
1.2 ns, its 50% point at 1.242 ns, and CLK then stays high for a window of 3 ns, so that
even the slowest resolution settles. The offset dt is the time from D's 50% point to
CLK's, positive when D comes first. The steps of a flop are:

1. With D settled 0.5 ns before the edge, clock-to-Q rise is taken at the tested edge,
   and clock-to-Q fall at the next edge after D has fallen.
2. dt is bisected from -200 to 200 ps over 24 steps, to a bracket of 2.4e-17 s. A run
   captures when Q is above vdd/2 at the window's end. Both ends of the bracket are run
   first, and the bench fails unless the lower end leaves Q low and the upper end
   captures.
3. Clock-to-Q is taken at the bracket's capturing end plus 10^-k s, for k from 12 to 15 in
   half decades. It runs from CLK's 50% point to Q's last crossing of vdd/2 before the
   window ends, which must be a rising one.
4. tcq = a - tau ln(dt - dt0) is fitted to those seven points by least squares, with dt0
   as a third parameter that starts at the bisected balance and must stay short of the
   nearest point. A fit whose RMS residual is above 5% of tau gives no tau.
5. tau_check is the slope of clock-to-Q between the fitted dt0 + 10^-12.75 s and
   dt0 + 10^-14.25 s, two more runs that the fit did not use, and tau_agree_pct is
   ``|tau - tau_check| / tau`` in percent.
6. tau_slave is taken from the slave alone (next subsection).

A synchroniser is read at stage 1. Its output Q1 takes the place of Q in every step,
including the rise and fall balance of step 1, and its S1 and SB1 are the slave nodes,
because stage 2 samples a settled stage 1 and would hide tau. The load of 5 fF stays on
Q. The kit's dfxtp_1 has no labels inside, so the bench reads its extracted node names:
a_1059_315 is its slave node (the inverse of Q) and a_193_47 and a_27_47 are the
clocks of its slave pass gate.

Slave tau
~~~~~~~~~

While CLK is high the slave follows the master, so the growth of S after the edge is the
master's. To see the slave regenerate on its own, the bench gives CLK a short high pulse
as long as the cell's settled clock-to-Q (the mean of the two figures of step 1). Near
the master's balance the master is still hung when CLK falls, the slave closes on
whatever level the master has reached, and the slave resolves from there by itself.
The slave's own balance is the offset at which it closes exactly on its own switching
level. A run of this kind lasts 3 ns after CLK has fallen, and it counts as captured when
S is below vdd/2 at its end.

1. Starting from the middle of the master's final bracket, the offset steps out by
   decades, 1e-16 to 1e-11 s on both sides, until two neighbouring offsets leave the
   slave resolved different ways. In the CI run on e403394 the slave's balance lay
   between 7.7e-14 and 2.2e-12 s past the master's, far outside the master's bracket.
2. That decade is bisected over 12 steps.
3. The slave is isolated once CKP has fallen to 10% of vdd and CKB has risen to 90%
   (for a synchroniser, every clocked gate of stage 1 on the RC netlist). From then on
   the divergence ``|V(S)a - V(S)b|`` of the two runs at the ends of the final bracket
   is read on a 0.5 ps grid. If it is already 20 mV or more at isolation, or never
   reaches 400 mV by the window's end, the slave has shown no growth of its own, and
   tau_slave is the bound ``3 ns / ln(20) = 1001 ps``, above both rows.
4. Otherwise ``ln|V(S)a - V(S)b|`` is fitted with a straight line from its last sample
   under 20 mV to its first at or over 400 mV, and tau_slave is the inverse of the slope.

The divergence of two runs is used, and not ``S - SB`` of one, because the two
inverters of an intact slave switch at different levels. S and SB then hang some tens
of millivolts apart, and a fit of their difference would start part way up the curve.
The bench also prints which of the two runs moved further over the fitted stretch
(tau_slave_falling is 1 where the captured run, whose S falls, left first).

As an example, dfxtp_1 at tt in the CI run on e403394 settled with clock-to-Q of 322.4
and 324.7 ps, so CLK was high for 323.6 ps and fell with its 50% point at 1.565 ns. The
slave resolved the same way at 1e-16, 1e-15, 1e-14 and 1e-13 s either side of the
master's balance, and turned between 1e-13 and 1e-12 s past it. Twelve steps left a bracket of
2.2e-16 s, 4.07e-13 s past the master's balance. The slave's clocks had settled 247 ps
after CLK's 50% point, and the two runs were then 1.2 mV apart. Their divergence passed
20 mV 183 ps later and 400 mV 386 ps later, so tau_slave = 203 ps / ln(20) = 67.8 ps,
which is also what the fit gives (67.81 ps). Over that stretch S of the captured run
moved 328 mV and S of the other 53 mV, so the figure times mostly the captured run
falling. ``tests/test_meta.py`` checks it by hand with two plain batch decks: one at the
bracket's centre gives the balance level (0.78 V), and one 2.5e-16 s further on the
capturing side crosses 20 mV and 400 mV under that level. In a run of the test on
aa6abb6 the two crossings were 213.5 ps apart, 71.3 ps a neper against the bench's
67.8 ps, inside the test's 20%.

The pair times mostly the run that leaves first, and the two directions need not be
equally fast. In a probe of this issue (the bench with two more runs, each starting
about 8 mV from the balance level traced by the final bracket, not kept), S of
ux_dff_hard_1 at tt took 55 ps a neper to rise from 20 to 400 mV above its balance and
27 ps to fall, because the clocked feedback pulls S up through a 0.42 um hvt pfet in
series with the loop's pfets. dfxtp_1 rose at 65 ps and fell at 68 ps. Which end of the
final bracket leaves first depends on where the bracket lands, so tau_slave of
ux_dff_hard_1 moved between 26 and 29 ps at tt, and once 41 ps with 20 bisection steps,
over the versions of the bench that we ran while writing it. That probe's traced
balance level proved too fragile for the slow slaves at ss (ux_dff_tg_1 gave a falling
growth of 91 ps in one run and 184 ps in another), so the bench does not print the two
directions. The pair's figure is the plan's, and ``tests/test_slave.py`` lists the
weakness as an expected failure (test_bench_figure_covers_the_slower_direction).

Skew between stages
~~~~~~~~~~~~~~~~~~~

For a synchroniser, the bench reads the RC netlist that signoff extracts. Every
transistor whose gate lies on a piece of CKP or CKB (``ckp__*``, ``ckb__*``) belongs to the
stage whose latch nets (M, MB, S, SB of that stage) its drain or source touches, so the
input gate from Q1 to M2 counts for stage 2, and the clock pair itself counts for none.
In the balance run of step 1 each of these gate nodes is timed at vdd/2 on the rising
and on the falling edge of CLK. skew_ps is the greatest difference between a node of one
stage and a node of another, over both clocks and both edges. A device that touches the
latches of two stages stops the bench, and so do two stages whose gates sit on the same
set of nodes, as they would in a C-only netlist or the schematic, where the comparison
would read 0 ps.

In the CI run on e403394 the greatest skew of ux_sync2_1 was on CKP at CLK's falling
edge, 1.13 ps at both corners, against rows of 3 ps (tt) and 5 ps (ss). CKP at the
rising edge gave 1.07 and 1.05 ps, and CKB 0.72 to 0.93 ps. The skew hardly changes
between the corners, which fits a difference set by the wire's resistance and
capacitance between the stages rather than by the drive of the clock pair.

The bench is far tighter than characterisation: ``reltol=1e-6``, ``abstol=1e-15``,
``vntol=1e-9`` and ``chgtol=1e-18``, with a 1 ps print step and a 5 ps step limit. It
solves with KLU, as characterisation does. On the RC netlist of ux_sync2_1 a balance run
took 18 s with KLU and 54 s with ngspice's default solver in a timing run of this issue,
and clock-to-Q agreed to 0.0001 ps. In a
probe run while the bench was written, reltol 1e-5 left clock-to-Q of dfxtp_1 at tt
scattered by about 10 ps at 1e-14 and 1e-15 s, and its fit missed the 5% bound (7.2%).
The offsets are written to the deck with 17 digits, because the session's default of
six digits would round an offset of 1e-17 s away on a 1.2 ns edge.

T0 follows from the fit as T0 = exp(a / tau), with dt in seconds, so that
tcq = tau ln(T0 / (dt - dt0)). A D edge that arrives within T0 exp(-t / tau) of the
balance point, on the capturing side, leaves Q later than t after CLK. The bench measures
only that side. For an MTBF the window is commonly taken as the same on both sides of
balance, which doubles it.

As an example, dfxtp_1 at tt in the CI run on c4e0457 fitted tau = 67.81 ps and
T0 = 7.43e-10 s. At 1e-13 s past balance the fit gives
tcq = 67.81 ps x ln(7.43e-10 / 1e-13) = 604.5 ps, where the run at that point
measured 603.2 ps. A clock-to-Q of 1 ns is exceeded for D within
7.43e-10 s x exp(-1000 / 67.81) = 2.9e-16 s of balance on the capturing side.

A flop's bench is 54 to 60 transients and 238 to 269 ns of simulated time at a corner:
one balance run, the bracket's two ends, 24 bisection steps, seven sweep points, two
check points where the fit gives a tau, and 18 to 22 slave runs (six to ten in the
decade search and twelve bisection steps). The plan estimated about 50 transients of
3 ns. meta_ux_clkbuf_4 is two transients a corner, one for each edge of A at 20 fF, and
prints tpd_mismatch_pct. The run times are given under CI time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - tau_ps, t0_s
     - the fitted resolution constant and T0
   * - tau_check_ps, tau_agree_pct
     - the slope outside the fit, and its distance from tau
   * - dt0_ps, fit_rms_pct
     - the fitted balance offset, and the fit's RMS residual as a share of tau
   * - dt0_bisected_ps
     - the middle of the bisection's final bracket
   * - tau_slave_ps, tau_slave_fitted
     - the slave's own constant, and 1 where it was fitted, 0 where it is the bound
   * - tau_slave_falling
     - 1 where S of the captured run moved further over the fitted stretch
   * - skew_ps
     - the greatest clock skew between two stages of a synchroniser
   * - tcq_rise_ps, tcq_fall_ps
     - clock-to-Q with D settled
   * - tcq_mismatch_pct, tcq_fall_excess_pct
     - ``200 |fall - rise| / (fall + rise)``, and the same with its sign, positive when
       the fall is later
   * - tpd_rise_ps, tpd_fall_ps, tpd_mismatch_pct, tpd_fall_excess_pct
     - the same for a buffer

A fit that gives no tau leaves out tau_ps, t0_s, tau_check_ps, tau_agree_pct and dt0_ps
and keeps the rest, so signoff reports the rows that need tau as not measured while the
balance and slave rows are still judged. A slave with no growth of its own prints the
bound and does not stop the bench, because a stopped bench would catch no fault. A
failed simulation, a Q that is not cleared before the tested edge, a bracket that does
not hold the balance point, a sweep point that does not capture, a slave that resolves
the same way at every decade, a clock that never reaches its rail, and a synchroniser
whose stages cannot be told apart stop the bench with a non-zero exit. Each run's
offsets, captures, clock-to-Q and isolation time go to ``meta.json`` in the run folder.

The figures below come from ``signoff run`` in the CI run on bbf2ca3.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - tau
     - T0
     - tau_slave
     - tcq rise / fall
     - Skew
   * - ux_dff_tg_1
     - tt
     - 88.90 ps
     - 5.58e-10 s
     - 72.2 ps
     - 339.5 / 351.3 ps
     - -
   * - ux_dff_tg_1
     - ss
     - 265.1 ps
     - 1.18e-10 s
     - 188.7 ps
     - 549.6 / 566.6 ps
     - -
   * - ux_dff_c2mos_1
     - tt
     - 87.23 ps
     - 2.88e-09 s
     - 74.5 ps
     - 422.0 / 408.7 ps
     - -
   * - ux_dff_c2mos_1
     - ss
     - 262.9 ps
     - 3.85e-10 s
     - 186.1 ps
     - 687.0 / 692.4 ps, D not settled
     - -
   * - ux_dff_hard_1
     - tt
     - 83.62 ps
     - 4.51e-10 s
     - 31.4 ps
     - 345.0 / 354.0 ps
     - -
   * - ux_dff_hard_1
     - ss
     - 228.9 ps
     - 9.41e-11 s
     - 56.4 ps
     - 552.7 / 566.1 ps
     - -
   * - ux_sync2_1, stage 1
     - tt
     - 86.11 ps
     - 4.25e-10 s
     - 30.5 ps
     - 328.6 / 329.4 ps
     - 1.15 ps
   * - ux_sync2_1, stage 1
     - ss
     - 232.4 ps
     - 1.05e-10 s
     - 54.5 ps
     - 536.3 / 522.3 ps
     - 1.14 ps
   * - sky130_fd_sc_hd__dfxtp_1
     - tt
     - 67.89 ps
     - 7.37e-10 s
     - 67.8 ps
     - 322.4 / 324.7 ps
     - -
   * - sky130_fd_sc_hd__dfxtp_1
     - ss
     - 162.7 ps
     - 2.85e-10 s
     - 176.1 ps
     - 523.0 / 537.3 ps
     - -

tau_check was within 2.1% of tau for every cell at both corners (87.10 and 263.4 ps for
ux_dff_tg_1, 82.61 and 228.5 ps for ux_dff_hard_1, 87.83 and 263.0 ps for ux_dff_c2mos_1,
84.72 and 232.1 ps for ux_sync2_1),
and the fits' RMS residuals were 0.4 to 2.9% of tau. The fitted balance offsets are
52.90 and 101.98 ps for ux_dff_tg_1, 48.07 and 90.66 ps for ux_dff_hard_1 and 52.71 and
98.28 ps for stage 1 of ux_sync2_1, at tt and ss, against 43.48 and 90.59 ps for dfxtp_1.
The figures of dfxtp_1 agree with the plan's probe of the same method (about 70 ps at tt
and 168 ps at ss).

Before the buffered-D core none of our cells gave a tau, because clock-to-Q was not
log-linear over the fitted decades. The slope between neighbouring sweep points grew
from 58 to 80 ps at tt and from 158 to 247 ps at ss (CI run on e403394), the balance
lay with D 25 ps after CLK, and a probe showed the hung master's own growth slowing from
a 63 ps to a 91 ps time constant over 0.9 ns. With D behind an inverter the balance
moved to D about 50 ps before CLK, as in dfxtp_1, and the fits now hold. We have not
traced which part of the change straightened the curve. tau is still 23 to 31% over the
kit's at tt and 41 to 63% at ss, and over the stretch rows of 60 and 145 ps, which stay
in ``signoff/pending``.

``tests/test_meta.py`` holds the bench's tests. The fit returns tau within 2% on
synthetic curves that flatten at large offsets, carry noise at small ones or have dt0
5e-16 s away from the seed, and a residual just past 5% of tau fails, as do a bracket
that does not hold the balance point, a Q that resolves low, and missing or garbled
waveforms. Swapping the rise and fall edges of a synthetic run changes the sign of the
mismatch. On ngspice, the tau of dfxtp_1 at tt is compared within 10% with the slope
between two plain batch decks at 10^-13.25 and 10^-14.75 s past the fitted balance,
which neither the fit nor the check used, its tau_slave within 20% with the hand
estimate above, and its settled clock-to-Q and the delays of ux_clkbuf_4 within 0.5 ps
with plain decks.

``tests/test_slave.py`` covers the slave's fit on synthetic pairs of runs. Two runs
already 550 mV apart at isolation and two that never part print the bound, a pair whose
S and SB hang 40 mV apart is fitted to its set tau within 5% at S and at SB, a start
just under 20 mV is fitted and one just over is not, and so is a growth that reaches
400 mV just inside the window but not one just outside. The decade search finds a
balance 2e-17 to 5e-12 s either side of the master's and stops at the decade that holds
it, and a pair that leaves its balance together reads the faster direction. That last
point is the listed miss test_bench_figure_covers_the_slower_direction, kept as an
expected failure. ``tests/test_skew.py`` sorts the clocked gates of hand-written
netlists into stages, fails on stages that share a clock node (as in the schematic of
ux_sync2_1) and on a device between two stages, and finds the greatest skew whichever
stage is late. On ngspice it sets the skew of a balance run of ux_sync2_1 at tt
against the crossings of the same gate nodes that a plain batch deck measures with
``.meas``, within 0.1 ps. On ce2216a the bench read 1.13 ps and the plain deck gave
1.04 ps. That deck holds D low, while the bench's balance run captures a 1 and then a
0, so on the buffered-D core the two differed by 0.165 ps on d89e069 and the case
failed until the sync's edge clearance (0bde4ae) brought them within 0.1 ps again. A
second plain deck drives CLK and D with the bench's own edges and agrees within 0.1 ps
on both layouts. ``tests/test_probes.py`` finds every node that the bench reads in the
extractions of our flops, ux_sync2_1 and dfxtp_1.

Characterisation
----------------

The Liberty of every cell comes from our own ngspice runs on the netlist that
``signoff extract`` writes, so the figures hold for the same parasitics that sign-off
simulates. ``make`` runs the characterisation after the cells are built, and
``python -m uxsf.liberty CORNER`` writes ``build/lib/uxsyncflop__CORNER.lib`` through the
jinja2 template ``uxsf/templates/uxsyncflop.lib.j2``. ``make views`` copies the result to
``lib/``, where it is committed and held to the rebuilt file by signoff's rebuilt check.
Both corners of the specification are characterised: tt_025C_1v80 and ss_100C_1v60.

The job results are committed in ``charz/CORNER/CELL/JOB.json``, as the Liberty is, with
the key of their inputs. The key is the SHA-256 of eight hashes, each also stored in the
result: the extracted netlist without its comment lines, the job's name, the corner, the
grid of slews and loads, every source under ``uxsf/charz`` and ``uxsf/spice``, the model
files that the corner's ``.lib`` section loads (followed through ``.include`` and
``.lib``), the version line of the libngspice that the jobs load, and
``requirements.txt``. ``make`` looks at every job. Where the committed key is the present
one it copies the committed result into ``build/charz`` and runs nothing, and otherwise
it runs the job and prints which input changed. ``make charz FRESH=1`` runs every job. A
committed result that does not parse, lacks its key or a section, or whose key does not
match its stored hashes stops the build. The Liberty is always written anew from the
results. The rebuilt check of signoff holds the committed results equal to the ones in
``build/charz``, so a change that alters a result fails CI until the new results are
committed (``make views``), and signoff's arcs check re-simulates the Liberty against the
netlist in every run. The key leaves out a personal ``.spiceinit``, the Python version
and the libngspice build beyond its version line.

A job is one table of one cell at one corner, and each job is its own make target
(``build/charz/CORNER/CELL/JOB.json``), so ``make -j`` spreads the jobs over the cores.
A job runs one ngspice session through libngspice (``uxsf/spice``). The session loads
``libs.tech/combined/sky130.lib.spice`` once, which takes about 10 s, and then runs each
transient after ``alterparam`` and ``reset``. Each session has one thread and its own
folder under ``build/charz``. Every edge time and ramp of a deck is a parameter, so the
runs of a job differ only in parameters.

.. list-table::
   :header-rows: 1

   * - Job
     - Copies of the cell
     - Transients
     - Gives
   * - delay
     - 7, one a load
     - 7, one a slew row
     - cell_rise, cell_fall, rise_transition, fall_transition, internal power of the
       output and of CLK and D
   * - static
     - one a pin and side state, one a leakage state
     - 1, and one operating point
     - pin capacitances, leakage in every state
   * - setup_rise, setup_fall, hold_rise, hold_fall
     - 9, one a point of the 3 x 3 table
     - 11 or 12, a coarse walk and bisection, see below
     - setup_rising and hold_rising constraints
   * - pulse
     - 12, three slews for each of the high and the low pulse, each capturing a 1 and
       a 0
     - 11 or 12, a coarse walk and bisection
     - min_pulse_width of CLK

Thresholds follow sky130_fd_sc_hd: delays between 50% points and slews between 20% and
80%. Inputs are straight ramps, so a slew of 0.1 ns is a ramp of 0.167 ns from rail to
rail. The index series are the kit's: seven slews from 0.01 to 1.5 ns, seven loads from
0.5 fF to 0.162 pF for the flops (0.517 pF for ux_clkbuf_4), and 0.01, 0.5 and 1.5 ns
for the constraints. Every run uses ``reltol=1e-3``, ``trtol=1``, ``chgtol=1e-16`` and
KLU, with a 10 ps print step and a 100 ps step limit. Against a 1 ps step this moves a
40 ps output slew by 0.1 ps, and KLU factors the RC netlist of ux_sync2_1 three times
faster than the default solver. Until issue 8 the runs used ``reltol=1e-4``, and 1e-3
runs the jobs 1.5 to 1.7 times faster. Between the Liberty of b1c5bd8 and the one built
at 1e-3 by the CI run on 4812f95, over all four cells and both corners, no delay moved
by more than 1 ps, no slew by more than 3 ps (2% at most), no setup, hold or pulse
width by more than 4 ps and no energy by more than 0.3 fJ. The default ``chgtol`` would
have saved another third of a setup job, but on setup_rise of ux_dff_tg_1 at tt it
moved setup by up to 5 ps, and on the delay job of ux_sync2_1 it moved slews by up to
2.5%.

A measure that does not cross inside its window fails the job. No value is ever taken
from the last sample.

Delay, slew and energy
~~~~~~~~~~~~~~~~~~~~~~

One run covers one slew row. CLK and D share the row's slew, and each of the seven
copies drives one load from its own supply source. The deck starts every stage cleared
by ``.ic`` on the latch nodes, so no clock edge is spent on clearing. D rises, and the
output rises at the edge that brings it through the last stage. D then falls, the output
falls, and one more clock cycle moves nothing. ux_sync2_1 therefore needs one edge more
than a flop for each output edge.

The run's length follows its slew row. An output window holds the input ramp, the
previous row's greatest delay and five of its greatest output slews. The first row has
no row before it, so its windows are 20 ns. Three slews would be enough for the 80%
crossing, but the load is then still about 0.8% short of the rail, and at 0.5 pF that
missing charge is half of a buffer's own energy. Edges that move no output get the ramp
and 1.5 ns.

Energy in a window is the supply charge times VDD, less leakage over the window, taken
from the current before the first edge, when the deck is still at its operating point.
The output's rise energy also loses the charge that the load took in the window
(C times VDD times the output's swing), and a flop's output energy loses the clock's
own rise energy from the last cycle. CLK and D energies come from the copy with the
smallest load.

Setup, hold and pulse width
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The nine points of a 3 x 3 table are nine copies in one deck, each with its own CLK and
D sources, and they are bisected together, one transient a step
(``uxsf/charz/constraint.py``). Every copy drives the middle load of the delay tables,
3.43 fF. Each stage starts at the opposite of the value that the tested edge captures,
set by ``.ic``, and one fast clock pulse passes before the tested edge. The pulse gives
nodes that float while CLK is low, such as the stack between the clocked feedback
devices, the charge they carry in use. Without it p1 of ux_dff_tg_1 sat at VPWR instead
of about 1.0 V, and setup_rise came out up to 12 ps small at ss.

A point passes when the output reaches the captured value at the tested edge, stays
there, and its clock-to-Q is at most 1.1 times the reference. The reference is the
copy's own clock-to-Q with D settled long before the edge (or, for a pulse, with a wide
pulse), from the first transient of the job. Setup is the least passing offset from the
50% point of D to that of CLK, and hold the least passing offset of the D edge after the
clock. Hold is commonly negative.

Each copy has a coarse grid of five offsets 250 ps apart, centred on a linear estimate
from the copy's CLK and D ramps and its reference, which we fitted to wide sweeps of the
two flops at both corners. The copy's first probe is the middle of its grid. A pass
moves its next probe one grid step down and a fail one step up, until a fail and a pass
are neighbours. A copy that walks off either end of its grid fails the job, so a cell
that the estimate does not suit shows up at once. Eight bisection steps then bring the
copy's bracket under 1 ps, and the table takes the passing end rounded up to the whole
picosecond. Every copy walks and bisects its own bracket, but all copies share one
transient a step, so a table costs the reference plus the steps of its slowest copy: 11
transients where every middle probe lies within one grid step of the result, and at
most 12. Until issue 8 every copy ran all five grid points first, and a table cost 14
transients. The walk gave the same Liberty as the full sweep, byte for byte, at both
corners (CI time).

For ux_sync2_1 the push-out is read at stage 1's output Q1 on the edge that samples D
(review case S4). Q moves only at the next edge and would hide a stage 1 that settles
late.

The pulse job bisects the least high and low pulse of CLK at three CLK slews, each for a
captured 1 and a captured 0, and keeps the wider of the two. A high pulse must let the
slave take the new value, and a low pulse must let the master take a D that changed
while CLK was high. An early version captured only a 1, and signoff's arcs check found
ux_dff_tg_1 still failing 6% above the published high pulse when it captured a 0.

Capacitance and leakage
~~~~~~~~~~~~~~~~~~~~~~~

Pin capacitance is the charge that the pin's source delivers over a 0.1 ns ramp,
divided by VDD, for the rise and the fall. D is measured with CLK low and high, CLK with
D low and high, and the greater side state is kept. For the flops the open master makes
D's capacitance with CLK low about five times that with CLK high.

Leakage comes from one operating point with a copy for every state of CLK, D and Q. The
latch nodes of each copy are steered into its state by ``.nodeset``, and the job checks
that Q came out at the intended rail. A transient does not serve here, because the stack
nodes between two off devices charge through subthreshold current for hundreds of
nanoseconds, so a reading 3 ns after the last edge was up to 60 times too high. In
ux_sync2_1 stage 1 is set to the output's level. The static job solves with ngspice's
Sparse solver, where the other jobs use KLU. On the rc netlist of ux_sync2_1 at tt, whose
supply mesh holds resistors of up to 5.7e11 ohm, KLU's Newton iteration had not converged
after ngspice's 100 steps, ngspice fell back to gmin stepping, which drops the nodesets,
and every copy came out with Q at the inverse of CLK. The check on Q caught it.

The operating points keep ngspice's default gmin (1e-12 S across every junction). At tt
that current is most of the figure for cells whose only devices are hvt pfets and svt
nfets, so the Liberty overstates their leakage several times over.

Timing and energy beside the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares our tt Liberty (``lib/uxsyncflop__tt_025C_1v80.lib`` as committed in
bbf2ca3) with the kit's own tt
Liberty for sky130_fd_sc_hd__dfxtp_1. Both use the same index series at tt, so every
figure is the same table entry: CLK slew 53 ps and load 3.4 fF, entry [2][2], and CLK
and D slew 0.5 ns for setup and hold, entry [1][1]. D capacitance is given with CLK low
and with CLK high, from the static job's two states. The kit's figures come from its own
characterisation, not from our runs. The ss Liberty of the kit uses another index series
and is left out here.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - ux_dff_tg_1
     - ux_dff_hard_1
     - ux_sync2_1
     - dfxtp_1 (kit)
   * - clock-to-Q rise / fall
     - 329 / 345 ps
     - 335 / 348 ps
     - 419 / 428 ps
     - 307 / 297 ps
   * - Q slew rise / fall
     - 56 / 36 ps
     - 55 / 32 ps
     - 64 / 44 ps
     - 47 / 30 ps
   * - setup, D rise / fall
     - 115 / 233 ps
     - 99 / 232 ps
     - 117 / 261 ps
     - 84 / 200 ps
   * - setup plus clock-to-Q, D rise / fall
     - 444 / 578 ps
     - 434 / 580 ps
     - (not a figure of a synchroniser)
     - 391 / 497 ps
   * - hold, D rise / fall
     - -61 / -119 ps
     - -51 / -114 ps
     - -61 / -135 ps
     - -60 / -141 ps
   * - D capacitance, CLK low / CLK high
     - 1.59 / 1.59 fF
     - 1.59 / 1.59 fF
     - 1.90 / 1.90 fF
     - 1.68 fF
   * - CLK capacitance
     - 1.80 fF
     - 1.80 fF
     - 3.47 fF
     - 1.79 fF
   * - Q energy rise / fall
     - 22.4 / 23.1 fJ
     - 29.2 / 30.7 fJ
     - 36.4 / 33.6 fJ
     - 23.4 / 15.4 fJ
   * - CLK energy, rise plus fall
     - 41.3 fJ
     - 43.5 fJ
     - 77.2 fJ
     - 39.8 fJ
   * - leakage, mean of the states (ours include ngspice's gmin current, under
       Capacitance and leakage, and the kit's do not)
     - 0.06 nW
     - 0.24 nW
     - 0.49 nW
     - 0.008 nW

``python -m uxsf.views.targets`` reads the library targets of the plan from the same
Liberty, and ``tests/test_targets.py`` holds each target and cell to them, with the
misses listed in ``signoff/pending`` as ``plan:target:*`` rows:

.. list-table::
   :header-rows: 1

   * - Target (at most)
     - ux_dff_tg_1
     - ux_dff_hard_1
     - ux_sync2_1
   * - hold, D rise and fall (0 ps)
     - met
     - met
     - not a synchroniser figure
   * - D capacitance (2.0 fF)
     - met
     - met
     - met
   * - Q slew rise and fall (1.2 times the kit's, 57.0 / 36.5 ps)
     - met
     - met
     - missed, 64.2 / 43.7 ps
   * - setup plus clock-to-Q (the kit's, 390.8 / 496.9 ps)
     - missed, 444.1 / 577.9 ps
     - missed, 434.2 / 580.1 ps
     - not a synchroniser figure

The D inverter did what the kit's does. D sees 1.59 fF of the flops in both clock states
where it saw 5.09 fF with CLK low before the inverter, and 1.90 fF of ux_sync2_1, whose D
pin runs on li1 over the whole D gate (Pin access). A D edge after CLK meets the closing
pass gate only after the inverter's delay, so hold stays below zero, within 9 ps of the
kit's on D rise and 22 to 27 ps above it on D fall. The same delay lengthens setup by 30
to 50 ps. ``tests/test_hold.py`` brackets the Liberty's hold of
ux_dff_tg_1 with a plain ngspice deck 15 ps either side of it, for both D edges. The
kit-size output inverter brought Q's slews of the flops within 1.2 times the kit's, but
clock-to-Q, which now passes S, SB and the output inverter, stays 22 to 51 ps over the
kit's, so no flop meets the setup plus clock-to-Q target. ux_sync2_1 misses its slews.
It is the only cell characterised on an RC netlist, which charges the output inverter's
rail column (one n and one p cut) and the li1 to the rails, and its X2 comes from a
minimum inverter.

To see how far our characterisation sits from the kit's, ``make reference`` runs
dfxtp_1 itself, on signoff's extraction of the kit's layout, through our delay, setup and
hold jobs, and ``doc/reference_dfxtp_1.rst`` (written by ``python -m uxsf.views.reference``)
sets the results beside the kit's Liberty at every entry whose index values both share.
The figures here come from a run of ``make reference`` on cce2a22. At tt and the entries
above, our jobs give dfxtp_1 a clock-to-Q of 312 / 319 ps against
the kit's 307 / 297 ps, a Q slew of 54 / 31 ps against 47 / 30 ps, setup 14 and 25 ps
longer and hold within 3 ps of the kit's. So our characterisation reads dfxtp_1 up to 7%
slower than the kit does at tt, and our cells' figures in the table above should be set
against the kit with that in mind. At ss only the smallest entry is shared (0.01 ns and
0.5 fF), where our jobs give dfxtp_1 455 / 487 ps against the kit's 566 / 524 ps, 20%
and 7% faster. We have not found where the kit's ss Liberty takes the difference from.

Set against our own run of dfxtp_1 on the same jobs (setup 98 / 225 ps and clock-to-Q
312 / 319 ps on cce2a22), ux_dff_tg_1's setup plus clock-to-Q is still 34 ps longer on
both D edges, so the miss is not our characteriser's. The two flops now take 7 to 17% more clock-to-Q
than the kit's Liberty gives dfxtp_1 (5 to 9% more than our own run of it), with the
kit's hold and D load and a balance within 3.4% at both corners on the bench. The hard cells pay for their lvt
slave in leakage (four times ux_dff_tg_1 in the Liberty, and more without the gmin
current) and for the loop's gates in Q energy (29 to 31
against 22 to 23 fJ). ux_clkbuf_4 gives 127 / 144 ps against the kit's 123 / 135 ps, with
2.18 fF on A against 2.11 fF.

The C2MOS flop and the small cells beside the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m uxsf.views.reference --pairs`` sets each new cell beside the kit's cell of
the same function at tt, in three columns: our Liberty (the fresh characterisation on
fb8f09c's sources, committed in 8a037e6), the kit's own Liberty, and the kit's cell run
through our characterisation on signoff's extraction of the kit's layout (``make
reference`` on 31d9714, ``doc/reference_*.rst``). Every delay figure is entry [2][2]
(53 ps input slew and the third load of the cell's series), and setup and hold are entry
[1][1] (0.5 ns on CLK and D). Our ux_inv_1 and ux_buf_2 take the load series of the
kit's inv_1 and buf_2, so the entries are the same loads. Energy is compared as the sum
of rise and fall, because our Liberty takes the load's C·V² off the rise energy and the
kit's does not (``doc/reference_inv_1.rst``).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - ux_dff_c2mos_1
     - dfxtp_1, kit Liberty
     - dfxtp_1, our deck
   * - area
     - 22.52 um² (18 sites)
     - 20.02 um² (16 sites)
     -
   * - clock-to-Q rise / fall
     - 412 / 401 ps
     - 307 / 297 ps
     - 312 / 319 ps
   * - setup, D rise / fall
     - 135 / 326 ps
     - 84 / 200 ps
     - 98 / 225 ps
   * - hold, D rise / fall
     - -63 / -52 ps
     - -60 / -141 ps
     - -63 / -142 ps
   * - energy, rise plus fall
     - 46.1 fJ
     - 38.8 fJ
     - 40.6 fJ
   * - D capacitance
     - 1.65 fF
     - 1.68 fF
     - 1.83 fF

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - ux_inv_1
     - inv_1, kit Liberty
     - inv_1, our deck
     - ux_buf_2
     - buf_2, kit Liberty
     - buf_2, our deck
   * - area
     - 3.75 um²
     - 3.75 um²
     -
     - 5.00 um²
     - 5.00 um²
     -
   * - delay rise / fall
     - 58 / 54 ps
     - 57 / 41 ps
     - 67 / 40 ps
     - 97 / 112 ps
     - 100 / 123 ps
     - 100 / 136 ps
   * - output slew rise / fall
     - 42 / 37 ps
     - 40 / 25 ps
     - 53 / 26 ps
     - 36 / 29 ps
     - 34 / 28 ps
     - 38 / 31 ps
   * - energy, rise plus fall
     - 7.1 fJ
     - 5.4 fJ
     - 6.0 fJ
     - 27.1 fJ
     - 26.3 fJ
     - 28.8 fJ
   * - A capacitance
     - 2.76 fF
     - 2.30 fF
     - 2.42 fF
     - 2.15 fF
     - 1.73 fF
     - 1.92 fF

The C2MOS flop is about 100 ps slower from CLK to Q than dfxtp_1 and needs about 50 and
125 ps more setup, because every path through a latch passes two hvt devices in series.
Its hold and D capacitance meet their targets. The inverter's slower edge is within
2 ps of the kit's, and the buffer is 3 and 10 ps faster than buf_2. Both give up the
kit's fast falling edge for balance. Their input capacitance is higher than the kit's, because the extra hvt pfet width
that balances the edges is also gate on A.

Routed block
------------

The block ``block/gray_ptr`` carries a 4-bit write pointer from clock wclk into clock
rclk as a Gray code. winc is registered, a binary counter in wclk advances on it, its
Gray code is registered, each Gray bit crosses through its own ux_sync2_1, and the
synchronised code is converted back to binary and registered in rclk. Our cells are
instantiated by name in the RTL, every row cell at least once, and Yosys maps the rest
of the counter and the XOR trees to kit cells.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
   * - wclk_drv, rclk_drv
     - ux_clkbuf_4
     - the whole clock tree of each domain
   * - winc_reg
     - ux_dff_c2mos_1
     - winc registered in wclk
   * - count0_inv
     - ux_inv_1
     - count[0]'s inverse, the counter's bit 0 toggle
   * - wbin_drv0 to wbin_drv3
     - ux_buf_2
     - drivers of the wbin ports
   * - gray_reg0 to gray_reg3
     - ux_dff_tg_1
     - Gray register in wclk
   * - gray_sync0 to gray_sync3
     - ux_sync2_1
     - crossing into rclk
   * - bin_reg0 to bin_reg3
     - ux_dff_hard_1
     - binary result in rclk
   * - count
     - sky130_fd_sc_hd__dfrtp_1
     - binary counter with reset wrst_n

``make block`` runs OpenROAD-flow-scripts on the sky130hd platform of ``FLOW_HOME``
with its work folder in ``build/block/flow``. Our LEF, GDS and typical Liberty come in
through ADDITIONAL_LEFS, ADDITIONAL_GDS and ADDITIONAL_LIBS, the seed is fixed
(OR_SEED = 1), and the flow runs at the typical corner only, because the platform has
no slow or fast Liberty to pair with ours. Our cells are listed in DONT_USE_CELLS, so
that synthesis and repair never pick them on their own. Three hooks keep the RTL's
instances as they are:

* ``dont_touch.tcl`` (PRE_FLOORPLAN_TCL) sets dont_touch on every ``ux_`` instance, so
  that remove_buffers and the repair steps leave the clock buffers and flops alone. It
  first connects their supply pins with the platform's own rules, because
  ``global_connect`` skips dont_touch instances and the first LVS found VPWR, VGND, VPB
  and VNB of our cells floating.
* ``cts.tcl`` (PRE_CTS_TCL) keeps wclk and rclk out of clock tree synthesis. CTS would
  move the flops' CLK pins onto a tree of its own, which dont_touch refuses
  (ODB-0370). Each ux_clkbuf_4 therefore drives its domain alone.
* After the flow, ``python -m uxsf.block`` lists the instances of 6_final.odb through
  openroad and fails unless every row cell of signoff/uxsyncflop.toml is placed. The
  routed database and GDS are copied to ``build/block``, where signoff's routed check
  reads them.

The SDC gives wclk a 5 ns and rclk a 4 ns period. The two clocks are asynchronous, so
the crossing is not timed as a synchronous path: the Gray bits, the only paths from
wclk to rclk, carry a ``set_max_delay`` of one rclk period with clock latency ignored,
which bounds the skew between the bits, and hold is not checked from wclk to rclk.

The router finds an access point on every pin of the block, before and after the pins
were redrawn for the met1 tracks (Pin access). Its pin access step (``pin_access`` in
global routing, 5_1_grt.log) reports these counters over the block's 110 standard-cell
pins, on ``make block`` with the cells of 93149c3 and of 3f8337f:

.. list-table::
   :header-rows: 1

   * - Counter
     - 93149c3
     - 3f8337f
   * - #stdCellGenAp (points generated)
     - 609
     - 556
   * - #stdCellValidViaAp
     - 335
     - 306
   * - #stdCellValidPlanarAp
     - 8
     - 10
   * - #stdCellPinNoAp (pins without a point)
     - 0
     - 0

signoff's routed check passes: Magic and KLayout DRC are clean, and LVS matches the
block. ``make block`` also runs the kit's ``sky130A.lydrc`` front-end rules on the routed
GDS (How a cell is generated), which find no item. The figures below come from
``make block`` on bbf2ca3. Its pin access step found a point on each of the 115
standard-cell pins (666 generated, 358 valid via points and 19 valid planar ones).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Our cells
     - 20: 4 ux_dff_tg_1, 4 ux_sync2_1, 4 ux_dff_hard_1, 1 ux_dff_c2mos_1, 2 ux_clkbuf_4,
       4 ux_buf_2, 1 ux_inv_1
   * - Standard cells, fill excluded
     - 66 (28 of them taps), 750.7 um²
   * - Core area
     - 2212.1 um²
   * - Utilisation
     - 33.9%
   * - Worst setup slack, both clocks
     - 2.69 ns
   * - Worst hold slack, both clocks
     - 0.46 ns

Sign-off at this landing
------------------------

``signoff run`` passes lock, drc, abutment, lvs, pex, lef, original, logic, liberty,
arcs, rebuilt and routed for the seven cells at both corners and the block gray_ptr.
Of the specification rows, the benches meet the rise and fall balance and tau_agree
of all four flops, tpd_mismatch_ux_clkbuf_4, the ss slave rows of both hard cells and
the skew rows of ux_sync2_1 (CI run on bbf2ca3). Only the tt slave rows of ux_dff_hard_1 and
ux_sync2_1 are measured and missed (Slave tau of the hard cells). These rows and
those of cells not drawn yet are listed in ``signoff/pending`` with their values and the
issue or build step that brings each. The arcs check re-simulates delays, slews,
energies, capacitances, leakage, setup, hold and pulse widths of the flops and the
buffer, but it notes that no input sequence shows the setup and hold of ux_sync2_1 at
Q, so it does not simulate them. ``tests/test_constraint.py`` runs one setup point of
the synchroniser on ngspice in their place. The area rows of the built cells are open
with a 'tool:' reason: spec takes ``CELL.area_um2`` as the bounding box of every drawn
layer, which includes the nwell overhang and the rails, so ux_dff_tg_1 reads
27.712 um² against its 22.522 um² row, while lvs reports the placement outline of
22.522 um². ``tests/test_area.py`` holds the LEF outline of each built cell to its row
in the meantime.

Four faults are planted in copies by signoff's faults check. The two layout faults fail
lvs. The two entries of the cut slave feedback make the bench print the bound of
1001 ps for tau_slave of ux_dff_hard_1. The ss entry is caught, because the intact cell
meets its ss row, but signoff counts the tt entry as not caught while the intact cell
misses its tt row, and it stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted by
     - Caught by
   * - hvtp removed over the output pfet of ux_dff_tg_1
     - ``tests/faults/hvtp_removed.py`` on the built GDS
     - lvs:ux_dff_tg_1, one pfet_01v8 where the schematic has pfet_01v8_hvt
   * - D and CLK swapped in ux_sync2_1
     - ``tests/faults/d_clk_swapped.patch`` on the generator
     - lvs:ux_sync2_1, D on the clock pair's CLK gates and CLK on the D inverter's gate
   * - slave feedback of ux_dff_hard_1 cut (slave_feedback_cut_tt and _ss)
     - ``tests/faults/slave_feedback_cut.patch`` on the generator and the CDL
     - spec:tau_slave_ss_ux_dff_hard_1 (1001 ps with the fault, 56.4 ps without it);
       the tt entry is not caught yet, 31.4 ps without the fault against the 25 ps row

The patch splits the latch diffusion between the S contacts and the clocked feedback
gate, so the drains of MN8 and MP8 sit on nets of their own (FBN and FBP in the
patched CDL) that reach the rails only through MN9 and MP9. S then floats while CLK is
low. The patched copy is clean in DRC and LVS, and its committed LEF is replaced by the
rebuilt one, so only the bench can see the fault. ``tests/test_faults.py`` builds the
patched copy, checks its CDL, extracts it and solves the bench's operating point on it.

Parts not built yet
-------------------

The stage budget of review case T4 is to be set from a timed bench of ux_sync3_1 at ss,
which comes with that cell (issue 26). The tt slave-feedback fault entry waits for an
intact ux_dff_hard_1 that meets its tt row, and the minimum inverter ahead of its output
for a layout with room for it (review case U5).

CI time
-------

The characterisation results are committed, so a CI run on an unchanged library runs no
characterisation job, and most of CI is signoff's own checks and our benches. The
figures below come from ``.ci/run`` on fresh clones of main with an empty HOME and
nothing else running on the machine, one on all eight cores and one pinned to two
(``taskset -c 0,1``). Both ended SIGNOFF OPEN, with only the rows of
``signoff/pending`` open, and pytest passed 677 cases with its 10 listed misses.
1f0fa15 differs from 81f5c65 only in the README and the design review.

.. list-table::
   :header-rows: 1

   * - Run
     - ``make``
     - ``make test``
     - Whole ``.ci/run``
   * - 81f5c65, eight cores
     - 184 s
     - 867 s
     - 17 min 36 s
   * - 1f0fa15, two cores
     - 227 s
     - 1974 s
     - 36 min 46 s

``make`` now builds the cells, extracts them, copies the 68 committed results into
``build/charz`` (about 1 CPU s a job), writes the Liberty and runs the block. A fresh
characterisation of every job, ``make -j8 charz FRESH=1`` on a fresh clone of 81f5c65,
took 839 s on eight cores and 5737 CPU s, and all 68 results were byte for byte the
committed ones. The table gives the per-cell sums over both corners: the characterisation
jobs' CPU time in that fresh run, the bench's run time as it prints it, and the run time of
signoff's arcs simulations of the cell on eight cores, summed from the times of their log
files. signoff starts many arcs runs at once, so these overlap and only give each
cell's share of the check (271 s on eight cores, 1847 s on two).

.. list-table::
   :header-rows: 1

   * - Cell
     - Characterisation, fresh
     - Bench, 8 / 2 cores
     - Arcs, 8 cores
   * - ux_sync2_1
     - 3199 s
     - 1474 / 1852 s
     - 789 s
   * - ux_dff_c2mos_1
     - 855 s
     - 240 / 372 s
     - 301 s
   * - ux_dff_tg_1
     - 788 s
     - 227 / 308 s
     - 461 s
   * - ux_dff_hard_1
     - 748 s
     - 237 / 390 s
     - 420 s
   * - ux_clkbuf_4
     - 53 s
     - 2 / 2 s
     - 431 s
   * - ux_buf_2
     - 48 s
     - no bench
     - 25 s
   * - ux_inv_1
     - 46 s
     - no bench
     - 142 s
   * - sky130_fd_sc_hd__dfxtp_1
     - not in CI
     - 182 / 206 s
     - not in CI

On two cores ``make test`` is 33 minutes of signoff (spec, the benches, 1816 s and
arcs 1847 s side by side, logic 776 s) beside pytest's 1264 s. For ten cells we add
ux_dff_hard_2 as one more flop, ux_sync3_1 as 1.5 times ux_sync2_1 and ux_syncr2_1 as
1.2 times its bench and 1.5 times its arcs (its clear arc, recovery and removal). Taking
the eight-core bench times as CPU time, the three cells add about 4200 CPU s of benches
to today's 2360. The arcs check takes at most 2170 CPU s (eight cores for 271 s), and by
the shares above the three cells add about 2300. On two cores that is about 55 minutes
more, so ten cells would take about 92 minutes. The benches' committed brackets (review
case V2, issue 24) take a bench from about 60 transients to about 14, which would save
about 4900 of the ten cells' 6600 CPU s of benches and bring the run to about 51 minutes
on two cores. That is under the 60-minute
limit here, but over the 20 minutes that would hold on a machine three times slower, so
plan:ci:two_core_time stays open.
