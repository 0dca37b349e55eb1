==================
 Layout generator
==================

1. Design
=========

Each cell is drawn by one Magic batch process from its topology file and its
sizing decision, in the way the kit's own cells are drawn: two diffusion
bands, one straight poly column per gate, li1 for local wiring, met1 for the
rails and the few nets that li1 cannot carry, and met2 only where two gate
joins would cross. Every finger is one ``magic::gencell`` call with the kit's
device generator, so the diffusion, contacts and gates are the kit's own
geometry. Rails, wells, implant hints and pins follow the row template in
``config/template.tcl``, which takes its single-row values from
sky130_fd_sc_hd, so that the cells abut the kit's own cells, taps and fills.

The drawing is split by step, one file each under ``zonal/layout/``.

===========  ==================================================================
File         Step
===========  ==================================================================
devices.tcl  finger subcells, their shapes and the read-back
order.tcl    series strings to band sequences, and the candidate columns
place.tcl    finger kinds, column positions and diffusion bridges
gates.tcl    poly columns, gate pads and gate joins
wire.tcl     rails, met1 tracks and channel crossings
pins.tcl     input pads on routing tracks, the output pin and the ports
===========  ==================================================================

``zonal/strings.tcl`` finds the series strings and is shared with the CDL
writer, so that the schematic splits its inner nets exactly as the layout
does.

2. Row template
===============

The vertical positions below are shared by every single-height cell. Tracks
are the centre lines of met1 bars 0.23 um tall, and the gate row is the centre
of the poly contacts.

====================  ==============  ==========================================
Item                  y, um           Use
====================  ==============  ==========================================
VGND rail             0               met1 0.48 um and li1 0.17 um, mcon per site
nfet diffusion        0.275 upward    stands on the band bottom, at most 0.61 um
n track               0.495           nets whose contacts lie only in the n band
gate row              1.16            licon 1.075 to 1.245, one row of pads
p inner track         1.705           p side of nets with contacts in both bands
p outer track         2.225           nets whose contacts lie only in the p band
pfet diffusion        2.445 downward  hangs from the band top, at most 0.83 um
VPWR rail             2.72            met1 0.48 um and li1 0.17 um, mcon per site
====================  ==============  ==========================================

The gate row sits where the kit's cells put their poly contacts. licon.14
holds a poly contact 0.19 um from n diffusion, so the n band ends at 0.885 um,
and licon.9 holds it 0.11 um from psdm, whose full-width band starts at
1.355 um. The psdm band is a mask hint that becomes a layer only when GDS is
written, and signoff's decks do not check licon.9, so the generator checks
every written poly contact against it and stops on a fault. The widest
fingers of each band were found by ``doc/probes/bands.sh``, which draws
zo_majn_1 with every finger of one band stepped by 0.01 um and runs signoff's
drc; its last run is kept in ``doc/probes/bands.txt``. The p band stops at
0.83 um because gencell draws each pfet's own n-well 0.31 um past its
diffusion, and a wider finger's well leaves the row's n-well and comes within
0.34 um of the n diffusion (diff/tap.9). The generator stops on any pfet whose
own n-well leaves the row's.

3. Devices
==========

Each finger is drawn with ``nf 1``, ``guard 0`` (the kit's tap cells tie the
wells), ``topc 0`` and ``botc 0``, the vias off and ``min_allc 0``. Its sides
are one of three kinds.

=====  ===========================================  ==============================
Kind   Drawn with                                   Used for
=====  ===========================================  ==============================
cc     a contact on both sides                      a finger alone, or the owner of
                                                    both its shared nodes
bc     the drain side bare, through the             a finger whose neighbour holds
       ``drain_proc`` hook; ``cb`` is the same      the shared contact, or one end
       subcell flipped                              of a string
bb     ``contact_size 0 diffcov 20``                the middle of a string of three
                                                    or more
=====  ===========================================  ==============================

Every finger uses ``gate_to_diffcont 0.14`` and ``diff_extension 0.14``, so a
bare side ends 0.14 um past its gate and a string's neighbours at the
0.36 um pitch overlap without reaching each other's gates; the kit's 0.29 um
would carry the diffusion under the next gate. End contacts are drawn with
``diff_surround 0.04 diff_overlap_cont 0.02``, which keeps the 0.06 um
enclosure at the top and bottom of the contact and 0.04 um at its sides, as
licon.5c allows, and ends the diffusion 0.265 um past the gate. That contact's
own diffusion stands 0.02 um short of the band at both ends, so each finger's
diffusion is filled to its full width in the cell.

