=============
The QLMV cell
=============

The QLMV cell runs one tail current through a differential LNA, the I and Q
Gilbert quads and a gate-modulated QVCO, and draws it from the supply through
PMOS current sources. The schematic ``cells/qlmv.spice`` is written by
``python3 -m eggstack.qlmv`` from the design point ``design/qlmv.toml``, whose
sizes come from the start-point solver (Start point (eggstack hand)). The two
tanks are instances of the tank cell (QVCO tank). Every element of the cell is
a kit device (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) or our model of the
kit's inductor2, and no ideal element is placed in the cell.

Topology
========

From the supply down, the column of current passes these levels. The IF
current of each mixer passes up through its own channel's core, which acts as a
common-gate stage at 3 MHz, and through the tank coils into the PMOS loads, so
the IF outputs are the supply-side ends of the coils (the A nodes).

.. list-table:: The column from supply to tail
   :header-rows: 1

   * - Level
     - Devices
     - Nodes
   * - IF loads
     - one PMOS current source per IF output, from VDD
     - A nodes IFIP, IFIN, IFQP, IFQN
   * - Tanks
     - one coil per side, from the A node to the tank node
     - tank nodes TPI, TNI, TPQ, TNQ
   * - QVCO cores
     - one core transistor per tank node, its source on a mixer output
     - mixer outputs OIP, OIN, OQP, OQN
   * - Mixers
     - switches from the mixer outputs to the LNA drains of their own channel
     - LNA drains DPI, DNI (I quad) and DPQ, DNQ (Q quad)
   * - LNA
     - input pair, each side split into an I half and a Q half, with its
       degeneration coil Ls
     - tail node T
   * - Tail
     - M_b from T to VSS
     - VSS

.. list-table:: Subcircuits of ``cells/qlmv.spice``
   :header-rows: 1
   :widths: 16 18 66

   * - Subcircuit
     - Instances
     - Contents
   * - qlmv_bias
     - XBIAS
     - The replica of one LNA finger and of M_b's unit with its two
       level-shift resistors, the rppd ladder for VBG, VCM and VCP, and a
       cap_cmim from each of VBL, VBT, VBG, VCM and VCP to VSS
   * - qlmv_lna
     - XLNA
     - DC blocks at RFP and RFN, the gate coils Lg, the gate bias rppd from
       VBL, the input pair with its Cex, each side as an I half (drain DPI or
       DNI) and a Q half (DPQ or DNQ) with common gate and source, the
       degeneration coils Ls to T, and M_b with its gate on VBT
   * - qlmv_quad
     - XQUADI, XQUADQ
     - Four switches of one Gilbert quad. LOP is on the channel's tank node
       TP and LON on TN, the sources are on the channel's two LNA drains, and
       the drains on the channel's two mixer outputs.
   * - qlmv_core
     - XCOREI, XCOREQ
     - The cross-coupled pair with the capacitor XCS between its sources,
       the two coupling PMOS with their gate couplers and gate bias rppd from
       VCP, the two core-gate couplers with their bias rppd from VBG, and the
       sense pair with its couplers, lag rppd and gate bias rppd from VBG
   * - tank
     - XTANKI, XTANKQ
     - The two coils, the varactor banks with their couplers and gate bias,
       and the A-node bypass of one core (QVCO tank)
   * - qlmv_startup
     - XSTART
     - The injecting PMOS on TPI, the PMOS that charges the start-up
       capacitor on SUCAP, the capacitor itself, the held-off dummy on TPQ,
       and the bias kick into VBL with its own charging PMOS and capacitor
   * - qlmv_ifload
     - XLOADI, XLOADQ
     - The PMOS loads of one channel, the load resistors from each IF output
       to the sense node CMS, and the CMFB amplifier with its output capacitor

Within a core the capacitor XCS shorts the two sources at the LO, so the pair
oscillates as an ordinary cross-coupled pair, while at the IF the two sources
carry the two halves of the channel's IF current.

Split LNA drains
----------------

Each LNA device is split into an I half and a Q half with common gate and
source and drains of their own, so the I quad switches the current of the I
halves (DPI, DNI) and the Q quad that of the Q halves (DPQ, DNQ). Each quad
still receives half of the LNA's RF current, and the split costs no current or
input capacitance, because the two halves of a side together are the device
they replace.

