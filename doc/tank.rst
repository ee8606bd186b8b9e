QVCO tank
=========

One tank is one core's resonator. Each side has a coil from the tank node (TP or
TN) to its supply-side end (AP or AN), a PMOS varactor bank whose gates are
AC-coupled to the tank node through a cap_cmim and biased at VSS through rppd,
and a cap_cmim bypass from the A node to VSS. The A nodes are the IF outputs of
the finished cell, and at the LO they must be an AC ground, so the bypass is
about 20 to 25 pF per side.

The varactors have drain, source and well on VTUNE. With the gate held at VSS,
the gate-to-well voltage runs from 0 to -1.2 V as VTUNE rises, from the
depletion dip into inversion, so the capacitance rises and the LO frequency
falls as VTUNE rises. A gate on the tank DC would fold back near VTUNE 1 V.

.. list-table:: Ports of the tank
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - TP, TN
     - inout
     - Tank nodes, to the core drains and the mixer gates
   * - AP, AN
     - inout
     - Supply-side ends of the coils (A nodes), the IF outputs of the cell
   * - VTUNE
     - input
     - Varactor control, 0 to 1.2 V
   * - VSS
     - supply
     - Ground and substrate

The sizes live in ``design/tank.toml``. ``python3 -m eggstack.netlist`` writes
the schematic ``cells/tank.spice`` from it, and ``layout/tank.py`` draws the GDS
from the same file, so a change of size moves both views. ``eggstack.design``
refuses a design point that the kit's PCells cannot draw, naming the file and
the key.

Tank layout
-----------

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
~~~~~~~~~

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
     - ``count`` PCells stacked in columns of at most 150 um. Each has a poly
       gate strap with two contacts per finger (one where the gate is
       shorter than 0.64 um), a 2.4 um Metal1 gate bar, and an ntap1 below
       its source-drain bar. A 4 um Metal2 spine joins the gate bars, and a
       1 um spine the VTUNE bars. The gate spine was widened from 2 um
       when the coil model took the fast corner's low sheet resistance: the
       extracted tank then kept only 0.799 of the schematic's peak
       impedance at fast, VTUNE 1.2 V, and keeps 0.817 with the wider spine
       (``make check-extracted``, 2026-12-20).
   * - Coupling capacitor
     - cmim (cap_cmim)
     - top plate on the tank node, bottom plate (Metal5) on the varactor
       gates, reached from the gate spine through a 4 by 8 via stack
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
~~~~~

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

The gate path carries the whole varactor current, so every ohm in it comes
straight off the tank's Q: at 1.45 GHz and 1.3 pF the varactor is about 85 ohm,
and 10 ohm in series makes it a capacitor of Q 8, as lossy as the coil. The
first layout had about that much (a 0.6 um Metal1 bar, one contact per finger,
a 2 by 2 via stack onto a 0.6 um Metal5 strap), and the extracted tank kept only
0.64 of the schematic's peak impedance at VTUNE 1 V (slow corner, lscale 0.9).
The drawing above brings it to 0.83 or more (section After extraction).

Coil interface
~~~~~~~~~~~~~~

``build/gds/tank.json`` gives, for each coil (XLP and XLN), the origin and
orientation of the PCell in the top cell, its parameters w, s, d and nr_r, the
net of its left and right TopMetal1 pin with the pin centres, and the box of its
IND marker. Orientation follows KLayout: the PCell is mirrored about its x axis
first when ``mirror`` is true, then turned counter-clockwise by
``rotation_deg``. The file also gives the cell's bounding box and size and the
number of PCells of each kind.

Coil clearance
~~~~~~~~~~~~~~

Before anything is written, the script measures the distance from each coil's
IND marker to every other part of both sides and to the other coil. It stops
with an error below 30 um. The two feed routes are exempt from the distance but
must not enter a marker. ``layout/floorplan.py`` holds the geometry, which the
tests in ``tests/test_floorplan.py`` exercise on their own shapes.

Results
~~~~~~~

The figures are from the ``signoff run signoff/qlmv.toml`` of the benchmark run
of 2026-12-19 22:40 UTC (commit d70a9b8), on the layout of the current design
point (three varactor PCells per side, a 60 um coupling capacitor, four 60 um
bypass capacitors, a 7.5 um rppd and coils of d 220 um).

