=========================
zonal-sizer design review
=========================

zonal-sizer sizes each standard cell in a closed loop. Every candidate is drawn
in Magic with the PDK's device generators, matched with its CDL, extracted by
``signoff extract`` and simulated in ngspice, and the views are drawn from the
decision that the loop commits. This record holds the findings of the reviews
of the plan, the fix for each and the test or run that covers it. The plan of
record is revision 3.

This build contains the topology reader, revision 3 of the layout generator
(series strings, poly columns), the first half of the sizing loop (the
evaluation of a candidate, its invariants and cost, the feasibility phase and
the reference search), the .mag, CDL, LEF, GDS and Verilog views of zo_inv_1
at the reference that the search chose and of zo_majn_1 at its start sizes,
the model subsets, Liberty at tt
and ss from the project's own ngspice runs on the netlists of ``signoff
extract`` with wire resistance, Verilog path delays from the committed Liberty,
and the fo4, threshold and off-nfet benches. signoff's drawn checks (drc,
abutment, lvs, pex, lef, original), its logic, liberty and arcs checks, its
rebuilt check and the measured spec rows run in CI. A finding whose test
belongs to a later part stays open under its key in signoff/pending.


1. First review
===============

The review of revision 1 ran in one round, in three parts that each hunted one
kind of fault (ordinary operation, limits and errors, budgets) and worked each
case with short schematic ngspice runs at tt (1.8 V, 25 C) on the PDK's
combined models. R10 was found after the round by a schematic feasibility
study of revision 2. The figures in the failing cases come from those runs and
were not repeated in this build. Revision 2 carries the fixes, and no
requirement was eased. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 25 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Drive bound unreachable behind zo_inv_1
     - Driven by zo_inv_1, a mirror carry cell loads the reference's 0.42 um
       pull-down so heavily that its best rise (102.5 ps) stays far from
       the reference's 57.9 ps. A two-high stack misses the ss bound at
       any width.
     - high
     - Every input, the reference's included, is a straight ramp whose 20 to
       80% time is the reference's FO4 transition at that corner,
       iterated to a fixed point within 1%.
     - The fo4 bench at tt and ss under signoff's spec check. Its ramps
       converge in 3 iterations at both corners (263 ps rise and 686 ps
       fall at tt, 391 ps and 1166 ps at ss). zo_majn_1 at its start sizes
       misses the rule (section 6), so the feasible point that the fix
       promises is not shown yet (``cell:zo_majn_1``).
   * - R2
     - Drive rule on the output edge only
     - A minimum inner stage behind a reference-strength output inverter
       passes at the output (56 ps against a 58 ps bound) while its inner
       node rises in 236 ps and the cell delay doubles. The cost pushes the
       search towards exactly that point.
     - high
     - Every stage output, inner nodes included, is held to the reference
       driving an equal load, which is a replica of the node's fanout gates
       plus its extracted wiring, divided by the stage's drive multiple.
     - tests/bench.test runs the fo4 generator on two schematic buffers
       (tests/cases/drive). The minimum inner stage fails with a rise ratio of
       1.81 at the inner node, where its output rises at 0.58 and falls at
       1.01. The reference-strength buffer misses the fall bound by 0.4% at
       its output (``bench-drive-3``, a listed miss, finding D1), and
       ``bench-drive-6`` holds its figures where D1 found them. The stack one
       grid step short belongs to the sizing loop (``loop:descent``).
   * - R3
     - Undrawable totals, and folded devices unlike one wide device
     - With a 0.52 um n band and the 0.42 um floor no nfet total from 0.53 to
       0.83 um can be drawn, and a 0.58 um request in two fingers was drawn as
       2 x 0.42 um without an error. Odd finger counts leave the 0.005 um
       grid. An 8.69 um pfet balances at 0.902 V as one device and at 0.927 V
       as the eleven fingers that Magic extracts, and an nf instance aborts
       ngspice at ss.
     - high
     - The search moves finger count and finger width, never a total. Every
       netlist, the CDL included, has one device per finger, each drawn size
       is read back from the layout, and the widest finger of each band is
       measured before the template is fixed.
     - In this build, the reader's floor and grid refusal cases and
       tests/readback.test, which reads back the drawn sizes for 1 to 12
       fingers of each device type. Both run under ``make test``.
       tests/threshold.test draws and extracts the 11-finger inverter and
       the 6-finger 4.5 um one, each one device a finger. The 6-finger
       device sweeps and switches at ss (threshold 0.5209 VDD). The
       11-finger thresholds differ by 1.108 mV against the test's 1 mV
       (``threshold-1.2``, a listed miss, section 9, L7).
   * - R4
     - The search cannot leave an infeasible start
     - An output pull-up that starts at 1.0 um rises in 276 ps against a
       60.3 ps bound. Every neighbour is rejected, the step halves down to the
       grid and the search ends where it began. zo_majn_1 at the reference's
       sizes fails both bounds, and no single coordinate mends both.
     - high
     - Start sizes may be written against the reference. A feasibility phase
       grows all groups of a failing network together by 1.25 times (one
       more finger at the band limit) before the descent, and a cell still
       infeasible after 20 steps fails the build.
     - tests/search.test under ``make test``, on drawn and extracted cells
       under the inverter balanced by hand at Ln = 2.0 um. A two-input NOR
       whose series pull-ups start at 2 x 0.5 um reaches feasibility in 4
       steps (``search-phase-1``), and its last infeasible point, 2 x 0.83
       um, is mended in one move (``search-phase-2``).
   * - R5
     - Sizing cannot fit its CI budget
     - Every ngspice process spends 4.3 to 7 s loading the combined models.
       An evaluation at tt and ss costs about 12.5 core-seconds, and the
       200-evaluation cap comes to about 83 minutes for four cells on 2
       cores. A 0.01 um step on an 8.69 um pfet moves the figures by 0.055%
       at most and cannot win the 0.1% margin.
     - high
     - A run-time model subset with only the two FET subcircuits (0.05 s to
       load, same currents), ss only for candidates that pass tt and lower the
       cost, relative steps, a count of 80 evaluations, and evaluations
       remembered by their sizes.
     - tests/models.test, which requires the subset and the whole library to
       print the same on and off currents of both devices at tt and ss, and
       refuses a netlist with any other device. The subset loads in 0.06 s
       against 3.3 s for the whole library. ``make reference`` prints its
       evaluations and wall time: 112 evaluations of eight lengths in 677 s
       on 2 cores (``taskset -c 0,1``). The timed ``make size`` comes with
       the descent (``loop:descent``).
   * - R6
     - Liberty tables on finger-level netlists break their budget
     - zo_majn_1 with 17.4 um pfets extracts to about 120 devices, and one
       8.2 ns transient takes 4.7 s against 0.15 s for the schematic. Three
       arcs in two side states on a 7 by 7 table take about 23 minutes per
       corner.
     - medium
     - The table size is set from a timed run of the widest extracted cell
       (5 by 5 when 7 by 7 does not fit), the R1 fix keeps the pull-ups far
       smaller, and the characteriser prints its time per cell and corner.
     - The timed characterisation in CI, which prints its time per cell and
       corner. zo_majn_1 at its start sizes (16 devices) runs 588 transients
       a corner on a 7 by 7 table. Two corners side by side on 2 cores took
       48 s and 46 s, against about 140 core-seconds for a cell at both
       corners in the plan's budget, so the tables are 7 by 7
       (config/characterise.tcl).
   * - R7
     - Planted faults end in a failed build, which is no catch
     - With S and A0 exchanged, one arc of zo_mux2ib_1 does not switch, its
       measure is missing and the loop rejects every candidate. A cut inner
       node in zo_majn_1 fails ``signoff extract`` for each candidate.
       Either way the patched copy stops before signoff's logic or lvs check
       runs.
     - high
     - ``make views`` draws from the committed sizing decisions and never
       searches, the two faults build with ``make views extract``, and the
       pre-extraction fault is caught by ``zonal replay``.
     - In this build ``make views`` draws from views/sizing/ only, and the
       sizing loop is not built. The two planted faults, to be caught by
       signoff's logic on zo_mux2ib_1 and lvs on zo_majn_1, are not built yet;
       the item stays on the pending list
       (``fault:mux2ib_select_data_swap``, ``fault:majn_inner_node_cut``).
   * - R8
     - Magic's timestamps break the rebuilt .mag files
     - The same Magic batch run twice, 3 s apart, wrote .mag files (the cell
       and its device subcell) that differed only in their timestamp lines.
       SOURCE_DATE_EPOCH does not change this, and signoff's rebuilt check
       compares word by word.
     - high
     - Every cell, device subcells included, gets ``cellname timestamp CELL
       1`` before ``writeall force``. gencell names each device subcell with a
       hash of its parameters, and equal sizes give equal subcell names.
     - signoff's rebuilt check on the sizing decisions, .mag, LEF, CDL and
       Verilog in CI, and tests/rebuilt.test, which draws both cells twice and
       requires byte-identical .mag, LEF and CDL and GDS files whose KLayout
       XOR (tests/xor.py) is empty. Both run under ``make test``.
   * - R9
     - Default gmin swamps picowatt leakage in signoff's own runs
     - signoff's generated decks set no gmin, and an off 0.42/0.15 um nfet
       reads 1.84 pA against its true 0.045 pA. The reference inverter reads
       41 times its leakage with A = 0, far outside signoff's factor of 1.35
       on leakage states.
     - medium
     - ``gmin=1e-16 abstol=1e-15`` under [spice] in signoff/zonal.toml and in
       each deck of the project. At 1e-16 the off nfet reads 0.4% high.
     - tests/spice.test. The off-nfet bench (benches/off_nfet.sp) through
       ``signoff sim`` reads 0.0454 pA at 27 C, within 1% of 0.045 pA, and
       0.0404 pA at the tt corner's 25 C, within 1% of the project's own
       session. The plan's 0.045 pA is the current at ngspice's default
       27 C. The characteriser's leakage is held to a hand calculation in
       tests/liberty.test (a cell of ideal switches leaks 2 V^2 / roff, 6.48
       pW, in each state), and signoff's arcs check holds three leakage
       states of each Liberty file within its factor of 1.35.
   * - R10
     - A reference chosen by its own cost makes the library infeasible
     - The least-cost balanced reference is the fastest one (Ln = 0.15 um),
       and under its bounds no mirror carry size met the rise bound at either
       corner. The ratio levelled off at 1.27 at 8 times the reference's
       widths, on arc C falling with A = 0 and B = 1.
     - high
     - The reference is the balanced candidate of least area, with no cost
       weights. The input ramps are a fixed point iterated to 1%, and no shunt
       resistance is used where leakage is measured.
     - The reference trace, doc/traces/zo_inv_1.csv, lists every length
       with its area, and the fo4 bench prints its ramp iterations.
       zo_majn_1 met the drive rule at tt and ss under the chosen reference
       at its first feasible point (section 9, and S1).


