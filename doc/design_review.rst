====================
Design review record
====================

Each finding of the design reviews of zonal-sizer, and each fault found while
building it, has one row: the failing case, its severity, the fix or the
reason for none, and the test or run that covers it, or else the part or the
signoff/pending key that will build it. Figures are those of the run that
found the fault.

1. First review
===============

The first review worked revision 1 with short schematic ngspice runs at tt,
and a study of revision 2 found R10. The findings are listed below.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
R1   Driven by zo_inv_1, a mirror carry        high      Every input is a straight ramp at   The fo4 bench in signoff's spec
     cell's best rise (102.5 ps) stays far               the reference's FO4 transition, a   check, where zo_majn_1 misses
     from the reference's 57.9 ps.                       fixed point within 1%.              (``cell:zo_majn_1``).
R2   A minimum inner stage behind a strong     high      Every stage output, inner nodes     ``bench-drive-1`` and
     output passes (56 ps against 58 ps)                 too, is held to the reference       ``bench-drive-2`` (inner rise
     while its inner node rises in 236 ps.               driving an equal load.              ratio 1.81). The short stack
                                                                                             waits for ``loop:descent``.
R3   No nfet total from 0.53 to 0.83 um fits   high      Finger count and width are          tests/readback.test and
     a 0.52 um band. An 8.69 um pfet balances            searched, one device a finger, and  tests/threshold.test (row L7).
     at 0.902 V, as eleven fingers at                    every drawn size is read back.
     0.927 V.
R4   A pull-up that starts at 1.0 um rises in  high      A feasibility phase grows every     ``search-phase-1`` (feasible in
     276 ps against a 60.3 ps bound, and                 group of a failing network by       4 steps) and ``search-phase-2``
     every neighbour is rejected.                        1.25 times, for at most 20 steps.   (mended in one move).
R5   Loading the combined models takes 4.3 to  high      A model subset, ss only after tt,   tests/models.test; ``make
     7 s a process, so the 200-evaluation cap            relative steps, 80 evaluations,     reference size`` prints its time
     comes to about 83 min for four cells.               and a memory of sizes.              per cell.
R6   zo_majn_1 with 17.4 um pfets extracts to  medium    The table size is set from a timed  The characteriser prints its
     about 120 devices, and a 7 by 7 table               run of the widest extracted cell.   time in CI. A timed run of
     takes about 23 minutes per corner.                                                      zo_majn_1 took 48 s and 46 s a
                                                                                             corner, so 7 by 7.
R7   With zo_mux2ib_1's S and A0 exchanged,    high      ``make views`` draws from           Row H1, and signoff's faults
     or zo_majn_1's inner node cut, the                  committed decisions, and ``zonal    check for the pre-extraction
     patched build fails, and that is no                 replay`` catches the                fault. The mux fault is open.
     catch.                                              pre-extraction fault.
R8   Two runs of one Magic batch wrote .mag    high      Every cell and subcell gets         signoff's rebuilt check in CI,
     files that differ only in their                     ``cellname timestamp CELL 1``       and tests/rebuilt.test.
     timestamps.                                         before ``writeall force``.
R9   With no gmin set, an off 0.42/0.15 um     medium    ``gmin=1e-16 abstol=1e-15`` in      ``spice-3.2`` and ``spice-3.3``
     nfet reads 1.84 pA against its true                 signoff/zonal.toml and in every     (within 1%), and the switch cell
     0.045 pA.                                           deck.                               of tests/liberty.test.
R10  The least-cost reference is the fastest   high      The reference is chosen under       The reference trace
     (Ln = 0.15 um), and under it the                    zo_majn_1 (row S1), and no shunt    (doc/traces/zo_inv_1.csv), every
     mirror's rise ratio levelled off at                 resistance is used for leakage.     length with its area.
     1.27.
===  ========================================  ========  ==================================  ================================

2. Second review
================