.. list-table:: Sign-off of the tank layout
   :header-rows: 1

   * - Check
     - Result
     - Wall time
   * - drc (kit KLayout decks, main and maximal rules)
     - no violation
     - 13 s
   * - lvs (kit KLayout deck, for the inductors)
     - 10 devices and 6 ports match
     - 14 s
   * - layout script
     - 1078.56 um by 372.68 um, 0.402 mm2
     - 3 s

While the script was written (2026-12-19), four other design points were
drawn into scratch projects, which are not kept, and run through the same
checks. They covered a single one-finger varactor, 40 varactors in
three columns, two and four coupling capacitors, three to nine bypass
capacitors, rppd lengths from 2 to 150 um and coils of one to four turns. All
passed DRC and LVS, except that a coil of w 30 um and d 300 um fails Slt.c.TM2
and GFil.i inside the inductor2 PCell itself.

Tank study
----------

The tables of this section name the runs that made them. The other figures
(settling times, the pair's conductance, the first coil's peak impedance and the
earlier design points) come from scratch runs of these benches made while the
tank was sized on 2026-12-19, whose folders are not kept. The C-V table and the
LC reading come from the C-V and LC benches of ``tests/test_tank_benches.py``,
run at the current design point on 2026-12-19; every pytest run repeats them.

Design point
~~~~~~~~~~~~

Each side of the tank is one inductor2 coil from the tank node to its A node,
a cap_cmim coupling capacitor to the varactor gates, a bank of sg13_lv_pmos
varactors with drain, source and well on VTUNE, an rppd resistor that holds the
gates at VSS, and a cap_cmim bypass from the A node to VSS.

.. list-table:: Sizes per side (design/tank.toml)
   :header-rows: 1

   * - Part
     - Size
     - Value
   * - Coil
     - w 12 um, s 2.1 um, d 224.33 um, 4 turns (333 um outside)
     - 7.45 nH, Q 9.1 at 1572 MHz on the typical sheet and 6.0 on the slow
       corner's (``eggstack.inductor.quality_factor``)
   * - Coupling capacitor
     - one 60 x 60 um unit
     - 5.4 pF
   * - Varactor bank
     - 3 units of w 50 um, l 1 um, 10 fingers (5 um each)
     - 0.42 to 1.38 pF through the coupler, large signal
   * - Gate bias
     - rppd w 0.5 um, l 7.5 um
     - 3.9 kohm (3.5 to 4.4 over the corners)
   * - A-node bypass
     - four 60 x 60 um units
     - 21.6 pF, plus the 1 pF IF load

The gate bias resistor was shortened from 40 um to 7.5 um. With the gates
biased at VSS, each VTUNE step first moves the gates with it, and they return
with the time constant of the bias resistor and the gate capacitance. At 40 um
that was about 120 ns, which a PLL would see as a slow pole in the tuning path
and which the stepped bench would have to wait out at every step. At 7.5 um it
is 24 to 29 ns. Seen through the coupler, the resistor takes about 20 % off the
tank's parallel resistance near VTUNE 0, where the swing has margin, and about
5 % at the low end of the band.

Varactor C-V
~~~~~~~~~~~~

The large-signal C-V bench (``benches/varactor_cv.sp``) drives the P-side
branch of the cell, copied from ``cells/tank.spice``, from the tank side with
0.96 V DC and 0.3 V peak at 1572 MHz. C is the part of the fundamental current
in quadrature with the drive, over omega times the drive amplitude, averaged
over periods 40 to 80. VTUNE is stepped from 0 to 1.2 V in 25 points.

.. list-table:: Capacitance seen through the coupler
   :header-rows: 1

   * - Corner
     - C at VTUNE 0 (fF)
     - Greatest C (fF)
     - Ratio
     - Fall by 1.2 V
   * - tt
     - 417.8
     - 1375.2
     - 3.29
     - 0.02 %
   * - slow
     - 424.7
     - 1369.1
     - 3.22
     - none
   * - fast
     - 412.0
     - 1376.9
     - 3.34
     - 0.22 %

The curve rises from the depletion dip into inversion at every corner and has
no fold of the kind that the gate on the tank DC produced. Above about 1.0 V
the kit's PMOS capacitance flattens and falls slightly, so the strict test of a
rising curve is kept as an expected failure at tt and fast, and a second test
holds the fall below 1 % of the swing. In the tuning bench this fall shows as
the frequency climbing back by at most 1.23 MHz over the last steps (fast
corner), against a tuning slope near 1 GHz/V in the middle of the range. A
longer varactor does not remove the fall. In C-V runs of this bench made while
sizing (2026-12-19, fast corner, three units of 50 um2 of gate each at l of 0.5, 1
and 2 um) each curve fell by 0.31 to 0.32 % of
its swing above VTUNE 1.0 V.

