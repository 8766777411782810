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
