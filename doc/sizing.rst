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
drawn twice. This build holds the evaluation, the invariants, the cost, the
feasibility phase and the reference search. The descent over the cost and the
stacking move are not built yet.

The loop is split into five Tcl packages under ``zonal/``.

=============  ==============================================================
File           Part
=============  ==============================================================
evaluate.tcl   run folder, draw, LEF, CDL, extraction, DRC and the decks
cost.tcl       selections, drive and level invariants, networks, cost
search.tcl     candidate memory, trace rows, growth and the feasibility phase
reference.tcl  balance bisection, one nfet length, and the choice
bench.tcl      the fo4 deck, with the cost's driven inputs on request
=============  ==============================================================

2. One evaluation
=================

A run folder holds the decision, the .mag of the cell and its device
subcells, the GDS and LEF from Magic, the CDL from the topology, a signoff
configuration (``zonal.toml``, with ``parasitics = "rc"`` and the spice
options of signoff/zonal.toml), the extracted netlist and one folder per
simulation. A failed draw rejects the candidate as ``draw``, and a failed
``signoff extract`` (which stops on an LVS mismatch) as ``lvs``. The SHA-256
of the extracted netlist goes into the trace beside its path.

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
settings, which measure exactly what signoff's fo4 bench measures. ss runs
before full because it decides most rise bounds near the limit and full is
the costliest deck.

The reference's ramps are found once per reference, by the bench's fixed-point
search in the reference's own evaluation, and every cell evaluated under it
takes them as given, so its deck runs one transient and leaves out the
reference's window.

Transients run with ``gmin=1e-16 abstol=1e-12``. Magic's rc extraction can
put a resistor of a few milliohms on a cell's output, and at abstol 1e-15 a
transient of such a cell stalled at its first steps, or finished 0.15% off
(design review record, rows L6 and M2). Where abstol 1e-15 ran, the two agreed
within 0.002%.

The sleep states are a second circuit in the same ngspice process, sourced
after the transient and solved as operating points with the common options
(``gmin=1e-16 abstol=1e-15``). The cell is read there with its wire resistors
merged away: at DC they carry no current worth a drop, and on the rc netlist
the milliohm resistors left round-off of about 1e-13 A in the supply currents
and the operating points failed to converge (design review record, rows M1 and
M5). Static copies of the cell inside the transient had also made it several
times slower (row L1).

Measures are parsed strictly: a measure that is missing, printed twice, not
asked for or not a number fails the candidate with the reason in the trace,
and so does any error line of ngspice or a failed gmin or source stepping.

3. Invariants and cost
======================

A candidate is feasible when every stage's rise and fall ratio is at most 1
at tt and at ss, its output levels lie above 0.9 VDD and below 0.1 VDD, it
was drawn and matched, and signoff's drc finds nothing in it. The ratio of a
stage is its 20 to 80% transition over the reference's into an equal load
(the output's FO4 load, or a replica of an inner node's fanout and wiring).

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

5. Reference search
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
each length is recorded in the trace only, and the cell keeps its start sizes
until the descent is built.

6. Reference search results
===========================

The run of ``make reference`` whose trace is committed as
doc/traces/zo_inv_1.csv took 112 evaluations and 677 s on 2 cores
(``taskset -c 0,1``, two lengths at a time). Its figures per length are
listed in the following table, at tt unless marked. Areas are from the LEF,
leakage is the worst sleep state (VPWR and VPB), and zo_majn_1's ratios are
its worst stage rise and fall over the bound, at the bench's settings for a
feasible length and at the quick setting for the best point of an infeasible
one.

======  ========  ========  ======  =======  ============  ============  ==========  ========================
Ln um   pfet      Area um2  Vm      Leakage  Bounds tt ps  Bounds ss ps  zo_majn_1   zo_majn_1 ratios
======  ========  ========  ======  =======  ============  ============  ==========  ========================
0.15    5 x 0.83  7.507     0.4943  13.2 pW  99.9 / 218    137 / 354     infeasible  4.39 / 2.27 (quick)
0.25    6 x 0.83  8.758     0.4934  15.9 pW  120 / 313     168 / 487     infeasible  3.98 / 1.71 (quick)
0.35    4 x 0.83  6.256     0.4901  10.6 pW  124 / 300     178 / 495     infeasible  3.47 / 1.60 (quick)
0.5     3 x 0.83  5.005     0.4939  7.94 pW  143 / 351     212 / 604     infeasible  2.88 / 1.31 (quick)
0.75    3 x 0.83  5.005     0.5000  7.94 pW  188 / 528     277 / 891     infeasible  1.40 / 1.00 (quick)
1.0     2 x 0.83  5.005     0.4933  5.29 pW  247 / 632     359 / 1076    infeasible  0.977 / 1.011 (quick)
1.5     2 x 0.64  6.256     0.5000  5.17 pW  412 / 1116    636 / 1969    46.29 um2   0.958 / 0.774, ss 0.945 / 0.730
2.0     1 x 0.83  8.758     0.4914  2.65 pW  658 / 1642    1001 / 2938   30.03 um2   0.872 / 0.939, ss 0.896 / 0.870
======  ========  ========  ======  =======  ============  ============  ==========  ========================

Every infeasible length ended on signoff's drc, when zo_majn_1 grew past the
taps' reach (LU.2 and LU.3), after 5 steps up to Ln = 0.5 um, 7 at 0.75 um
and 9 at 1.0 um. zo_majn_1 became feasible under Ln = 1.5 um (nab and nc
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
zo_majn_1 keeps its start sizes in this build, and its first feasible point
above is recorded for the descent.