Tuning bench
~~~~~~~~~~~~

The tuning bench (``benches/tank_tuning.sp``) runs the tank with testbench
parts in place of the rest of the cell.

.. list-table:: Testbench parts
   :header-rows: 1

   * - Part
     - Stands in for
     - Value
   * - 0.45 pF from TP and from TN
     - core, mixer and coupling loads
     - ideal capacitors
   * - 0.53 mA source from VDD, 1.6 kohm to 0.96 V, 1 pF on AP and AN
     - PMOS load, load resistor with CMFB, specified IF load
     - ideal elements
   * - sg13_lv_nmos pair, w 60 um, l 0.13 um, 12 fingers
     - the core
     - 1.06 mA ideal tail
   * - 1 pF gate couplers, 1.5 kohm to VBG 1.06 V
     - the AC-coupled core gates
     - ideal elements
   * - 0.2 V step to 0 at t = 0 on the return of the TP load
     - the start-up kick
     - ideal source

The A nodes see no LO ground other than the cell's bypass, since the IF load
stand-ins are a current source and a 1.6 kohm resistor. The kick leaves 0.2 V
on one load capacitor only, so the bench starts from its balanced operating
point with an asymmetric charge on TP. The transient runs at a 5 ps maximum
step. VTUNE stays at 0 for 200 ns and then rises by 50 mV every 80 ns to 1.2 V,
for 2.12 us in all.

Each step is measured over its last 16 ns. The frequency is the number of whole
periods between the first and the last rising zero crossing of the
differential tank voltage in that window, over the time between them. A step
whose differential peak is below 50 mV prints no frequency, and the study then
fails the run. The same measurement, in ``benches/lo_frequency.inc``, reads an
ideal 1572.42 MHz LC pair (``benches/lc_step.sp``) as 1572.10 MHz at the same
step.

An 80 ns step leaves the bias of the varactor gates not quite settled in the
steep part of the curve. On an earlier design point at tt, a 200 ns step moved
the middle steps by up to 1.35 MHz and the first and last steps by less than
0.1 MHz, so the span figures do not depend on it. One run cost 43 CPU seconds
on its own in the benchmark run of 2026-12-19 (commit d70a9b8), and 40 to 46 with all nine runs of the study
sharing the cores in the study run of 2026-12-20 (commit 63b363e).

Sizing
~~~~~~

The span table below comes from ``python3 -m eggstack.study``. On the schematic
the tank covers 1525.25 to 1619.59 MHz at every corner and lscale, with 87 MHz
to spare at the low end (fast, lscale 0.9) and 104 MHz at the high end (fast,
lscale 1.1) in the run that the table names, where the coil takes the
TopMetal2 sheet of each corner (Inductor model, section Sheet corners).

The coil was enlarged from d 170 um to d 220 um for start-up margin, not for
span. At 0.53 mA per side the testbench pair gives about -2.5 mS of
differential conductance at the slow corner (an .ac run of the pair alone at
1.55 GHz). With the 170 um coil and six varactor units, the tank's differential
peak impedance at VTUNE 1.2 V fell to 436 ohm at the slow corner and lscale
0.9, and the bench stopped oscillating there. With the 220 um coil the least
differential LO peak over the nine runs was 0.30 to 0.54 V, at VTUNE 1.2 V, with
the typical sheet (run of commit 03726bc), and is 0.19 to 0.67 V with the
sheet corners (run of commit 63b363e, least at slow, lscale 0.9), so the 0.6 V
of the plan holds only near the top of the band.

The coil is 12 um wide, where the first tank had 10 um at the same inductance,
for the slow corner's loop gain once the QVCO's sense pairs took part of each
core's current (The QLMV cell, section Rotation sense). At slow, lscale 0.9 and
VTUNE 1.2 V the coil takes about 70 % of the tank's loss (Start point (eggstack
hand), the table of the tank's loss), and the wider trace raises its Q at slow
from 5.4 to 6.0. A 15 um coil of the same inductance (362 um outside) would
have raised it to 6.5, but its no-fill area, 60 um wider than the coil, broke
the kit's DRC rule GFil.i (at most 400 by 400 um) in a scratch signoff run, so
12 um is the widest that fits.

