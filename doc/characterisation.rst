==================
 Characterisation
==================

1. Design
=========

Every cell is characterised on its merged netlist, build/extracted/CELL.spice,
which ``zonal merge`` writes from the rc netlist of ``signoff extract``
(``parasitics = "rc"``) with every resistor below 1 ohm merged and every
capacitor kept, and which signoff's own checks simulate (``extracted``). One
ngspice process for each cell and corner loads the corner's model subset once
and runs every arc, side state and table entry, then the leakage states as
operating points, on one thread. The Liberty file of each corner is written
to build/views/lib/CORNER/ and committed under views/lib/ by ``make
update-views``.

The corners are those of the kit's own Liberty files, so that the two can be
compared. They are set in config/corners.tcl and listed in the following
table.

======  ======  ======  ===========  =============
Corner  Models  Supply  Temperature  Kit Liberty
======  ======  ======  ===========  =============
tt      tt      1.8 V   25 C         tt_025C_1v80
ss      ss      1.6 V   100 C        ss_100C_1v60
======  ======  ======  ===========  =============

2. Liberty
==========

The contents of each Liberty file are listed in the following table.

===============  ==============================================================
Item             Choice
===============  ==============================================================
Tables           input slew by output load, 7 by 7, on the indices of the kit's
                 inv_1, with the loads scaled by the cell's drive
Thresholds       delay at 50%, slew from 20 to 80%
Input            straight ramp
Arcs             every input to every output, each entry the slowest of the
                 side states, for energy as for delay
Energy           internal energy per arc from VPWR and VPB, less the leakage of
                 the state reached and, on a rising output, the load's C V^2
Pin capacitance  charge over swing, at one slew and load of the tables
Leakage          one value per input state, and cell_leakage_power as their mean
===============  ==============================================================

The table indices, the edge windows and the time step are set in
config/characterise.tcl, with the timed run that chose 7 by 7. The
characteriser prints its time per cell and corner. An edge whose output has
not settled within 1% of its rail by the end of its window fails the cell and
names the window to widen. Taking the slowest side state for energy as well
is a choice still open (design review record, row D2).

The Verilog specify delays are read from the committed typical Liberty
(views/lib/tt/), not from the one just built, so that a clean clone writes the
same Verilog. ``make update-views`` therefore copies the Liberty first and then
writes the Verilog again from the copy. A cell with no committed Liberty stops
``make views`` with a message that names the cell and the targets to run.

3. Simulation options
=====================

Every run of the flow loads the model subset of its corner and uses one
thread. The simulator options are listed in the following table, with the
rows of the design review record that give their reasons.

================================  ==============================  =============
Options                           Used by                         Record
================================  ==============================  =============
gmin=1e-16 abstol=1e-15           every deck, the sizing loop's   rows R9, B5
                                  included, and signoff's
                                  [spice] (signoff/zonal.toml)
reltol=1e-4 trtol=1 chgtol=1e-17  the characteriser, in addition  row D3
================================  ==============================  =============

Measures are parsed strictly, and ``zonal::spice::run`` refuses a deck whose
measure times lie past the stop of their transient (design review record, row
K8). The fo4 transient runs one time step past the end of its last window,
because a level measured at the exact stop time fails (design review record,
row L4). Through ``signoff sim`` the off-nfet bench reads one off 0.42/0.15 um
nfet at 0.0454 pA at ngspice's default 27 C, within 1% of the 0.045 pA of the
architecture, section 4, and at 0.0404 pA at the tt corner's 25 C, within 1%
of the project's own session (``spice-3.2`` and ``spice-3.3``).

4. Model subset
===============

The ``models`` target writes build/models/CORNER.spice for each corner. It
holds the corner's parameter files, models_global and only the subcircuits of
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, copied from the kit's
combined library, because loading the whole library would dominate every
evaluation (design review record, row R5). tests/models.test requires the
subset to give the whole library's on and off currents of both devices at
every corner, and a netlist with any other device fails to load with the
device named. Nothing from the kit is committed.

5. Benches
==========

The benches are ngspice decks under benches/, listed in the following table.

=============  =================================  =============================
Bench          Deck                               Prints
=============  =================================  =============================
fo4            benches/fo4.sp, generated by       the output levels and the
               ``zonal bench fo4``                worst stage's rise and fall
                                                  ratio of every cell
threshold      benches/threshold.sp               the DC threshold of zo_inv_1
                                                  as a share of VDD
off_nfet       benches/off_nfet.sp                the off current of one nfet,
                                                  and zo_inv_1's leakage per
                                                  input state
input energy   benches/study/input_energy.sp      the input load that an ideal
                                                  ramp hides (Sizing loop,
                                                  section 3)
=============  =================================  =============================

Every input of the fo4 bench is a straight ramp whose rise and fall times are
the reference's own FO4 output transitions at that corner, found as a fixed
point within 1% in at most five iterations. Each output drives 4 x drive
copies of zo_inv_1 on a supply of their own, whose outputs are left open. A
stage's ratio is its 20 to 80% transition over that of the reference driving
an equal load in the same session (the output's FO4 load, or a replica of an
inner node's fanout gates and extracted wiring, divided by the stage's drive
multiple). The output bound is read from a second reference copy in the cells'
own window, because the same circuit measured in another window differed by
time step alone (design review record, row K3).

A node that an open transmission gate joins to the switching input follows
that input's own ramp, so it is not timed in that vector. The mux's node m
is therefore held to its bound only where S switches, when the gate opens
onto a data input held at its level and that source pulls m through the gate.
Its edges when A0 or A1 ramps belong to the data input's driver, and the
delay through the gate is paid in the cost, whose inputs come through a
zo_inv_1 (design review record, row G3).

The input-energy study reads PDK_ROOT from the environment and must be run
from benches/study, because ngspice takes its .spiceinit (one thread) from the
working directory.

6. Wire resistance
==================

Capacitance-only extraction makes every cell look faster than its layout.
doc/probes/parasitics.sh characterises both cells on the c and the rc netlists
of ``signoff extract``. Its run, kept in doc/probes/parasitics.txt, found the
rc tables up to 18.4% slower in delay and 22.8% in transition for zo_majn_1 at
tt, and up to 16.4% and 19.9% for zo_inv_1. signoff's arcs check holds every
Liberty table within 5% of its own run of the rc netlist (design review
record, row E1).