Tank layout
===========

The tank cell is drawn by ``layout/tank.py``, a KLayout Python script that
reads ``design/tank.toml`` and places a kit SG13_dev PCell for every device.
Every size and count comes from the design file, so a new design point needs no
change to the script::

   klayout -zz -r layout/tank.py -rd design=design/tank.toml -rd out=build/gds/tank.gds

The script loads the kit library itself from ``$PDK_ROOT`` when KLAYOUT_PATH
does not name it. Beside the GDS it writes ``build/gds/tank.json``, which the
own extraction reads. A failed run removes both files, so no later step can
read a stale layout.

Floorplan
---------

The N side is drawn once and placed twice, the P side as its mirror image
about the vertical symmetry axis. The coils sit left and right of the device
strip, each turned so that its terminal edge faces the axis. The left pin of
each coil (LA in the PCell) is the tank node and the right pin (LB) the
supply-side end.

Within one side the capacitor arrays are aligned to a TopMetal1 feed bar on
their outer edge. The coupling capacitor lies below the line through the coil's
centre and the bypass array above it. Each feed bar joins its coil terminal by
a straight TopMetal1 route 30 um long, so the tank node stays short and the two
sides match. The varactor bank and the gate bias resistor sit between the
coupling array and the axis. VTUNE reaches the axis on a Metal2 strap below
the banks, and VSS crosses it on the Metal5 of the bypass plates.

.. list-table:: Parts of one side
   :header-rows: 1

   * - Part
     - PCell
     - Drawn as
   * - Coil
     - inductor2
     - one PCell, turned so that its terminals face the axis
   * - Varactor bank
     - pmos (sg13_lv_pmos), ntap1
     - ``count`` PCells stacked in columns of at most 150 um. Each has a gate
       strap with one contact per finger and an ntap1 below its
       source-drain bar. Metal2 spines join the gates and the VTUNE bars.
   * - Coupling capacitor
     - cmim (cap_cmim)
     - top plate on the tank node, bottom plate (Metal5) on the varactor gates
   * - Gate bias resistor
     - rppd, ptap1
     - straight (b = 0), with the PCell's own l. Its ground end is on a ptap1
       that is tied to the bypass plates on Metal5.
   * - Bypass capacitors
     - cmim (cap_cmim)
     - ``count`` PCells on one Metal5 plate (VSS), with their top plates
       bridged to the feed bar on TopMetal1

Counts are drawn as parallel PCells. The kit's LVS deck extracts each of them,
and signoff merges parallel devices before it compares them with the
schematic's ``m``.

Ports
-----

Each port is labelled in the top cell on the text purpose (25) of its metal.

.. list-table:: Port labels
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - TP, TN
     - TopMetal1
     - tank-node route at the coil terminal
   * - AP, AN
     - TopMetal1
     - supply-end route at the coil terminal
   * - VTUNE
     - Metal2
     - strap below the banks, on the axis
   * - VSS
     - Metal5
     - strap across the axis on the bypass plates

Coil interface
--------------

``build/gds/tank.json`` gives, for each coil (XLP and XLN), the origin and
orientation of the PCell in the top cell, its parameters w, s, d and nr_r, the
net of its left and right TopMetal1 pin with the pin centres, and the box of its
IND marker. Orientation follows KLayout: the PCell is mirrored about its x axis
first when ``mirror`` is true, then turned counter-clockwise by
``rotation_deg``. The file also gives the cell's bounding box and size and the
number of PCells of each kind.

Coil clearance
--------------

Before anything is written, the script measures the distance from each coil's
IND marker to every other part of both sides and to the other coil. It stops
with an error below 30 um. The two feed routes are exempt from the distance but
must not enter a marker. ``layout/floorplan.py`` holds the geometry, which the
tests in ``tests/test_floorplan.py`` exercise on their own shapes.

Results
-------

We ran ``signoff run signoff/qlmv.toml --only drc,lvs`` on the layout of the
current design point (six varactor PCells per side, a 55 um coupling capacitor,
four 60 um bypass capacitors and a 7.5 um rppd).

.. list-table:: Sign-off of the tank layout
   :header-rows: 1

   * - Check
     - Result
     - Wall time
   * - drc (kit KLayout decks, main and maximal rules)
     - no violation
     - 17 s
   * - lvs (kit KLayout deck, for the inductors)
     - 10 devices and 6 ports match
     - 20 s
   * - layout script
     - 978.56 um by 322.68 um, 0.316 mm2
     - 4 s

The signoff run used 59 CPU seconds and the layout script 4.

We also drew four other design points into scratch projects and ran the same
checks on them. They covered a single one-finger varactor, 40 varactors in
three columns, two and four coupling capacitors, three to nine bypass
capacitors, rppd lengths from 2 to 150 um and coils of one to four turns. All
passed DRC and LVS, except that a coil of w 30 um and d 300 um fails Slt.c.TM2
and GFil.i inside the inductor2 PCell itself.