The hook procedure is defined by the generator package in every Magic session
that draws or exports a cell. gencell centres the bounding box of what it
draws, which puts a ``bc`` finger's gate 0.145 um from the subcell's origin,
so every finger is placed by its gate rectangle as read back, never by its
origin. gencell raises a width below its wmin to 0.42 um and draws an odd
multiple of 0.005 um 0.005 um larger, both without a message. A width or
length that is an odd multiple of 0.005 um is therefore refused before
drawing, each finger subcell is read back from the written layout (one gate,
its width and length, and one contact per contacted side) and compared with
the decision, and the written cell's finger instances are counted against the
decision.

Every cell and device subcell is given ``cellname timestamp CELL 1`` before
``writeall force``, because Magic otherwise stamps each .mag with the clock
and no rebuilt view would equal its committed copy. gencell names each device
subcell by a hash of its parameters, so equal sizes give equal subcells.

4. Strings and order
====================

A net that joins exactly two sources or drains of one device type, and
nothing else, is an inner node, and devices chained through inner nodes are a
string. A string of k devices whose group has f fingers is drawn as f strings
of k gates with inner nodes of their own, and the CDL names them n1_1, n1_2
and so on. A string over groups of different finger counts or widths is
refused with the net named. A group stacked by its decision (``-stack 2``)
has each device drawn as two in series, joined by an inner net named after
the device.

Each band's strings are edges of a graph whose vertices are their end nets,
and the band is ordered by Hierholzer's walk for an Euler path, with the
lowest-listed edge first so that ties go to the topology's order. Where no
single path exists, extra odd nets are paired by dummy edges, and the band
breaks there. Each band is walked from either odd end and with its strings
in the topology's order or after its single devices, which keeps the fingers
of one gate together. Neighbouring copies of a string come out mirrored and
share their outer contacts.

Columns pair the two bands by the longest common sequence of gate nets, each
band tried in both directions, so that fingers of one gate stand over each
other as often as the paths allow. Two different gates never share a column,
and a finger with no partner gets an empty slot opposite. Up to 16 tied
alignments of each pair of directions are placed, and the narrowest candidate
whose gate joins and met1 tracks can be drawn wins, the first on a tie.

5. Placement
============

Each column goes as far left as the rules below allow, against the previous
finger of each band and the previous column.

===============================  ========================  ========================
Neighbours                       Pitch at L = 0.15 um      Rule
===============================  ========================  ========================
share a contacted node           0.43 um                   one contact, held by the
                                                           wider finger
share a node inside a string     0.36 um                   poly spacing 0.21 um
of two widths, sharing contact   0.49 um                   poly.4 from the wider
                                                           finger's contact
share nothing                    0.95 um                   diffusion spacing 0.27 um
two gates at the gate row        pad to pad 0.50 um        li1 spacing of 0.33 um
                                                           pads
===============================  ========================  ========================

Neighbours that share a node but were pushed apart are joined by a diffusion
bridge as high as the narrower finger. Magic's NPC closes a gap below 0.26 um
between the poly contacts' NPC and the rule asks 0.27 um, so two pads 0.63 to
0.64 um apart are pushed to 0.64 um. The first finger keeps 0.135 um from the
cell side, half the diffusion spacing.

A cell's width is the least whole number of sites that holds its columns
once the cell is moved right far enough for its pins (section 8). Where a
pin, a join or a crossing finds no room at that width, the cell is widened
one site at a time, up to four sites past its columns' own width, before the
candidate is refused. The width and the shift are searched together: every
shift of the cell against the routing tracks is tried at each width, the
narrowest width wins and then the least shift. Where no shift and width
serve, the columns right of the place that found no room are pushed further
right, 0.23 um at a time and again at each next place that finds none, as
long as the cell stays within the four sites. A refusal names the pin, gate
or net that found no room, and ``zonal draw`` reports how many sites past its
columns a cell was drawn.

6. Gates
========

Each band's poly runs straight to the gate row at its finger's length.
Neighbouring columns of one gate form a run and are joined by a poly bar at
the gate row, and every run carries one pad: a 0.17 um licon in poly 0.27 um
wide and 0.33 um tall, under li1 0.33 um wide and 0.17 um tall, on its column
or between its first two columns. Pads of one net with no other pad between
them are joined in li1 along the row. A net left in several such clusters is
joined in met2, with an mcon and a via1 on one pad of each cluster. Gates are
never joined in met1, because a met1 join along the gate row covered another
input's only pin and OpenROAD's detailed router then found no access point
(DRT-0073).

