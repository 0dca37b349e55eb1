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

6. Gates
========

Each band's poly runs straight to the gate row at its finger's length.
Neighbouring columns of one gate form a run and are joined by a poly bar at
the gate row, and every run carries one pad: a 0.17 um licon in poly 0.27 um
wide and 0.33 um tall, under li1 0.33 um wide and 0.17 um tall, on its column
or between its first two columns. Pads of one net with no other pad between
them are joined in li1 along the row. A net left in several such clusters is
joined in met2, with an mcon and a via1 on one pad of each cluster, on the
gate row where the bar passes over no other joined net's via stack, else over
the n band or the p band, reached by met2 stubs from the row. Three joins
that interleave are refused with the net named. Gates are never joined in
met1, because a met1 join along the gate row covered another input's only pin
and OpenROAD's detailed router then found no access point (DRT-0073).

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
allows. Where the track is taken, the net rises
from each n contact instead: an mcon at 0.775 um, 0.14 um above the track's
thin part and 0.14 um under the via stacks, lands it, and the landing may
step sideways to a vertical that clears them. Every vertical ends on the p
inner track, where the net's p contacts join it, and keeps clear of the via
stacks, of each input pin's track and of the other verticals; a crossing
that finds no room widens the cell by up to two sites before the candidate
is refused. A net whose contacts lie only in the p band takes the p outer
track, or the p inner track if the outer one is taken.

8. Pins
=======

Inputs are labelled on their gate pads, widened in li1 over the nearest
routing track (x = 0.23 + 0.46 k um) where the neighbouring pads leave room.
Every pad of an input is tried, and an input that no pad brings to a track is
refused with its name. Pad positions are not chosen for the pins, so a pin
reaches a track only where the columns happen to allow it.
The output is labelled on one of its contact strips, widened in li1 over a
routing track as far as the band's other strips allow. The cell is moved right
only where no strip reaches a track, and only as far as that needs.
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
original checks under ``make test`` on this revision, and the test cases under
tests/cases/draw passed signoff's drc and lvs in scratch copies of the project
that drew them as the library's decisions.

=============================  ==========  ===================  ===========================
Cell, decision                 Width, um   First generator, um  Sizes, fingers x W/L um
=============================  ==========  ===================  ===========================
zo_inv_1, committed            3.22                             n 1 x 0.42/2.0, p 1 x 0.83/0.15
zo_inv_1, start sizes          1.84        2.30                 n 1 x 0.42/1.0, p 3 x 0.6/0.15
zo_majn_1, committed           6.90        9.66                 n 1 x 0.5/1.0, p 1 and 3 x 0.6/0.15
zo_inv_1, balanced at Ln 2.0   3.22                             n 1 x 0.42/2.0, p 2 x 0.5/0.15
zo_majn_1, study (S1)          9.20                             n 1 x 0.53/0.15, p 4 x 0.79/0.15
zo_majn_1, nab stacked         9.66                             as committed, nab -stack 2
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

10. Not drawn yet
=================

The generator refuses, with a message, a double-height cell, a net that is
both a gate and a source or drain (an inner node of a two-stage cell), a
string over groups of different finger counts or widths, three gate joins
that interleave, and a net whose met1 track is taken in every candidate.
zo_xor2b_1, zo_mux2ib_1 and the double-height cells need the first two and
stay on the pending list. tests/cases/draw/zo_majn_1_crowded.tcl (three
fingers in nc and pc at L = 0.15 um and the widest bands) is refused because
Y's crossing from its last n contact finds the n track's mcon on one side and
two gate via stacks on the other; tests/draw.test keeps it as a listed miss.
