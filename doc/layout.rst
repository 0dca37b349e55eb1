==================
 Layout generator
==================

1. Design
=========

Each cell is drawn by one Magic batch process from its topology file and its
sizing decision. Every transistor is one ``magic::gencell`` call with the kit's
device generator, so the diffusion, contacts and gates are the kit's own
geometry. The generator places the devices in two diffusion bands, pfets above
and nfets below, joins the gates of each column through a gate row in the
channel between the bands, and wires the sources and drains in li1 and met1.
Rails, wells, implant hints and pins follow the row template in
``config/template.tcl``, which takes its single-row values from
sky130_fd_sc_hd, so that the cells abut the kit's own cells, taps and fills.

2. Row template
===============

The vertical positions below are shared by every single-height cell. Tracks
are the centre lines of met1 bars 0.23 um tall, and the gate row is the centre
of 0.33 um tall gate pads.

====================  ==============  ==========================================
Item                  y, um           Use
====================  ==============  ==========================================
VGND rail             0               met1 0.48 um and li1 0.17 um, mcon per site
nfet diffusion        0.275 upward    stands on the band bottom, at most 0.61 um
n outer track         0.495           nets with two or more contacts in the n band
n inner track         0.865           n side of nets with contacts in both bands
gate row              1.285           poly bar, licon and li1 pad of each column
p inner track         1.705           p side of nets with contacts in both bands
p outer track         2.225           nets with two or more contacts in the p band
pfet diffusion        2.445 downward  hangs from the band top, at most 0.80 um
VPWR rail             2.72            met1 0.48 um and li1 0.17 um, mcon per site
====================  ==============  ==========================================

The n-well runs from 1.305 um to 2.91 um over the whole cell and 0.19 um past
its sides, and the nsdm, psdm, hvtp and areaid.standardc bands are given as
Magic mask hints over the whole width. The band bottom and top keep every
contact strip 0.17 um of li1 away from the rails. Above 0.61 um of nfet, Magic
grows nsdm around the diffusion past the band's 1.015 um edge, and the step
that this leaves near a cell side broke nsdm spacing at 0.65 um in a run of
``doc/probes/bands.sh`` where the first diffusion lay 0.14 um from the side,
so the n band stops at 0.61 um. The p band is set by li1 spacing to the gate
row: the same probe draws zo_majn_1 with every finger of one band widened in
0.01 um steps and runs signoff's drc, its last run is kept in
``doc/probes/bands.txt``, and 0.81 um pfets fail because their contact strips
come within 0.17 um of the gate row's li1 pads.
The pfet's own n-well from gencell, 0.31 um past its diffusion, stays inside
the row's n-well at every width up to the band maximum.

3. Devices
==========

Each device is drawn with ``guard 0`` (the kit's tap cells tie the wells),
with the source, drain and gate vias off, and with ``topc 0`` and ``botc 0``.
Two further generator parameters are set. ``min_allc 0`` stops gencell from
adding alternating gate contacts above and below a multi-finger device whose
gate is shorter than 0.26 um, which would block the contact strips on both
sides. ``gate_to_diffcont 0.165``, 0.02 um more than the kit's value, sets two
single-finger neighbours 0.48 um apart, so that their gate pads keep the
0.21 um poly spacing while the two devices share one contact exactly. Magic
refuses contacts that partly overlap between subcells.

gencell centres a device on its origin. A finger width or length that is an
odd multiple of 0.005 um therefore has a half-unit edge, which Magic rounds,
and the finger is drawn 0.005 um larger than asked. Every finger of every
device subcell is read back from the written layout (count, width and
length) and compared with the decision, and a mismatch stops the build. This
also catches gencell's silent raise of a width below 0.42 um. The topology
reader accepts sizes on the 0.005 um grid, so a search must step finger widths
in 0.01 um.

Device subcells are named by gencell with a hash of their parameters, and
cells that use the same size share one subcell. Each cell is drawn in a
folder of its own, and ``make update-views`` replaces the committed folders
whole, so that no stale subcell stays behind.

4. Columns and shared diffusion
===============================

The k-th nfet and the k-th pfet of the topology form column k and must have
the same gate. Within each band the generator chooses, by dynamic programming
over the chain, which terminal of each device lies on its left contact so
that the most neighbours share a contact, and the topology lists the devices
in a diffusion order that allows it. The next column is placed at the
position where its first contact lies exactly on the previous device's last
one. Where that position would bring two gate bars closer than 0.21 um, or
where the two bands ask for different positions (a long nfet under short
pfets), the band that cannot share is spaced by 0.27 um of diffusion, and its
two contacts of the common net are bridged in li1 over the gap.

5. Wiring
=========

Contacts on VGND and VPWR are extended in li1 to the rail. A net whose
contacts lie in one band is joined by a met1 bar on that band's outer track,
or its inner track if the outer one is taken. A net with contacts in both
bands gets a bar on each inner track and a met1 vertical between them at the
first position that clears the channel track. Each contact under a bar is
extended in li1 over its mcon where it is shorter.

Each column's fingers run in poly to a poly bar in the gate row, which holds a
licon over every finger of the column's wider device and a li1 pad. Columns of
one gate that stand side by side share a bar. A gate whose bars are apart is
joined in met2 over the gate row, with an mcon and a via1 over the first licon
of each bar. A met1 join there would cover the pads of the inputs between the
bars, and the router could not reach them. There is one met2 join per span,
and one inner track in each band, and the generator stops with a message when
a net finds its track taken.

6. Pins
=======

Inputs are labelled on their gate pads, widened in li1 over the nearest
routing track (x = 0.23 + 0.46 k um) where the neighbouring pads leave room.
The output is labelled on one of its contact strips, widened in li1 over a
routing track as far as the band's other strips allow. The cell is moved right
only where no strip reaches a track, and only as far as that needs.
tests/access.test places each cell alone, plain and mirrored, and routes every
pin to a port with OpenROAD's detailed router on the sky130hd platform. Port numbers follow
the schematic: inputs, outputs, VGND, VNB, VPB, VPWR. VPB is labelled on the
n-well and VNB on a p-well marker over the n half of the cell, as in the kit.

7. Cells drawn
==============

The cells below were drawn at their start sizes by ``make``, and ``make test``
on this revision passed signoff's drc, abutment, lvs, pex, lef and original
checks on both.

==========  ===========  ===================  ====================================
Cell        Size, um     Kit neighbour, um    Start sizes, fingers x W/L um
==========  ===========  ===================  ====================================
zo_inv_1    2.30 x 2.72  inv_1, 1.38 x 2.72   n 1 x 0.42/1.0, p 3 x 0.6/0.15
zo_majn_1   9.66 x 2.72  maj3_1, 3.68 x 2.72  n 1 x 0.5/1.0, p 1 and 3 x 0.6/0.15
==========  ===========  ===================  ====================================

8. Not drawn yet
================

The generator refuses, with a message, a double-height cell, a net that is
both a gate and a source or drain (an inner node of a two-stage cell), a
column whose nfet and pfet have different gates, and a second net on a track
that is taken. zo_xor2b_1, zo_mux2ib_1 and the double-height cells need the
first three and stay on the pending list. The last stops a series stack of
several fingers, such as the sized mirror of the feasibility study (design
review record, F2), and tests/draw.test keeps that case as a listed miss.
