==============
 Sizing loop
==============

1. Design
=========

The sizing loop judges every candidate on the netlist that ``signoff
extract`` writes from the candidate's own layout, with wire resistance. One
candidate is one set of group sizes (fingers, finger width, length and
stack). It is drawn by the layout generator, matched with its CDL and
extracted in a run folder of its own, then simulated at tt, and at ss only
once it passes at tt. Candidates are remembered by their sizes, so none is
drawn twice. From the topology's start sizes the feasibility phase grows the
failing networks until every invariant holds, and a coordinate descent with a
stacking move then lowers the cost. The accepted sizes are written as the
cell's decision, with the SHA-256 of every input that the search read, and
every committed decision is replayed in the main job.

The loop is split into six Tcl packages under ``zonal/``.

=============  ==============================================================
File           Part
=============  ==============================================================
evaluate.tcl   run folder, draw, LEF, CDL, extraction, DRC and the decks
cost.tcl       selections, drive and level invariants, networks, cost
search.tcl     candidate memory, trace rows, the feasibility phase, the width
               rule, descent, stacking and the whole search of a cell
reference.tcl  balance bisection, one nfet length, and the choice
replay.tcl     one evaluation of a committed decision, then its input hashes
bench.tcl      the fo4 deck, with the cost's driven inputs on request
=============  ==============================================================

2. One evaluation
=================

A run folder holds the decision, the .mag of the cell and its device
subcells, the GDS and LEF from Magic, the CDL from the topology, a signoff
configuration (``zonal.toml``, with ``parasitics = "rc"`` and the spice
options of signoff/zonal.toml), the rc netlist of ``signoff extract`` under
rc/, the merged netlist (CELL.spice) and one folder per simulation. A failed
draw rejects the candidate as ``draw``, a failed ``signoff extract`` (which
stops on an LVS mismatch) as ``lvs``, and a refused merge as ``merge``. The
SHA-256 of the merged netlist goes into the trace beside its path.

The transient deck is the fo4 bench of the drive rule, written by the same
generator as signoff's own bench, with every stage's ratio printed. Each
evaluation runs in one ngspice process with the corner's model subset and one
thread. The settings of a candidate are listed in the following table, in the
order in which they run.

========  ======  ==========================================  ================
Setting   Corner  Deck                                        Used for
========  ======  ==========================================  ================
quick     tt      drive and levels, each level held for 4 of  every step of the
                  the reference's longest full ramps and at   feasibility phase
                  least 4 ns, 20 time steps a ramp; a stage
                  fails only above 1.01 times its bound
ss        ss      drive and levels with the bench's hold of   a candidate that
                  10 ramps and 50 steps                       passes quick
full      tt      as ss, with the driven inputs and the       a candidate that
                  sleep states                                passes ss
========  ======  ==========================================  ================

The quick setting exists for speed. On the study's zo_majn_1 under the
Ln = 2.0 um inverter, the bench's hold and the driven inputs took 115 s and
the quick setting 21 s. Its ratios differ from the bench's by up to 0.5%
either way (design review record, row M3), so it rejects only what is clearly
over the bound, and a candidate is accepted only on the ss and full
settings, which measure exactly what signoff's fo4 bench measures. In the
feasibility phase ss runs before full, because it decides most rise bounds
near the limit and full is the costliest deck. In the descent full runs
before ss, because the cost comes from full and a candidate that does not
lower it needs no ss run (section 5).

The reference's ramps are found once per reference, by the bench's fixed-point
search in the reference's own evaluation, and every cell evaluated under it
takes them as given, so its deck runs one transient and leaves out the
reference's window.

Magic's rc extraction can put a resistor of a few milliohms on a net, and at
abstol 1e-15 a transient of such a netlist stalls at its first steps and its
sleep states fail every gmin and source stepping. Every resistor below 1 ohm
is therefore merged into its nodes, and every other resistor and every
capacitor is kept on the merged nets. The merged netlist is the one that the
loop, the characteriser and signoff simulate, each with ``gmin=1e-16
abstol=1e-15``. In ``merge-1`` (tests/merge.test), the 12 delays of
zo_majn_1_wide.spice at tt, from 1.16 to 2.08 ns, agree within 0.003% between
the merged netlist at abstol 1e-15 and the rc netlist (with its 0.0032 ohm
resistor) at abstol 1e-12. At abstol 1e-15 the rc netlist had reached 0.46 ns
of its transient after 15 minutes.

