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

The rail clamp is drawn (layout/rail_clamp.py, 167 um by 231 um) and passes
the kit's DRC and LVS. Every figure in this datasheet comes from ngspice 45
with the kit's models, on the extracted rail clamp (capacitance only) and the
schematics of the other blocks (transistor-level SPICE cells with estimated
wire loads, ESD-bus resistance and substrate PNP), unless it says otherwise.
The Verilog-A model is not built yet.

2. Operating conditions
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

3. Electrical characteristics
=============================

The tables below give the worst figure over the three sign-off corners
(tt 3.3 V 27 C; ss 3.0 V -40 C with slow passives; ff 3.6 V 85 C with fast
passives) from one whole ``bash .ci/run`` on a clean clone on 2026-12-25,
with the extracted rail clamp and the other blocks as schematics.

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
     - -114.1 dBc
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
     - 0.67 MHz (gain 1), 0.70 MHz (gain 4)
     -

The ESD figures below are for a human-body-model zap (100 pF through
1.5 kOhm and 7.5 uH) into one pad with VSS grounded and VDD floating, at both
polarities, both pads and -40 and 85 C at every corner.

.. list-table:: ESD and rail clamp
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Peak VDD-VSS
     - 2 kV
     - 2.12 V
     - at most 5.0 V
   * - Peak buffer gate to VSS
     - 2 kV
     - 1.87 V
     - at most 5.0 V
   * - Peak V(PROT)
     - 2 kV
     - 4.03 V
     - at most 4.5 V (project)
   * - Peak drain-source voltage, every hv device
     - 2 kV
     - 3.47 V
     - at most 5.3 V (project)
   * - Peak drain-source voltage, zap returned through VDD
     - 2 kV, VSS floating
     - 4.84 V
     - at most 5.3 V (project)
   * - Clamp re-triggers after the first turn-on
     - 2 kV, returned through VSS or VDD
     - 0
     - 0 (project)
   * - Peak Rs self-heating
     - 2 kV
     - 76 K
     - at most 254 K (project)
   * - Peak VDD-VSS
     - 4 kV
     - 2.87 V
     - at most 5.5 V (stretch)
   * - Peak V(PROT), peak drain-source voltage
     - 4 kV
     - 6.07 V, 5.03 V
     - 5.0 V, 5.3 V (stretch, first missed)
   * - Rail clamp leakage
     - corner supply
     - 0.0145 uA (ff)
     - at most 2 uA
   * - Peak clamp current
     - 10 us VDD ramp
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

4. Rail clamp
=============

The clamp is a 3.5 mm NMOS driven through an inverter, a NOR and an inverter
by an rppd and cap_cmim detector of 1.1 us. A follower charges a hold node
(2 pF, 750 kOhm, 1.5 us) to the peak of VDD less one threshold while the
detector fires, and the NOR keeps the clamp on while the hold node stays
within a threshold of the falling rail. After a zap the clamp therefore turns
on once and holds until the rail has discharged. In the CI run above it lets
go with at most 0.41 mA of zap current left, 1.2 to 1.9 us after the zap at
85 C and about 2.0 us at tt and 27 C (hbm runs of the clamp's design). At -40 C the record of
4 us ends with the gate still at the collapsed rail, where the clamp drains
the floating rail at microamperes and never fires again.

On a powered rail the hold node sits a threshold or more below VDD, so the
NOR acts as an inverter and the clamp cannot latch. A clamp fired by a supply
switched on in 1 ns lets go within 0.4 to 0.7 us by itself.

The drawn clamp measures 167 um by 231 um. The VDD and VSS buses are two
17.5 um Metal2 strips each, sized for 2.7 A for 150 ns, and every part of the
clamp's N+ lies within 12.6 um of a substrate tie (layout/rules.py).

5. Operation with VDD off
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
     - 1.77 mA (ff)
     - at most 2 mA (project)
   * - VDD lifted by the pads
     - VDD floating
     - 1.42 to 1.48 V
     -

With the GCPMOS channel held off in a scratch run, 1.47 mA still flows
through its drain junction, and 0.83 mA of it leaves into the substrate
through the vertical PNP, so the channel is kept and the source resistance
bounds the current.

6. Plots
========

The plots below are written by ``make plots`` from the hbm and thd_g1 benches
at tt, with the extracted rail clamp and the other blocks as schematics. The
layout picture is written by layout/rail_clamp.py.

.. image:: img/hbm_2kv.png

.. image:: img/thd_g1_spectrum.png

.. image:: img/rail_clamp_layout.png

7. Limitations
==============

- Zap currents of about an ampere lie beyond the range over which the kit's
  models were validated, so every ESD figure is an extrapolation. The models
  have no avalanche or snapback, and above about 2 mA their drain junctions
  are linear, so a zap is carried by channels alone in simulation.
- At 4 kV the peak V(PROT) reaches 6.07 V (-4 kV at ss and 85 C) against the
  5.0 V budget, and 6.14 V with ss devices and fast passives. The peak
  drain-source voltage at 4 kV is 5.03 V at the corners and 5.10 V at that
  crossing, against the 5.3 V minimum BVDSS, but a -4 kV zap returned through
  VDD reached 6.93 V in a review run with ss devices and fast passives.
  4 kV is not claimed.
- The clamp does not act on a powered rail. A +2 kV zap into a chip powered
  at 3.6 V through 10 Ohm (ff, 85 C, review run) leaves the clamp gate at
  5.7 mV and drives the peak drain-source voltage to 5.83 V, above BVDSS.
  HBM protection is stated for the unpowered chip only.
- A supply switched on in 1 to 7 us fires the clamp, which then draws up to
  1.2 A for about 0.85 us (1 us ramp) or 45 mA (7 us ramp) before it lets go.
  Ramps of 10 us or slower draw microamperes.
- The gate clamps hold the coupled gates at their rails during a zap, so the
  pad devices see up to about 5 V from gate to source at 4 kV and 3.7 V at
  2 kV. hbm prints this figure; no budget is set yet.
- 3.6 V exceeds the kit's 3.3 V gate rating. Every device has the length at
  which the kit rates 3.3 V on the gate (NMOS 0.6 um, PMOS 0.5 um or longer);
  the top of the supply range is an overstress of that rating.
- The pad devices limit the input slew rate to a few volts per microsecond at
  ff and 85 C. This was estimated by hand in the plan's review and has not
  been simulated; it is harmless at 20 kHz.
- The GCPMOS drain in its n-well is a vertical PNP into the substrate. The
  top level carries it as a pnpMPA estimate. A pad driven above VDD injects
  current into the substrate, and the pad layout needs double guard rings.
  The bias reference returns a few microamperes of pnpMPA collector current
  into the substrate.
- The pads present about 40 pF each at 20 kHz (tt, a first measurement),
  which a high-impedance sensor must drive.
