.. ------------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=========================
nampadbuffer design notes
=========================

1. ESD network
==============

Each note below was met in plain ngspice runs of the named bench on the
schematic.

.. list-table:: ESD failures
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - ramp at ff, 85 C with slow passives drew 39.6 mA
     - A symmetric first inverter starts to switch near 0.65 V while the
       1.33 us detector still reads the 10 us ramp as an edge, so the clamp
       turned on at VDD of 0.7 to 0.9 V.
     - The first inverter is skewed (NMOS 40 um against PMOS 4 um, trip point
       0.26 to 0.30 VDD), giving 7 uA. The margin is steep: 24 um gave 17 mA,
       30 um 2.4 mA.
   * - negative zaps reached V(PROT) of -6.7 to -8.9 V
     - The kit's hv models make the drain junction linear above IMAX (2.0 mA
       NMOS, 2.5 mA PMOS), so a 1.5 mm drain junction carries only about
       10 mA at 3 V forward. A first junction measurement was wrong because
       the channel conducted; it was repeated with the gate tied to the drain.
     - Negative zaps are carried by channels, see the next note.
   * - no channel conducted on a negative zap
     - Gate coupling drags the GCNMOS gate down with PROT, so its channel
       stays off.
     - A gate clamp NMOS holds the GCNMOS gate within 0.6 V of VSS, and the
       GCNMOS was widened to 3 mm. A mirror clamp serves the GCPMOS gate.
   * - +2 kV at ss, 85 C gave V(PROT) of 4.75 V
     - With a 1 mm GCPMOS the share that reaches VDD through its drain and
       the substrate PNP estimate was too small.
     - The GCPMOS is 2 mm (the PNP estimate scales with its drain).
   * - negative zap stopped with "timestep too small" at 3 to 4 ns
     - Only the capped junctions conducted, so the coil current had no path.
     - Went away with the gate clamps.
   * - VDD climbed to 5.3 to 5.7 V after the clamp let go at 4 kV
     - An early-tripping first inverter and a short pad gate constant.
     - First inverter NMOS at 40 um and pad gate constant at 120 ns: 4.54 V
       at ff, 85 C, 4.69 V with ss devices and fast passives.
   * - ramp with ff devices and slow passives drew 13.7 mA at one kit
       mismatch sample (2 of 100 over 5 mA) with a 40 um first-inverter NMOS
     - Near VDD of 0.75 V the chain runs in subthreshold, where the first
       stage switches near half the supply rather than at 0.26 to 0.30 VDD,
       so the margin was tens of millivolts. The nominal run (7 uA) and the
       sign-off mismatch samples at tt (about 3 uA) did not show it.
     - First-inverter NMOS at 60 um: 5.8 uA worst over the same 100 samples.
       make crossings now runs these samples.
   * - -2 kV zap returned through VDD (VSS floating) put 5.58 V across the
       GCPMOS at ss, 85 C
     - Only the GCPMOS channel and the clamp with the GCNMOS return carry
       the current in the kit models, and the hbm bench zapped against VSS
       only.
     - GCPMOS at 4 mm with 20 pF and 5.1 kOhm: 4.84 V. The hbm bench takes
       to_vdd = 1 for this return, gated by the row hbm_vdd_vds_2kv.
   * - pad gate constant came out at 90 ns against 100 to 150 ns
     - The off-state gate capacitance is mostly overlap, smaller than assumed.
     - Rg raised to 7 kOhm and 7.2 kOhm.

   * - the clamp let go at 0.41 us with 83 mA of zap current left and fired
       again 18 times (+2 kV, ff, 85 C; 23 times on a -2 kV zap returned
       through VDD)
     - At the low VDD of the zap's tail the skewed first inverter switches
       near half its supply, so the falling rail met the rising detector
       while tens of mA still flowed. VDD then rose fast and the detector saw
       a new edge.
     - A hold timer armed by the detector and a NOR second stage keep the
       clamp on through the tail (rail_clamp.spice); 0 re-triggers at every
       corner and crossing.
   * - a hold NMOS on drive2 against the plain 24 um second-stage PMOS still
       gave 15 re-triggers at ff, 85 C
     - VDD peaks at only 1.8 V at the clamp, so hold armed to 0.95 V and had
       fallen to 0.74 V when the detector let go, too low to win against the
       PMOS.
     - The second stage became a NOR, so hold cuts the pull-up instead of
       fighting it.
   * - a NOR with a 48 um second-stage PMOS let one of 100 ramp mismatch
       samples draw 3.9 mA (ff devices, slow passives); 96 um drew 12.7 mA
       nominal
     - The PMOS gate capacitance couples drive1 to the rising VDD while the
       first stage runs on nanoamperes.
     - The input PMOS stays at 24 um and the series device gated by hold
       sits on the VDD side.
   * - a 0.5 pF hold capacitor (0.375 us) gave 1 to 7 re-triggers at the hot
       corners
     - hold decayed before the rail had discharged.
     - 2 pF (1.5 us). 1 pF held at the four corners tried, 2 pF is the
       margin.
   * - the first re-trigger count stopped hbm with "clamp still on" at -40 C
       and on the zap returned through VDD
     - A gate left floating near 0.5 V on a collapsed rail counted as on.
     - The count takes the gate as on only above half of VDD plus 50 mV and
       above 0.6 V, and as off below 0.5 V.
   * - each pad presented 36 to 43 pF at 20 kHz (make input, three sign-off
       corners), 33 to 38 pF of it the two coupling capacitors
     - Ccn (15 pF) and Ccp (20 pF) were sized for gate drive on the two
       coupled zaps, and the gate resistors hold them to the rails at signal
       frequencies, so each adds its whole value at the pad.
     - Three attempts, figures on the schematic pad with the top level's PNP
       and wire loads at tt/ss/ff, the next three notes. The third is kept:
       16.5/17.6/15.4 pF on the pad alone, 17.1/18.3/16.0 pF at INP in the
       whole circuit.
   * - attempt 1, Ccn 6 pF and Ccp 8 pF on the 3 mm GCNMOS and 4 mm GCPMOS:
       18.2/19.8/16.7 pF, but PROT-VDD reached 5.20 V at ss and 5.40 V with
       ss devices and fast passives, 85 C, on a -2 kV zap returned through
       VDD (row hbm_vdd_vds_2kv at most 5.3 V)
     - On that zap the GCPMOS gate, with 8 pF against its gate capacitance,
       follows PROT by too small a share, and the 3 mm GCNMOS, which turns on
       through its gate clamp, carries too little of the rest.
     - Width buys more than coupling: at ss a millimetre of GCNMOS adds
       0.36 pF at the pad, a picofarad of Ccn 1.1 pF.
   * - attempt 2, 5 mm GCNMOS, Ccn 3 pF, Ccp 8 pF: 15.9/17.2/14.7 pF, every
       row met, PROT-VDD 5.07 V with ss devices and fast passives, 85 C
     - 0.23 V of margin on hbm_vdd_vds_2kv, with the pad not yet drawn.
     - Attempt 3.
   * - attempt 3, 9 mm GCNMOS, 6 mm GCPMOS, Ccn 3 pF, Ccp 6 pF:
       16.5/17.6/15.4 pF, PROT-VDD 4.80 V with ss devices and fast passives,
       85 C, and 4.63 V at ss
     - The GCPMOS gate now takes about 0.45 of PROT-VDD against 0.6 before,
       and the width carries the rest. The wider drains raise the leakage at
       ff, 85 C from -26 to -31 nA at 1.65 V.
     - Kept. Rg raised to 8.7 and 9.3 kOhm, so that the gate constants stay
       at 105 to 135 ns. The substrate PNP estimate follows the 6 mm drain.

   * - the pad read about 1.7 pF high on the schematic (18.26 against
       16.58 pF at ss), and its junction current into VDD was doubled
     - The top level's substrate pnpMPA took the GCPMOS drain's own area
       and perimeter as its emitter, while the MOS model carried the same
       p+ to n-well junction.
     - The PNP stands for the whole junction, since it also holds the
       collector path into the substrate. XMp's drain carries none (ad=0,
       pd=0), and layout/merge.py zeroes the extracted drain the same way
       (--drop-junction sg13_hv_pmos:PROT). The PNP's emitter area equals
       the drain area that Magic extracts.
   * - the extracted pad clamped 0.4 to 0.7 V higher (V(PROT) and VDD-VSS)
       than its schematic
     - The schematic wrote each pad device as one instance of ng fingers.
       The kit's card gives sg13_hv_nmos with ng=900 about 1.6 to 1.7 times
       the channel current of 900 single fingers at 1.3 V of gate (0.61
       against 0.39 A at 85 C), while ng=1 at the full width agrees with the
       copies.
     - Every pad device is m copies of one 10 um finger, as Magic extracts
       the drawn fingers, each copy with its share of the shared-diffusion
       junctions.
   * - the schematic pad reads 0.4 pF above the extracted one at the worst
       crossing (18.85 against 18.47 pF), although the extracted one adds
       1.7 pF of wiring
     - The kit's hv MOS card adds a pre-layout fringe and overlap estimate
       (pre_layout=1) that the extracted devices leave to the extraction
       (pre_layout=0).
     - None needed. The capacitance row judges the extracted pad, which every
       bench simulates.