The sleep states are a second circuit in the same ngspice process, sourced
after the transient and solved as operating points, because static copies of
the cell inside the transient made it several times slower (design review
record, row L1).

Measures are parsed strictly: a measure that is missing, printed twice, not
asked for or not a number fails the candidate with the reason in the trace,
and so does any error line of ngspice or a failed gmin or source stepping.

3. Invariants and cost
======================

A candidate is feasible when every stage's rise and fall ratio is at most 1
at tt and at ss, its output levels lie above 0.9 VDD and below 0.1 VDD, it
was drawn and matched, it fits the run between the block's taps, and
signoff's drc finds nothing in it. The ratio of a
stage is its 20 to 80% transition over the reference's into an equal load
(the output's FO4 load, or a replica of an inner node's fanout and wiring).
The cell and the reference are both driven by the fo4 bench's fixed-point
ramps into that load (Characterisation, section 5). With faster input edges,
or with the load inverters themselves loaded, zo_majn_1's rise ratio at ss is
above 1.

The cost is the weighted sum of the four terms below, each divided by the
same term of the cell's first feasible point, with the weights of
config/weights.tcl.

=======  ====================================================================
Term     Figure
=======  ====================================================================
sleep    the largest leakage power over the sleep states at tt, VPWR and VPB
         together
energy   the mean energy per output transition over the vectors at tt, drawn
         by the cell and by the zo_inv_1 that drives its switching input,
         less each settled state's leakage
delay    the largest 50% delay over every vector and edge at tt, from the
         driver's input
area     the cell's width times its height, from its LEF
=======  ====================================================================

Each driven input has a zo_inv_1 driver from the shared ideal ramp, on a
supply shared with the cell only, so the charge that the cell's input takes
is counted, while the FO4 loads draw from a supply of their own. An ideal
source charges the input gates for free and takes most of that charge back on
the falling edge, so the input energy must be read from the drivers'
supplies. The schematic study benches/study/input_energy.sp (ngspice-45, tt)
ran the mirror of the architecture, section 3, beside maj3_1. With an ideal
ramp on A the mirror drew 1.78 times the supply energy of maj3_1 per cycle
and its A fall took 0.31 times as long. With A driven through an inverter
whose supply energy was counted, it drew 2.99 times the energy and its A fall
took 1.10 times as long.

The block flow places a tap every 28 um in each row, staggered by 14 um
between rows, which leaves 59 sites for a single-height cell and 29 sites for
a double-height one (config/template.tcl). A wider candidate is rejected as
``width`` straight after its extraction, before any simulation or drc.
signoff's latch-up rules (LU.2 and LU.3, 15 um to a tap) allow a wider cell:
a 57-site zo_majn_1 passed signoff's drc in the reference search.

4. Feasibility phase
====================

From the topology's start sizes, while a drive bound fails, every group of
each failing network grows together by one step: the pull-up of a stage whose
rise fails and the pull-down of one whose fall fails. A step multiplies the
finger width by 1.25 and rounds it up to 0.01 um, held to its diffusion band,
and a group already at the band gains one finger. Every candidate of the
phase is checked by signoff's drc before the next step, so a cell grown past
the reach of the row's taps (the latch-up rules) ends the phase there. The
phase ends at the first candidate that is feasible at tt and ss, or after 20
steps, and a candidate that fails for any reason other than drive (draw, lvs,
drc, a missing measure, levels) ends it too. Its outcome is the first
feasible point, or the best ratios that it reached.

5. Descent and stacking
=======================

From the first feasible point, whose terms scale the cost, a coordinate
descent lowers the cost. The coordinates are the free dimensions of each
group, the groups in the topology's order and the dimensions in the order of
the group's ``-free`` list. The descent steps are listed in the following
table.