The second review found its cases in revision 2 by reading the architecture
and the specification. They are listed below.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
1    An ideal ramp hides the input load. The   high      As row C1.                          benches/study/input_energy.sp.
     study's mirror draws 13 times maj3_1's                                                  The compare bench is open
     energy from a real driver.                                                              (``bench:compare``).
2    Searching eleven cells in each CI run     high      As row C2.                          Not built yet
     takes about 29 minutes on 2 cores, and                                                  (``loop:determinism``).
     the whole run about 74 against 60.
===  ========================================  ========  ==================================  ================================

3. Found while drawing
======================

Two faults were found while the first layout generator was built.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
F1   gencell draws an odd multiple of          high      Such a size is refused before       ``draw-odd-width`` and
     0.005 um 0.005 um wider without a                   drawing, and the search steps       tests/readback.test.
     message (0.595 um as 0.6 um).                       finger widths in 0.01 um.
F2   A stack of several fingers repeats its    high      A stack of f fingers is drawn as f  ``draw-sized-mirror``, and lvs
     inner node, and the first generator                 mirrored strings, with one inner    on that case.
     found "no free track in the n band".                net per string in the CDL.
===  ========================================  ========  ==================================  ================================

4. Review of the layout generator
=================================

A review round on the first generator worked cases in scratch copies and
stopped at five faults.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
G1   A met1 join of A's gate pads ran over     high      Gates are joined in met2, with an   tests/access.test, and the
     B's only pin, and OpenROAD stopped with             mcon and a via1 on each pad.        planted met1 join in signoff's
     DRT-0073.                                                                               faults check.
G2   The largest zo_majn_1 that the first      high      Stacks draw as strings (row F2),    ``draw-sized-mirror``. The drive
     generator drew rose 2.14 and 2.17 times             and the sizing loop is to meet the  rule is open
     the Ln 2.0 um bound at tt.                          rule.                               (``cell:zo_majn_1``).
G3   Columns paired the k-th nfet with the     medium    Columns pair by gate net with       ``draw-case-zo_majn_1_stacked``.
     k-th pfet, so a stacked majority cell               empty slots, and ``-stack 2``       The move is open
     could not be drawn.                                 draws two devices in series.        (``loop:stacking``).
G4   Moving the output contact onto a track    medium    The output pin is a contact strip   signoff's drc, abutment, lvs and
     widened zo_inv_1 from 2.30 to 2.76 um.              widened in li1 over a track.        lef checks, and
                                                                                             tests/access.test.
G5   The least-area reference moved to         medium    A length is out unless zo_majn_1    The reference trace, where
     Ln 0.5 um, with a rise bound 43% tighter            becomes feasible under it           Ln 0.5, 0.75 and 1.0 um end on
     than at Ln 1.0 um.                                  (row S1).                           the latch-up rules.
===  ========================================  ========  ==================================  ================================

5. Review of revision 3
=======================

The findings of revision 3 come from the first two cells, the second review
and two studies (S1, P1, C1 to C3, E1), and from its own review, which worked
cases by hand against the kit's rules (H1 to H5). They are listed below.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
S1   Under Ln 0.5 um, a least-area length,     high      The reference is the length, of     The reference trace:
     the mirror's worst rise ratio stayed at             those that make zo_majn_1           Ln = 2.0 um, 8.758 um^2, with
     1.05 at tt and 1.08 at ss.                          feasible, with the least sum of     zo_majn_1 at 30.03 um^2.
                                                         both cells' areas.
P1   The first generator could not draw        high      Generator revision 3 (the           Layout generator, section 9,
     stacks of several fingers, and drew                 architecture, section 6).           with ``cell:zo_xor2b_1`` and
     zo_majn_1 9.66 um wide.                                                                 ``cell:zo_mux2ib_1`` open.