2. Buffer
=========

The notes below were met in the stab, startup, func and power benches and in
scratch operating-point runs of the OTA.

.. list-table:: Buffer failures
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - 60 mV output common-mode error at tt
     - The 20 um CMFB pair (0.15 mS) could not absorb the difference between
       the PMOS- and NMOS-mirrored currents, so the trim legs needed 28 % of
       the sink.
     - CMFB pair at 60 um and the CMC diode matched to the trim legs
       (L 2 um): 13 mV.
   * - OTA output resistance about 1.3 MOhm at tt
     - The 1 um sinks had about 31 kOhm at a Vds of 0.55 V.
     - Sinks and trim legs at L 2 um: 2.1 to 2.9 MOhm at every corner.
   * - PMOS cascode 0.23 V from saturation at ff at the output common mode
     - The VBPC diode (1 um / 4 um) gave the sources too much Vds.
     - VBPC diode at 1 um / 2 um, VBNC diode lengthened from 4 um to 5 um:
       sources 0.2 to 0.4 V, cascodes 0.7 to 0.84 V, sinks 0.30 V at ss.
   * - gain-4 differential phase margin 63.6 deg
     - A 1.0 pF Cf did not cancel the feedback pole with the 4.06 pF OTA
       input.
     - Cf of 4.22 pF per segment: 87.5 deg.
   * - bias core at 8.7 uA against 10 uA
     - Core resistor too long.
     - Rcore from 60 um to 56 um.
   * - bias core never started at ss without a start-up path (41 us at tt)
     - The constant-gm loop has a stable zero-current state.
     - A start-up injector of about 1 uA, shown by startup.

   * - a zero-temperature-coefficient reference (NMOS Vgs across rppd)
       spread 8.1 to 12.4 uA over corners and crossings
     - The threshold spread adds to the rppd sheet spread when ss devices
       meet fast passives, and the current raises its own Vgs.
     - PTAT plus CTAT from pnpMPA, which depends on one rppd sheet only:
       8.8 to 11.5 uA.
   * - the first PTAT and CTAT core stayed near off (2.7 uA after 50 us at
       -40 C, 1.9 uA for 35 us on the 1 ms ramp at tt)
     - The start-up released on the summed current, which the CTAT branch
       supplies alone.
     - The start-up senses a PMOS copy of the PTAT current and injects into
       the PTAT loop.
   * - sinks and trim legs 0.01 to 0.05 V into triode at every corner
     - The first VBNC diode (1.4 um / 0.6 um, 15 kOhm) put the folding nodes
       at 0.25 V.
     - Diode at 10 uA per square with 32 kOhm.
   * - full-swing headroom negative at 3.0 V, 85 C whatever the cascode bias
     - At the landed densities the saturation voltages of the PMOS source
       and cascode (0.41 V and 0.36 V) plus two 0.15 V margins exceed the
       1.0 V left at the top of the swing.
     - PMOS sources, cascodes and tail at half the density: 0.229 V worst.
   * - output common mode -45 to +18 mV from VDD/2 over 10 mismatch samples
       at tt
     - VBN came through an extra NMOS and PMOS mirror stage.
     - VBN fed from the PTAT and CTAT copies, with L 4 um taps: +4 to +6 mV
       nominal.
   * - the first CTAT resistor came out at half its value
     - An rppd with b bends has an effective length of (b + 1) times l.
     - l halved against the sized length.

