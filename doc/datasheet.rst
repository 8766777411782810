.. ------------------------------------------------------------------------------
.. datasheet.rst    nampadbuffer datasheet, schematic figures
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
3.3 V thick-oxide device of the kit, and every resistor and capacitor is rppd
or cap_cmim.

Every figure in this datasheet comes from the schematic (transistor-level
SPICE cells with estimated wire loads, ESD-bus resistance and substrate PNP),
simulated in ngspice 45 with the kit's models. No block is drawn or extracted
yet, and the Verilog-A model is not built.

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

The table below gives the worst figure over the three sign-off corners
(tt 3.3 V 27 C; ss 3.0 V -40 C with slow passives; ff 3.6 V 85 C with fast
passives) from one whole ``signoff run signoff/nampadbuffer.toml`` of
2026-12-24, on the schematic.

.. list-table:: Buffer
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Gain error, both ranges
     - 0.1 V peak differential, 20 kHz
     - 0.89 %
     - at most 10 %
   * - THD, gain 1
     - 2 Vpp differential, 20 kHz, 1 kOhm source
     - -106.7 dBc (ff)
     - at most -70 dBc
   * - THD, gain 1, 10 mismatch samples
     - tt
     - -110.1 dBc
     - at most -70 dBc
   * - THD, gain 4
     - 0.5 Vpp differential input, 20 kHz
     - -100.3 dBc (ff)
     - at most -66 dBc
   * - Input noise, gain 4
     - 10 Hz to 100 kHz, resistors included
     - 16.6 uVrms (ff)
     - at most 30 uVrms
   * - Power
     - tt, 3.3 V, 27 C
     - 3.18 mW
     - at most 5 mW
   * - Phase margin, differential loop
     - worse range
     - 77.8 deg (ss)
     - at least 60 deg
   * - Phase margin, common-mode loop
     - worse range
     - 71.0 deg (ff)
     - at least 45 deg
   * - Start-up settling
     - 10 us and 1 ms VDD ramps
     - 0.58 us (ss)
     - at most 20 us
   * - Closed-loop bandwidth
     - tt, func bench
     - 0.67 MHz (gain 1), 0.70 MHz (gain 4)
     -

The ESD figures below are for a human-body-model zap (100 pF through
1.5 kOhm and 7.5 uH) into one pad with VSS grounded and VDD floating, at both
polarities and at -40 and 85 C at every corner.

.. list-table:: ESD and rail clamp
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Peak VDD-VSS
     - 2 kV
     - 2.90 V
     - at most 5.0 V
   * - Peak buffer gate to VSS
     - 2 kV
     - 2.03 V
     - at most 5.0 V
   * - Peak V(PROT)
     - 2 kV
     - 4.08 V
     - at most 4.5 V (project)
   * - Peak drain-source voltage, every hv device
     - 2 kV
     - 3.48 V
     - at most 5.3 V (project)
   * - Peak drain-source voltage, zap returned through VDD
     - 2 kV, VSS floating
     - 4.84 V
     - at most 5.3 V (project)
   * - Peak Rs self-heating
     - 2 kV
     - 76 K
     - at most 254 K (project)
   * - Peak VDD-VSS
     - 4 kV
     - 4.89 V
     - at most 5.5 V (stretch)
   * - Peak V(PROT), peak drain-source voltage
     - 4 kV
     - 6.27 V, 5.27 V
     - 5.0 V, 5.3 V (stretch, first missed)
   * - Rail clamp leakage
     - corner supply
     - 0.017 uA (ff)
     - at most 2 uA
   * - Peak clamp current
     - 10 us VDD ramp
     - 8.3 uA (ss)
     - at most 5 mA

4. Plots
========

The plots below are written by ``make plots`` from the hbm and thd_g1 benches
at tt on the schematic.

.. image:: img/hbm_2kv.png

.. image:: img/thd_g1_spectrum.png

After a +2 kV zap at tt the clamp lets go and is triggered again three times
between 0.7 and 0.9 us, with VDD peaks of 2.25, 2.01 and 1.83 V. Each
release lets the pad drive VDD up through the GCPMOS drain and the substrate
PNP until the detector turns the clamp back on. Over all corners the largest
2 kV VDD-VSS peak, first or later, is 2.90 V.

5. Limitations
==============

- Zap currents of about an ampere lie beyond the range over which the kit's
  models were validated, so every ESD figure is an extrapolation. The models
  have no avalanche or snapback, and above about 2 mA their drain junctions
  are linear, so a zap is carried by channels alone in simulation.
- At 4 kV the peak V(PROT) reaches 6.27 V (-4 kV at ss and 85 C) against
  the 5.0 V budget, and with ss devices and fast passives the peak
  drain-source voltage reaches 5.57 V, above the 5.3 V minimum BVDSS. A
  device above BVDSS passes in simulation and can break down in silicon, so
  4 kV is not claimed.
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
  top level carries it as a pnpMPA estimate. A pad driven above VDD, on a zap
  or at power-up with a signal present before VDD, injects current into the
  substrate, and the pad layout needs double guard rings. The power-up case
  has not been simulated.
- A VDD step reaches each pad as common mode at about a quarter of its size
  through the GCPMOS coupling (a hand estimate with a short simulation of a
  0.3 V step: 77 mV).