C1   With an ideal ramp the study's mirror     high      The cost counts the energy and      ``search-cost-1`` and
     looks 0.31 times as slow as maj3_1 on A             delay of a zo_inv_1 before each     ``search-cost-2``, with
     falling, with a real driver 1.10 times.             input.                              ``bench:compare`` open.
C2   Eleven cells at 80 evaluations of about   high      CI replays every decision and       ``make``'s search of
     4 s take 29 minutes on 2 cores.                     searches one small test cell.       zo_invs_case; CI's stage times.
C3   0.214449 ns on one machine and            high      Views that repeat simulated         ``netlist-5.*`` and signoff's
     0.214451 ns on another are written                  figures are written from committed  rebuilt check. The datasheet is
     0.2144 and 0.2145.                                  figures.                            open (``view:datasheet``).
H1   The majority fault built with             high      Both cell faults build with         signoff's faults check with
     ``make views extract``, which stopped on            ``make views`` alone.               tests/faults/majn_inner_node_cut.patch.
     the LVS mismatch.
H2   ``make`` wrote the Verilog from the old   high      ``make update-views`` copies the    ``netlist-5.8``, ``flow-1.1`` to
     committed Liberty, which failed the                 Liberty and then writes the         ``flow-1.6``, and the rebuilt
     rebuilt check on a clean clone.                     Verilog from the copy.              check.
H3   The datasheet repeats fresh bench         medium    Bench reports are committed, and    Not built yet
     figures, so a last-digit move changes               the datasheet is written from       (``view:datasheet``,
     it.                                                 them.                               ``bench:compare``,
                                                                                             ``bench:leakage``).
H4   Two pads in one transmission-gate column  high      Two different gates never share a   ``order-columns-never``.
     need about 1.08 um of channel against               column.                             zo_mux2ib_1 is open
     0.76 um.                                                                                (``cell:zo_mux2ib_1``).
H5   Decisions under [[rebuilt]] fail on       medium    Only the test cell's decision is    ``decision-6.*``,
     every run, and their hashes miss the                rebuilt, and every decision hashes  ``replay-copy-*`` and the CI
     loop's code.                                        its inputs.                         cell's rebuilt decision.
E1   With wire resistance zo_majn_1 was up to  high      ``parasitics = "rc"``, and the      doc/probes/parasitics.sh, and
     16% slower in delay at tt than on a                 loop and the characteriser          signoff's arcs check, which
     capacitance-only netlist.                           simulate that netlist.              failed Liberty from c netlists.
===  ========================================  ========  ==================================  ================================

6. Found while characterising
=============================

Four faults were found while the characteriser and the benches were built.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
D1   A buffer of two reference stages falls    medium    None yet. The rule must settle how  Listed miss ``bench-drive-3``,
     0.4% slower than the reference at its               an inner stage's edge enters the    and ``bench-drive-6``
     output (1.0043 at tt).                              bound.                              (``bench:fo4``).
D2   Worst side states in energy put           medium    None yet. It is revisited with the  signoff's arcs check, whose
     zo_majn_1 at 1.28 times signoff's run of            compare bench (``bench:compare``).  factor is 1.35.
     one side state at tt.
D3   With ngspice's default chgtol of 10 fC,   medium    The characteriser adds              A run with 4,000 steps a window,
     slews came out up to 6% long.                       ``reltol=1e-4``, ``trtol=1`` and    within 0.6% on zo_inv_1.
                                                         ``chgtol=1e-17``.
D4   At ss signoff's fo4 run read zo_majn_1's  low       None. The 0.2 to 0.3% lies within   signoff's spec check. At tt the
     rise ratio as 4.803 against 4.813 from              every tolerance in use.             two agree in every digit.
     its deck under ngspice-45.
===  ========================================  ========  ==================================  ================================

7. Review of the characterisation
=================================

A review round ran the characterisation on a clean clone and planted small
bugs in scratch copies.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
K1   A new cell could not be brought in, and   high      Drawn views come first, and every   tests/flow.test.
     ``make update-views`` removed every                 source is checked before anything
     committed view first.                               is removed.