3. Benches and measurement
==========================

These are faults of benches and scripts, kept because each one would have
given a wrong figure without an error.

.. list-table:: Bench failures
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - both loops measured as common mode
     - ``if $mode = dm`` compares vectors, not strings, in the ngspice
       control language.
     - A numeric loop index.
   * - startup read an output common mode of 0 V as settled
     - A failed ``meas`` returned 0.
     - An output common mode below 0.5 V is a failure (999).
   * - func lost the supply value and the gain-1 bandwidth
     - A vector made with ``let`` lives in its plot, and each ``ac`` starts a
       new plot.
     - The supply goes into a control variable, and each figure is printed in
       its own plot.
   * - a record whose step does not divide the period passed
     - The period check had a relative tolerance of 1e-4.
     - 1e-6 and an exact whole-period sample count.
   * - the gain vector was not found in the raw file
     - ngspice writes a ``let`` vector as ``v(name)``.
     - The reader accepts both forms.
   * - noise densities in V/sqrt(Hz) hid negative contributors
     - The ngspice default.
     - The noise deck sets ``sqrnoise``, and the script refuses other units.
   * - noise source names with spaces broke ``wrdata``
     - Names such as ``nr1_body thermal noise``.
     - ASCII raw files, read by tab-separated fields.
   * - hbm stopped with "timestep too small" at 10 ps
     - The first time step follows the print step. With 1 ns the substrate
       PNP estimate stalled with ff devices, the slow HBT section and -40 C
       (a crossing run), once the PNP doubled with the GCPMOS.
     - Print step 0.1 ns; the figures at tt moved by less than 0.1 mV.
   * - CI failed on a sign-off run that ended SIGNOFF OPEN
     - The verdict line carries a summary after the verdict, and the CI
       script compared the whole line.
     - The script matches the verdict as a prefix.
   * - the runner dropped ``.param kv=2 pad=1`` whole when kv was given
     - It removed deck lines that named an overridden parameter.
     - Overrides are appended before ``.end``, where the last definition
       wins, as under sign-off.

   * - HBM zaps on the extracted pads stopped with "Timestep too small"
       1.5 to 2 ns into the zap at a few corners
     - The 1 ns voltage step of the tester into an empty 100 pF capacitor
       met the substrate PNP's junctions switching on. chgtol, trap, maxord,
       trtol, reltol, tmax, rshunt, klu, a series emitter resistor and a
       cosine ramp each moved the failure to another zap. A deck that reran
       with other options was no way out, because signoff fails a run whose
       log holds an ngspice error line even when the deck recovers.
     - The tester's capacitor starts charged to the zap voltage under uic
       (benches/hbm_tester.inc), which ngspice finishes on every zap at
       every sign-off and crossed corner, in the model's zaps too.
   * - every HBM zap on the extracted pad would have failed or read 0 K of
       Rs heating
     - hbm.sp reads the heating from the thermal node of XRs, and Magic
       writes the resistor as X<n> without sw_et.
     - layout/merge.py renames the resistor between PAD and PROT to XRs with
       sw_et (--heat XRs:PAD:PROT), and fails when it finds none. The eight
       segments that the resistance extraction keeps apart become XRs,
       XRs_2 and so on, each heated, and XRs is read.
   * - make rc took 21 minutes a zap with the clamp and pads extracted with
       wiring resistance
     - Tens of thousands of resistors on a 1 ns step tester.
     - The charged tester takes 12 minutes. make rc runs INP only, because
       both pads are the one drawn cell with equal top-level estimates.

   * - make timing read one zap on the extracted clamp and pads at 4.3
       times the same zap on their schematics
     - signoff sim extracts every drawn cell with Magic and matches it by LVS
       in each call, 13 s for the pad cell, before any zap runs. The
       analysis itself took 4.48 s against 4.35 s.
     - hbm.sp prints ngspice's analysis time, and make timing gives it beside
       the whole call.

   * - make rc failed on the pad's port resistances
     - nampad/ports.py was asked for VDD and VSS on each pad device group,
       and the GCNMOS has no terminal on VDD nor the GCPMOS on VSS.
     - Each group is asked for its own supply and for PROT.

