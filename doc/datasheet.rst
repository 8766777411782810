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
wire loads, ESD-bus resistance and substrate PNP), unless it says that it
comes from the Verilog-A model (section 9) or from the clamp extracted with
its wiring resistance (sections 7 and 8).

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
     - static range pin, high selects gain 4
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
     - -112.7 dBc (ff)
     - at most -70 dBc
   * - THD, gain 1, 10 mismatch samples
     - tt
     - -113.3 dBc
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
     - 2.50 V
     - at most 5.0 V
   * - Peak buffer gate to VSS
     - 2 kV
     - 1.87 V
     - at most 5.0 V
   * - Peak V(PROT)
     - 2 kV
     - 3.71 V
     - at most 4.5 V (project)
   * - Peak drain-source voltage, every hv device
     - 2 kV
     - 3.39 V
     - at most 5.3 V (project)
   * - Peak drain-source voltage, zap returned through VDD
     - 2 kV, VSS floating
     - 4.63 V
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
     - 4.19 V
     - at most 5.3 V (project)
   * - Peak buffer gate to VSS, pad to pad
     - 2 kV, both rails floating
     - 1.69 V
     - at most 5.0 V (project)
   * - Peak across the OTA input pair's gate oxide, pad to pad
     - 2 kV, both rails floating
     - 1.26 V
     - at most 5.0 V (project)
   * - Peak between the two PROT nodes, pad to pad
     - 2 kV, both rails floating
     - 5.39 V
     -
   * - Peak VDD-VSS
     - 4 kV
     - 3.13 V
     - at most 5.5 V (stretch)
   * - Peak V(PROT), peak drain-source voltage
     - 4 kV
     - 5.23 V, 4.59 V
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

5. Input characteristics
========================

Each pad presents the coupling capacitors of its two protection devices
(3.8 and 6.3 pF at tt as the model bench fits them, behind the gate
resistors), the gate capacitance of the 9 mm GCNMOS and 6 mm GCPMOS, the
junctions of Rs and the drains, and the buffer's 50 kOhm input resistor into
its virtual ground. A sensor with a high source impedance must drive this
load. The table below gives the capacitance and parallel resistance of INP at
20 kHz, driven alone at 1.65 V with INN held at 1.65 V through 1 kOhm, and
the DC current that the pad protection draws at three input voltages with
PROT open (a positive current flows into the pad). The figures come from
``make input`` (benches/input.sp) on 2026-12-25, at the three sign-off
corners, with the pads as schematics with the top level's wire and PNP
estimates, the extracted rail clamp and the other blocks as schematics. The
bond pad and the pad's own wiring are not included; the figure on the drawn
pad will be higher by their capacitance.

.. list-table:: Pad input impedance and leakage
   :header-rows: 1

   * - Corner
     - Capacitance, 20 kHz
     - Parallel resistance, 20 kHz
     - Leakage at 0.65 V
     - Leakage at 1.65 V
     - Leakage at 2.65 V
   * - tt 3.3 V 27 C
     - 17.1 pF
     - 67.2 kOhm
     - -0.32 nA
     - -0.15 nA
     - -0.11 nA
   * - ss 3.0 V -40 C
     - 18.3 pF
     - 73.1 kOhm
     - 0.21 pA
     - 0.38 pA
     - 0.52 pA
   * - ff 3.6 V 85 C
     - 16.0 pF
     - 61.3 kOhm
     - -59.1 nA
     - -31.4 nA
     - -21.3 nA

The capacitance was 36 to 43 pF at 20 kHz with the earlier pads (15 and
20 pF of coupling on a 3 mm GCNMOS and a 4 mm GCPMOS); the design notes
(doc/failures.rst), section 1, give the three attempts that led to these sizes.

The parallel resistance is about 50 kOhm / 0.75, because with one pad driven
both summing nodes move by a quarter of the input while the output common
mode is held. With both pads driven in antiphase each pad sees the 50 kOhm
resistor alone. The leakage at ff and 85 C flows out of the pad, so the current that reaches
PROT from VDD through the GCPMOS and its drain exceeds what the GCNMOS passes
to VSS.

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
go with at most 0.41 mA of zap current left, 1.2 to 1.9 us after the zap at
85 C, and 1.96 us after a +2 kV zap at tt and 27 C (one signoff sim run of
hbm on 2026-12-25). At -40 C the record of
4 us ends with the gate still at the collapsed rail, where the clamp drains
the floating rail at microamperes and never fires again.

