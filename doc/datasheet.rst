.. ------------------------------------------------------------------------------
.. datasheet.rst    nampadbuffer datasheet
.. ------------------------------------------------------------------------------

======================
nampadbuffer datasheet
======================

1. Description
==============

nampadbuffer is a protected differential analog input for IHP SG13G2. Each
input pad has a 2.5 Ohm rppd series resistor and gate-coupled hv NMOS and
PMOS paths to the rails, and a shared RC-triggered rail clamp returns zap
current from VDD to VSS. A fully differential inverting amplifier with
switched rppd feedback drives an ADC in gain 1 or gain 4. Every device is a
3.3 V thick-oxide device of the kit, every resistor and capacitor is rppd or
cap_cmim, and the bias reference uses the kit's pnpMPA.

The rail clamp (layout/rail_clamp.py, 167 um by 231 um) and the input pad
cell (layout/esd_pad.py, 282.7 um by 218.2 um, used for both pads) are drawn
and pass the kit's DRC and LVS. Every figure in this datasheet comes from
ngspice 45 with the kit's models, on the extracted rail clamp and pad cells
(capacitance only) and the schematics of the other blocks (transistor-level
SPICE cells with estimated wire loads), with the top level's estimates of the
ESD-bus resistance, the substrate PNP and the routes outside the pad cells,
unless it says that it comes from the Verilog-A model (section 9) or from the
clamp and pads extracted with their wiring resistance (sections 5, 7 and 8).

2. Pins
=======

The top level is the subcircuit nampadbuffer in cells/nampadbuffer.spice, with
the pins below.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - input
     - pads, 1.65 V common mode, 2 Vpp differential full scale in gain 1
   * - OUTP, OUTN
     - output
     - to the ADC, 5 pF each, common mode VDD/2
   * - G4
     - input
     - static range pin, a VDD-level logic input driven on-chip: VDD
       selects gain 4 and VSS gain 1. A high from 1.2 V core logic selects
       gain 1.
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V

The amplifier inverts, so each half's feedback returns to the opposite output
and OUTP - OUTN equals the gain times INP - INN.

3. Operating conditions
=======================

The IP is specified over the conditions below.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Input common mode
     -
     - 1.65
     -
     - V
   * - Source resistance per pad
     -
     -
     - 1
     - kOhm
   * - Load per output
     -
     - 5
     -
     - pF

4. Electrical characteristics
=============================

The tables below give the worst figure over the three sign-off corners
(tt 3.3 V 27 C; ss 3.0 V -40 C with slow passives; ff 3.6 V 85 C with fast
passives) from one whole ``bash .ci/run`` on a clean clone on 2026-12-25,
with the extracted rail clamp and pad cells and the other blocks as
schematics.

.. list-table:: Buffer
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Gain error, both ranges
     - 0.1 V peak differential, 20 kHz
     - 0.99 % (ff)
     - at most 10 %
   * - THD, gain 1
     - 2 Vpp differential, 20 kHz, 1 kOhm source
     - -113.8 dBc (ff)
     - at most -70 dBc
   * - THD, gain 1, 10 mismatch samples
     - tt
     - -113.8 dBc
     - at most -70 dBc
   * - THD, gain 4
     - 0.5 Vpp differential input, 20 kHz
     - -110.5 dBc (ss)
     - at most -66 dBc
   * - Input noise, gain 4
     - 10 Hz to 100 kHz, resistors included
     - 16.5 uVrms (ff)
     - at most 30 uVrms
   * - Power
     - tt, 3.3 V, 27 C
     - 3.24 mW
     - at most 5 mW
   * - Phase margin, differential loop
     - worse range
     - 77.2 deg (ss)
     - at least 60 deg
   * - Phase margin, common-mode loop
     - worse range
     - 71.9 deg (ss)
     - at least 45 deg
   * - OTA headroom (Vds above saturation)
     - outputs at VOCM +/- 0.5 V, both ranges
     - 0.229 V (ss)
     - at least 0.15 V (project)
   * - Start-up settling
     - 10 us and 1 ms VDD ramps
     - 0.55 us (ss)
     - at most 20 us
   * - Closed-loop bandwidth
     - tt, func bench
     - 0.74 MHz (gain 1), 0.78 MHz (gain 4)
     -