===========  =================================================================
Coordinate   Move
===========  =================================================================
fingers      one finger less, then one more, never below one
width        8, 4, 2 or 1% of the finger width, rounded to 0.01 um and at
             least 0.01 um, held to the 0.42 um floor and the band
length       the same share of the length, held to the 0.15 um floor
===========  =================================================================

For each coordinate the smaller value is tried first. A candidate is
accepted when it passes the quick screen and the full setting at tt, lowers
the cost by at least 0.1%, passes at ss and is clean in signoff's drc. Each
check runs only when the ones before it passed, so a candidate that does not
lower the cost is never simulated at ss nor checked for drc. Once a
coordinate accepts a move the sweep goes on to the next coordinate. A sweep
that accepts nothing moves to the next smaller step, and a sweep at 1% that
accepts nothing ends the search. The 0.1% margin keeps last-digit
differences between machines from flipping a decision.

After each sweep, every stackable group that has not been tried is tried
once as two devices in series. Each device takes twice the group's finger
width, or twice its fingers where that width passes the band, and the
generator draws the stack as strings. The stack is kept only if the candidate is feasible, lowers the
cost by the margin and lowers the worst sleep figure by the margin, and the
descent then resumes on the stacked sizes. A stack that lowers the cost but
not the sleep figure is refused (tests/descent.test).

Every candidate that the descent draws counts as one evaluation, and one
that is met again comes from the memory at no count. A library cell is
searched with at most 80 evaluations and the CI cell with 30. A search that
reaches its count keeps its last accepted point and writes an ``unfinished``
row to its trace.

6. Decisions, traces and replay
===============================

``zonal size`` writes the decision build/sizing/CELL.tcl and the trace
build/size/CELL/trace.csv. The trace holds one row per simulated setting
(``quick``, ``full``, ``ss``), one per drc run and one ``judge`` row per
judged candidate with its verdict, reason and cost. Figures are written to
four significant digits, with the path and SHA-256 of the simulated netlist.
``make update-views`` copies the decisions to views/sizing and the traces to
doc/traces.

Each decision records the SHA-256 of the inputs in the following table, as
``input`` lines. A folder's hash is taken over the sorted lines of its files'
hashes and names, so a new, renamed or changed file changes it.

===========  =================================================================
Input        Path
===========  =================================================================
topology     the cell's topology
config       config/ (template, weights, corners, characterisation)
loop         zonal/, every file of the package
models       build/models, the run-time model subsets
reference    zo_inv_1's decision, or for zo_inv_1 itself zo_majn_1's topology
===========  =================================================================

``zonal replay`` runs in the main job for every committed decision. It first
evaluates the decision once, as the search did, and requires every figure to
lie within 2% of the committed trace and every simulated netlist to hold
extracted capacitors and resistors. It then compares the input hashes. Each
failure prints its own message and any one fails the replay. A changed input
is refused with a message that names ``make reference size``, so a stale
decision is never drawn in silence. The figures come first because the
pre-extraction fault changes code under zonal/, and a hash refusal before
the evaluation would hide the figure message that the fault must trip.

7. The search in every CI run
=============================

The main job searches one small cell, tests/cases/search/zo_invs_case.tcl,
from its start under the committed reference. It is an inverter whose pull-up
starts at 1 x 0.42 um, far short of the reference's rise into the same load,
and whose pull-down is stackable, so every CI run goes through the
feasibility phase, the descent and the stacking move. Its decision is the
only one that signoff's rebuilt check compares
(tests/cases/search/sized/zo_invs_case.tcl). The library's decisions are
guarded by replay.

8. Reference search
===================

``make reference`` balances zo_inv_1 at every nfet length on the list 0.15,
0.25, 0.35, 0.5, 0.75, 1.0, 1.5 and 2.0 um, one length a job, and runs
zo_majn_1's feasibility phase under each balanced inverter. For a length, the
fewest pfet fingers whose widest finger (0.83 um) brings the DC threshold to
0.49 VDD or above are taken, and the finger width is then bisected in 0.01 um
steps, because the generator refuses an odd multiple of 0.005 um. The nearer
end of the last bracket is kept when it lies within 0.5 VDD +/- 0.01 VDD, and
a bracket with no end inside the window fails the length with both ends
named. The threshold is the extracted inverter's DC crossing, swept from 0.25
to 0.75 VDD in steps of 5e-5 of VDD at tt.