2. Second review
================

A second review of revision 2 was filed as an issue. Its cases were found by
reading the plan and the specification, and nothing was simulated for them. Its two cases are summarised in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Title
     - Held
     - Shown by
     - Disposition in this build
   * - 1
     - The cost and the kit comparison leave out the cell's input capacitance
     - yes
     - The schematic study benches/study/input_energy.sp (section 2.1)
     - Open. The cost and the compare bench are not built yet, and the rule
       is carried in the reasons of ``bench:compare`` and ``loop:descent``.
   * - 2
     - Searching every cell in each CI run breaks the 60-minute limit at the
       next release
     - yes
     - The plan's budget figures (section 2.2)
     - Open. The search is not built yet, and the rule is carried in the
       reasons of ``loop:descent`` and ``loop:determinism``.


2.1 Case 1, input capacitance left out of the cost and the kit comparison
-------------------------------------------------------------------------

Every input of the drive rule is the same ideal straight ramp (the R1 fix),
and the cost and the compare bench use that ramp too. An ideal source charges
the input gates for free, so a cell with a large input load shows neither the
energy that a real driver spends on it nor the delay that it adds. The
suggested fix keeps the ideal ramp for the drive rule. In the cost and in the
compare bench it adds the energy drawn from the input sources and measures
delay with each input driven by a fixed zo_inv_1.

The case was checked with a schematic study, one device per finger and no
wiring. The figures hold no diffusion or routing capacitance. The mirror
inverted-carry cell (Y = !maj(A, B, C), Tran and Baas, Section III-A,
Fig. 2(a)) is sized as the plan's section 3 reports it meeting the drive rule.
The A-B series branch (MN1, MN2, MP1, MP2) has nfets of 3 x 0.56 um and pfets
of 9 x 0.595 um, and the C branch (MN3 to MN5, MP3 to MP5) has nfets of
4 x 0.525 um and pfets of 15 x 0.595 um. This is the assignment that gives
the 47 um of total gate width that the plan quotes (47.1 um, 7.0 times the
6.69 um of sky130_fd_sc_hd__maj3_1). The nfets are at L = 1.0 um and the
pfets at 0.15 um. The kit cell is the PDK's SPICE netlist of maj3_1, included
read-only. The conditions are given in the following table.

===================  ==========================================================
Item                 Value
===================  ==========================================================
Models               sky130.lib.spice tt, 1.8 V, 25 C
Options              gmin=1e-16 abstol=1e-15, one thread
Arc                  A rising and falling, B = 1, C = 0
Ideal input          straight ramp, 100 ps from 20 to 80%
Driven input         nfet 0.42/0.15 um under pfet_01v8_hvt 0.84/0.15 um,
                     separate supply, fed by the same ramp
Load                 4 copies of the Ln = 1.0 um reference inverter (nfet
                     0.42/1.0 um, pfet 3 x 0.595/0.15 um) on a separate supply