The ESD figures below are for a human-body-model zap (100 pF through
1.5 kOhm and 7.5 uH) into one pad, at both polarities, both pads and -40 and
85 C at every corner. The zap returns through VSS with VDD floating unless a
row names the VDD return (VSS floating) or the other pad (both rails
floating).

.. list-table:: ESD and rail clamp
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Peak VDD-VSS
     - 2 kV
     - 3.29 V
     - at most 5.0 V
   * - Peak buffer gate to VSS
     - 2 kV
     - 1.92 V
     - at most 5.0 V
   * - Peak V(PROT)
     - 2 kV
     - 4.12 V
     - at most 4.5 V (project)
   * - Peak drain-source voltage, every hv device
     - 2 kV
     - 3.98 V
     - at most 5.3 V (project)
   * - Peak drain-source voltage, zap returned through VDD
     - 2 kV, VSS floating
     - 4.43 V
     - at most 5.3 V (project)
   * - Clamp re-triggers after the first turn-on
     - 2 kV, returned through VSS, VDD or the other pad
     - 0
     - 0 (project)
   * - Peak Rs self-heating
     - 2 kV, every return
     - 76 K
     - at most 254 K (project)
   * - Peak drain-source voltage, zap returned through the other pad
     - 2 kV, both rails floating
     - 3.96 V
     - at most 5.3 V (project)
   * - Peak buffer gate to VSS, pad to pad
     - 2 kV, both rails floating
     - 1.71 V
     - at most 5.0 V (project)
   * - Peak across the OTA input pair's gate oxide, pad to pad
     - 2 kV, both rails floating
     - 1.34 V
     - at most 5.0 V (project)
   * - Peak between the two PROT nodes, pad to pad
     - 2 kV, both rails floating
     - 5.32 V
     -
   * - Peak VDD-VSS
     - 4 kV
     - 3.87 V
     - at most 5.5 V (stretch)
   * - Peak V(PROT), peak drain-source voltage
     - 4 kV
     - 5.77 V, 5.27 V
     - 5.0 V, 5.3 V (stretch, first missed)
   * - Peak drain-source voltage, Rs self-heating, zap returned through VDD
     - 4 kV, VSS floating
     - 6.22 V, 320 K
     - 5.3 V, 254 K (stretch, both missed)
   * - Rail clamp leakage
     - corner supply
     - 0.0145 uA (ff)
     - at most 2 uA
   * - Peak clamp current
     - 10 us linear VDD ramp from 0 V
     - 8.5 uA (ss)
     - at most 5 mA
   * - Peak clamp gate
     - 0.6 V step with 1 ns edges
     - 12 mV (ff)
     - at most 0.3 V (project)
   * - Clamp current 10 us after it fires on a powered rail
     - supply switched on in 1 ns
     - 0.015 uA (ff)
     - at most 2 uA (project)
   * - Peak pad device current, 1 ns edges from 50 Ohm
     - powered, section 5.2
     - 32.0 mA (ff)
     - at most 40 mA (project)
   * - INP capacitance, 20 kHz
     - pad at 1.15 to 2.15 V, -40 and 85 C
     - 18.47 pF (ss, 85 C)
     - at most 18.5 pF (project), goal 20 pF

5. Input pad
============

Both pads are one drawn cell, esd_pad (layout/esd_pad.py, 282.7 um by
218.2 um, 0.0617 mm2), which passes the kit's DRC and LVS in its own
configuration, signoff/esd_pad.toml. The GCNMOS (900 fingers of 10 um in six
rows) and its gate clamp stand in one closed p+ guard ring, and the GCPMOS
(600 fingers) and its gate clamp in a closed n+ ring inside their n-well, so
that a double ring 3 um apart lies between the two devices. Rs is eight rppd
segments of 75 um by 5.5 um below the rings, and the coupling capacitors and
gate resistors lie above them. Every drain stacks up to a TopMetal1 row
strap, and the straps meet a 23.1 um TopMetal1 PROT spine between the rings.
VDD and VSS are 17.2 um Metal2 buses on the cell's two sides and are labelled
there only. PAD is a TopMetal1 bus along the lower edge, where the chip's
bond pad connects. The own check (layout/rules.py --rings) fails a MOS active
that lies outside a closed ring of its own tie, beside LU.b, the wide-metal
rules and the supply port rule.