The split is there because of the switches. With their gates on the tank DC
they sit near threshold, each conducts for more than half the LO cycle, and
switches in triode conduct both ways. When the I and Q quads shared the LNA
drains, an I switch and a Q switch on the same drain were on together for most
of each quarter cycle and tied the four mixer outputs into a ring through the
drains. The IF current then circulated in that ring instead of passing up
through the cores. With split drains no I switch shares a drain with a Q
switch, and the ring cannot form. Lowering the switch gates' DC instead would
shorten each switch's conduction, but the switches also set the DC of the LNA
drains, which would then fall below the LNA's saturation voltage at the slow
corner (Design review findings, E1).

The split has one cost. Each channel now sees only the channel noise of its own
halves, against half the signal, where a shared drain gave each quad half of
the whole device's noise along with half its signal. Measured at one channel's
drains, the noise figure of the split cell is 1.2 to 1.4 dB above that of a
twin with each side's two drains tied (match bench at the three corners,
scratch runs, not kept), and the noise_figure row, a stretch row, takes that
figure.

The split also removes a coupling between the quads: the shared drains carried
a voltage at twice the LO from both quads. The sense pairs of section Rotation
sense hold the two cores in quadrature and in one sense.

Ports
=====

.. list-table:: Ports of the cell
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - Ground and substrate
   * - RFP, RFN
     - input
     - Differential RF input from a 100 ohm differential source, DC blocked in
       the cell
   * - IFIP, IFIN
     - output
     - I channel IF output, the A nodes of the I tank
   * - IFQP, IFQN
     - output
     - Q channel IF output, the A nodes of the Q tank
   * - VTUNE
     - input
     - Varactor control, 0 to 1.2 V
   * - IREF
     - input
     - Bias reference, 20 uA sunk into the cell. The pin sits two gate-source
       voltages above VSS (DC point table), close to VDD with slow devices, so
       the generator must hold its 20 uA with its output that near VDD. The
       tail current follows the current delivered.
   * - VDDS
     - supply
     - Supply of the start-up circuit, tied to VDD in use. It is a port of its
       own so that its residual current can be measured.

For RF above the LO, the differential I output (IFIP - IFIN) leads the
differential Q output (IFQP - IFQN) by 90 degrees. For RF below the LO the
sequence reverses.

The sequence of the two cores is set by their sense pairs (section Rotation
sense). The start-up bench reads the Q core's lead after a supply ramp from
zero at every corner, and the trimmed LO benches read it after a start in the
other sense (Benches on the schematic; LO benches on the schematic).

The sign of the IF sequence then follows from the mixers' wiring. Both quads
take LOP on their tank's P node, so with LO_I = cos(w_LO t) and
LO_Q = cos(w_LO t + theta_Q), an RF tone at w_RF gives IF_I = cos(w_IF t) and
IF_Q = cos(w_IF t - theta_Q), with w_IF = w_RF - w_LO. The Q output therefore
lags the I output by the LO's lead of 90 degrees.

Rotation sense
--------------

A quadrature oscillator can run with Q leading I by 90 degrees or lagging it,
and only one sense is right: in the other the receiver takes the image band,
which reads as a phase error near 180 degrees. The gate-modulated coupling
cannot choose. Gate 1 of a core receives TN scaled by (1 + a CP) and gate 2
receives TP scaled by (1 + a CN), so the product terms cancel in the
differential drive and survive only as a common-mode signal at DC and twice
the LO. A coupling at twice the LO locks I and Q in quadrature but holds
either sense.

The sense is set by a coupling at the LO frequency with a lag. Beside each core
pair sits a sense pair of NMOS devices with its drains on the tank nodes and its
sources on the core sources. Each sense gate is driven from the other core's
tank through a cap_cmim and a series rppd, and biased from VBG through rppd.
XMZ1 of the I core, whose drain is on TPI, takes TNQ; XMZ1 of the Q core takes
TPI. In the port table's sense the Q tank leads the I tank by 90 degrees, and
the lag of the RC puts part of the sense pair's current in phase with the
core's own: the pair adds negative conductance. In the other sense the same
part subtracts. The sense with the larger loop gain and amplitude wins, and the
other dies away. The quadrature part of the same current moves the port
table's sense up in frequency and the other down. The solver sizes the pair
and its lag from the two senses' frequencies and amplitudes (Start point
(eggstack hand), section Cores, coupling devices and sense pairs).