Delay                50% of the ramp (or of the driver's input) to 50% of the
                     output
Energy               integral of V times I of each source, in windows of 5 ns
                     that hold one edge each
===================  ==========================================================

The figures below were printed by ``cd benches/study && ngspice -b
input_energy.sp`` (ngspice-45, about 66 s). The deck reads PDK_ROOT from the
environment and must run from benches/study, because ngspice takes .spiceinit
(``set num_threads=1``) from the working directory. Because the mirror inverts
and maj3_1 does not, a single edge of the supply energy compares a falling
output with a rising one, and the cycle sum is the figure to compare. On A
rising the mirror's supply energy is negative, because part of the charge
that the ramp puts on A flows through the gate capacitance of the large pfets
into the supply.

With the ideal ramp, the following figures were measured.

==============================  =========  ========  =======
Figure                          Mirror     maj3_1    Ratio
==============================  =========  ========  =======
Input source energy, A rise     76.8 fJ    3.40 fJ   22.6
Input source energy, A fall     -58.1 fJ   -2.96 fJ  19.6
Input source energy, cycle      18.7 fJ    0.442 fJ  42.3
Supply energy, A rise           -8.15 fJ   66.5 fJ   -0.123
Supply energy, A fall           152 fJ     14.0 fJ   10.8
Supply energy, cycle            143 fJ     80.5 fJ   1.78
Input and supply, cycle         162 fJ     81.0 fJ   2.00
Delay, A rise                   509 ps     226 ps    2.25
Delay, A fall                   107 ps     350 ps    0.307
==============================  =========  ========  =======

With A driven through the fixed inverter, the following figures were measured.
The input energy is the energy drawn from the driver's supply, and the delay
is taken from the driver's input.

==============================  =========  ========  =======
Figure                          Mirror     maj3_1    Ratio
==============================  =========  ========  =======
Driver energy, A rise           134 fJ     10.2 fJ   13.2
Driver energy, A fall           -1.18 fJ   -1.75 fJ  0.675
Driver energy, cycle            133 fJ     8.43 fJ   15.8
Supply energy, A rise           -14.9 fJ   66.6 fJ   -0.223
Supply energy, A fall           148 fJ     14.1 fJ   10.5
Supply energy, cycle            134 fJ     80.8 fJ   1.65
Driver and supply, cycle        267 fJ     89.2 fJ   2.99
Delay, A rise                   1025 ps    279 ps    3.67
Delay, A fall                   404 ps     367 ps    1.10
==============================  =========  ========  =======

The case held. On a rising edge the mirror's A input draws 13 times the
energy of maj3_1's from a real driver and 23 times from the ideal ramp, and
the ideal ramp hides it. A cost or compare bench on the ideal ramp sees
1.78 times the supply energy of maj3_1 per cycle, a slower A rise (2.25 times)
and a much faster A fall (0.31 times). Once A is driven by a real inverter and
its energy is counted, the mirror draws 2.99 times the energy of maj3_1 per
cycle, and it is slower on both edges (3.67 and 1.10 times). Note that the
ideal ramp takes back on the falling edge most of what it gave on the rising
one (18.7 fJ per cycle against 133 fJ from the driver), so the input energy
must be read from the supplies of the driving inverters and not from ideal
sources. The driver here is not zo_inv_1 (its pull-down is stronger and its
pull-up weaker), and its driven delays are not those of the suggested bench.

The cost and the compare bench are not built in this build. The rule is
carried in the reasons of the pending rows ``bench:compare`` and
``loop:descent``, and the case stays open there.


2.2 Case 2, a search in each CI run at the next release
-------------------------------------------------------

The main job runs ``make size`` in each CI run, which searches all cells
from their starts each time. At the next release the library holds eleven cells,
and the plan's figures then give the budget in the following table, on a
machine with 2 cores.

====================================================  =======  ==================================
Stage                                                 Minutes  Basis
====================================================  =======  ==================================
Sizing, eleven cells                                  29       11 x 80 x 4 s = 3520 core-seconds
Views, extraction and Liberty, eleven cells           22       the plan's 10 min for five cells
Set-up and unit tests                                 4        the plan's budget
Block synthesis, placement, routing, gate simulation  4        the plan's budget
Block worst case in ngspice                           3        the plan's budget
signoff run with the planted faults                   12       the plan's budget
Total                                                 74       against the limit of 60
====================================================  =======  ==================================

The case held, by this arithmetic alone, and nothing was simulated for it. The
4 s of an evaluation rest on a Magic draw of 1.4 s and a ``signoff extract``
of 2 s.

Measured in this build on an 8-core machine, three runs each, one Magic draw
of zo_majn_1 (``bin/zonal draw``) took 0.97 to 1.15 s and one ``signoff
extract`` of it took 2.93 to 3.27 s. With a simulation on top, an evaluation
costs more than the plan's 4 s, so the case holds with room to spare.

The suggested fix has the main job draw from the committed decisions, replay
each once and search one fixed small cell, moves the full search to its own
target run before ``make update-views``, and budgets Liberty for all eleven
cells. In this build ``make views`` already draws from views/sizing/ only
(R7). The search and its determinism are not built yet. The rule is carried in
the reasons of the pending rows ``loop:descent`` and ``loop:determinism``, and
the case stays open there.


3. Found while drawing
======================

Two further faults of the plan were found while the layout generator was
built. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 7 25 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A finger width or length on the 0.005 um grid is not always drawn
       as asked
     - gencell centres a device on its origin, so an odd multiple of
       0.005 um has a half-unit edge that Magic rounds. A 0.595 um finger
       (the study's pull-up) is drawn 0.6 um wide and a 0.425 um nfet
       0.43 um, without a message. The plan's search steps are snapped to
       the 0.005 um grid.
     - high
     - The generator refuses an odd multiple of 0.005 um before drawing,
       and reads back every drawn finger. The start sizes are even
       multiples. The search must step finger widths in 0.01 um, which is
       carried in the reason of ``loop:descent``.
     - tests/readback.test, whose refused cases (0.425 um and 0.595 um)
       must fail the read-back with both sizes named, under ``make test``.
   * - F2
     - The sized mirror of the feasibility study cannot be drawn
     - A series stack of several fingers (the A-B stack of zo_majn_1 at
       3 x 0.56 um) repeats its inner node n1 on several contacts, so the
       n band holds three nets that need met1 (n1, n2 and Y) over one
       span. The generator has one outer and one inner met1 track in each
       band, and ``zonal draw`` stops with "net n2: no free track in the n
       band" for the study's sizes (nfets 3 x 0.56 and 4 x 0.52 um at
       L = 1.0 um, pfets 9 and 15 x 0.6 um).
     - high
     - Fixed by revision 3 of the generator (section 8). A series stack of
       f fingers is drawn as f mirrored strings with bare inner nodes, and
       the CDL names one inner net per string.
     - tests/draw.test draws the study's sizes (``draw-sized-mirror``), which
       passes and has left tests/misses.txt; signoff's lvs passed on that
       case (doc/layout.rst, section 9).


4. Review of the layout generator
=================================

The layout generator departs from section 6 of the plan: every source and
drain net off the rails is wired on fixed met1 tracks, gencell is called with
min_allc 0 and gate_to_diffcont 0.165, gates meet in one gate row, the bands
are 0.61 um (n) and 0.80 um (p), and unshared contacts are bridged in li1. The
change was given, with the plan, to a reviewer that had not seen the project,
which worked cases in its own scratch copies at ss (1.6 V, 100 C) for drive and
tt for leakage, and stopped at five faults. Its decks and scripts stayed in
that scratch space and are not part of the project; the figures below are the
review's own. The faults are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 7 25 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - An input of zo_majn_1 could not be reached by the router
     - The met1 join of A's two gate pads ran along the gate row over B's
       only pin, and OpenROAD's detailed router on the sky130hd platform
       stopped with DRT-0073, no access point for B, placed plain and
       mirrored. signoff's lef check passes such a LEF, and its routed check
       comes with the adder block.
     - high
     - Fixed. Gates are joined in met2 over the gate row, with an mcon and a
       via1 on each pad, so that only the via stacks take room in met1.
     - tests/access.test routes every pin of both cells, plain and
       mirrored, under ``make test``, and signoff's faults check plants the
       met1 join (tests/faults/met1_gate_join.patch) and requires that test
       to fail.
   * - G2
     - No zo_majn_1 that the generator can draw meets the drive rule
     - With two fingers in nab or pab, ``zonal draw`` stops with "no free
       track", so the A-B stack is held to one finger of at most 0.61 um
       (n) and 0.80 um (p). The largest cell that draws (nab 1 x 0.60/0.15,
       nc 4 x 0.60, pab 1 x 0.80, pc 15 x 0.80 um, 25.76 um wide) passes drc
       and lvs, but against the loosest reference on the length list
       (Ln 2.0 um, one 0.80 um pfet) its A and B falling arcs rise 2.14 and
       2.17 times the bound at tt, and 1.98 and 2.02 times at ss.
     - high
     - Fixed in the generator: stacks of several fingers draw as strings
       (F2). Whether zo_majn_1 meets the drive rule is the sizing loop's to
       show.
     - tests/draw.test (``draw-sized-mirror``); the drive rule itself stays
       on the pending list (``cell:zo_majn_1``, ``zonal:spec``).
   * - G3
     - The stacking move cannot be drawn in a cell of more than one input
     - Columns pair the k-th nfet with the k-th pfet, so stacking a group in
       one band shifts every later column, and a stacked majority cell stops
       with "column 3: nfet gate B and pfet gate A differ". The move also
       doubles the finger width, and 2 x 0.42 um is wider than both bands, so
       every stack becomes a series stack of two fingers, which fails as in
       G2. A stacked single-input inverter draws and is clean.
     - medium
     - Fixed in the generator: columns pair by gate net with empty slots
       opposite unpartnered fingers, and a decision's ``-stack 2`` draws
       each device of the group as two in series. The move itself comes
       with the loop.
     - tests/draw.test (``draw-case-zo_majn_1_stacked``) and signoff's drc
       and lvs on the stacked zo_majn_1 (doc/layout.rst, section 9); the
       move stays on the pending list (``loop:stacking``).
   * - G4
     - Moving the output contact onto a routing track cost a whole site
     - The cell was shifted until its first output contact lay on a track,
       which widened zo_inv_1 from 2.30 um to 2.76 um and 8 of the 11
       balanced reference candidates by one site, and inflated the area
       cost and the kit comparison.
     - medium
     - Fixed. The output's pin is one of its contact strips widened in li1
       over a track as far as the band allows, and the cell moves only where
       no strip reaches one. zo_inv_1 is now 2.30 um wide.
     - signoff's drc, abutment, lvs and lef checks on both cells, and
       tests/access.test, which reaches the output, under ``make test``.
   * - G5
     - With these cell widths the least-area reference moves to Ln = 0.5 um
     - Extracted thresholds agreed with pre-layout ones within 0.1 mV on six
       lengths, and the least-area balanced candidate is then Ln 0.5 um with
       a 3 x 0.70 um pfet (2.30 um wide), whose bounds (136 ps rise and
       323 ps fall at tt, 206 and 566 ps at ss) no run has shown the mirror
       carry cell to meet. The rise bound is 43% tighter than that of the
       drawn Ln 1.0 um inverter.
     - medium
     - Fixed by the rule of S1: a length is out unless zo_majn_1 becomes
       feasible under it. The least-area balanced candidates are now Ln 0.5,
       0.75 and 1.0 um (5.005 um^2), and under each the phase ended on the
       latch-up rules with worst ratios of 2.88, 1.40 and 1.01 at tt.
     - The reference trace, doc/traces/zo_inv_1.csv.

The review also found that a three-input NAND with single-finger columns at
L = 0.15 um stops with "no gate pad reaches a routing track"; no cell of the
first release has that arrangement. It found no fault in the contact spacing:
against the kit's 0.145 um, gate_to_diffcont 0.165 um moved the inverter's ss
transitions by 0.2% and its tt leakage by 0.04%. From pre-layout to extracted
netlists at ss, zo_inv_1 slowed by 4.7% (fall) and 5.2% (rise) and zo_majn_1
by 9.6% and 13.6%, about half of it wiring, so the margins of the schematic
study will not carry over.


5. Review of revision 3
=======================

Revision 3 of the plan answers the first two cells, the second review's cases
and two studies, and one reviewer then worked its cases by hand against the
kit's rules and signoff's documented behaviour. Its findings and their state
in this build are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 20 28 24 24

   * - #
     - Finding
     - Fix in the plan
     - Covered by
     - State in this build
   * - S1
     - The least-area reference makes the mirror carry cell infeasible
     - The reference is the length, among those under which zo_majn_1
       becomes feasible, with the least sum of both cells' areas.
     - The reference trace, and zo_majn_1 meeting the drive rule at tt and
       ss under the chosen reference.
     - Fixed. ``make reference`` balanced every listed length on extracted
       netlists and ran zo_majn_1's feasibility phase under each
       (doc/traces/zo_inv_1.csv). zo_majn_1 became feasible under
       Ln = 1.5 um (46.29 um^2) and Ln = 2.0 um (30.03 um^2, worst ratios
       0.872 and 0.939 at tt, 0.896 and 0.870 at ss), and the reference is
       Ln = 2.0 um with a 1 x 0.83 um pfet (8.758 um^2). The lengths 0.15 to
       1.0 um ended on the latch-up rules before the rule was met. The
       committed zo_majn_1 keeps its start sizes until the descent exists
       (``cell:zo_majn_1``).
   * - P1
     - The first generator cannot draw the cells that the rule needs
     - Section 6 of the plan: series strings, poly columns, inner stages
       and transmission gates.
     - The sized mirror drawing clean, a stacked zo_majn_1, and zo_inv_1 at
       most 1.84 um wide.
     - Fixed in the generator (section 8): zo_inv_1 is 1.84 um and
       zo_majn_1 6.90 um wide at their committed sizes, the stacked and the
       study's mirrors pass drc and lvs, and the sized mirror draws and
       passes lvs but breaks the latch-up rules at 39.56 um (W4). The cells'
       drive stays open (``cell:zo_majn_1``, ``loop:stacking``).
   * - C1
     - The cost and the kit comparison leave out the input capacitance
     - The cost counts a zo_inv_1 before each input.
     - The cost's unit test and the compare bench.
     - Fixed in the cost: ``search-cost-1`` ranks an inverter with 20 fF
       more input capacitance above the same inverter in both orders, and
       ``search-cost-2`` holds the extra energy to C V^2 / 2 within 10%.
       The compare bench is open (``bench:compare``).
   * - C2
     - Searching every cell in each CI run breaks the CI limit
     - CI replays every decision and searches one small cell.
     - CI's stage times on 2 cores.
     - Open (``loop:determinism``).
   * - C3
     - The rebuilt check demands equal simulated figures on two machines
     - Views that repeat simulated figures are written from committed
       figures.
     - The Verilog path delays are read from the committed typical Liberty
       (tests/netlist.test, ``netlist-5.*``), and signoff's rebuilt check
       holds the Liberty within 1% and the Verilog exactly on a clean clone
       in CI.
     - Fixed for the Verilog. The datasheet is not built yet
       (``view:datasheet``).
   * - H1
     - The majority-cell fault still ends in a failed build
     - Both cell faults build with ``make views`` alone.
     - signoff's faults check.
     - Fixed. tests/faults/majn_inner_node_cut.patch drops the met1 join of
       the nets whose contacts lie only in the n band, which cuts n2 in
       zo_majn_1; it builds with ``make views`` alone and signoff's lvs on
       zo_majn_1 must fail.
   * - H2
     - Views written from the committed Liberty lag one update behind
     - ``make update-views`` copies the new Liberty, then writes the Verilog
       again from the copy; a cell without committed Liberty stops
       ``make views`` with a message.
     - The Makefile's two stages, ``netlist-5.8`` (the message names the
       cell and the targets), tests/flow.test (a new cell brought in by
       those targets in a scratch copy) and signoff's rebuilt check on a
       clean clone.
     - Fixed.
   * - H3
     - The datasheet repeats fresh simulated figures
     - Bench reports are committed and the datasheet is written from them.
     - The benches' own comparisons.
     - Open (``view:datasheet``, ``bench:compare``, ``bench:leakage``).
   * - H4
     - A transmission-gate column cannot hold two pads
     - Two gates never share a column.
     - zo_mux2ib_1 drawing clean.
     - Two gates never share a column in the generator (``order-columns-never``
       in tests/order.test). The transmission-gate columns wait for
       zo_mux2ib_1 (``cell:zo_mux2ib_1``).
   * - H5
     - Sizing decisions are never rebuilt, and their hashes miss inputs
     - Only the test cell's decision is rebuilt, and every decision records
       the hashes of its inputs.
     - Replay's refusal as a unit test, and CI's search of the test cell.
     - Open (``loop:determinism``).
   * - E1
     - Capacitance-only extraction makes every cell look faster than its
       layout
     - signoff/zonal.toml sets ``parasitics = "rc"``, and the characteriser
       and the benches simulate the netlist that ``signoff extract`` writes
       with it.
     - doc/probes/parasitics.sh characterises both cells on both netlists.
       Its run (doc/probes/parasitics.txt) found the rc tables up to 18.4%
       slower in delay and 22.8% in transition for zo_majn_1 at tt, and up
       to 16.4% and 19.9% for zo_inv_1. signoff's arcs check compares every
       Liberty table with its own run of the rc netlist within 5%, and
       Liberty written from the c netlists failed it (section 6.5). The
       sizing loop simulates the rc netlist that ``signoff extract`` writes
       in each candidate's run folder (doc/sizing.rst).
     - Fixed.