.. image:: img/esd_pad_layout.png

The table below gives the resistance from each port to the drains and
sources of the pad devices, measured by nampad/ports.py on the cell extracted
with wiring resistance (``make rc`` on 2026-12-25). Joined holds every
terminal at one voltage; worst is the single terminal farthest from the port.

.. list-table:: Port-to-device resistance, drawn pad cell
   :header-rows: 1

   * - Port
     - Devices
     - Joined
     - Worst terminal
   * - VSS
     - GCNMOS and gate clamp
     - 0.107 Ohm
     - 3.70 Ohm
   * - PROT
     - GCNMOS
     - 0.072 Ohm
     - 9.13 Ohm
   * - VDD
     - GCPMOS and gate clamp
     - 0.076 Ohm
     - 3.00 Ohm
   * - PROT
     - GCPMOS
     - 0.072 Ohm
     - 8.76 Ohm

5.1 Input impedance and leakage
-------------------------------

Each pad presents the coupling capacitors of its two protection devices, the
gate capacitance of the 9 mm GCNMOS and 6 mm GCPMOS, the junctions of Rs and
the drains, the cell's wiring, and the buffer's 50 kOhm input resistor into
its virtual ground. A sensor with a high source impedance must drive this
load. The table below gives the capacitance and parallel resistance of INP at
20 kHz, driven alone with INN held at the same level through 1 kOhm, and the
DC current that the pad cell draws at three input voltages with PROT open (a
positive current flows into the pad). The figures come from the input bench
of the CI run of section 4, with the pad cells extracted. Capacitance is the
worst over pad levels of 1.15, 1.65 and 2.15 V and over -40 and 85 C, the
figure without the substrate PNP leaves out the PNP's emitter capacitance,
which is the GCPMOS drain junction, and leakage is taken at 85 C.

.. list-table:: Pad input impedance and leakage
   :header-rows: 1

   * - Corner
     - Capacitance, 20 kHz
     - Without the substrate PNP
     - Parallel resistance, 20 kHz
     - Leakage at 0.65 V
     - Leakage at 1.65 V
     - Leakage at 2.65 V
   * - tt 3.3 V
     - 17.33 pF
     - 15.76 pF
     - 68.1 kOhm
     - -12.6 nA
     - -9.8 nA
     - -6.9 nA
   * - ss 3.0 V, slow passives
     - 18.47 pF
     - 16.80 pF
     - 74.9 kOhm
     - -4.5 nA
     - -3.5 nA
     - -2.2 nA
   * - ff 3.6 V, fast passives
     - 16.22 pF
     - 14.74 pF
     - 61.3 kOhm
     - -43.1 nA
     - -29.6 nA
     - -20.7 nA

The project row pad_capacitance holds the figure at 18.5 pF, against the goal
of 20 pF. The worst of the sign-off and crossed corners is the ss figure
above, with the pad at 1.15 V and 85 C (doc/crossings.rst). The parallel
resistance is about 50 kOhm / 0.75, because with one pad driven both summing
nodes move by a quarter of the input while the output common mode is held.
With both pads driven in antiphase each pad sees the 50 kOhm resistor alone.
The leakage flows out of the pad, so the current that reaches PROT from VDD
through the GCPMOS and its drain exceeds what the GCNMOS passes to VSS.

The wiring of the pad was budgeted before drawing at 2.2 pF, which the
schematic's worst figure of 17.8 pF left below the 20 pF goal. The table
below sets the shares of the drawn pad at its worst corner against that
budget. The wiring share is the difference between the extracted pad with and
without its extracted capacitors, and the substrate share is the PNP's
emitter capacitance (input bench and one scratch run without the cell's
capacitors, 2026-12-25).

.. list-table:: Pad capacitance at 20 kHz, ss, 85 C, pad at 1.15 V
   :header-rows: 1

   * - Share
     - Budget
     - Drawn pad
   * - Devices, coupling capacitors and Rs
     -
     - 14.59 pF
   * - Substrate PNP (GCPMOS drain junction)
     -
     - 1.67 pF
   * - Route estimates outside the cell (0.3 pF at INP, 0.2 pF at PROT)
     -
     - 0.50 pF
   * - Wiring inside the cell
     - 2.2 pF
     - 1.71 pF
   * - Total
     - 20 pF (goal)
     - 18.47 pF