A join runs on one of five met2 levels, listed in the following table. The
row level is as tall as the via landings and may not pass over another
joined net's via stack. The other levels are 0.14 um bars reached by 0.14 um
stubs from each via landing, packed at met2 width and spacing from the
landings. No met2 comes within 0.5 um of a rail's centre line, because the
block's power grid lands met1-to-met4 via stacks on met2 over every rail
where a strap crosses it (the architecture, section 6.6), so only one level
fits under the row.

======  ==========  ==================
Level   Centre, um  met2, um
======  ==========  ==================
row     1.16        1.03 to 1.29
low     0.82        0.75 to 0.89
mid     1.50        1.43 to 1.57
high    1.78        1.71 to 1.85
top     2.06        1.99 to 2.13
======  ==========  ==================

A bar keeps met2 spacing from other bars on its level and from other nets'
stubs that pass through it on their way to a farther level. The levels are
chosen by a depth-first search with backtracking, nets in the order of their
first cluster along the row and levels in the order of the table, so one
input always gives one layout. Where no assignment exists, the deepest net
that the search could not place is named. Three joins each of which has a
via stack inside both others' spans cannot be drawn: at most one of them can
go under the row, and of two above it the outer one's stubs would pass the
inner one's bar.

7. Wiring
=========

Contacts on VGND and VPWR are extended in li1 to the rail. The n band has
room for one met1 level under the gate row: the VGND rail's met1 ends at
0.24 um, the gate row's via stacks start at 1.03 um, and an mcon's li1 must
stay 0.17 um under the pads. It holds the n track for nets whose contacts lie
only in the n band, 0.23 um tall at its mcons and 0.14 um tall between them,
level with their bottom. A net with contacts in both bands joins its n
contacts on that track where it is free and crosses the channel in one met1
vertical, placed at one of its own contacts where it can, else at the free
place nearest to its n contacts. Where that vertical stands less than
0.14 um from one of the net's own n mcons, the track is drawn at full height
between them, because the thin part would leave a notch narrower than met1.2
allows. Where the track is taken, the net rises from each n contact instead:
an mcon at 0.775 um, 0.14 um above the track's thin part and 0.14 um under
the via stacks, lands it, and the landing may step sideways to a vertical
that clears them. Every vertical ends on the p inner track, where the net's
p contacts join it, and keeps clear of the via stacks, of each input pin's
track and of the other verticals. A crossing that finds no room is mended by
widening (section 5). A net whose contacts lie only in the p band takes the
p outer track, or the p inner track if the outer one is taken.

8. Pins
=======

Inputs are labelled on their gate pads, widened in li1 over the nearest
routing track (x = 0.23 + 0.46 k um) where the neighbouring pads leave room.
Every pad of an input is tried. Pads of different gates stand 0.5 um apart
at the least, against the tracks' 0.46 um, so a row of single pads drifts
0.04 um a pad against the tracks, and a pad whose neighbours are that close
reaches a track only within 0.08 um of it. The cell's shift against the
tracks is therefore searched with its width (section 5), and columns are
pushed apart where no shift serves.
The output is labelled on one of its contact strips, widened in li1 over a
routing track as far as the band's other strips allow.
tests/access.test places each cell alone, plain and mirrored, and routes every
pin to a port with OpenROAD's detailed router on the sky130hd platform. Port
numbers follow the schematic: inputs, outputs, VGND, VNB, VPB, VPWR. VPB is
labelled on the n-well and VNB on a p-well marker over the n half of the cell,
as in the kit.

9. Cells drawn
==============

The cells below were drawn at the sizes listed. zo_inv_1 was committed at its
start sizes until the reference search chose Ln = 2.0 um (Sizing loop,
section 6). The committed cells passed signoff's drc, abutment, lvs, pex, lef and
original checks under ``make test`` on this revision, and every decision under
tests/cases/draw was checked with signoff's drc, lvs, abutment and lef by
doc/probes/sweep.sh (doc/probes/sweep.txt), where all passed but the sized
mirror's drc.

=============================  ==========  ===================  ===========================
Cell, decision                 Width, um   First generator, um  Sizes, fingers x W/L um
=============================  ==========  ===================  ===========================
zo_inv_1, committed            3.22                             n 1 x 0.42/2.0, p 1 x 0.83/0.15
zo_inv_1, start sizes          1.84        2.30                 n 1 x 0.42/1.0, p 3 x 0.6/0.15
zo_majn_1, committed           9.20                             nab 1 x 0.61/0.61, nc 1 x 0.61/0.66,
                                                                pab 3 x 0.70/0.15, pc 4 x 0.64/0.15