On a powered rail the hold node sits a threshold or more below VDD, so the
NOR acts as an inverter and the clamp cannot latch. A clamp fired by a supply
switched on in 1 ns lets go within 0.4 to 0.7 us by itself.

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
other pad with both rails floating. Every 2 kV row of section 4 is met at the
three sign-off corners at -40 and 85 C, and at the crossed corners of
doc/crossings.rst.

The worst 2 kV zaps also run on the rail clamp extracted with its wiring
resistance (``make rc`` on 2026-12-25, rc/rc.toml outside sign-off: ss
devices with slow passives at 3.0 V and ff devices with fast passives at
3.6 V, both at 85 C, both polarities, both pads, VSS and VDD returns, the
pads as schematics). The table below gives the worst figure of those 16 zaps
against the 2 kV limits of section 4.

.. list-table:: 2 kV zaps, rail clamp with wiring resistance
   :header-rows: 1

   * - Parameter
     - Value
     - Limit
   * - Peak drain-source voltage, every hv device
     - 4.74 V (ss, -2 kV returned through VDD)
     - at most 5.3 V (project)
   * - Peak V(PROT)
     - 3.80 V (ss, +2 kV returned through VSS)
     - at most 4.5 V (project)
   * - Peak VDD-VSS
     - 2.92 V
     - at most 5.0 V
   * - Peak buffer gate to VSS
     - 1.82 V
     - at most 5.0 V
   * - Clamp re-triggers
     - 0
     - 0 (project)
   * - Peak Rs self-heating
     - 76 K
     - at most 254 K (project)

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

4 kV is not claimed. The locked 4 kV VDD-VSS stretch row is met, but the peak
V(PROT) of section 4 misses its 5.0 V budget on a +4 kV zap (5.23 V at ss,
85 C), and a -4 kV zap returned through VDD reached 6.93 V across a pad device
in a review run of the earlier pads with ss devices and fast passives, above
BVDSS. A -4 kV zap returned through VDD on the present pads, ss devices with
fast passives, -40 C, reached 5.79 V (one signoff sim run on the schematic,
2026-12-25); no row covers that return at 4 kV.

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
       Cc and return through Rg; the gate clamps; the N+ drain junction; the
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
extracted rail clamp: DC sweeps of the pad channels at forced gate voltages in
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
2026-12-25 (row model_hbm, at most 10 %). The -2 kV figures are printed beside
it and judge nothing.

.. list-table:: Model against transistors, 2 kV zap into INP
   :header-rows: 1

   * - Figure
     - tt 3.3 V 27 C
     - ss 3.0 V -40 C
     - ff 3.6 V 85 C
   * - Peak VDD-VSS, transistors
     - 2.298 V
     - 2.213 V
     - 2.370 V
   * - Peak VDD-VSS, model
     - 2.317 V
     - 2.288 V
     - 2.334 V
   * - Error (model_hbm)
     - 0.8 %
     - 3.4 %
     - 1.5 %
   * - Peak V(PROT), transistors / model
     - 3.50 / 3.91 V
     - 3.52 / 4.03 V
     - 3.40 / 3.77 V
   * - -2 kV peak VDD-VSS, transistors / model
     - 0.82 / 0.84 V
     - 0.85 / 0.89 V
     - 0.75 / 0.79 V
   * - -2 kV peak V(PROT), transistors / model
     - 2.70 / 3.41 V
     - 2.69 / 3.46 V
     - 2.68 / 3.35 V

The model's V(PROT) reads 0.4 to 0.8 V above the transistors' with the
present pads, against about 0.15 V with the earlier pads. No row judges it,
and its cause has not been traced.

The same run gives the fitted figures below. The detector time constant is
held by the project row model_detector_tau (0.8 to 1.6 us), which catches a
detector resistor drawn at half its length.