6. Found while characterising
=============================

6.1 D1, a buffer of reference stages misses the fall bound
----------------------------------------------------------

The drive rule holds every stage output against the reference driven by a
straight ramp into an equal load. A two-stage buffer whose inner and output
stages both have the reference's sizes (tests/cases/drive) falls 0.4% slower
at its output than the reference (ratio 1.0043 at tt, 1.0039 at ss), because
the output stage is driven by the inner node, whose last few percent of
swing follow the slow falling input ramp. A finer time step gives the same
figure. The case stays in tests/bench.test as the listed miss
``bench-drive-3``. The rule must decide how an inner stage's own edge enters
the bound before a cell with inner stages is sized, and the item stays on the
pending list (``bench:fo4``).

6.2 D2, energy tables take each entry's worst side state
--------------------------------------------------------

Each Liberty entry holds the largest value over the side states, for energy
as for delay. The rise and fall energy of one entry can then come from two
different side states, and zo_majn_1's rise plus fall energy at tt stands at
1.28 times signoff's own run of one side state (46.3 fJ against 36.2 fJ),
against the arcs check's factor of 1.35. At ss the figure is 1.21. A larger
cell can cross the factor, and the choice must be revisited when the compare
bench is written.

6.3 D3, default charge tolerance
--------------------------------