K2   With ``bench-drive-3`` listed, a doubled  medium    ``bench-drive-6`` holds the buffer  The planted load fails
     fo4 load failed no other test.                      where row D1 found it.              ``bench-drive-6`` and
                                                                                             ``bench-drive-7``.
K3   zo_inv_1 rose 1.00002 times its own       medium    The bound is read from a second     ``bench-drive-7`` (exactly 1).
     bound, read in the reference's own                  reference copy in the cells'
     window.                                             window.
K4   Leakage sign and unit, the capacitance    medium    Known answers of a switch cell,     ``liberty-3.4``,
     pick and drive-4 energy had no test that            and made-up measures in both        ``liberty-3.5``, ``liberty-6.5``
     a planted bug failed.                               orders.                             to ``liberty-6.7``.
K5   ``make views`` removed the built          medium    ``make views`` removes only the     ``flow-1.6``.
     Liberty, so ``make update-views`` then              drawn views.
     removed the committed one.
K6   ``make -j2 models extract liberty``       medium    ``liberty`` depends on ``models``   ``flow-1.4``.
     characterised before extraction.                    and ``extract``.
K7   Three statements were not borne out by    low       Reworded, with the switch cell as   This record, rows R2 and R9.
     the runs, among them the off-nfet "hand             the hand calculation.
     calculation".
K8   A measure past its transient's stop       low       ``zonal::spice::run`` refuses such  ``spice-2.4`` and ``spice-2.5``.
     returned the last point without an                  a deck.
     error.
===  ========================================  ========  ==================================  ================================

8. Review of generator revision 3
=================================

Before generator revision 3 was built, a review round worked its cases with
gencell probes and signoff's drc and stopped at the seven faults below.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
V1   licon.9 holds every poly contact at or    high      One pad row at 1.16 um, and a       ``layout-licon-1`` to
     below 1.245 um, and signoff's drc has no            licon.9 check on every written      ``layout-licon-4``.
     licon.9.                                            cell (``check:licon9``).
V2   The A pad of MN1, between B at 0.36 um    high      One pad per run of a gate, pad      ``layout-place-4`` and
     and C, leaves 0.15 um to B's poly.                  centres 0.50 um apart, stretched    ``layout-place-6``.
                                                         nodes bridged.
V3   Above 0.83 um a pfet's own n-well comes   medium    The generator stops when a pfet's   doc/probes/bands.sh and
     within 0.34 um of the n diffusion                   well leaves the row's.              doc/probes/bands.txt.
     (diff/tap.9).
V4   Two ``drain_proc`` fingers placed by      medium    Fingers are placed by their gate    tests/readback.test, and lvs on
     origin extracted as one nfet of                     rectangles as read back.            the stacked and study cases.
     w = 0.53, l = 0.22.
V5   gencell's 0.29 um diffusion ends reach    medium    ``diff_extension 0.14`` and         drc and lvs on both cells.
     0.01 um into the neighbour's gate at                smaller end contacts (Layout
     0.43 um.                                            generator, section 3).
V6   A listing-order walk of the n band gave   medium    Both odd ends and directions are    tests/order.test and
     gates A B C A B, which no p band path               tried, and the narrowest drawable   ``layout-join-1`` to
     holds.                                              alignment wins.                     ``layout-join-10``.
V7   An input pin reached a routing track      low       The cell's shift against the        tests/access.test, both cells
     only by chance.                                     tracks is searched with its width,  plain and mirrored, and the
                                                         and columns are pushed apart where  ``draw-sweep`` cases (row T3).
                                                         no shift serves.
===  ========================================  ========  ==================================  ================================

9. Found while building generator revision 3
============================================