The bond pad belongs to the chip and is not drawn. From the kit's layer
stack, an 80 um square bond pad adds about 0.24 pF where its metal stack
reaches Metal1 and about 0.02 pF on TopMetal2 alone (parallel plate to the
substrate, 10 % added for fringe). This is an estimate and is not in the
figures above.

The schematic of the pad cell (cells/esd_pad.spice) reads 18.85 pF at the
same corner, 0.38 pF above the drawn pad, because the kit's hv MOS card adds a
pre-layout fringe and overlap estimate (pre_layout=1) that the extracted
devices leave to the extraction.

5.2 Fast input edges
--------------------

A fast edge at a pad couples onto the gates of the pad devices through their
coupling capacitors and turns them on briefly in normal operation. The edge
bench (benches/edge.sp) drives INP through 50 Ohm with 1 ns edges while INN
is held at 1.65 V. The table below gives the peak device current, less the
displacement current of the pad's capacitance, the peak coupled gate and the
time until the output stays within 1 mV of its mean over the last
microsecond before the next edge, from the CI run of section 4.

.. list-table:: 1 ns edges from 50 Ohm
   :header-rows: 1

   * - Edge
     - Device
     - tt 3.3 V
     - ss 3.0 V
     - ff 3.6 V
   * - 0 to VDD
     - GCNMOS, gate_n above VSS
     - 19.2 mA, 0.75 V
     - 13.7 mA, 0.81 V
     - 24.8 mA, 0.69 V
   * - VDD to 0
     - GCPMOS, gate_p below VDD
     - 26.9 mA, 0.98 V
     - 21.6 mA, 1.04 V
     - 32.0 mA, 0.92 V
   * - VDD to 0
     - supply current
     - 28.0 mA
     - 22.6 mA
     - 33.2 mA
   * - 1.65 V to VDD, 1.65 V to 0
     - GCNMOS, GCPMOS
     - 0.75 mA, 5.3 mA
     - 0.54 mA, 3.9 mA
     - 4.2 mA, 6.8 mA
   * - every edge
     - recovery of the outputs
     - 1.74 us
     - 2.05 us
     - 1.46 us

The project row edge_device_current holds the peak at 40 mA. The worst of the
crossed corners is 34.2 mA on the GCPMOS, with 35.2 mA of supply current,
at ff devices with slow passives, 3.6 V and 85 C, where the outputs recover
in 2.19 us (doc/crossings.rst). The current flows from the pad through the
device into the rail, never through the buffer, and the buffer recovers by
itself. The bench also gives the pad's capacitance to each rail from the
displacement current: 7.5 to 8.4 pF to VSS and 7.9 to 9.2 pF to VDD over the
three corners. In scratch runs with the pads as schematics, a 1 us edge from
50 Ohm drove 0.04 mA and a 1 ns edge through 1 kOhm 2.3 mA.


6. Operation with VDD off
=========================

