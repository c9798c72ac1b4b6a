Cell template
=============

Every abwide cell is drawn on one row template, 12 tracks of 0.42 um tall, so
that the wide pull-down networks of the domino cells and their guard columns fit
above the 3.78 um rows of sg13g2_stdcell. The generator in ``abwide/`` reads
every width, spacing and enclosure from ``abwide/rules.py``, which
``abwide/rulegen.py`` writes from the kit's KLayout DRC deck and layer map. The
template numbers below are our choices. Where a kit rule sets one, the rule is
named, and its value is the one in that file.

Row and site
------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Value
     - Set by
   * - Row height
     - 5.04 um (12 tracks of 0.42 um)
     - template
   * - Site
     - ``abwide_site``, 0.48 x 5.04 um, CLASS CORE, SYMMETRY Y
     - template, in ``lef/abwide_site.lef``
   * - Cell symmetry
     - X Y, so rows are flipped and share rails
     - template
   * - Horizontal tracks (Metal1, Metal3, Metal5)
     - y = 0.21 + 0.42 k
     - template
   * - Vertical tracks (Metal2, Metal4)
     - x = 0.24 + 0.48 k
     - template

Every signal pin is Metal1 and covers at least one crossing of a horizontal and
a vertical track, so the router can drop a Via1 on it without a jog. The Metal1
under that Via1 is larger than a narrow pin: V1.a with V1.c on two sides and
V1.c1 on the other two, 0.21 by 0.29 um in either direction. At one crossing of
every pin that landing must keep M1.b (0.18 um) from all Metal1 of other nets.
The first routed slice showed why: the 0.16 um A pin of ``abwide_inv_x1`` sat
exactly M1.b from the output bar, so a landing on its track came 0.155 um from
Y, and OpenROAD's detailed router found no access point on two of its four
instances. The output bar now stands 0.025 um further out, and the D1 contact
of ``abwide_aomux4_x1`` 0.045 um further right for its S1 pin. The test
``tests/test_template.py`` checks the crossing and the landing for every cell.

Rails and cell sides
--------------------

VSS is a Metal1 rail centred on y = 0 and VDD one centred on y = 5.04, both
0.44 um wide and drawn across the full cell width. Half of each rail lies in the
cell, so abutted rows share one rail. The rails are wider than 0.3 um, so the
wide-line space M1.e (0.22 um) applies between a rail and any signal Metal1,
and the generator keeps that space everywhere.

Nothing but the rails, the wells and the pSD strip touches the left and right
cell sides. Signal Metal1 and poly stay half of M1.b and Gat.b (0.09 um) inside
the side and Activ stays half of Act.b (0.105 um) inside, so any two cells abut
in either orientation.

Wells and implants
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Value
     - Set by
   * - NWell lower edge
     - y = 2.52 um in every cell
     - template (6 tracks)
   * - NWell upper edge
     - y = 5.43 um, beyond the VDD rail
     - the well tie's top (5.19 um) plus NW.e
   * - Highest NMOS Activ
     - y = 2.21 um
     - NW.d below the NWell edge
   * - Lowest PMOS Activ
     - y = 2.83 um
     - NW.c above the NWell edge
   * - pSD strip
     - from the NWell edge (2.52 um) to 4.71 um, full width
     - its top is pSD.d below the well tie under VDD
   * - Highest PMOS Activ
     - y = 4.41 um
     - pSD.i enclosure of a PFET gate below the pSD top

NWell and pSD run the full cell width, so abutted cells merge them into one
strip, and a flipped row above merges its NWell across the shared VDD rail. The
pSD strip is drawn in every cell, fill and tap included, to avoid notches.

Taps
----

The row cells carry no well or substrate ties. ``abwide_tap`` (two sites) ties
NWell to VDD through an N+ Activ tie centred on the VDD rail and the substrate
to VSS through a P+ tie centred on VSS. Each tie is 0.30 um tall (one Cont and
Cnt.c on both sides) and stands NW.e (0.24 um) in from the cell sides, so the
tap may end a row. The P+ tie has its own pSD across the cell, 0.36 um tall,
which meets the pSD.k area.