The sense pair shares its tank side's current with the core, because both
have their gates at VBG, their sources on the mixer output and their drains on
the tank node. At the IF the two carry the channel's IF current together, and a
sense gate moved by the other channel only moves current between two devices
that share both drain and source, so we expect no coupling between the
channels at the IF through the sense pairs; we have not measured it. The
GM-QVCO's PMOS coupling devices stay, and the sense pair only sets the sense.

Every trimmed LO bench (conversion, twotone, compression) starts the cell in
the wrong sense. Until 100 ns two current sources drive the I and Q tank pairs
at the LO target with the Q pair lagging, and then release. The post step reads
the Q tank's phase against the I tank's over the last 40 ns of that drive and
fails unless it lies within 45 degrees of -90, so each figure shows that the
cell left the wrong sense by itself. The start-up bench keeps its natural start
from the supply ramp and fails when the Q core's LO does not lead the I core's
by 90 degrees within 45. The conversion bench reads the signed phase of the IF
outputs against the port table, so a cell that keeps the wrong sense reads near
180 degrees and fails the phase_error row. Tests on ideal cells hold the
injection's sequence, a quadrature source in each sense and a cell that keeps
the wrong sense (``tests/test_benches.py``).

How wide the sense pair must be is shown by ``make sense-study``. It sizes the
cell again with the design point's cores and narrower pairs, by the solver's
own rules for coupler, bias and lag, and runs ``benches/sense.sp`` on each at
every corner: the wrong-sense start of the LO benches, then a free run at the
trim's first VTUNE, with the sense read over the last 100 ns. The table below
is its last run. The fast corner needs the widest pair, and the design point's
pair is half as wide again as the narrowest that left the wrong sense there.

.. include:: sense_study.rst

Bias
====

The stack current is set by a replica rather than by M_b's output resistance.
IREF is sunk into the gate of XMRL, one finger of the LNA device. A level-shift
rppd (XRS1) runs from that gate to XMRL's drain VBL, and XMRL's source is VBT.
A second, equal rppd (XRS2) runs from VBT to the drain TR of XMRB, the replica
unit of M_b, whose gate is on VBT. IREF flows through all four in series. The
LNA gates are biased from VBL through their gate bias rppd, and M_b's gate is
on VBT.

The LNA gates then sit at VBT plus the replica's gate-source voltage less
IREF times the shift resistance. Each LNA device carries IREF per finger, the
replica's current density, so its gate-source voltage matches the replica's and
its source, the tail node T, sits at VBT less IREF times the shift resistance.
That is also the voltage of TR, so M_b and its replica unit see the same gate
and drain voltages, and the tail current is IREF times the ratio of M_b's
fingers to its replica unit's.

The replica is not exact in one place. Its source sits at VBT, while the pair's
sources sit at the tail node, so the two see different body effects. The solver
counts this by characterising the replica with its source near VBT and the LNA
device with its source at the tail node, and it sets the shift resistance for
the planned tail node at tt. The tail node then sits slightly above TR, so M_b's
drain is above its replica unit's and M_b carries a little more than the mirror
ratio gives, which the DC point's supply current shows (section DC point at
every corner).

A ladder of four rppd from VDD to VSS gives the remaining bias voltages. VBG
biases the core gates, VCM is the reference of the IF common mode, and VCP
(0.25 V) biases the gates of the coupling PMOS. The ladder current is separate
from IREF, and every bias node has its own cap_cmim to VSS.

IF loads and common-mode feedback
=================================

Each IF output has a PMOS load with its gate on the CMFB output VC, and a load
resistor to the sense node CMS, the midpoint of the channel's two resistors.
For the differential IF signal CMS is a virtual ground, so each side sees its
load resistor in parallel with the PMOS output resistance. The CMFB amplifier
compares CMS with VCM. Its input pair has the sense node on one side and VCM on
the other, a PMOS mirror loads it, and its tail is biased from VBT. VC rises
when the common mode rises above VCM, which turns the PMOS loads down and brings
the A nodes back. VC is tied to VDD by a cap_cmim, so at high frequency the
PMOS loads see their gates follow their sources.