The balanced inverter's bounds at tt and ss are its own fixed-point ramps,
and its leakage is its worst sleep state at tt. The reference is the length,
among those under which zo_majn_1 became feasible, with the least sum of the
two cells' areas, then the least sum of their leakage. ``make reference``
writes build/sizing/zo_inv_1.tcl, the per-length trace
build/size/zo_inv_1/trace.csv and every evaluation in
build/size/zo_inv_1/evaluations.csv. ``make update-views`` commits the
decision under views/sizing and the traces as doc/traces/zo_inv_1.csv and
doc/traces/zo_inv_1_evaluations.csv. zo_majn_1's first feasible point under
each length is recorded in the trace only. ``make size`` then searches
zo_majn_1 again from its start under the chosen reference, through the
feasibility phase and the descent.

9. Reference search results
===========================

The run of ``make reference size`` whose traces are committed as
doc/traces/zo_inv_1.csv and doc/traces/zo_majn_1.csv balanced the reference
in 107 evaluations and 1353 s on 2 cores (``taskset -c 0,1``, two lengths at
a time). Its figures per length are listed in the following table, at tt
unless marked. Areas are from the LEF, leakage is the worst sleep state (VPWR
and VPB), and zo_majn_1's ratios are its worst stage rise and fall over the
bound, at the bench's settings for a feasible length and at the quick setting
for the best point of an infeasible one.

======  ========  ========  ======  =======  ============  ============  ==========  ========================
Ln um   pfet      Area um2  Vm      Leakage  Bounds tt ps  Bounds ss ps  zo_majn_1   zo_majn_1 ratios
======  ========  ========  ======  =======  ============  ============  ==========  ========================
0.15    5 x 0.83  7.507     0.4943  13.2 pW  99.9 / 218    137 / 354     infeasible  4.97 / 2.38 (quick)
0.25    6 x 0.83  8.758     0.4935  15.9 pW  120 / 313     168 / 487     infeasible  4.58 / 1.82 (quick)
0.35    4 x 0.83  6.256     0.4901  10.6 pW  124 / 300     177 / 495     infeasible  3.91 / 1.67 (quick)
0.5     3 x 0.83  5.005     0.4939  7.94 pW  143 / 351     212 / 604     infeasible  3.22 / 1.36 (quick)
0.75    3 x 0.83  5.005     0.5000  7.94 pW  188 / 528     277 / 891     infeasible  1.96 / 0.972 (quick)
1.0     2 x 0.83  5.005     0.4933  5.29 pW  247 / 632     359 / 1076    infeasible  0.974 / 1.010 (quick)
1.5     2 x 0.64  6.256     0.5000  5.17 pW  412 / 1116    636 / 1969    46.29 um2   0.957 / 0.774, ss 0.945 / 0.730
2.0     1 x 0.83  8.758     0.4914  2.65 pW  658 / 1642    1001 / 2938   30.03 um2   0.871 / 0.938, ss 0.896 / 0.868
======  ========  ========  ======  =======  ============  ============  ==========  ========================

Every infeasible length ended on the width rule, when one growth step took
zo_majn_1 from a width that passed signoff's drc to 63 to 71 sites, after 5
steps up to Ln = 0.5 um, 6 at 0.75 um and 9 at 1.0 um. In the earlier run,
which had no width rule, the same steps ended on signoff's drc (LU.2 and
LU.3). zo_majn_1 became feasible under Ln = 1.5 um (nab and nc
2 x 0.61, pab 4 x 0.83, pc 6 x 0.83 um) and Ln = 2.0 um (nab and nc 1 x 0.61,
pab 3 x 0.83, pc 5 x 0.83 um), with the nfets at the topology's L = 1.0 um.
The least sum of both cells' areas is at Ln = 2.0 um (8.758 + 30.03 um^2,
against 6.256 + 46.29 um^2), which is the committed zo_inv_1: 3.22 um wide,
leaking 2.65 pW, with the kit's inv_1 at 1.38 um.