The kit's deck flags N+ Activ in PWell that lies more than LU.b (20 um) from a
substrate tie. Taps in a row therefore stand at most 36 um apart and every row
starts and ends with one. OpenROAD's tapcell places taps in a checkerboard,
which doubles the distance within one row, so the flow gives it 18 um and uses
``abwide_tap`` as the end cap. ``signoff`` checks each row cell between two
``abwide_tap`` (the library's ``tap``). A cell wider than 36 um cannot rely on
the taps beside it and must carry its own tie column.

Keeper bias track
-----------------

The split domino cells take their keeper bias VBK on Metal2, centred on the
track at y = 4.41 um, at least 0.20 um wide (Mn.a) and drawn across the full
width of each cell that uses it, so abutted cells join it like a rail. VBK is an
analog net of a few tens of millivolts with nanoamp drive, so it never shares a
track with a signal and never rides on a rail. It sits one track below the top
because the Metal2 pad of a power-grid via on the VDD rail reaches down to
4.82 um, and a track at 4.62 um would leave less than the Mn.b space to it.

Two cells carry the track. ``abwide_lkref`` drives VBK, and
``abwide_smux16_x1`` takes its keeper gates from it through Via1 on the track,
so one ``abwide_lkref`` biases every ``abwide_smux16_x1`` of a block. No cell draws
Metal2 except VBK, and no cell draws above Metal2. Vertical Metal2 cannot cross
a row of these cells at that track, so signals over them climb to Metal4.

A router's Via1 on a pin puts a Metal2 landing 0.29 um tall over it (V1.a and
two V1.c1 endcaps). In a cell that carries VBK, every signal pin therefore covers
a track crossing at least 0.455 um from the track centre, which keeps that
landing Mn.b (0.21 um) from VBK. This rules out track 9 (y = 3.99 um) and leaves
track 8 (y = 3.57 um) and below. Under the track these cells draw Metal1 only
for VBK's own landings and for the supplies, and ``abwide_smux16_x1`` lays VDD
Metal1 between the track and its long T lines to keep the switching nets'
coupling into VBK down. ``tests/test_template.py`` checks the pin crossings and
the Metal1 under the track.

Thick oxide
-----------

``abwide_lkref`` holds the only thick-oxide device of the library, the VBK
capacitor MC (``sg13_hv_pmos``, 5.2 um wide and 5.0 um long). Its ThickGateOx
encloses the Activ by TGO.a (0.27 um) and the gate by TGO.c (0.34 um), and the
gate is at least Gat.a4 (0.40 um) long. The Activ of MC stays NW.c1 (0.62 um)
above the NWell edge and its gate pSD.i1 (0.40 um) below the pSD top, both more
than a thin PMOS needs. The oxide
stays half of TGO.e (0.43 um) inside the cell sides and the row edges, so
abutted and flipped cells keep TGO.e between their oxides, and the Activ and
gates of other cells keep TGO.b and TGO.d from it.

Cell sizes
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
   * - abwide_inv_x1
     - 3
     - 1.44
   * - abwide_buf_x4
     - 7
     - 3.36
   * - abwide_or2_x1
     - 5
     - 2.40
   * - abwide_tiehi, abwide_tielo
     - 3
     - 1.44
   * - abwide_tinv_x2
     - 8
     - 3.84
   * - abwide_tinv_x4
     - 10
     - 4.80
   * - abwide_buskeep
     - 3
     - 1.44
   * - abwide_aomux4_x1
     - 13
     - 6.24
   * - abwide_dmux8_x1
     - 24
     - 11.52
   * - abwide_smux16_x1
     - 71
     - 34.08
   * - abwide_lkref
     - 62
     - 29.76
   * - abwide_tap
     - 2
     - 0.96
   * - abwide_fill_x1, _x2, _x4
     - 1, 2, 4
     - 0.48, 0.96, 1.92

What changed against the plan
-----------------------------

The plan's numbers stand. The plan left the NWell edge, the pSD top and the
highest PMOS Activ open. The first ``signoff`` DRC runs on the drawn cells
showed that pSD.i (0.30 um enclosure of a PFET gate) and not pSD.c sets the
highest PMOS Activ, and that the pSD over the substrate tie must span the tap
cell to meet pSD.k.