The CMFB loop rings when the cell starts. Until VBT comes up the CMFB tails are
off, VC sits near VDD and the IF loads are off, so no current flows through the
column. Once VBT is up the loop settles over a few of its periods. By estimate
the loop has two poles, at the amplifier's output with its 2 pF and at the A
nodes with their 22 pF, and a high loop gain, which leaves it poorly damped. The
bias kick of section Start-up circuit brings VBT up early, so the ringing is
over sooner; the loop itself is as it was, and damping it is an open design
item.

QVCO core
=========

Each core transistor is reached from the opposite tank node through a coupling
PMOS and then a cap_cmim coupler, and it is biased through rppd from VBG. For
XM1 of a core, whose drain is on TP, the path runs from TN through the coupling
PMOS XMC1 and the coupler XCC1 to its gate. The coupling PMOS has its well on
its own source, the tank node. No DC path joins a core gate to a tank node,
so the pair cannot latch at DC or at the IF through the coils, which are shorts
there (Design review findings, R1).

The gate of each coupling PMOS is driven by the other core's tank through a
cap_cmim and biased from VCP through rppd. The other core's LO thus modulates
the on-resistance in series with the gate, which is how the two cores lock in
quadrature. The coupling strength is set by VCP and the PMOS width rather than
by the LO swing.

VCP sits at 0.25 V, which turns the coupling PMOS well on and puts little
resistance in series with the core gates. The solver sizes the cores, the
coupling PMOS and the sense pairs together (Start point (eggstack hand),
section Cores, coupling devices and sense pairs).

Start-up circuit
----------------

The injecting PMOS XMS2 has its source on VDDS, its drain on TPI and its gate
on SUCAP. A long, narrow PMOS with its gate on VSS charges the start-up
capacitor on SUCAP from VDDS. At the DC point SUCAP is at VDDS and XMS2 is
off. Every LO bench that starts from the DC point (the tuning bench and the
tuning sweep) sets SUCAP to 0 V at t = 0 by .ic, so XMS2 injects current into
TPI until the capacitor has charged, and the one-sided kick moves the cell off
its balance point. The start-up bench has no initial condition. It ramps VDD,
VDDS and IREF from zero, and SUCAP, which lags VDDS, kicks the tank during the
ramp. A dummy of XMS2 with its gate on VDDS is held off and loads TPQ the same
way, so both cores see the same capacitance from the start-up circuit.

The column cannot carry current until VBT is up, and IREF alone charges VBL and
VBT, with the LNA gates' DC blocks and the bias decoupling behind them. In
start-up runs at slow with the bias nodes traced (scratch runs, not kept), VBT
came up late, and the QVCO kick came and went while the cores still carried no
current, so the LO grew from the balance point once the column had settled. A
bias kick therefore joins the
start-up circuit: a PMOS from VDDS into VBL whose gate sits on a second
capacitor node, SUB, charged like SUCAP by its own long PMOS. While SUB is low
the kick charges VBL, and through the replica VBT, and once SUB has charged it
is off. SUB is a node of its own so that the LO benches, which set SUCAP to 0 V
at their start, leave the bias at its DC point. At the DC point SUB is at VDDS,
and both kick devices draw only leakage from VDDS.

DC point at every corner
========================

The bench is ``benches/op.sp``, a [[bench]] of ``signoff/qlmv.toml``, run on
the schematic with ``signoff sim signoff/qlmv.toml op --schematic --corner X``.
It places the cell with IREF from VDD, VDDS on VDD through an ammeter, VTUNE at
0.6 V and the specified IF load, prints the node voltages, the vds - vdsat
margins and the supply current, and drives a differential AC current into each
IF pair in turn from 1 kHz to 30 MHz. ``python3 -m eggstack.dcpoint``
(``make dc-point``) runs it at every corner beside the solver's prediction and
writes the table below.

The table below sets the bench beside the prediction. The supply current
includes IREF, the ladder, the CMFB tails and the current that M_b carries
above its mirror ratio. The switches are meant to sit in triode at the DC point,
so their margin is negative, and the least real part of the IF impedance must
stay positive, which shows that the cores do not latch at the IF.

.. include:: dc_point.rst
