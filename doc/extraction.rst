Own extraction of the tank
==========================

Magic cannot extract the SG13_dev inductors, so the tank is signed off with a
netlist of our own, ``build/extract/tank.spice``, which ``make extract`` writes
with ``python3 -m eggstack.extract tank``. It reads the layout
``build/gds/tank.gds``, the layout script's sidecar ``build/gds/tank.json`` (the
coils' instance names, sizes and terminal nets and positions) and the schematic
``cells/tank.spice`` for the subcircuit name and port order.

What Magic does with a spiral
-----------------------------

We read the IHP Magic technology and extracted one inductor2 (w 10 um, s 2.1 um,
d 176 um, four turns) with a ptap1 on VSS:

* The IND marker (27/0), its pin and text layers and NoRCX are ignored when the
  GDS is read, so Magic makes no device of the coil. The kit's
  ``ihp-sg13g2-ind.tcl`` is a generator for inductors drawn in Magic and does
  not extract one from a GDS.
* The spiral is read as ordinary TopMetal2, TopVia2 and TopMetal1 wire, so the
  two terminals end up on one net. The whole coil showed 102.9 fF to VSS and the
  warning that its terminal labels are shorted.
* The PCell's nofill layers (x/23) become Magic's obstruction types, which are
  not electrical but still block the fringe field. With them in place Magic finds
  little more than the parallel-plate capacitance of the metal. With them removed
  the same cut spiral showed 122 and 127 fF per half and 74.5 fF between the
  halves, against 50.6, 52.2 and 13.2 fF with them.

We keep every layer as drawn, so our numbers are comparable with the Magic
extraction that signoff takes as its reference, and with the model's oxide
capacitance, which is also computed from the metal area. The kit's own texts
inside the marker (63/0, 27/2, 27/25) are dropped from the copy, because Magic
moves a label from empty space onto whatever it finds below.

Method
------

For each coil, ``extract/cut.py`` (a KLayout script) flattens a copy of the
layout and finds the IND marker that holds both terminals. The midpoint along the
winding lies on the perpendicular bisector of the two terminals, because the
spiral is symmetric about it. Each place where TopMetal2 crosses that line is a
candidate cut. We keep the candidate that separates the two terminals (traced
through TopVia2 and TopMetal1) with the most even split of TopMetal2 area, and
refuse the coil if that split is worse than 5 %. The cut is a gap as wide as the
spiral's spacing. Each half then gets a TopMetal2 label with its terminal's net.
A second copy holds only the cut spirals, with every layer inside their markers.

``extract/extract.tcl`` runs Magic three times on these copies:

.. list-table:: Magic runs
   :header-rows: 1

   * - Run
     - Copy
     - Gives
   * - capacitance
     - cut layout
     - devices and the capacitance between nets
   * - spirals alone
     - cut spirals only
     - each half's own capacitance to the substrate
   * - resistance (``extresist``)
     - cut layout
     - resistor networks of the other nets

The resistance run leaves out the coil nets and VSS. The inductor model holds the
spiral's series resistance, and Magic would mesh it a second time. On VSS, Magic
meshes the substrate ties with 390 ohm to 8.4 kohm resistors, which would lift the
bypass capacitors' bottom plates off the bench's ground. The capacitance of a net
with a resistor network is spread over its pieces in proportion to the pieces'
own capacitance, as signoff does for its own RC netlists. If the resistance run
crashes, writes no resistor or does not match the capacitance run, the netlist is
written from the capacitance run alone, and the run prints why. On the tank the
resistance run worked, so the netlist holds RC for VTUNE and the two varactor gate
nets (380 resistors in the run of ``make extract`` at commit de23a85 on
2026-12-20) and lumped capacitance on TP, TN, AP, AN and VSS.

The netlist contains:

* Magic's devices and its wiring resistance and capacitance.
* One ``inductor2`` per coil between its terminals, with the PCell's w, s, d and
  nr_r and ``oxide=0``.
* For each spiral half, its own Magic capacitance taken off its net's capacitor
  to VSS and placed instead in series with the model's substrate network (R in
  parallel with C, from ``eggstack.inductor.substrate_network``) to VSS.

The last point keeps the coils' substrate loss. In the model the substrate
resistance is reached only through the oxide capacitance, so ``oxide=0`` alone
would leave the extracted coils lossless to the substrate.

Results
-------

These figures come from ``python3 -m eggstack.extract tank`` and the
``signoff run signoff/qlmv.toml`` of the benchmark run of 2026-12-19 22:40 UTC
(commit d70a9b8) on the current tank design point (two coils of w 10 um,
s 2.1 um, d 220 um and four turns). The pex check passed. Magic's figure for
the whole layout is the sum of the capacitors in the flat netlist that
signoff's own Magic run wrote in that run.

.. list-table:: Capacitance
   :header-rows: 1

   * - Quantity
     - fF
   * - Magic, whole layout (signoff's reference)
     - 547.4
   * - Magic, cut copy
     - 580.0
   * - Netlist, Magic's wiring with the halves taken out
     - 338.0
   * - Netlist, spiral halves (59.3, 61.5, 59.6 and 61.6)
     - 242.0
   * - Netlist, model substrate capacitors (4 x 23.0)
     - 91.9
   * - Netlist as signoff counts it (``tank.wiring_fF``)
     - 671.9

signoff counts every capacitor of the netlist as wiring, so the substrate
capacitors of the model are included in its 671.9 fF. Without them the netlist
still holds 580.0 fF, over twice the half of 547.4 fF that the rule asks for.

The coil Q is compared at 1572 MHz by an ngspice ``.ac`` run from the tank-side
terminal with the supply end and VSS grounded. For the extracted coil the deck
takes the ``inductor2`` line, the half's capacitance with its substrate network
and the capacitance between the coil's two nets from the written netlist. The
model runs at ``oxide=1``.

.. list-table:: Coil Q at 1572 MHz
   :header-rows: 1

   * - Coil
     - Extracted
     - Model
   * - XLP (TP to AP)
     - 8.234
     - 8.273
   * - XLN (TN to AN)
     - 8.227
     - 8.273

``make extract`` refuses to write a netlist whose coils miss the model by more
than 3 %, and a test holds the same bound. On the first tank coil (d 170 um), changing the half
capacitance by 20 % moves Q by +1.1 and -1.5 %, and returning the half straight to
VSS without the substrate network raises Q by 5.0 % (8.283). The tolerance thus
covers a fair difference between Magic's capacitance and the model's area formula
and still fails if the network is left out. Magic's fringe capacitance without the
nofill layers (about 2.5 times the half) would lower Q by 5.6 % and fail it too.

The whole extraction took 6.8 CPU seconds in the benchmark run (Run cost and
sign-off, section Run cost).