The schematic study in the architecture, section 3, balanced Ln = 1.0 um at
2 x 0.67 um (bounds 215 / 525 ps) and Ln = 2.0 um at 1 x 0.75 um (593 /
1479 ps), and found zo_majn_1 feasible under both, under Ln = 1.0 um with its
nfets at L = 1.0 um and 39.9 um of gate. On extracted netlists every length
balances at a wider pfet and slower bounds, and under Ln = 1.0 um the phase
ran into the taps' reach with the worst ratios at 0.977 and 1.011 (quick).
zo_majn_1's first feasible point under the chosen reference is where its
descent starts (section 10).

10. Sizing results
==================

``make reference size`` was run twice on clean trees of the same commit, each
on 2 cores of its own (``taskset -c 0,1`` and ``taskset -c 2,3``), side by
side. Both wrote byte-identical decisions. The evaluations and times are
listed in the following table.

===============  ===========  ============  ============
Step             Evaluations  First run     Second run
===============  ===========  ============  ============
reference        107          1353 s        1305 s
size zo_majn_1   80           5277 s        5327 s
===============  ===========  ============  ============

The code under zonal/ then changed (the drive rule of a transmission-gate node
and the topology reader's refusals, design review record, row G3), and ``make
reference size`` ran once more in a fresh copy of the tree on 8 cores: the
reference in 454 s on 8 jobs and zo_majn_1 in 5334 s. It wrote the same sizes
and the same zo_majn_1 trace, and the decisions differ only in their input
hashes. The committed traces are that run's.

zo_majn_1 reached its count of 80 evaluations after six sweeps, all at the 8%
step, so its search is unfinished and its decision is its last accepted
point. Each step of the descent still lowered the cost: the nfet lengths
fell from 1.0 um in 8% steps and the pull-ups narrowed. The search accepted
21 moves and rejected 38 candidates on cost and 20 on drive. Its figures at
tt are listed in the following table, with the ratios at tt and ss.

=====================  ====================================  ====================================
Figure                 First feasible point                  Last accepted point
=====================  ====================================  ====================================
nab, nc                1 x 0.61 / 1.0, 1 x 0.61 / 1.0 um     1 x 0.61 / 0.61, 1 x 0.61 / 0.66 um
pab, pc                3 x 0.83, 5 x 0.83 um                 3 x 0.70, 4 x 0.64 um
area                   30.03 um2                             25.02 um2
worst sleep state      21.11 pW                              18.08 pW
energy per transition  101.1 fJ                              88.24 fJ
worst delay            2.309 ns                              1.681 ns
rise / fall ratio tt   0.871 / 0.938                         0.953 / 0.625
rise / fall ratio ss   0.896 / 0.868                         0.9985 / 0.574
cost                   3.5                                   2.874
=====================  ====================================  ====================================

After the first sweep each of the four groups was tried once as a stack of
two, with twice its fingers because twice a finger passes its band. Stacked
nab, pab and pc missed their drive bounds (fall 1.165, rise 1.047 and fall
1.115 at tt), and stacked nc passed at tt but cost 4.012 against 3.143, so
no stack was kept.

The plan allows 20 minutes for the full search of the first five cells on 2
cores. The reference alone took 22.5 minutes and zo_majn_1's descent 88
minutes, about 66 s an evaluation with one cell a job, so the full search is
over that budget.

The CI cell zo_invs_case finished in 23 of its 30 evaluations (309 s on 2
cores while other runs shared the machine). The feasibility phase grew its
pull-up from 1 x 0.42 to 2 x 0.83 um in four steps, the descent took it to
2 x 0.70 um, and the stacked pull-down (2 x 0.42 um, stack 2) passed at tt
but cost 4.068 against 3.489, because its area rose from 3.754 to 6.256 um2
while its worst sleep state (A high, where the pull-up's VPB junction leaks)
did not change.