With ngspice's default chgtol of 10 fC, about ten times the charge of the
smallest load, slews came out up to 6% long. The characteriser adds
``reltol=1e-4 trtol=1 chgtol=1e-17`` to the common options, which held
zo_inv_1 within 0.6% of a run with 4,000 steps a window.

6.4 D4, signoff's runs at ss
----------------------------

At ss, signoff's run of the fo4 bench gave ramps of 390.7 ps and 1166.1 ps
and a rise ratio of 4.803 for zo_majn_1. The deck, netlist and model files
that it left in its run folder, run here with ngspice-45, give 389.8 ps,
1163.2 ps and 4.813, the same as the project's model subset. At tt the two
agree in every digit. The 0.2 to 0.3% difference was not traced and lies
within every tolerance in use.

6.5 E1 against signoff's arcs check
-----------------------------------

To show that the arcs check covers E1, both cells were characterised in a
scratch copy of this build on the netlists that ``signoff extract`` writes
with ``parasitics = "c"``, and ``signoff run signoff/zonal.toml --only arcs``
was run on those Liberty files with the configuration's ``"rc"``. It failed 9
of 64 items, every one a rise delay or slew of the Liberty that was faster
than signoff's run of the rc netlist, by up to 16.0% (zo_majn_1, C to Y rise
slew at tt into 181 fF). The same check passes on the committed Liberty.


7. Review of the characterisation
=================================