A pad driven above VDD feeds the rail through the GCPMOS channel and drain,
as every pad with a path to VDD does ("ESD protection: from principles to
devices, circuits and process", section 5.3). The unpowered bench drives INP
to 2.15 V and INN to 1.15 V through 1 kOhm each. The table below gives the
figures of the CI run above; the limits apply while VDD is off.

.. list-table:: VDD off
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Input voltage per pad
     - VDD off
     -
     - 0 to 2.15 V, through at least 1 kOhm
   * - Input current per pad
     - VDD held at 0 V through 1 Ohm
     - 1.79 mA (ff)
     - at most 2 mA (project)
   * - VDD lifted by the pads
     - VDD floating
     - 1.42 to 1.48 V
     -

With the channel of the earlier 4 mm GCPMOS held off in a scratch run of the
design review, 1.47 mA still flowed
through its drain junction, and 0.83 mA of it leaves into the substrate
through the vertical PNP, so the channel is kept and the source resistance
bounds the current.

7. Rail clamp
=============

The clamp is a 3.5 mm NMOS driven through an inverter, a NOR and an inverter
by an rppd and cap_cmim detector of 1.1 us. A follower charges a hold node
(2 pF, 750 kOhm, 1.5 us) to the peak of VDD less one threshold while the
detector fires, and the NOR keeps the clamp on while the hold node stays
within a threshold of the falling rail. After a zap the clamp therefore turns
on once and holds until the rail has discharged. In the CI run above it lets
go with at most 0.42 mA of zap current left, 1.2 to 1.8 us after the zap at
85 C, and 1.94 us after a +2 kV zap at tt and 27 C (``make plots`` on
2026-12-25). At -40 C the record of
4 us ends with the gate still at the collapsed rail, where the clamp drains
the floating rail at microamperes and never fires again.

On a powered rail the hold node sits a threshold or more below VDD, so the
NOR acts as an inverter and the clamp cannot latch. A clamp fired by a supply
switched on in 1 ns lets go within 0.4 to 0.7 us by itself when the supply
has no series inductance. Behind the inductance of a bond wire its release
kicks VDD far above the supply and fires the clamp again.

The drawn clamp measures 167 um by 231 um. The VDD and VSS buses are two
17.5 um Metal2 strips each, sized for 2.7 A for 150 ns, and every part of the
clamp's N+ lies within 12.6 um of a substrate tie (layout/rules.py).

VDD and VSS are labelled on their buses only, and the own check
(layout/rules.py) fails a supply label that sits on metal narrower than its
layer's 2 kV bus. The table below gives the resistance from each supply port
to the drains and sources of the clamp NMOS, measured by nampad/ports.py on
the clamp extracted with wiring resistance (``make rc`` on 2026-12-25), beside
the bus resistance that the top level carries outside the clamp as an
estimate. Joined holds every terminal at one voltage; worst is the single
terminal farthest from the port.

.. list-table:: Port-to-device resistance, drawn rail clamp
   :header-rows: 1

   * - Port
     - Joined
     - Worst terminal
     - Top-level bus estimate
   * - VDD
     - 0.21 Ohm
     - 3.42 Ohm
     - 0.5 Ohm
   * - VSS
     - 0.10 Ohm
     - 1.68 Ohm
     - 0.5 Ohm

8. HBM rating
=============

The IP is rated at 2 kV human-body model on an unpowered chip, into either
pad at either polarity, returned through VSS, through VDD or through the
other pad with both rails floating. This holds for the tester of section 4
(7.5 uH). A tester whose edge lies at the fast end of the standard's 2 to
10 ns range drives V(PROT) above its 4.5 V budget. Every 2 kV row of
section 4 is met at the three sign-off corners at -40 and 85 C, and at the
crossed corners of doc/crossings.rst.

The worst 2 kV zaps also run on the rail clamp and the pad cells extracted
with their wiring resistance (``make rc`` on 2026-12-25, rc/rc.toml outside
sign-off: ss devices with slow passives at 3.0 V, ff devices with fast
passives at 3.6 V and ss devices with fast passives at 3.0 V, all at 85 C,
both polarities into INP, returned through VSS, through VDD and through INN).
The pads are one drawn cell with equal top-level estimates, so INP stands for
INN. The table below gives the worst figure of those 18 zaps against the 2 kV
limits of section 4. Rs heating is read on one of the eight segments that
the extraction keeps apart, each carrying its self-heating.

.. list-table:: 2 kV zaps, rail clamp and pads with wiring resistance
   :header-rows: 1

   * - Parameter
     - Value
     - Limit
   * - Peak drain-source voltage, every hv device
     - 5.07 V (ss devices with fast passives, -2 kV returned through VDD)
     - at most 5.3 V (project)
   * - Peak V(PROT)
     - 4.38 V (ss devices with fast passives, +2 kV returned through VSS)
     - at most 4.5 V (project)
   * - Peak VDD-VSS
     - 3.53 V
     - at most 5.0 V
   * - Peak buffer gate to VSS
     - 1.91 V
     - at most 5.0 V
   * - Peak drain-source voltage, pad to pad
     - 4.36 V
     - at most 5.3 V (project)
   * - Peak across the OTA input pair's gate oxide, pad to pad
     - 1.46 V
     - at most 5.0 V (project)
   * - Clamp re-triggers
     - 0
     - 0 (project)
   * - Peak Rs self-heating
     - 78.6 K
     - at most 254 K (project)

The resistance of the wiring adds 0.46 V to the peak drain-source voltage of
the capacitance-only extraction at the same corner (4.61 V,
doc/crossings.rst). Before the pad's drains were stacked up to TopMetal1, its
PROT port lay 0.35 Ohm from the drains and the same zap reached 5.45 V.

The rating rests on the budgets below, which the kit's models cannot check by
themselves, because they have no avalanche or snapback. The worst figures are
those of section 4.

.. list-table:: 2 kV budgets
   :header-rows: 1

   * - Quantity
     - Budget
     - Reason
   * - Peak VDD-VSS
     - 5.0 V
     - the specification's limit
   * - Peak V(PROT)
     - 4.5 V
     - keeps the buffer input and the pad devices below BVDSS
   * - Peak drain-source voltage of every hv device, every return
     - 5.3 V
     - the minimum BVDSS of both hv devices
   * - Rs self-heating
     - 254 K
     - the plan's 4.4 mA/um ceiling for Rs, in the rppd's thermal model

4 kV is not claimed. The locked 4 kV VDD-VSS stretch row is met (3.87 V),
but the peak V(PROT) of section 4 misses its 5.0 V budget on a +4 kV zap
(5.77 V at ss, 85 C), and a -4 kV zap returned through VDD puts 6.22 V
across the GCPMOS at ss and 85 C, above BVDSS, with 320 K of Rs heating on
+4 kV against 254 K. At ss devices with fast passives and 85 C the same zap
reaches 6.46 V (doc/crossings.rst), and 7.01 V with the clamp and pads
extracted with their wiring resistance (one ``signoff sim rc/rc.toml hbm``
run on 2026-12-25), the worst figure found. The stretch rows
hbm_vdd_vds_4kv and hbm_vdd_rs_rise_4kv print the 4 kV zaps returned through
VDD at every corner and crossing; they gate nothing.

The rating does not cover a powered chip. With VDD held at 3.6 V through
10 Ohm, the detector sees no edge, the clamp stays off and a +2 kV zap drives
a pad device's drain-source voltage to 5.83 V (review run, ff, 85 C).

Zap currents of about an ampere lie beyond the range over which the kit's
models are validated, so every ESD figure in this datasheet, from the
transistors and from the model alike, is an extrapolation of those models.
Above about 2 mA the kit's drain junctions turn linear, so in simulation a
zap is carried by the channels that gate coupling turns on.

9. Behavioural model
====================

model/nampadbuffer.va is a Verilog-A model of the IP for OpenVAF, and
model/nampadbuffer.spice connects its blocks as the transistor top level
does, with the same 0.5 Ohm bus estimates. Every switching action is a smooth
function of the node voltages, because OpenVAF is continuous-time only. The
model contains the blocks below.

.. list-table:: Model blocks
   :header-rows: 1

   * - Module
     - Contents
   * - nampad_esd_pad (model/esd_pad.va)
     - Rs; the GCNMOS and GCPMOS as EKV channels (weak to strong inversion,
       mobility loss, velocity saturation) whose gates couple to PROT through
       Cc and return through Rg, with the charge of the inverted channel on
       each gate; the gate clamps; the N+ drain junction; the
       P+ drain as two junction branches whose substrate PNP share falls with
       current; PROT and rail capacitance
   * - nampad_rail_clamp (model/rail_clamp.va)
     - the RC detector and the chain's trip point as a share of VDD; the hold
       timer (follower, capacitor and resistor) and the NOR that keeps the
       clamp on while the hold node stays above a share of VDD; the first
       stage and the gate driver as conductances that grow with VDD, with the
       share of a VDD edge that couples onto each, so that an unpowered chain
       turns the clamp on only once its first stage has switched; the clamp
       as an EKV channel with its drain junction; rail capacitance
   * - nampad_buffer (model/buffer.va)
     - the input and feedback resistors and capacitors of each range, a
       transconductance OTA with output resistance and capacitance, a tanh
       input limit and a cubic output term, the output common mode, and the
       supply current with its turn-on

The model bench (``signoff sim signoff/nampadbuffer.toml model``, command
``python3 -m nampad.model``) sets every parameter at the corner it runs at,
from transistor runs of the blocks through the corner's netlist, with the
extracted rail clamp and pads: DC sweeps of the pad channels at forced gate voltages in
weak and strong inversion and of the pad junctions, an .ac run for the gate
coupling and the input capacitance, the clamp's I-V with its gate driven, its
first stage and gate after supply steps of 1 to 4 V and ramps from 0 V at the
rate of a zap, a powered edge for the detector and hold timer, a falling rail
for the hold release, .ac runs for the rail capacitance and the shares of a
VDD edge on the unpowered chain, and a DC sweep of VDD for the supply
current. The buffer is fitted to .ac runs and DC transfers of the transistor
buffer in both ranges. The bench then zaps the model and the transistors
with the same 2 kV tester into INP, VSS returned and VDD floating. Its figures
are named by their source (fit\_, model\_, transistor\_).

The table below gives the agreement at each sign-off corner from the CI run of
2026-12-25 (rows model_hbm and model_vprot_2kv, each at most 10 %). The
-2 kV figures are printed beside them and judge nothing.

.. list-table:: Model against transistors, 2 kV zap into INP
   :header-rows: 1

   * - Figure
     - tt 3.3 V 27 C
     - ss 3.0 V -40 C
     - ff 3.6 V 85 C
   * - Peak VDD-VSS, transistors
     - 3.018 V
     - 2.909 V
     - 3.049 V
   * - Peak VDD-VSS, model
     - 3.050 V
     - 2.965 V
     - 3.139 V
   * - Error (model_hbm)
     - 1.1 %
     - 1.9 %
     - 2.9 %
   * - Peak V(PROT), transistors / model
     - 3.91 / 3.98 V
     - 4.06 / 4.12 V
     - 3.89 / 4.00 V
   * - Error (model_vprot_2kv)
     - 1.8 %
     - 1.5 %
     - 2.7 %
   * - -2 kV peak VDD-VSS, transistors / model
     - 0.66 / 0.53 V
     - 0.71 / 0.49 V
     - 0.61 / 0.43 V
   * - -2 kV peak V(PROT), transistors / model
     - 2.04 / 1.97 V
     - 2.12 / 2.04 V
     - 1.97 / 1.94 V

The same run gives the fitted figures below. The detector time constant is
held by the project row model_detector_tau (0.8 to 1.6 us), which catches a
detector resistor drawn at half its length.

.. list-table:: Fitted figures (CI run, extracted clamp and pads)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Detector time constant
     - 1.15 us
     - 1.37 us
     - 0.95 us
   * - Chain trip point, share of VDD
     - 0.32
     - 0.37
     - 0.28
   * - First stage trip point, share of VDD
     - 0.55
     - 0.63
     - 0.57
   * - Hold time constant
     - 1.64 us
     - 1.94 us
     - 1.36 us
   * - Hold release, share of VDD
     - 0.44
     - 0.41
     - 0.45
   * - Gate coupling capacitance, GCNMOS / GCPMOS
     - 4.98 / 6.45 pF
     - 5.25 / 7.04 pF
     - 4.71 / 5.87 pF
   * - Inversion capacitance, GCNMOS / GCPMOS
     - 8.59 / 3.39 pF
     - 8.48 / 3.22 pF
     - 8.72 / 3.57 pF
   * - Buffer gain, gain 1 / gain 4, transistors
     - 0.9920 / 3.9647
     - 0.9949 / 3.9690
     - 0.9901 / 3.9604
   * - Buffer gain, gain 1 / gain 4, model
     - 0.9920 / 3.9647
     - 0.9949 / 3.9689
     - 0.9901 / 3.9604
   * - Bandwidth at PROT, gain 1 / gain 4, transistors
     - 0.755 / 0.799 MHz
     - 0.630 / 0.662 MHz
     - 0.922 / 0.986 MHz
   * - Bandwidth at PROT, gain 1 / gain 4, model
     - 0.756 / 0.794 MHz
     - 0.631 / 0.656 MHz
     - 0.923 / 0.981 MHz

``make model`` runs the long records on the model with the cards fitted at
tt_3v30_27c and writes doc/model.rst with the two sweep plots of section 10.
The table below summarises its THD sweep (benches/model_thd.sp, 2 Vpp
differential output, 1 kOhm sources) beside the transistors, from the
sign-off rows at 20 kHz (CI run) and from the same record on the transistor
circuit above 100 kHz (``make thd RANGE=1 FREQ=2e5,5e5,1e6`` and RANGE=4,
benches/thd_freq.sp, tt, 2026-12-25, extracted clamp and pads, other blocks
as schematics).

.. list-table:: THD against frequency, tt
   :header-rows: 1

   * - Frequency
     - Model, gain 1
     - Transistors, gain 1
     - Model, gain 4
     - Transistors, gain 4
   * - 1 to 50 kHz
     - -115.1 to -115.2 dBc
     - -114.1 dBc at 20 kHz
     - -112.1 to -112.2 dBc
     - -112.2 dBc at 20 kHz
   * - 200 kHz
     - -116.5 dBc
     - -101.3 dBc
     - -113.3 dBc
     - -103.2 dBc
   * - 500 kHz
     - -109.4 dBc
     - -97.4 dBc
     - -115.6 dBc
     - -102.5 dBc
   * - 1 MHz
     - -89.6 dBc
     - -87.0 dBc
     - -96.2 dBc
     - -97.0 dBc

Up to 50 kHz the model's THD is set by its buffer, whose third harmonic from
the DC transfer lies within 0.3 dB of the transistor buffer's at every corner
(model_hd3 and transistor_hd3 of the model bench). Above 100 kHz the pads'
coupled gates reach weak inversion and the buffer's distortion grows with
the output, and the model reads up to 15 dB lower than the transistors (and
0.8 dB higher in gain 4 at 1 MHz), so its THD there is an indication only.

The HBM sweep of doc/model.rst (0.5 to 4 kV, both pads and polarities, VSS
returned) gives a peak VDD-VSS of 3.59 V and a V(PROT) of 5.55 V at +4 kV,
and a clamp on-time of 1.86 us at +2 kV. The transistors give a worst 4 kV
VDD-VSS of 3.73 V at tt over both polarities, pads and temperatures, and a
V(PROT) of 5.53 V at +4 kV and 85 C (CI run), and let the clamp go 1.94 us
after a +2 kV zap at tt and 27 C (section 7).

10. Plots
=========

The first two plots are written by ``make plots`` from the hbm and thd_g1
benches at tt, with the extracted rail clamp and pads and the other blocks as
schematics. The two sweeps come from the model (``make model``, section 9),
and the layout pictures are written by layout/rail_clamp.py and
layout/esd_pad.py (the pad cell's picture is in section 5).

.. image:: img/hbm_2kv.png

.. image:: img/thd_g1_spectrum.png

.. image:: img/model_thd_sweep.png

.. image:: img/model_hbm_sweep.png

.. image:: img/rail_clamp_layout.png

11. Limitations
===============

- A supply switched on in 1 to 7 us fires the clamp, which then draws up to
  1.2 A for about 0.85 us (1 us ramp) or 45 mA (7 us ramp) from a supply
  behind 1 Ohm, and more from a stiffer supply, before it lets go. Linear
  ramps from 0 V to VDD of 10 us or slower draw microamperes. A supply that
  rises faster at any point, such as an RC-shaped rise with 10 us from 10 to
  90 %, fires the clamp.
- The gate clamps hold the coupled gates at their rails during a zap, so the
  pad devices see up to 3.28 V from gate to source at 2 kV and 4.08 V at
  4 kV, on the -4 kV zap returned through VDD (CI run). hbm prints this
  figure; no budget is set.
- 3.6 V exceeds the kit's 3.3 V gate rating. Every device has the length at
  which the kit rates 3.3 V on the gate (NMOS 0.6 um, PMOS 0.5 um or longer);
  the top of the supply range is an overstress of that rating.
- Fast input signals couple onto the pad devices' gates, so the THD through
  the pads rises above 100 kHz: -101.3 dBc at 200 kHz and -87.0 dBc at 1 MHz
  in gain 1 (section 9). Fast edges turn the pad devices on (section 5.2).
- The GCPMOS drain in its n-well is a vertical PNP into the substrate. The
  top level carries it as a pnpMPA estimate whose emitter is the drain
  junction that the extracted pad leaves out. A pad driven above VDD injects
  current into the substrate, which the double guard ring between the pad
  devices collects only in part; no substrate extraction has been run. The
  bias reference returns a few microamperes of pnpMPA collector current into
  the substrate.
- The rail clamp and the pad cells are drawn. The buffer and the ESD bus
  between the cells are schematics with estimated wire loads, bus resistance
  and routes, and the bond pad is the chip's (section 5).
