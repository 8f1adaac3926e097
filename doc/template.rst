Cell template
=============

Every uvhold cell is drawn on one template, ``tech/template.tcl``. The layout
procedures in ``layout/uvhold.tcl`` paint its frame into every cell, the site
LEF is written from it, and ``tests/template_check.py`` holds each built cell
to it. When you draw a new cell, start it with ``uv::start`` and keep your
devices inside the limits below, and the frame takes care of the rest.

All values are in micrometres. Heights are measured from the cell's bottom
edge, which is the centre of the VGND rail.

Site and tracks
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - ``uvhold_site``
     - 0.46 x 4.08, CLASS CORE, SYMMETRY Y
     - 0.46 is the kit's vertical li1 and met2 pitch. 4.08 holds 12 met1
       tracks of 0.34, one and a half times the kit's unithd row, which
       leaves room for the VDDC track and the LECTOR stacks.
   * - ``uvhold_site_2x``
     - 0.46 x 8.16
     - Two flipped rows, for the header only, because OpenROAD's switch
       insertion removes a switch that spans fewer than two rows.
   * - Horizontal tracks
     - 12, pitch 0.34, first centre 0.17
     - The kit's met1 pitch.
   * - Vertical tracks
     - pitch 0.46, first centre 0.23
     - The kit's li1 and met2 pitch, so a pin lines up with the router's grid.
   * - Signal pins
     - li1, 0.17 square, centred on a track crossing
     - The router reaches them from met1 through one mcon.

Supplies
--------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - VGND and VPWR rails
     - met1 0.48 wide, centred on y = 0 and y = 4.08
     - As the kit's cells, so a flipped row shares each rail.
   * - li1 under the rails
     - 0.17 wide, with a 0.17 mcon centred on every vertical track
     - As the kit's cells, so devices tie to a rail on li1 alone.
   * - VDDC track
     - met2 0.48 wide, centred on track 9 (y = 3.23), from 2.99 to 3.47
     - Inside the n-well half and clear of every pin. A VDDC tie uses an
       mcon and a via1 on a met1 pad from 3.10 to 3.36, which stays 0.48
       from the VPWR rail, far more than the 0.14 of rule m1.2.

The VPWR rail never carries VDDC. An always-on cell ties its pull-up sources to
the VDDC track and leaves the VPWR rail unused.

Wells and implants
------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - N-well
     - from y = 2.04 to 4.27, and 0.19 past each side
     - The 0.19 overhang merges the wells of abutted cells and of the flipped
       row above, and makes fill_1 0.84 wide, the least width of rule
       nwell.1.
   * - nsdm
     - full width, from y = -0.19 to 2.04
     - One edge at mid-height in every row cell, so implants merge across
       abutted cells.
   * - psdm
     - full width, from y = 2.04 to 4.27
     - As nsdm.
   * - hvtp
     - full width, from y = 2.04 to 4.08
     - A band in every cell, fill and tap included, leaves no gap narrower
       than the 0.38 of rule hvtp.2 between abutted cells.

The well and implant edges set where devices can go. Magic grows the implant
by 0.125 around each diffusion, and the n-well must enclose p-diffusion by 0.18
and keep 0.34 from n-diffusion. So an n-diffusion must end at or below 1.70 and
a p-diffusion must start at or above 2.22. A p-diffusion contacted along its
whole width must end at or below 3.75, where its li1 stays 0.17 below the VPWR
rail's li1, so one finger holds at most 1.53. The template keeps this window as
``pdiff_bottom`` and ``pdiff_top``. Magic writes the fixed edges from
the mask hints that ``uv::frame`` sets, so they reach the GDS as drawn.

Sources and drains
------------------

Give every gate at least 0.25 of diffusion on both sides, along the whole
length of each side (rule poly.7). Where a diffusion changes width beside a
gate, each part of the gate's side counts. In ``uvhold_sc__lector_inv_1``,
LT1 is wider than MP, so LT1's gate sits 0.25 from the edge of the diffusion
that rises above MP. signoff's DRC decks do not check this rule on
pfet_01v8_hvt, so ``tests/test_poly7.py`` checks it in every built cell, with
the rule as the kit's full KLayout deck writes it (``plan:drc:poly7`` in
``signoff/pending``).

Cell sides
----------

A shape of another cell can lie right across the side, so each layer keeps half
its spacing rule from the side: diffusion 0.135 (difftap.3), poly 0.105
(poly.2), li1 0.085 (li.3) and met1 0.07 (m1.2). The rails, the VDDC track,
the wells and the implants are the only shapes that reach the side.

Tap cell
--------

``uvhold_sc__tap_1`` is one site wide. It ties the n-well to the VDDC track
through an n-tap, an mcon and a via1, and the p-well to the VGND rail through a
p-tap. Each tap sits in an implant island of its own, full width, so a
neighbour's implant meets it only edge to edge.

.. list-table::
   :header-rows: 1

   * - Layer
     - Tap cell extent (y)
   * - nsdm
     - -0.19 to 0.19, and 1.02 to 3.89
   * - psdm
     - 0.19 to 1.02, and 3.89 to 4.27

The strips at the top and bottom edges match the overhang of the flipped rows
above and below. Place a tap every 56 sites (25.76 um). No device is then more
than 12.88 um from a tap, inside the 15 um latch-up distance that signoff
holds.

The tap's schematic has its five ports and no devices, because xschem cannot
write two ports on one net. signoff does not judge a tap's own well ties. The
routed check compares each transistor's body in the block.

LEF pins of the wells
---------------------

Every cell has VPB and VNB pins, on nwell and pwell, as the kit's cells have
them. Magic writes one pin a net, so in the tap, where the wells are the VDDC
and VGND nets, ``layout/lef_wells.tcl`` moves the well shapes back under their
own pins after Magic has written the LEF.
