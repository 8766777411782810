.. ------------------------------------------------------------------------------
.. design_review.rst    review findings, fixes and the runs that cover them
.. ------------------------------------------------------------------------------

=========================
nampadbuffer design review
=========================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan and worked by hand. The table below gives each
finding with its failing case, severity and fix, and the bench or run that
now covers it. Results are from ``signoff run signoff/nampadbuffer.toml`` on
the schematic at the three sign-off corners unless a row says otherwise;
crossing runs are those of ``make crossings`` (doc/crossings.rst).

.. list-table:: Plan findings
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - A five-transistor CMFB amplifier driving the sink gates puts a second
       high-impedance pole in the common-mode loop, about -9 deg of margin.
     - serious
     - CMC is the diode-connected load of the error amplifier, mirrored 1:5
       into a trim leg of about a quarter of each sink.
     - stab: pm_cm_deg at least 70.98 deg over corners and both ranges.
       Project row thd_cm_ripple gates the output common-mode ripple of the
       gain-1 THD transient at 5 mV: 0.013 mV or less at the corners. The
       10 mismatch samples of thd_gain1_mismatch print 0.66 mV or less, which
       is read from their logs and not judged.
   * - R2
     - A 0.5 to 0.7 us detector releases the clamp with 50 nC left on the
       100 pF, and VDD climbs to 5.4 to 10 V.
     - serious
     - Detector at 1.1 us (0.90 us fast, 1.31 us slow passives, measured);
       hbm runs 3 us or more and sees the second peak.
     - hbm_vddvss at every corner and both temperatures: worst 2.85 V
       (ff, 85 C); 2.95 V with ss devices and fast passives (crossing run).
   * - R3
     - On a 10 us ramp a 1.5 us detector holds the clamp on to 0.7 V at ff,
       85 C, about 8 mA.
     - serious
     - Budget restated with the 1.6 factor; the first inverter is skewed so
       the chain cannot drive the clamp at low VDD (see section 3).
     - ramp: worst 7.7 uA at the corners; 7.3 uA with ff devices and slow
       passives and 16 uA with ss devices and fast passives (crossing runs).
   * - R4
     - A 2 mm clamp alone sits at 3.7 to 4.5 V at 1.33 A; wide clamps meet
       the leakage row only under about 0.6 nA/um.
     - serious
     - V(PROT) at most 4.5 V at ss and 85 C; clamp width from the measured
       leakage.
     - Leakage measured first: 3.0 pA/um at ff, 3.6 V, 85 C, so the clamp is
       3.5 mm (leak: 0.017 uA). Project row hbm_vprot_2kv: worst 4.23 V.
   * - R5
     - At 6.7 mA/um the rppd self-heating gives about 590 K of rise in Rs.
     - serious
     - Rs at most 4.4 mA/um at 2 kV; sw_et = 1 on Rs in hbm.
     - Rs is 600 um wide (2.2 mA/um at 2 kV). Project row hbm_rs_rise_2kv,
       254 K from the review's figure scaled to 4.4 mA/um: worst 76 K.
   * - R6
     - The GCPMOS drain is a vertical PNP that the MOS model lacks.
     - serious
     - The top level carries a pnpMPA at the drain's area as an estimate.
     - In every hbm run. The power-up injection case (pad at 2.15 V, VDD at
       0) was not run; the pad layout with its guard rings is not drawn.
   * - R7
     - The 4 kV stretch limit lies above BVDSS, and the models cannot show
       breakdown.
     - serious
     - hbm prints the peak Vds of every hv device and V(PROT).
     - Project rows at 2 kV: vds at most 3.63 V against 5.3 V. At 4 kV,
       printed as stretch rows: vds up to 5.40 V and V(PROT) up to 6.59 V
       (ss, 85 C, -4 kV), so the plan's 4 kV budgets are missed (section 3).
   * - R8
     - 3.6 V exceeds the gate rating of short devices.
     - moderate
     - Every device whose gate reaches a rail at the rated length.
     - tests/test_cells.py: every hv NMOS at 0.6 um or more and every hv PMOS
       at 0.5 um or more, in every cell, so no per-device gate-voltage listing
       is needed. The datasheet note on 3.6 V is not written yet.
   * - R9
     - Gain-4 loop gain at most 41.7 dB with 3 mS.
     - moderate
     - Input pair 300 uA per side, output resistance at least 1 MOhm.
     - stab: loop gain at 20 kHz 44.2 dB (gain 1) and 42.9 dB (gain 4) at
       tt; OTA output resistance 2.1 to 2.9 MOhm in a scratch run.
   * - R10
     - Bandwidth tied to the OTA input capacitance.
     - moderate
     - Input pair at L 1 um, Cf matched to the input capacitance.
     - func: 0.68 MHz (gain 1) and 0.72 MHz (gain 4) at tt; 0.56 to
       0.88 MHz in the crossing runs.
   * - R11
     - Pad gate ripple over budget with a 200 ns constant.
     - moderate
     - Pad gate constant 100 to 150 ns.
     - Measured 99 to 144 ns over corners; 5.7 to 8.2 mV of gate ripple at
       20 kHz, 0.5 V peak (scratch run). thd_g1 at ff: -106.9 dBc.
   * - R12
     - The pad devices limit the input slew rate.
     - moderate
     - Stated in the datasheet; the model sweeps THD against frequency.
     - Not built: the model and the datasheet are pending.