Running signoff's drc and lvs on the cells and cases of generator revision 3
found five faults.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
W1   Pads 0.635 um apart leave a 0.265 um NPC  medium    Such pads are pushed to 0.64 um.    ``layout-npc-1`` and
     gap against the 0.27 um of npc.2.                                                       ``layout-npc-2``.
W2   Neighbours of two widths broke poly.7 at  medium    The wider finger holds the          ``layout-kinds-3`` and
     a bare end or poly.4 at a shared                    contact, and the pair stands        ``layout-place-7``.
     contact.                                            0.49 um apart at L = 0.15 um.
W3   The n band holds one met1 level, and      high      Nets of both bands rise through a   lvs on the sized mirror, and
     with two or more C fingers both n2 and Y            landing at 0.775 um, and a          ``draw-case-zo_majn_1_crowded``
     need it.                                            crossing that finds no room is      (5.52 um, doc/probes/sweep.txt).
                                                         given it by widening (row T3).
W4   At 39.56 um the sized mirror lies more    medium    None, because no cell has a tap of  The drc run of Layout generator,
     than 15 um from the taps (LU.2, LU.3).              its own (the architecture,          section 9, and row L8.
                                                         section 2.3).
W5   A string of two finger widths breaks      low       Such a string is refused with the   ``order-strings-widths`` and
     poly.7 beside a bare inner node.                    net named.                          ``draw-refuse-widths``.
===  ========================================  ========  ==================================  ================================

10. Found while building the sizing loop
========================================

Building the first half of the sizing loop and running ``make reference``
found eight faults.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
L1   A static copy of zo_majn_1 in a sleep     medium    The sleep states are a second       ``search-cost-1`` and every full
     state slowed a 6.5 s transient to 7.3 to            circuit, solved after the           evaluation.
     13.6 s.                                             transient.
L2   "Dynamic gmin stepping failed" followed   medium    Row M1 removes the cause, and any   ``spice-2.8``,
     by "True gmin stepping completed"                   failed stepping is a failure        ``search-sleep-start`` and
     rejected a candidate.                               again.                              ``search-sleep-wide``.
L3   Bisection on the 0.005 um grid asked for  high      The finger width is bisected in     ``reference-balance-1``.
     2 x 0.625 um, which the generator                   0.01 um steps.
     refuses.
L4   A level measured at the transient's last  medium    The transient runs one time step    The ss runs of every balanced
     point failed "out of interval" at ss.               past the window.                    reference.
L5   4 of 48 inverters (Ln 0.15 to 2.0 um)     high      The n track is drawn full height    ``search-drc-1``, and drc on
     failed met1.2, with Y's crossing 0.07 um            there.                              every balanced reference.
     from its own n mcon.
L6   A zo_majn_1 transient reached 80 ps of    high      Fixed by row B5.                    ``merge-1``.
     9.5 ns in 200 s at abstol 1e-15 and
     finished in 22 s at 1e-12.
L7   The 11-finger zo_inv_1 switches 1.108 mV  low       None. The test stays as it is.      Listed miss ``threshold-1.2``.
     apart on its CDL and rc netlists, from
     wire resistance.