.. list-table:: Fitted figures (CI run, extracted clamp)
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
   * - Hold time constant
     - 1.64 us
     - 1.94 us
     - 1.36 us
   * - Hold release, VDD above the hold node
     - 1.24 V
     - 1.23 V
     - 1.25 V
   * - Gate coupling capacitance, GCNMOS / GCPMOS
     - 3.79 / 6.31 pF
     - 3.94 / 6.84 pF
     - 3.61 / 5.78 pF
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
benches/thd_freq.sp, tt, 2026-12-25, extracted clamp, other blocks as
schematics).

.. list-table:: THD against frequency, tt
   :header-rows: 1

   * - Frequency
     - Model, gain 1
     - Transistors, gain 1
     - Model, gain 4
     - Transistors, gain 4
   * - 1 to 50 kHz
     - -115.1 to -115.2 dBc
     - -113.6 dBc at 20 kHz
     - -112.1 to -112.2 dBc
     - -112.1 dBc at 20 kHz
   * - 200 kHz
     - -116.6 dBc
     - -99.5 dBc
     - -113.3 dBc
     - -103.1 dBc
   * - 500 kHz
     - -109.2 dBc
     - -95.2 dBc
     - -115.6 dBc
     - -102.4 dBc
   * - 1 MHz
     - -89.3 dBc
     - -84.9 dBc
     - -96.2 dBc
     - -97.0 dBc

Up to 50 kHz the model's THD is set by its buffer, whose third harmonic from
the DC transfer lies within 0.3 dB of the transistor buffer's at every corner
(model_hd3 and transistor_hd3 of the model bench). Above 100 kHz the pads'
coupled gates reach weak inversion and the buffer's distortion grows with
the output, and the model reads up to 17 dB lower than the transistors (and
0.8 dB higher in gain 4 at 1 MHz), so its THD there is an indication only.

The HBM sweep of doc/model.rst (0.5 to 4 kV, both pads and polarities) gives
a peak VDD-VSS of 2.90 V and a V(PROT) of 5.46 V at +4 kV, and a clamp on-time
of 1.92 us at +2 kV. The transistors give a worst 4 kV VDD-VSS of 2.96 V at tt
over both polarities, pads and temperatures (CI run), and let the clamp go
1.96 us after a +2 kV zap at tt and 27 C (section 7).

10. Plots
=========

The first two plots are written by ``make plots`` from the hbm and thd_g1
benches at tt, with the extracted rail clamp and the other blocks as
schematics. The two sweeps come from the model (``make model``, section 9),
and the layout picture is written by layout/rail_clamp.py.

.. image:: img/hbm_2kv.png

.. image:: img/thd_g1_spectrum.png

.. image:: img/model_thd_sweep.png

.. image:: img/model_hbm_sweep.png

.. image:: img/rail_clamp_layout.png

11. Limitations
===============

- A supply switched on in 1 to 7 us fires the clamp, which then draws up to
  1.2 A for about 0.85 us (1 us ramp) or 45 mA (7 us ramp) before it lets go.
  Ramps of 10 us or slower draw microamperes.
- The gate clamps hold the coupled gates at their rails during a zap, so the
  pad devices see up to 3.1 V from gate to source at 4 kV and 2.9 V at 2 kV
  (CI run). hbm prints this figure; no budget is set.
- 3.6 V exceeds the kit's 3.3 V gate rating. Every device has the length at
  which the kit rates 3.3 V on the gate (NMOS 0.6 um, PMOS 0.5 um or longer);
  the top of the supply range is an overstress of that rating.
- Fast input signals couple onto the pad devices' gates, so the THD through
  the pads rises above 100 kHz: -99.5 dBc at 200 kHz and -84.9 dBc at 1 MHz
  in gain 1 (section 9).
- The GCPMOS drain in its n-well is a vertical PNP into the substrate. The
  top level carries it as a pnpMPA estimate. A pad driven above VDD injects
  current into the substrate, and the pad layout needs double guard rings.
  The bias reference returns a few microamperes of pnpMPA collector current
  into the substrate.
- Only the rail clamp is drawn. The pads, the buffer and the bus are
  schematics with estimated wire loads, ESD-bus resistance and substrate PNP.
  The pads' capacitance of section 5 leaves out the bond pad and the pad's
  wiring, and their leakage at ff, 85 C grew with the wider pad devices
  (9 mm GCNMOS, 6 mm GCPMOS).