2. Cases from a second review
=============================

A second reading of the plan gave two more cases. Both held for the plan and
are handled as follows.

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - A zap that drives V(PROT) to 5.7 V passes both locked HBM rows while
       the GCNMOS sees more than its 5.3 V BVDSS, because the models have no
       avalanche.
     - serious
     - Project rows gate the 2 kV zaps at every corner and both
       temperatures: vds_peak_v at most 5.3 V and vprot_peak_v at most
       4.5 V.
     - hbm_vds_2kv worst 3.63 V, hbm_vprot_2kv worst 4.23 V.
   * - S2
     - Sign-off pairs ss devices with slow passives only, so HBM never sees
       weak devices with a short detector constant, and the buffer never
       runs at ff, 85 C, 3.0 V with crossed passives.
     - serious
     - ``make crossings`` runs hbm with ss devices and fast passives and with
       ff devices and slow passives, the clamp benches crossed, and the
       buffer benches at ff, 85 C, 3.0 V with both passive sections and at ss
       with fast passives and at 3.6 V.
     - No crossing misses a gating row. The worst 2 kV zap is ss devices
       with fast passives at 85 C: VDD-VSS 2.95 V, V(PROT) 4.26 V, Vds
       3.66 V. The buffer at ff, 85 C, 3.0 V with fast passives loses 20 dB
       of THD against the corners (-86.9 dBc gain 1, -78.9 dBc gain 4) and
       still meets both rows.

3. Changes to the plan
======================

The first cut departs from the plan in the ESD network. Each change was
forced by a failing run (doc/failures.rst).

.. list-table:: Changes
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - GCNMOS 3 mm (plan 1 to 1.5 mm), GCPMOS 2 mm with 15 pF
     - The kit's hv drain junctions are linear above about 2 mA, so every
       zap is carried by channels. A -2 kV zap at ss, 85 C needs 3 mm to hold
       V(PROT) at 4.5 V.
   * - A gate clamp on each coupled gate (NMOS 300 um, PMOS 100 um)
     - Coupling drags the GCNMOS gate down with PROT on a negative zap, so
       no channel conducted and V(PROT) reached -6.7 to -8.9 V.
   * - First clamp inverter skewed (NMOS 40 um, PMOS 4 um)
     - A symmetric inverter let the clamp draw 39.6 mA on the 10 us ramp
       with ff devices and slow passives.
   * - Rs 600 um wide
     - 2.2 mA/um at 2 kV and 4.4 mA/um at 4 kV.

The plan's 4 kV budgets are missed on the schematic: V(PROT) reaches 6.59 V
against 5.0 V and the peak Vds 5.40 V against 5.3 V on a -4 kV zap at ss,
85 C. The locked 4 kV row on VDD-VSS holds (4.54 V against 5.5 V). The 4 kV
records are printed by sign-off as stretch rows.