After the characteriser, the benches and the Verilog path delays were built,
a fresh reviewer read the change against the plan, ran it on a clean clone
and planted small bugs in scratch copies. Its eight findings and their
fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 29 29

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - K1
     - A new cell could not be brought in: ``make views`` stopped at the
       first Verilog before the .mag files were copied, extraction then
       found no layout, and ``make update-views`` removed every committed
       view before it found its sources missing.
     - high
     - ``make views`` writes every drawn view first and the Verilog last,
       and ``make update-views`` checks every source before it removes
       anything.
     - tests/flow.test, which brings zo_inv_1 in as a new cell in a scratch
       copy.
   * - K2
     - With ``bench-drive-3`` a listed miss, a doubled output load in the
       fo4 bench failed no other test.
     - medium
     - ``bench-drive-6`` holds the reference-strength buffer where D1 found
       it (rise at most 1, fall above 1 and under 1.01).
     - The doubled load planted in a scratch copy fails ``bench-drive-6``
       and ``bench-drive-7``.
   * - K3
     - The reference failed its own rule: zo_inv_1 rose 1.00002 times its
       bound, because the bound was read in the reference's own window.
     - medium
     - The output bound is read from a second reference copy driven by the
       cells' own ramp.
     - ``bench-drive-7`` (zo_inv_1 against itself gives exactly 1), and
       the fo4 bench under signoff.
   * - K4
     - Leakage sign and unit, the capacitance pick and the energy at a
       drive above 1 had no test that a planted bug failed.
     - medium
     - Known answers of the switch cell (leakage 2 V^2 / roff, slews
       R C ln 4, rise delays) and made-up measures for the capacitance pick
       in both orders and for a drive-4 energy.
     - ``liberty-3.4``, ``liberty-3.5``, ``liberty-6.5`` to ``liberty-6.7``,
       each failed by its planted bug in a scratch copy.
   * - K5
     - ``make views`` removed the built Liberty, so ``make views`` then
       ``make update-views`` removed the committed Liberty and Verilog.
     - medium
     - ``make views`` removes only the drawn views.
     - ``flow-1.6``.
   * - K6
     - ``make -j2 models extract liberty`` characterised before extraction.
     - medium
     - ``liberty`` depends on ``models`` and ``extract``, and ``benches`` on
       ``extract``.
     - ``flow-1.4`` (``make -j2 liberty benches`` on a build without models
       or netlists).
   * - K7
     - Three statements were not borne out by the runs: the minimum inner
       stage's output fall, the off-nfet "hand calculation", which was an
       identity of one run, and a comment on femtoampere leakage.
     - low
     - Reworded. The leakage hand calculation is the switch cell's.
     - This record, rows R2 and R9.
   * - K8
     - A measure whose window ends past its transient's stop returns the
       last point without an error.
     - low
     - ``zonal::spice::run`` refuses a deck whose measure times, where they
       are numbers, lie past the stop of their transient.
     - ``spice-2.4`` and ``spice-2.5``.


8. Review of generator revision 3
=================================