L8   Under Ln 0.5 um zo_majn_1's rise ratio    medium    signoff's drc checks every step,    The reference trace (LU.2 and
     levelled off near 2.15 while every step             so a cell past the taps' reach      LU.3 for 0.15 to 1.0 um).
     grew the cell.                                      ends the phase.
===  ========================================  ========  ==================================  ================================

11. Review of the loop's evaluation settings
============================================

A review round on the evaluation settings that depart from the architecture,
section 4, stopped at the five faults below. Its fixes came after the round
and were not put back to it.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
M1   The start zo_majn_1 failed every          high      The sleep states run on the         ``search-sleep-start`` and
     stepping in the sleep circuit and read              netlist with resistors below 1 ohm  ``search-sleep-wide``.
     -4.74e-7 A on VPWR.                                 merged.
M2   A 5.9 mohm resistor on Y still stalls     high      Fixed by row B5.                    ``merge-1`` and signoff's fo4
     signoff's fo4 bench and the                                                             bench.
     characteriser at 1e-15.
M3   Quick ratios differed from the bench's    medium    A quick stage fails only above      ``cost-drive-3``.
     by -0.52% to +0.47%.                                1.01 times its bound, and the
                                                         bench decides.
M4   A candidate took 43 s before ss rejected  medium    After quick, ss runs before full.   doc/traces/zo_inv_1_evaluations.csv.
     it, against 13.7 s with ss first.
M5   At 1e-12 state 1 read +7.9e-14 A on VPWR  medium    Every sleep state runs on the       ``search-sleep-2``.
     against -5.11e-14 A merged.                         merged netlist (row M1).
===  ========================================  ========  ==================================  ================================

12. Review of revision 4
========================

The review of revision 4 worked its cases from the kit's LEF, the flow's
scripts and signoff's manual, and stopped at the eight faults below.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
B1   The flow's remove_buffers deletes         high      Every library cell is dont_touch,   Not built yet (the proof block).
     zo_buf_4 and zo_buf_16 from the block.              and master counts are checked (the
                                                         architecture, section 10).
B2   A met2 join across a double-height        high      The halves join in li1, and no      Double height is not built yet
     middle rail meets a power-grid via                  met2 comes within 0.5 um of a       (``cell:zo_clkbuf_16``). For
     landing in about 7% of positions.                   rail's centre line (the             single height, ``joins-majn``,
     Single-height met2 gate joins on the low            architecture, section 6.6). Joins   ``joins-levels`` and
     and high levels lie within 0.5 um of a              take five levels from 0.75 to       ``layout-join-10``.
     rail's centre line.                                 2.13 um.
B3   The pre-extraction fault changes zonal/,  high      Figures are compared first and      ``replay-copy-*`` and signoff's
     so replay refuses on the hash before the            hashes last (the architecture,      faults check.
     figures.                                            section 5.4).
B4   A redraw leaves an orphaned device        high      Each cell is drawn in its own       ``flow-3.1`` (a redraw leaves
     subcell that ``make update-views``                  folder, and only used subcells are  a clean build's .mag files) and
     commits.                                            copied (the architecture,           ``flow-1.7`` (a stale subcell
                                                         section 1).                         is not committed).
B5   Unit tests took 396 s against 4 minutes,  high      Resistors below 1 ohm are merged    ``merge-1`` (within 0.003%) and
     and the characteriser stalls at 1e-15 on            in the one netlist that every       ``search-merge-*``.
     milliohm resistors.                                 simulation reads.
B6   Staggered taps leave about 27.1 um in a   medium    A width invariant at 59 and 29      ``descent-width-1`` to ``-5``.
     row and 13.3 um in a row pair, less than            sites, before simulation.
     the latch-up rules allow.
B7   With SYNTH_NETLIST_FILES every flow step  medium    The block target is a stamp file    Not built yet (the proof block).
     reruns on each call (70 to 80 s).                   (the architecture, section 10).
B8   The sums are registered, so a delay to    medium    The bench ends at the D pin of      Not built yet (the proof block).
     the sum[7] port measures the clock.                 sum[7]'s register (the
                                                         architecture, section 9).
===  ========================================  ========  ==================================  ================================

13. Third review
================

The third review ran the project as a new user would, on a fresh clone on 2
cores, and drew topologies written outside the project. Its findings, and
those made while repairing them, are listed below.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
T1   Every target was phony, so ``make test``  medium    Each cell's views, netlist and      ``flow-2.1`` (``make -q``) and
     after ``make`` characterised zo_majn_1              Liberty per corner are file         ``flow-2.2``, ``flow-2.3`` (one
     again (217 s of 12 min 52 s).                       targets of their own sources.       touched topology).
T2   ``make`` ran its four Liberty jobs one    medium    The Makefile runs on every core     CI's main job time on 2 cores.
     after another (231 s on 2 cores).                   unless ``-j`` is given.