4. Layout
=========

The notes below were met while drawing the rail clamp with layout/rail_clamp.py
and the pad cell with layout/esd_pad.py, and signing them off with
``signoff run`` on signoff/rail_clamp.toml and signoff/esd_pad.toml.

.. list-table:: Layout failures
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - solid 35 um Metal2 buses failed the kit's Slt.c.M2
     - Metal2 wider than 30 um needs a slit.
     - Each bus is two 17.5 um strips beside a 1 um slot, bridged every
       10 um.
   * - the own spacing check found no space between two wide lines
     - KLayout's shielded separation check lets a wide line's own edge hide
       its neighbour.
     - The check runs unshielded, and a test covers two wide lines side by
       side. The kit's M2.e showed the same gap on a test layout: it flagged
       a 2 um line 0.23 um from a 0.2 um line, but not two 2 um lines.
   * - the script found no PCell by the model names
     - The library's PCells are nmosHV, pmosHV, cmim, rppd, ptap1, ntap1 and
       via_stack.
     - The script stops with a message when a PCell is missing.
   * - the buses stopped below the detector resistor
     - The rppd PCell's poly covers only its ends.
     - The resistor's extent is read from PolyRes (128/0).
   * - ten rule-check tests failed on a correct layout
     - The test parser read the rule's width (0.39) instead of the measured
       space.
     - The check prints the measured figure after a colon.
   * - the clamp's VDD port lay 10.9 Ohm from its drains, against 0.10 Ohm
       for VSS, and with wiring resistance extracted a -2 kV zap returned
       through VDD (ss, 85 C) reached 5.71 V of Vds, with one re-trigger
     - The script labelled every driver track with its net, VDD included, and
       Magic took the label on a 0.6 um Metal2 track as the port. LVS and the
       capacitance-only extraction, which merges each net, both passed it.
     - Supplies are labelled on their buses only (0.21 Ohm, 4.88 V, no
       re-trigger), and the port rule of layout/rules.py fails a supply label
       on metal narrower than its layer's 2 kV bus. The old label is a planted
       fault of signoff/rail_clamp.toml.
   * - the fault copy of the clamp crashed while drawing
     - The script's new reader of cells/rail_clamp.spice took blank lines for
       devices. The sign-off fault run showed it, because it copies the
       uncommitted files too.
     - Blank and comment lines are skipped.
   * - the clamp's merged netlist read the 2 kV peak VDD-VSS 13 mV below the
       finger-by-finger extraction
     - Summing the fingers into one device of w = 3500 um and ng = 350 leaves
       it the kit's fixed gate resistance of one device (rgo = 35 Ohm plus
       rshg), where 350 fingers have 0.1 Ohm in parallel. A 1 GHz run gave
       35.1 Ohm for the summed device.
     - layout/merge.py writes each group of parallel fingers as one finger
       with m copies, junction areas and perimeters averaged over the group.
       The peak then agrees with the finger-by-finger run to 1.5 mV, and to
       the microvolt with a 5 ps time step.

   * - with wiring resistance extracted, -2 kV into INP returned through VDD
       (ss devices with fast passives, 85 C) reached 5.45 V of Vds against
       5.3 V
     - The pad's drains met PROT through Metal3 row straps of 2.9 um and a
       TopMetal1 spine of 3.85 um, 0.35 Ohm from the PROT port to the joined
       drains. The capacitance-only extraction, which merges each net, read
       4.61 V.
     - Every drain stacks up to a TopMetal1 row strap, with no Metal3 strap
       over the gates, and the spine is six times its melt width (23.1 um):
       0.07 Ohm, and 5.07 V on the same zap. The pad's capacitance rose by
       40 fF.
   * - a planted layout fault of the pad cell failed to build in the
       sign-off fault run, with "SG13_dev has no PCell nmosHV"
     - The kit's PCell library writes each module's preprocessed copy under
       a fixed name in the temporary folder and deletes it after loading, so
       two drawings started together delete each other's copy.
     - Every drawing, in the Makefile and in the fault builds, runs with a
       temporary folder of its own (TMPDIR).
   * - TopVia1 at the first drain of each pad row lacked its 0.42 um
       enclosure (TV1.d)
     - The TopMetal1 strap started at the drain's Metal5 patch.
     - The strap starts TV1.d further out.