The varactor was then lengthened from l 0.5 um to 1 um at the same gate area.
The greatest capacitance stays, and the least falls by about 85 fF (table
above), which raises the top of the band by about 60 MHz. We did this because
the extracted tank at tt read 1333.6 to 1696.1 MHz against 1357.7 to
1787.5 MHz for the schematic (``--one tt 1.0 --extracted`` at commit 546952f),
and the same shift would have left the top of the band 3 to 13 MHz short at
lscale 1.1.

Not run yet
~~~~~~~~~~~

The benches use the tank alone. The real core, mixers and start-up circuit
were not simulated with it, and the 0.45 pF load stands for them. The coil
numbers are those of the project's inductor model, which no field solver has
checked. No mismatch sample was run.

.. include:: tank_span.rst

After extraction
----------------

The tank is checked on our own extracted netlist (Own extraction of the tank)
as well as on the schematic, because the wiring adds capacitance and, in the varactor's gate path, loss.

``python3 -m eggstack.study --impedance`` drives a differential AC current
between TP and TN of both netlists (``benches/tank_impedance.sp``, with the
tuning bench's loads, lscale 1) and compares the peak impedance. ``make test``
runs it after the extraction and fails where the extracted tank keeps less than
0.8 of the schematic's peak, which still leaves the core most of its start-up
loop gain. A test reads an ideal 1 kohm RLC tank through the same bench as
1 kohm within 1 %. The table is from the run of 2026-12-19 22:15 UTC at commit
763f7f9. The small-signal peak at VTUNE 0 lies near 2 GHz, well above the
large-signal LO, because the depleted varactor's small-signal capacitance is
lower than its average over an LO swing.

======  =========  ===============  ========  ===============  ========  =====
Corner  VTUNE (V)  Schematic (ohm)  at (MHz)  Extracted (ohm)  at (MHz)  Ratio
======  =========  ===============  ========  ===============  ========  =====
tt      0.0        1462             2002      1306             1884      0.893
tt      0.6        861              1432      737              1400      0.857
tt      1.2        837              1410      715              1380      0.855
slow    0.0        1284             1994      1141             1876      0.889
slow    0.6        745              1440      647              1406      0.869
slow    1.2        714              1408      619              1376      0.868
fast    0.0        1739             2010      1565             1892      0.900
fast    0.6        1072             1428      894              1396      0.834
fast    1.2        1058             1416      881              1388      0.832
======  =========  ===============  ========  ===============  ========  =====

The ratio is lowest at the high end of the varactor capacitance, where most of
the tank current flows through the gate path. In scratch .ac runs made while
the gate path was redrawn (2026-12-19, same loads, lscale 0.9), shorting every
wiring resistor of the extracted netlist brought the slow corner at VTUNE 1 V and lscale 0.9 from
564 to 625 ohm, against 652 ohm for the schematic at its own, 2 % higher,
frequency, so the rest of the gap is the wiring capacitance and the coil's
lower Q at the lower frequency.

The tuning study on the extracted netlist (table below) covers the band at
every corner and lscale, with 26 MHz to spare at the high end (fast, lscale 1.1)
and 115 MHz at the low end (fast, lscale 0.9). The wiring lowers the whole span
by 2 to 5 %, most at the top, where the fixed capacitance weighs most, so the
top of the band is the margin that the whole cell's extraction will spend. The
least LO peak at slow, lscale 0.9, is 0.196 V against 0.251 V on the
schematic (the two span tables), so the core's start-up margin at the bottom of
the band is the figure to watch after extraction. With the cell's own cores in
place of the testbench core, the extracted tank does not sustain the LO at
slow, lscale 0.9, from mid-range VTUNE up, so the tuning row fails there after
extraction.

One extracted run costs 590 to 840 CPU seconds, against about 60 for the
schematic, because the extraction keeps every varactor finger as a device (60
against 2) and 380 wiring resistors. The extracted counts come from the
``build/extract/tank.spice`` that ``make extract`` wrote at commit de23a85 on
2026-12-20. That netlist holds 386 resistors in all, because the coils'
substrate networks add four and floating metal gets two for a DC path. The nine
runs took about 7,000 CPU seconds, so this study is a make target and not part of CI; the impedance check
is the part of it that CI runs.

.. include:: tank_span_extracted.rst