Before revision 3 of the generator was built, section 6 of the plan and the
issue that builds it were given to a fresh reviewer. It worked the study's
mirror sizes as strings, a stacked zo_majn_1, the pads of neighbouring
columns, the widest bands and a three-high stack, with probes drawn by the
kit's gencell in Magic batch runs and ``signoff run --only drc`` in its own
scratch copy, and stopped at seven faults. Its probes stayed in that scratch
space. The faults, their fixes in this build and the tests that cover them
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 7 22 19

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Staggered pads cannot be drawn, and there is room for one row of
       poly contacts only; signoff does not check licon.9
     - psdm is drawn full width from 1.355 um, so licon.9 (0.11 um from a
       poly contact to psdm) holds every poly contact's top at or below
       1.245 um, and licon.14 its bottom 0.19 um above the n band. A stagger
       with a 0.61 um n band passed signoff's drc with a poly contact inside
       psdm, because the mr deck has no licon.9 and Magic measures to p
       diffusion. The first generator's gate row at 1.285 um put every poly
       contact (1.2 to 1.37 um) into psdm.
     - high
     - One pad row at 1.16 um (poly contacts 1.075 to 1.245 um, where the
       kit's cells put theirs), li1 pads 0.33 um wide and 0.17 um tall. The
       generator checks every poly contact of the written cell against the
       psdm band and stops on a fault.
     - tests/layout.test (``layout-licon-1`` to ``-4``: a contact 0.11 um
       under psdm passes, one unit closer fails below and above, the first
       generator's row fails, a garbled rectangle fails). Every drawn cell
       runs the check.
   * - V2
     - No pad fits beside a neighbour of another gate at the 0.36 um
       string pitch
     - The A of MN1 sits between B at 0.36 um and C across Y in every path
       of zo_majn_1's n band; its pad leaves 0.15 um to B's poly, and the
       middle gate of a three-high stack of three gates is short by 0.12 um.
     - high
     - One pad per run of one gate, on its column or between its first two
       columns. A column is pushed until its pad keeps 0.21 um of poly and
       its li1 0.17 um from the previous pad (pad centres 0.50 um apart), and
       the stretched node is bridged in diffusion.
     - tests/layout.test (``layout-place-4`` and ``-6``), and signoff's drc
       and lvs on every cell and case of doc/layout.rst, section 9.
   * - V3
     - The widest p band is 0.83 um, not the 0.96 um that the channel
       suggests
     - gencell draws each pfet's own n-well 0.31 um past its diffusion; above
       0.83 um it leaves the row's n-well and comes within 0.34 um of the n
       diffusion (diff/tap.9).
     - medium
     - The generator stops when a pfet's own n-well leaves the row's. The
       band probe draws with gencell's well.
     - doc/probes/bands.sh and its run in doc/probes/bands.txt, whose widths
       are the template's maxima.
   * - V4
     - A finger drawn with the ``drain_proc`` hook is off-centre, and a
       read-back of sizes alone does not catch it
     - gencell centres the bounding box, so the gate lies 0.145 um from the
       subcell origin; two such fingers placed by origin at 0.36 um extract
       as one nfet of w = 0.53, l = 0.22.
     - medium
     - Every finger is placed by its gate rectangle read back from the
       written subcell, and a flipped finger by the mirrored rectangle. The
       read-back compares gates, width, length and contacts per subcell, and
       counts the cell's finger instances.
     - tests/readback.test (every kind at three widths and two lengths, and
       devices of 1 to 12 fingers contacted and inside two-high strings,
       both types); signoff's lvs on the stacked and study cases.
   * - V5
     - gencell's 0.29 um diffusion ends overlap neighbouring gates, and with
       them zo_inv_1 needs 1.85 um
     - At 0.43 um each end reaches 0.01 um into the neighbour's gate, and
       Magic's hierarchical extraction reports illegal overlaps; the
       inverter's n finger at L = 1.0 um is 1.58 um long.
     - medium
     - ``diff_extension 0.14`` on every finger, so a bare side ends 0.14 um
       past its gate, and end contacts with ``diff_surround 0.04
       diff_overlap_cont 0.02``, so the diffusion ends 0.265 um past the
       gate; each finger's diffusion is filled to its full width.
       zo_inv_1 at its committed sizes is 1.84 um wide.
     - signoff's drc and lvs on both cells; the width printed by ``zonal
       draw`` and recorded in doc/layout.rst.
   * - V6
     - Ordering each band alone cannot pair the mirror's columns, and the
       gate joins are not planned
     - A listing-order walk gives gates A B C A B for the n band, and no
       direction of the p band's path holds it; three gates whose pads
       interleave along the row cannot be joined in met2 alone.
     - medium
     - Each band is walked from both odd ends, with its strings in listing
       order or after its single devices, and tried in both directions; up
       to 16 tied alignments of each pair are placed, and the narrowest
       candidate whose gate joins, met1 tracks and crossings can be drawn
       wins. Gate joins take met2 on the gate row, over the n band or over
       the p band; three that interleave are refused, naming the gate.
     - tests/order.test (band orders of both cells and of a mux, an XOR
       and a buffer case, trails, alignments), tests/layout.test
       (``layout-join-1`` to ``-4``), tests/draw.test (the sized mirror and
       every case drawn).
   * - V7
     - An input pin reaches a routing track only by chance
     - A pad's li1 can widen only where its neighbours leave room, and the
       column's phase against the 0.46 um tracks drifts along the cell.
     - low
     - Partly fixed. The pin pad is widened over the nearest track that the
       neighbouring pads allow, among all pads of the input, an input that
       no pad brings to a track is refused with its name, and the channel
       crossings keep clear of each pin's track (a vertical over C's pin
       stopped OpenROAD with DRT-0073 in this build until they did). Pad
       positions are not yet chosen for the pins.
     - tests/access.test routes every pin of both cells, plain and mirrored.

The review found no fault in the contacted pitch (0.43 um, coincident
contacts, clean and extracted as two devices), in bare middle gates drawn
with ``contact_size 0 diffcov 20``, in one inner net per string in the CDL,
or in the hook's name being stored in the device properties, which Magic does
not run when it reads a cell. It did not draw a whole zo_majn_1, run LVS on
its probes, check pin access, wiring capacity, double height or transmission
gates, or run a simulation.

8.1 Found while building
------------------------

Building the generator and running signoff's drc and lvs on the cells and
cases of doc/layout.rst, section 9, found the faults listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 20 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Two pads 0.635 um apart break npc.2
     - Magic grows NPC 0.1 um around each poly contact and closes gaps below
       0.26 um, so a 0.265 um gap stays open against the 0.27 um rule;
       KLayout's npc.2 failed once in the study's mirror.
     - medium
     - Pads 0.63 to 0.64 um apart are pushed to 0.64 um.
     - tests/layout.test (``layout-npc-1`` and ``-2``), and drc on the
       study's mirror.
   * - W2
     - Neighbours of two widths sharing a contact break poly.7 or poly.4
     - In the sized mirror (nab 0.56 um beside nc 0.52 um) the wider
       finger's bare end stood 0.14 um past its gate (poly.7), and once it
       held the contact, its contact stood 0.015 um from the narrower
       finger's poly (poly.4).
     - medium
     - The wider finger holds the shared contact, and the pair stands far
       enough apart that the narrower poly keeps 0.075 um from it (0.49 um
       at L = 0.15 um).
     - tests/layout.test (``layout-kinds-3`` in both orders,
       ``layout-place-7``), and drc on the sized mirror.
   * - W3
     - The n band holds one met1 level under the gate row
     - The VGND rail's met1 ends at 0.24 um, so the lowest track is
       0.38 to 0.61 um, and a second one would reach the gate row's via
       stacks (from 1.03 um) or lift an mcon's li1 within 0.17 um of the
       pads. With two or more C fingers the contacts of n2 and Y alternate
       along the band, and both need the one track.
     - high
     - The n track carries nets whose contacts lie only in the n band and is
       0.14 um tall between its mcons. A net in both bands uses it where it
       is free and crosses in one vertical; elsewhere it rises from each n
       contact through a landing at 0.775 um, between the track and the via
       stacks, which may step sideways to a vertical that clears them. Not
       every order fits: the crowded case of doc/layout.rst, section 10, is
       refused.
     - The sized mirror's lvs, the devices of tests/readback.test inside
       strings of up to 12 fingers, and ``draw-case-zo_majn_1_crowded`` in
       tests/draw.test, a listed miss.
   * - W4
     - The sized mirror breaks the latch-up rules
     - At 39.56 um its n and p diffusion lie more than 15 um from the taps
       that signoff's drc places beside the cell (LU.2, LU.3).
     - medium
     - Not fixed in the generator. The plan gives no cell a tap of its own,
       so sizes this wide cannot be a library cell, and the loop's
       feasibility phase stops at the first step that breaks the rules
       (section 9, L8). The case still draws and passes lvs.
     - The drc run recorded in doc/layout.rst, section 9.
   * - W5
     - A string of fingers of two widths cannot be drawn
     - The wider finger's diffusion beside a bare inner node ends 0.14 um
       past its gate (poly.7).
     - low
     - Refused with the net named.
     - tests/order.test (``order-strings-widths``), tests/draw.test
       (``draw-refuse-widths``).


9. Found while building the sizing loop
=======================================

Building the first half of the sizing loop (doc/sizing.rst) and running the
reference search found the faults listed in the following table. Figures
come from the run folders of ``make reference`` and from the tests named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 20 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Sleep states inside the transient slow it several times over
     - The first fixed-point transient of the fo4 deck of zo_majn_1 took
       6.5 s alone and 7.3 to 13.6 s with one static copy of the cell in one
       sleep state, whose floating inner nodes cost Newton iterations at
       every time point.
     - medium
     - The sleep states are a second circuit, sourced by the same ngspice
       process after the transient and solved as operating points with the
       common options.
     - ``search-cost-1`` (equal sleep figures for cells that differ only in
       input capacitance), and every full evaluation of the reference
       search.
   * - L2
     - A converged operating point is read as a failure
     - ngspice printed "Dynamic gmin stepping failed" and then "True gmin
       stepping completed" for the sleep states of zo_majn_1 at
       3 x 0.83 and 5 x 0.83 um pull-ups, and the strict check rejected the
       candidate.
     - medium
     - First the check excused a failed stepping that a later one
       completed; the review (section 10) found that this could excuse one
       circuit by the other's output. The cause is fixed instead by M1: the
       sleep states converge on the merged netlist, no run of the final
       reference search printed a stepping, and the check again takes any
       failed stepping as a failure.
     - tests/spice.test (``spice-2.8``), and ``search-sleep-start`` and
       ``search-sleep-wide`` in tests/search.test.
   * - L3
     - The balance bisection asks for widths that the generator refuses
     - Bisection on the 0.005 um grid asked for 2 x 0.625 um at Ln 1.5 um
       and Ln 0.75 um, and the generator refuses an odd multiple of
       0.005 um (gencell draws it 0.005 um wider), so both lengths failed.
     - high
     - The finger width is bisected in 0.01 um steps.
     - tests/reference.test (``reference-balance-1``, every asked width).
   * - L4
     - A level measured at the transient's last point fails
     - The ss run of the Ln 0.15 um reference stopped with "measure level_2
       find(AT): out of interval", because the stop time and the measure's
       time were the same sum computed twice.
     - medium
     - The transient runs one time step past the window's end (this changes
       signoff's fo4 bench too).
     - The ss runs of every balanced reference in the reference search, and
       tests/bench.test.
   * - L5
     - The generator leaves a met1 notch at some inverters' output
     - zo_inv_1 with Ln 0.35 um and 4 x 0.83 um pull-ups, the balanced
       candidate at that length, failed m1.2 in KLayout and met1.2 in
       Magic: Y's crossing stood 0.07 um from its own n mcon above the thin
       n track. Of 48 inverters (Ln 0.15 to 2.0 um, 1 to 6 pfet fingers of
       0.83 um), 4 failed this way.
     - high
     - The n track is drawn full height between a crossing and an own n
       mcon closer than the met1 spacing. The 44 clean inverters drew
       byte-identical before and after.
     - ``search-drc-1`` (signoff's drc on that inverter) in
       tests/search.test, and signoff's drc on every balanced reference.
   * - L6
     - Transients of larger extracted cells stall at abstol 1e-15
     - The quick transient of zo_majn_1 with 5 and 6 fingers per group
       reached 80 ps of 9.5 ns in 200 s with abstol 1e-15 (also with klu,
       gear or trtol 50), and finished in 22 s with abstol 1e-12. The
       review (section 10, M2) traced it to a 5.9 mohm resistor on Y, not to
       the supply mesh's large resistors.
     - high
     - The loop's transients run with abstol 1e-12 and gmin 1e-16. This
       changes section 4 of the plan, so it went through the design review of section 10 first.
     - Section 10, and the reference search's run times.
   * - L7
     - The 11-finger threshold differs from its pre-layout netlist by more
       than 1 mV
     - zo_inv_1 with an 0.42/0.15 um nfet and 11 x 0.79 um pfets switches
       at 0.92502 V on its CDL and at 0.92612 V on its rc netlist at tt,
       1.108 mV apart. With every extracted resistor at 1 mohm the two
       agree exactly, so the wire resistance makes the gap.
     - low
     - Not fixed. The test stays as it is.
     - ``threshold-1.2`` in tests/threshold.test, a listed miss.
   * - L8
     - Hopeless lengths ran on to 20 steps of ever larger cells
     - Under the Ln 0.5 um reference zo_majn_1's rise ratio levelled off
       near 2.15 while each step added a finger to every group, and one
       quick transient took 126 s at the sixth step.
     - medium
     - Every step of the feasibility phase is checked by signoff's drc, as
       the plan asks before a step is accepted, so a cell grown past the
       taps' reach (LU.2, LU.3, found at 32.7 um) ends the phase there.
     - The reference trace: the lengths 0.15 to 1.0 um end on LU.2 and LU.3.


10. Review of the loop's evaluation settings
============================================

Three settings of the evaluation depart from section 4 of the plan: the
loop's transients at abstol 1e-12, a quick screen before the bench's own
settings, and the sleep states as a second circuit. A design review given
only the plan, the review record and the code examined them before the
reference search was run for this build, worked cases with ngspice at tt and
ss on extracted candidates, and stopped at five faults. The fixes below came
after it and were not put back to it. The decks are not
committed. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 20 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The sleep states fail to converge at abstol 1e-15
     - The committed start zo_majn_1 and a candidate with 3 x 0.83 and
       2 x 0.83 um pull-ups failed dynamic gmin, true gmin and source
       stepping in the sleep circuit, fell back to a transient operating
       point and read -4.74e-7 A on VPWR against about 1e-13 A; the strict
       check rejected the candidate, which would drop a reference length.
     - high
     - The sleep states are solved on a copy of the extracted netlist with
       its wire resistors merged away, at the common options.
     - ``search-sleep-start`` and ``search-sleep-wide`` in
       tests/search.test, on both netlists (tests/cases/sleep), fail on any
       stepping or transient operating point.
   * - M2
     - abstol 1e-12 in the loop only hides a milliohm resistor that signoff
       and the characteriser still meet
     - On the slow case, dropping the 18 resistors above 1e8 ohm left it
       slow, and raising one 5.9 mohm resistor on Y to 0.1 ohm made it
       finish at 1e-15. A smaller candidate with 3.2 mohm on Y took 216 s at
       1e-15 and read its fall ratio 0.15% low (0.89984 against 0.90117 at
       1e-12 and with the resistor raised). signoff's fo4 bench and the
       characteriser keep 1e-15; the characteriser finished 40 of 588
       transients of the slow case in 180 s.
     - high
     - Partly fixed. The loop keeps abstol 1e-12 for its transients, which
       agreed with 1e-15 within 0.002% wherever 1e-15 ran. signoff's and the
       characteriser's options are unchanged in this build, because both
       committed cells run at 1e-15 in CI; the first cell that the descent
       sizes past that must take the same options everywhere.
     - The reference search's run times; the rest is open under
       ``loop:descent``.
   * - M3
     - The quick setting is not conservative
     - Per-arc ratios at the quick setting differed from the bench's
       settings by -0.52% to +0.47% (2 x 0.83 rise_b_a1c0 0.6611 against
       0.6580), mostly from the shorter hold, so a candidate that the bench
       would pass could be grown once more.
     - medium
     - The quick setting rejects a stage only above 1.01 times its bound;
       a ratio up to 1.01 goes on to the bench's settings, which decide.
       Quick ratios are marked in the trace (``majn_setting``).
     - ``cost-drive-3`` in tests/cost.test (1.0099 passes and 1.0101 fails
       at a limit of 1.01).
   * - M4
     - The costliest deck runs before the corner that decides
     - Near the bound ss decides most rise ratios (2.6 to 2.8% over tt). A
       candidate that passed quick and full took 43 s before ss rejected
       it, against 13.7 s with ss first.
     - medium
     - After quick, ss runs before full.
     - The feasibility phase's rows in doc/traces/zo_inv_1_evaluations.csv.
   * - M5
     - Leakage read from rc netlists is round-off
     - On the candidate of M1 at abstol 1e-12, state 1 read +7.9e-14 A on
       VPWR against -5.11e-14 A with the resistors merged; one ulp of 1.8 V
       across 3.2 mohm is about 1.2e-13 A. The worst state, dominated by
       VPB, agreed within 0.01%.
     - medium
     - As M1: the merged netlist is used for every sleep state.
     - ``search-sleep-2`` (the worst state on the merged netlist and on the
       rc netlist at 1e-12 within 1%).

The review found the transient settings sound where 1e-15 ran: zo_inv_1's
fixed-point ramps agreed to six digits at tt and ss, drive ratios and 50%
delays within 0.0001% and energies within 0.002%, and the cost's driven
inputs moved the drive ratios by under 0.001%. The sleep circuit's own
option line takes effect, and where it converged it read the same as static
copies in the transient (5.68874e-12 A against 5.68896e-12 A). It also noted
that ``zonal::spice::trouble`` could excuse a failed stepping in the main
circuit by a completion that the sleep circuit printed later, because the two
streams of ngspice are read one after the other. The excuse was taken out
once M1 made the sleep states converge (L2).