T3   Every minimum gate of three or more       high      Shift and width are searched up to  ``draw-sweep``, ``draw-widen-1``
     inputs was refused: no gate pad reaches             four sites, and columns are pushed  and ``draw-signoff`` (signoff's
     a routing track.                                    apart where no shift serves.        drc and lvs).
T4   A wide three-high pfet stack was          medium    Five met2 levels and a search with  ``layout-join-5`` to ``-8``;
     refused: no met2 level is free for its              backtracking. Joins that cross,     ``draw-sweep-refused`` and the
     join.                                               as in A B C C B A, stay refused.    listed miss of the random NOR4.
T5   Two random-size two-and-two OR-AND-       medium    Crossings get room by the widening  ``draw-sweep-zo_o22ai_case_``
     inverts were refused (join or crossing).            of row T3.                          ``random_1`` and ``_2``.
T6   The shift search planned 24,510 plans     low       Shifts that give the same pin       ``draw-sweep-zo_o22ai_case_``
     for one o22ai, 57 s a draw.                         tracks are planned once a width.    ``random_1`` (2 s a draw).
T7   This record had grown to 1,206 lines.     low       One table per review.               This record.
===  ========================================  ========  ==================================  ================================

14. Review of the inner stages and transmission gates
=====================================================

One review worked the generator changes for zo_xor2b_1 and zo_mux2ib_1
before they were built: the layout procedures of the generator replayed in
tclsh with finger outlines from the pitches of the layout notes, and
schematic ngspice runs at ss. Its findings, and those made while trying its
fixes, are listed below.

===  ========================================  ========  ==================================  ================================
#    Failing case                              Severity  Fix                                 Test or run
===  ========================================  ========  ==================================  ================================
G1   zo_mux2ib_1 at its start sizes: all 24    high      None yet. Nets in both bands on     ``cell:zo_mux2ib_1``.
     orders are refused. With the gates                  either p track, and each band
     paired on sb and S, A0 and A1 cross                 direction's own alignments, still
     each other around m, and the via stacks             drew no order (first refusal: no
     of S and sb take the room beside their              room for A0's crossing, after
     contacts.                                           9 minutes).
G2   zo_xor2b_1 at its start sizes: all 70     high      None yet. With either p track for   ``cell:zo_xor2b_1``.
     orders are refused, for no free met1                every set of nets in both bands,
     track for x or nd, or no met2 level.                one order drew, 11.50 um wide in
                                                         5 min 46 s, and signoff's lvs
                                                         found x and nd shorted to Y. With
                                                         inner bars kept off the outer
                                                         verticals, none drew in 12 min.
G3   The ramp on A0 drives m through the open  high      m is timed where S opens the gate   ``bench-vectors-5``,
     gate, and m falls in 2484 ps against a              onto a data input held at its       ``bench-drive-10`` and
     508 ps bound at ss. m can never be                  level, which then pulls m through   ``bench-drive-11``.
     faster than its own input ramp.                     the gate. An edge of a data input
                                                         passed through an open gate is the
                                                         input driver's, and the cost pays
                                                         its delay.
G4   A strip pin of A0 or A1 can lie under     medium    None yet. Other nets' met1 keeps    ``cell:zo_mux2ib_1``; the
     another net's met1 bar, as the gate-row             off a strip pin's track, as off an  access test once the mux is
     join did in DRT-0073.                               input pad's.                        drawn.
G5   An XOR whose stacks take half the         medium    None. Scaled stacks are not         Listed miss ``bench-drive-9``.
     reference's nfet length and twice its               reference strength, because x       In ``bench-drive-8`` the
     pfet width falls at x 1.56 times its                also carries its own pfet drains.   minimum XOR's x rises 2.8
     bound at tt.                                                                            times its bound.
===  ========================================  ========  ==================================  ================================