5. Model
========

The notes below were met while fitting model/nampadbuffer.va with the model
bench (``signoff sim signoff/nampadbuffer.toml model``), at tt_3v30_27c and,
for the later notes, at the three sign-off corners on the extracted pads.

.. list-table:: Model failures
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - OpenVAF refused the shared device functions
     - Verilog-A analog functions are module scoped, and limexp may not be
       called inside one.
     - Every module includes model/devices.va, and the functions clip their
       exponents by hand.
   * - the gate clamps fitted with the wrong sign, and the N+ drain junction
       fitted to the gate clamp's current
     - With the coupled gate forced to PROT, the gate clamp conducts from VSS
       into the forcing source, and that current leaves through VSS beside
       the junction's.
     - Junction currents are read at the PROT source, and the gate clamp
       current is the forcing source's current less that of the gate
       resistor.
   * - one junction fitted the P+ drain at 40 % error near 1 V
     - The P+ drain and the substrate PNP have a soft knee between 0.7 and
       1.2 V, which a single junction with series resistance follows only
       with an emission coefficient at its bound.
     - Two junction branches in parallel, and a substrate share that falls
       with the square root of the current.
   * - the channel fit of the pull-down came out 16 % low at the zap's
       operating point
     - The channel current was the VSS current less the fitted PNP share, so
       every junction error landed in it.
     - The channel is swept with VDD at 5.5 V, where both P+ junctions are
       reverse biased and PROT carries the channel current alone.
   * - the clamp's dynamics fitted to a 5 V spike and missed the plateau by
       0.5 V
     - A 2 kV zap straight onto the bare clamp charges about 2 pF for the
       first half nanosecond, so the fit chased a spike that the loaded rail
       of the whole circuit never shows.
     - The driver is fitted to the gate delay after supply steps of 1 to 4 V,
       and the rail capacitance comes from .ac runs of the clamp and of the
       whole circuit.
   * - the model zap warned of a singular matrix at its first point
     - The driver's conductance goes to zero with the supply, which leaves the
       clamp gate with only its capacitor at zero volts.
     - 1 nS holds the gate to VSS.
   * - the pad channel fits read tens of microamperes at a grounded gate
     - The buffer's 50 kOhm input resistor carries current between PROT and
       the summing node, which the PROT source measures with the pad's.
     - The summing node follows PROT in the channel and junction sweeps, so
       the resistor carries nothing.
   * - the model's floating VDD sat at -0.19 V before the zap
     - The buffer drew its constant supply current from a rail that nothing
       charges.
     - The supply current turns on with VDD as the transistor buffer's does
       (half current near 1.45 V at tt), fitted from a DC sweep of VDD.
   * - the model's rail collapsed to zero 1.3 us after a zap, where the
       transistors hold about 0.5 V while the zap's tail drains
     - The clamp gate stayed at 0.65 V while VDD fell below it, because the
       driver's conductance was set by VDD alone and the clamp then drained
       the rail.
     - The pull-up's drive is set by the higher of VDD and the gate, with a
       weak-inversion tail of 0.15 V, and the clamp channel is fitted along
       the line where its gate equals VDD.
   * - the model's -2 kV peak VDD-VSS read 64 % above the transistors'
     - The clamp's drain junction had been left out, so a rail driven below
       VSS found only the reverse channel.
     - The junction is fitted from the clamp's I-V down to VDD of -2 V, after
       the reverse channel is taken off.
   * - the model bench stopped with "no falling crossing" on a copy with the
       detector resistor at half its length (tt and ff), so that planted
       fault went uncaught
     - The hold release was read at the gate's first fall after the rail
       begins to fall at 300 ns, and the short detector had let the clamp go
       before then.
     - The release is the gate's last fall while the rail is above 0.3 V.
   * - on the extracted pads the model's peak VDD-VSS read 14 to 20 % from
       the transistors' (row model_hbm, at most 10 %)
     - The coupled gates of the model's pad devices lacked the charge of the
       inverted channel, which the drawn devices' copies carry.
     - Attempt 2: an inversion capacitance on each coupled gate, fitted from
       a coupling run with the channel on, gave 9.0 % (tt), 6.3 % (ss) and
       10.6 % (ff). With the charged HBM tester ff read 11.4 %.
   * - the model's clamp was held on from the first picosecond of a zap, and
       its peak VDD-VSS read 7 to 11 % low
     - The hold condition, the hold node above VDD less vhold, is true with
       everything at 0 V, so the model's clamp skipped the driver chain's
       power-up.
     - Attempt 3: the first stage (drive1) wakes up with the shares of a VDD
       edge coupled onto it and onto the clamp gate, fitted to supply steps
       and ramps at the rate of a zap, and the hold switches at a share of
       VDD (0.41 to 0.45, the powered release reads 0.40 to 0.47). model_hbm
       reads 1.0 % (tt), 1.9 % (ss) and 2.9 % (ff).
   * - the model's clamp let go about 0.7 us early in the zap's tail
     - A first cut also required the hold node above the clamp's threshold,
       and the hold node falls below 0.73 V at 1.1 us while the transistors'
       gate follows VDD to about 2 us.
     - The share of VDD alone sets the hold's switch point.
   * - the pads' rail fill fell from 10.96 to 9.26 pF
     - With no threshold the model's gate driver conducted 1.6 mS at zero
       supply, so the 10 MHz run at 0 V saw the clamp gate tied to VDD.
     - The driver's threshold is the clamp's fitted vt_c. A free fit of it
       ran to its bound.