zo_majn_1, start sizes         6.90        9.66                 n 1 x 0.5/1.0, p 1 and 3 x 0.6/0.15
zo_inv_1, balanced at Ln 2.0   3.22                             n 1 x 0.42/2.0, p 2 x 0.5/0.15
zo_majn_1, study (S1)          9.20                             n 1 x 0.53/0.15, p 4 x 0.79/0.15
zo_majn_1, nab stacked         9.66                             start sizes, nab -stack 2
zo_majn_1, crowded             5.52                             n 3 x 0.61/0.15, p 1 and
                                                                3 x 0.83/0.15
zo_majn_1, sized mirror        39.56                            n 3 x 0.56 and 4 x 0.52/1.0,
                                                                p 9 and 15 x 0.6/0.15
=============================  ==========  ===================  ===========================

The kit's inv_1 is 1.38 um wide and maj3_1 3.68 um. doc/probes/study.sh
drew the balanced inverter and the study's mirror together and measured them
on their extracted netlists; its run is kept in doc/probes/study.txt, and
its figures are listed in the following table.

=============================  ==========  ==========
Figure                         tt          ss
=============================  ==========  ==========
zo_inv_1 threshold, VDD        0.5006      0.4988
fo4 ramp rise, fall, ps        648, 1732   1007, 3093
zo_majn_1 rise ratio           0.965       0.990
zo_majn_1 fall ratio           0.323       0.273
=============================  ==========  ==========

The sized mirror draws and passes lvs but fails drc on LU.2 and LU.3. At
39.56 um its diffusion lies more than 15 um from the taps that the drc check
places beside it, and no cell has a tap of its own (the architecture, section
2.3). The study's sizes at four pfet strings are 9.20 um wide, about 2.5 times
maj3_1.

10. Small gates
===============

Gates written apart from the library, with topologies in
tests/cases/draw/cells, were drawn at minimum sizes (nfets 1 x 0.42/0.15 um,
pfets 1 x 0.42 um), at medium sizes (nfets 1 x 0.52/0.5 um, pfets
2 x 0.6 um), at wide sizes (nfets 2 x 0.61/1.0 um, pfets 4 x 0.83 um) and at
three random sizes, and checked with signoff's drc, lvs, abutment and lef by
doc/probes/sweep.sh, whose last run is kept in doc/probes/sweep.txt. Every
cell that drew passed all four checks. Their widths are given in the
following table, in um, beside the kit's cell of drive 1.

=======  =======  ======  =======  ==========  ======
Gate     Minimum  Medium  Wide     Random      Kit _1
=======  =======  ======  =======  ==========  ======
nand2    1.84     2.76    5.98                 1.38
nor2     1.84     2.76    6.90                 1.38
nand3    2.30     3.68    9.66                 1.84
nor3     2.30     4.14    refused              1.84
nand4    2.76     4.60    12.88                2.30
nor4     2.76     5.52    refused  refused     2.30
a21oi    2.30     3.68    9.20                 1.84
a22oi    3.22     5.06    12.88                2.76
o21ai    2.30     3.68    9.66                 1.84
o22ai    3.68     5.06    13.34    5.98, 8.28  2.30
=======  =======  ======  =======  ==========  ======

The random sizes are nfets 1 x 0.59/0.15 um and pfets 3 x 0.66 um for nor4,
and nfets 1 x 0.42/0.15 um with pfets 3 x 0.73 um, and nfets 3 x 0.51/0.15 um
with pfets 3 x 0.70 um, for o22ai. The minimum o22ai needs one site past its
columns for Y's channel crossing, and the second random o22ai two. The kit's
cells of drive 1 hold larger devices than these minimum sizes, so only their
outlines compare.

11. Not drawn yet
=================

The generator refuses, with a message, a double-height cell, a net that is
both a gate and a source or drain (an inner node of a two-stage cell), a
string over groups of different finger counts or widths, and joins that
cross as described in section 6. zo_xor2b_1, zo_mux2ib_1 and the
double-height cells need the first two and stay on the pending list. The
wide three- and four-input NOR and the random four-input NOR are refused for
their joins: their pull-up strings put the gates in the order A B C C B A
(and A B C D D C B A for four inputs), so every gate's join has a via stack
inside the others'. tests/draw.test keeps the random four-input NOR as a
listed miss and the wide three-input NOR as the case that is refused with
its gate named.
