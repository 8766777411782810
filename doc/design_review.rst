.. ------------------------------------------------------------------------------
.. design_review.rst    review findings, fixes and the runs that cover them
.. ------------------------------------------------------------------------------

==========================
nampadbuffer design review
==========================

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
     - stab: pm_cm_deg at least 71.0 deg over corners and both ranges.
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
     - hbm_vddvss at every corner and both temperatures: worst 2.90 V
       (ff, 85 C); 3.02 V with ss devices and fast passives (crossing run).
   * - R3
     - On a 10 us ramp a 1.5 us detector holds the clamp on to 0.7 V at ff,
       85 C, about 8 mA.
     - serious
     - Budget restated with the 1.6 factor; the first inverter is skewed so
       the chain cannot drive the clamp at low VDD (see section 3).
     - ramp: worst 8.3 uA at the corners. Crossing runs: ff devices with
       slow passives, nominal and 100 kit mismatch samples, worst 5.8 uA;
       ss devices with fast passives, nominal.
   * - R4
     - A 2 mm clamp alone sits at 3.7 to 4.5 V at 1.33 A; wide clamps meet
       the leakage row only under about 0.6 nA/um.
     - serious
     - V(PROT) at most 4.5 V at ss and 85 C; clamp width from the measured
       leakage.
     - Leakage measured first: 3.0 pA/um at ff, 3.6 V, 85 C, so the clamp is
       3.5 mm (leak: 0.017 uA). Project row hbm_vprot_2kv: worst 4.08 V.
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
     - Project rows at 2 kV: vds at most 3.48 V against VSS and 4.84 V on
       the zap to VDD, against 5.3 V. At 4 kV, printed as stretch rows:
       vds up to 5.27 V and V(PROT) up to 6.27 V (ss, 85 C, -4 kV), so the
       plan's 5.0 V V(PROT) budget at 4 kV is missed (section 3).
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
     - stab: loop gain at 20 kHz 44.3 dB (gain 1) and 42.9 dB (gain 4) at
       tt; OTA output resistance 2.1 to 2.9 MOhm in a scratch run.
   * - R10
     - Bandwidth tied to the OTA input capacitance.
     - moderate
     - Input pair at L 1 um, Cf matched to the input capacitance.
     - func: 0.67 MHz (gain 1) and 0.70 MHz (gain 4) at tt; 0.56 to
       0.88 MHz in the crossing runs.
   * - R11
     - Pad gate ripple over budget with a 200 ns constant.
     - moderate
     - Pad gate constant 100 to 150 ns.
     - Measured 99 to 144 ns over corners; 5.7 to 8.2 mV of gate ripple at
       20 kHz, 0.5 V peak (scratch run, before the GCPMOS grew to 4 mm with
       the same constant). thd_g1 at ff: -106.7 dBc.
   * - R12
     - The pad devices limit the input slew rate.
     - moderate
     - Stated in the datasheet; the model sweeps THD against frequency.
     - make model sweeps THD from 1 kHz to 1 MHz on the model, and transistor
       runs of the same record (make thd FREQ=...) at tt in gain 1 give
       -103.9, -105.6 and -62.8 dBc at 200 kHz, 500 kHz and 1 MHz
       (datasheet, section 9). The model reads 1.3 to 13.2 dB lower there.
       The slew rate itself is not measured.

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
     - hbm_vds_2kv worst 3.48 V, hbm_vprot_2kv worst 4.08 V.
   * - S2
     - Sign-off pairs ss devices with slow passives only, so HBM never sees
       weak devices with a short detector constant, and the buffer never
       runs at ff, 85 C, 3.0 V with crossed passives.
     - serious
     - ``make crossings`` runs hbm with ss devices and fast passives and with
       ff devices and slow passives, the clamp benches crossed, and the
       buffer benches at ff, 85 C, 3.0 V with both passive sections and at ss
       with fast passives and at 3.6 V.
     - No crossing misses a gating row. The worst 2 kV zaps are ss devices
       with fast passives at 85 C: VDD-VSS 3.02 V, V(PROT) 4.13 V, Vds
       4.91 V on the zap to VDD. The buffer at ff, 85 C, 3.0 V with fast passives loses 20 dB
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
   * - GCNMOS 3 mm (plan 1 to 1.5 mm)
     - The kit's hv drain junctions are linear above about 2 mA, so every
       zap is carried by channels. A -2 kV zap at ss, 85 C needs 3 mm to hold
       V(PROT) at 4.5 V.
   * - GCPMOS 4 mm with 20 pF
     - A -2 kV zap returned through VDD put 5.58 V across a 2 mm GCPMOS at
       ss, 85 C (section 4).
   * - A gate clamp on each coupled gate (NMOS 300 um, PMOS 100 um)
     - Coupling drags the GCNMOS gate down with PROT on a negative zap, so
       no channel conducted and V(PROT) reached -6.7 to -8.9 V.
   * - First clamp inverter skewed (NMOS 60 um, PMOS 4 um)
     - A symmetric inverter let the clamp draw 39.6 mA on the 10 us ramp
       with ff devices and slow passives, and 40 um still failed under
       mismatch (section 4).
   * - Rs 600 um wide
     - 2.2 mA/um at 2 kV and 4.4 mA/um at 4 kV.

The plan's 4 kV budget for V(PROT) is missed on the schematic: it reaches
6.27 V against 5.0 V on a -4 kV zap at ss, 85 C. The peak Vds at 4 kV stays
at 5.27 V at the sign-off corners but reaches 5.57 V with ss devices and fast
passives (crossing run), above the 5.3 V minimum BVDSS. The locked 4 kV row
on VDD-VSS holds (4.89 V against 5.5 V) while these budgets are missed, so
the 4 kV figures are printed as stretch rows beside it and 4 kV is not
claimed.

4. Review of the changes
========================

The changes of section 3 were reviewed in the same way, by a reviewer with no
part in them who worked cases by hand and with short simulations. The table
below gives the findings, the fix and what covers it now.

.. list-table:: Review of the changes
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - C1
     - 10 us ramp with ff devices and slow passives under kit mismatch: 2 of
       100 samples over 5 mA (13.7 mA at seed 36), because the chain is in
       subthreshold near VDD of 0.75 V and the first stage switches near half
       the supply there. Sign-off's mismatch runs at tt do not show it.
     - serious
     - First-inverter NMOS from 40 um to 60 um.
     - make crossings: 100 samples, worst 5.8 uA. The 4 kV second peak rises
       (4.89 V at ff, 85 C against 4.54 V before).
   * - C2
     - A -2 kV zap returned through VDD with VSS floating put 5.58 V across
       the GCPMOS at ss, 85 C; the hbm bench zapped against VSS only.
     - moderate
     - GCPMOS 4 mm with 20 pF; hbm takes ``to_vdd = 1``.
     - Project row hbm_vdd_vds_2kv: worst 4.84 V.
   * - C3
     - At 4 kV the stretch row on VDD-VSS passes while V(PROT) and Vds miss
       the plan's budgets.
     - moderate
     - Stated beside the figures; stretch rows hbm_vds_4kv and
       hbm_vprot_4kv print them.
     - Section 3, the datasheet and the README.
   * - C4
     - The gate clamps hold the coupled gates at their rails, so the pad
       devices see up to about 5 V of gate-source voltage at 4 kV;
       nothing printed it.
     - minor
     - hbm prints vgs_peak_v for the pad and clamp devices.
     - Printed; no budget is set yet. At 2 kV the largest is 3.70 V (zap to
       VDD, ss devices with fast passives, crossing run).

The reviewer found these holding: THD through 1 kOhm with the 3 mm GCNMOS, pad
leakage at ff, 85 C (8.5 to 13.6 nA), gate ripple, supply steps of 0.6 V in
10 ns at ff, 3.6 V, 85 C (no false turn-on), the gate clamps in normal
operation, and the skewed trip point at 3.3 V. A VDD step reaches each pad as
common mode at about 25 % of its size through the GCPMOS coupling. Not
reached: mismatch on the zaps, pad-to-pad and CDM zaps, the slew-rate limit
with the 3 mm GCNMOS, and the ramp on the whole chip.

5. Review of the landed design
==============================

The first landed design was reviewed by reading its netlists and benches, by
probing the HBM waveforms at every corner and at crossed corners, and by short
simulations of each failing case. The table below gives each case with its
fix and what covers it now. Figures are from the schematic unless they say
extracted.

.. list-table:: Review of the landed design
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - L1
     - +2 kV into INP at ff, 85 C: the clamp let go at 0.41 us with 83 mA of
       zap current left and fired again 18 times, and each release stepped
       VDD up by 1 to 2 V. 12 re-triggers with ss devices and fast passives
       at 85 C, 3 at tt and 27 C, and 23 on a -2 kV zap returned through
       VDD. The worst 2 kV VDD-VSS figure (2.90 V) and the 4 kV one (4.89 V)
       came from these releases.
     - serious
     - A hold timer (a follower from VDD gated by the first stage, 2 pF and
       750 kOhm) is armed to the peak of VDD less one threshold while the
       detector fires, and the second stage is a NOR that keeps the clamp on
       while the hold node stays within a threshold of the falling rail. On
       a powered rail the hold node sits a threshold or more below VDD, so
       the stage is an inverter and the clamp cannot latch.
     - Project rows hbm_retrigger_2kv and hbm_vdd_retrigger_2kv: 0 at every
       corner, both temperatures and both crossings. The clamp now lets go
       with at most 0.41 mA of zap current. step_false_trigger (clamp gate on
       a 0.6 V, 1 ns step) and step_fired_release (current 10 us after the
       clamp fires on a powered rail), ramp_current and clamp_leakage hold.
   * - L2
     - ss devices with fast passives, 85 C, 3.0 V: thd_gain4 -71.4 dBc and
       thd_gain1 -79.8 dBc, because XMcasp_n sat 0.12 V into triode at the
       top of the swing. VBPC came from a small diode on the constant-gm
       current, which rises with fast resistors, and the stab headroom was
       taken at rest only.
     - serious
     - A PTAT and CTAT reference (pnpMPA 1:8, rppd) replaces the
       constant-gm core, so the core current moves 8.8 to 11.5 uA instead of
       7.0 to 13.7 uA. Each cascode diode has its cascode's length at a higher
       density plus an rppd drop, the references sit under replica cascodes,
       and the OTA's PMOS sources, cascodes and tail run at half the density.
       This departs from the plan's constant-gm reference (section 6).
     - Project row headroom_swing (stab, outputs at VOCM +/- 0.5 V in both
       ranges, at least 0.15 V). At that crossing thd_gain4 is -102.2 dBc and
       thd_gain1 -107.4 dBc (doc/crossings.rst).
   * - L3
     - With the trim-leg gates tied to VSS (common-mode loop open) the
       outputs sat at a 3.11 V common mode and startup still reported
       0.015 us, because it judged settling against the run's own final
       value.
     - serious
     - startup prints 999 and the reason unless the output common mode ends
       within 50 mV of VDD/2, the differential output within 20 mV of zero
       and the core current within 20 % of its 10 uA design value, and it
       judges settling against the same bands.
     - startup at every corner and crossing, 10 us and 1 ms ramps. The
       planted fault open_trim_leg (tests/faults/open_trim_leg.patch) puts the
       trim gates on VSS in a copy at every sign-off run, and startup prints
       999 at the three corners and both ramps (common mode 1.0 to 1.7 V
       off). A scratch bias without its injector prints 999.
   * - L4
     - ff, 85 C, INP at 2.15 V and INN at 1.15 V through 1 kOhm with VDD off:
       INP delivers 1.77 mA through the GCPMOS into a VDD held at 0 V, and a
       floating VDD is lifted to 1.33 V with 0.5 mA into the rail.
     - moderate
     - No circuit change. With the GCPMOS channel held off in a scratch run,
       1.47 mA still flows through its drain junction, and 0.83 mA of it
       leaves into the substrate through the vertical PNP, so the channel
       keeps the current in the rail instead. The source resistance bounds
       the current, and the datasheet states the limit while VDD is off.
     - unpowered bench, project row unpowered_pad_current (at most 2 mA per
       pad): 1.77 mA worst (ff), VDD lifted to 1.42 to 1.48 V when it floats.
   * - L5
     - nampad/run.py composed corner headers and .spiceinit as signoff does,
       and nampad/crossings.py judged rows against limits.
     - moderate
     - Both are removed. The make targets run ``signoff sim``, and the
       crossed corners are crossings/crossings.toml, which includes the
       sign-off configuration and adds 16 corners and the ramp mismatch row.
       nampad/tables.py only copies signoff's run tables into
       doc/crossings.rst.
     - make typ, make hbm, make thd, make plots, make crossings.

6. Changes to the plan
======================

The repairs of section 5 depart from the plan in two blocks. The table below
gives each change and its reason.

.. list-table:: Changes after the landed design
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Bias reference: a PTAT loop (pnpMPA 1:8, 21 kOhm rppd) summed with a
       CTAT copy of its emitter voltage across 107 kOhm, in place of the
       constant-gm core; the start-up watches a copy of the PTAT current
     - The constant-gm current goes as 1/(mu R^2) and moved 7.0 to 13.7 uA
       over corners and crossings. A zero-temperature-coefficient NMOS
       reference still moved 8.1 to 12.4 uA. The new core depends on one
       rppd sheet only: 8.8 to 11.5 uA.
   * - Wide-swing cascode biases (diode at the cascode's length and a higher
       density, plus an rppd drop) and OTA PMOS sources, cascodes and tail at
       half the density
     - At the landed densities no bias voltage could leave 0.15 V on both
       the PMOS source and cascode at the top of the swing at 3.0 V.
   * - Rail clamp: hold timer and NOR second stage
     - The plan's chain let go at tens of mA and fired again (section 5, L1).

7. Review of the changes
========================

The changes of section 6 were reviewed by two reviewers with no part in
them, one for the bias and one for the clamp, who worked cases with short
simulations on the schematic (and on the extracted clamp where stated). The
table below gives their findings.

.. list-table:: Review of the changes after the landed design
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - V1
     - A bias whose start-up pull-down is six times stronger leaves the
       injector feeding 0.25 to 2.5 uA into the PTAT loop, while the summed
       core current stays inside its band (10.4 to 11.5 uA), so startup
       passed.
     - moderate
     - startup fails when the injector still carries more than 10 nA at the
       end of the run; nominal it carries under 1 pA.
     - startup at every corner; the same scratch bias now prints 999 at tt
       and ss (254 nA and 1.1 uA).
   * - V2
     - settle_us read 0 at every corner, because the fixed bands follow
       VDD/2 up the ramp and are met before it ends.
     - minor
     - settle_us is the settling to 1 % of the core current and 10 mV of the
       outputs from their end values, and the end values are held to the
       fixed bands.
     - startup: 0.37 to 0.55 us after a 10 us ramp at the three corners.
   * - V3
     - With a cascode bias shorted to a rail startup can still pass at
       3.3 V, because the feedback resistors hold the outputs at the input
       common mode.
     - minor
     - None in startup. The headroom row fails on every such short tried
       (-0.87 V, -0.76 V and two failed operating points), and the stability
       rows on two of them.
     - headroom_swing.
   * - H1
     - A +2 kV zap into INP of a chip powered at 3.6 V through 10 Ohm (ff,
       85 C): the detector cannot see the edge above a settled supply, the
       clamp gate stays at 5.7 mV, VDD-VSS reaches 4.97 V and the peak Vds
       5.83 V, above the 5.3 V BVDSS. The landed clamp behaves the same.
     - moderate
     - Open. The specification's zap is on an unpowered chip, so no row
       covers it; the datasheet states that the clamp does not act on a
       powered rail.
     - Not covered. A powered-zap bench and a detector that sees a fast
       rise above the settled supply are left for later work.
   * - H2
     - A clamp fired by switching a powered supply on in 1 ns behind 10 to
       100 Ohm re-fires up to 34 times at a 15 ns period while it lets go
       (190 mA pulses at tt). The landed clamp re-fired 36 to 71 times.
     - minor
     - Open. It lets go within 3.5 us and draws leakage afterwards.
     - step_fired_release; the re-fire count is not printed.
   * - H3
     - At ss, -40 C the hbm record ends with the clamp gate still at the
       collapsed rail (0.51 V), and the bench took that as a release.
     - minor
     - hbm prints clamp_on_at_end; with a 12 us record the clamp drains the
       floating rail at microamperes and never fires again.
     - hbm (printed, no row).

The reviewers found these holding: start-up from 100 us ramps, from ramps
that stall at 0.9 to 1.5 V and from brown-outs to 0 to 2 V; no second
operating point of the PTAT loop; the injector off in normal operation under
mismatch; headroom (0.20 V or more) and THD under 10 mismatch samples at ss
devices with fast passives, 85 C, 3.0 V; rated gate lengths; supply glitches
and dips of 100 ns to 10 us at every corner, overshoots to 5.3 V, 10 us ramps
that pause at 0.7 to 1.2 V, and zaps at 0.5 to 4 kV with no re-trigger,
including 30 mismatch samples at 2 kV. Not reached: supplies with 5 to 20 nH
of series inductance and ten of 38 -4 kV zaps returned through VDD, which
stopped with "timestep too small"; of those that finished, the worst peak Vds
was 6.93 V. Hot-plug ramps of 1 to 7 us draw up to 1.2 A for 0.85 us, as the
landed clamp did behind 1 Ohm (datasheet, section 11).

8. Review of the signed-off design
==================================

The signed-off design (rail clamp drawn and extracted, SIGNOFF PASS on both
configurations) was reviewed by one reviewer with no part in it, who read the
netlists, benches, layout script and extracted netlists and worked cases with
short simulations. A review of the plan for the drawn pads followed, by hand.
The table below gives the findings on the pad protection and the clamp's
layout with the run or check that covers each now. Figures of the R+C runs
come from ``make rc``, the crossings from ``make crossings`` and the pad
capacitance from ``make input``, all on 2026-12-25 with the pads as
schematics; the sign-off figures from the CI run that the README names.

.. list-table:: Review of the signed-off design
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - D6
     - The clamp's VDD port was a label on a 0.6 um Metal2 driver track,
       10.9 Ohm from the clamp's drains against 0.10 Ohm for VSS. With wiring
       resistance extracted, ss devices, 85 C, -2 kV into INP returned through
       VDD: peak Vds 5.71 V, VDD-VSS 4.33 V, one re-trigger. LVS and the
       capacitance-only extraction, which merges each net, both passed it.
     - serious
     - layout/rail_clamp.py labels VDD and VSS on their buses only. The own
       check (layout/rules.py) fails a supply label on metal narrower than
       its layer's 2 kV bus (17.19 um of Metal2). Sign-off stays on the
       capacitance-only extraction; the worst zaps also run on an R+C
       extraction from rc/rc.toml, outside sign-off.
     - Planted case tests/faults/supply_track_label.patch (the old track
       label) in signoff/rail_clamp.toml, caught by the port rule: "VDD on
       0.600 um of Metal2". nampad/ports.py on the R+C extraction: 0.21 Ohm
       (VDD) and 0.10 Ohm (VSS) joined, against the top level's 0.5 Ohm bus
       estimates. make rc, 16 zaps (ss and ff, 85 C, +-2 kV, both pads, VSS
       and VDD returns): peak Vds 4.74 V (ss, -2 kV returned through VDD),
       V(PROT) 3.80 V, VDD-VSS 2.92 V, buffer gate 1.82 V, Rs 76 K, no
       re-trigger; every 2 kV row met.
   * - P1
     - Each pad presented 36 to 43 pF at 20 kHz, 33 to 38 pF of it coupling.
       Cutting the coupling removes gate drive from the two zaps that rely on
       it: +2 kV returned through VSS (GCNMOS) and -2 kV returned through VDD
       (GCPMOS).
     - serious
     - Coupling cut to 3 pF (GCNMOS) and 6 pF (GCPMOS), with the GCNMOS
       widened from 3 to 9 mm and the GCPMOS from 4 to 6 mm, because at ss a
       millimetre of GCNMOS adds 0.36 pF at the pad where a picofarad of
       coupling adds 1.1 pF. The GCPMOS gate takes about 0.45 of PROT-VDD
       on the -2 kV zap, not the 0.6 of the review's estimate; the width
       carries the rest. Three attempts are in the design notes, section 1.
     - make input: 17.1 pF (tt), 18.3 pF (ss), 16.0 pF (ff) at INP, goal at
       most 20 pF, pads as schematics, no wiring. Every HBM row at the three
       sign-off corners (CI run) and at the crossings: worst 2 kV Vds on the
       VDD return 4.63 V at ss, 85 C and 4.80 V with ss devices and fast
       passives, 85 C. The row on
       the capacitance comes with the drawn pad, at its extracted figure.
   * - PP
     - No bench zapped one pad returned through the other with both rails
       floating, a pin combination of JS-001 practice. The review measured
       4.40 V of Vds on the return pad's GCPMOS, 5.73 V between the PROT
       nodes and 1.38 V from an OTA input gate to its tail, all inside the
       budgets.
     - moderate
     - The hbm bench takes to_pad = 1 for this return (tester in
       benches/hbm_tester.inc) and prints the peak between the PROT nodes
       (prot_prot_peak_v) and from each OTA input gate to its tail and fold
       (input_oxide_peak_v). Project rows hbm_pad_vds_2kv,
       hbm_pad_gate_2kv, hbm_pad_oxide_2kv, hbm_pad_retrigger_2kv and
       hbm_pad_rs_rise_2kv, at both polarities, both pads, -40 and 85 C.
     - Sign-off at the three corners (CI run): peak Vds 4.19 V (ss, +2 kV,
       85 C), buffer gate 1.69 V, input oxide 1.26 V, Rs 76 K, no
       re-trigger, 5.39 V between the PROT nodes. Crossings: peak Vds
       4.23 V, input oxide 1.31 V, buffer gate 1.78 V, no re-trigger (ss
       devices and fast passives, 85 C).

The review's other findings are left for later work and are not covered by
any run here: D7 (the gain pin's levels from 1.2 V logic), M1 (the ADC's
sampling kick), M2 (gain error quoted at the pads), M3 (mismatch figures and
the common-mode comment of cells/cmfb.spice) and M4 (the slew statement).
The findings P2 to P8 of the review of the plan concern the drawn pads,
power-down and the drawn core, none of which is built yet; P6 and P7 come
with the drawn pad.

The finger merge asked for by that review sums the junction areas and
perimeters of each group of parallel fingers. layout/merge.py writes the group
as one finger with m copies whose as, ad, ps and pd are the group's averages,
so that m times each equals the sum. A single device with the summed width
and finger count read the 2 kV peak VDD-VSS 13 mV low, because the kit gives
each instance one fixed gate resistance (design notes, section 4).

9. Review of the mended clamp port and the drawn pads
=====================================================

The review of the mended clamp port and the smaller pads (findings D8 to D12)
and the review of the plan for the drawn pads (findings P6, P7, P9 and P16)
concern the input pad cell, now drawn by layout/esd_pad.py. D9 and D13 and
the other findings of the plan's review concern later work and are not
covered here. The table below gives each finding covered now, with its fix
and the run or check that covers it. Sign-off figures come from the CI run
that the README names, with the rail clamp and the pads extracted
(capacitance only); crossing figures from ``make crossings`` and R+C figures
from ``make rc``, both on 2026-12-25 on the same layout.

.. list-table:: Review of the mended clamp port and the drawn pads
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - D8
     - The top level's pnpMPA took the GCPMOS drain's own area and perimeter
       as its emitter while the MOS model carried the same p+ to n-well
       junction: INP read 18.26 pF instead of 16.58 pF at ss, and the
       junction's current was doubled.
     - moderate
     - The PNP stands for the whole junction, because it alone holds the
       collector path into the substrate. XMp's drain carries none (ad=0,
       pd=0, stated in cells/esd_pad.spice), and layout/merge.py zeroes the
       extracted GCPMOS drain on PROT (--drop-junction sg13_hv_pmos:PROT).
       The PNP's emitter (1140 um2, 6228 um) equals the drain that Magic
       extracts. The wiring was budgeted at 2.2 pF before drawing.
     - The input bench prints the capacitance with and without the PNP's
       emitter capacitance: 17.33 and 15.76 pF (tt), 18.47 and 16.80 pF
       (ss), 16.22 and 14.74 pF (ff), worst over pad levels and
       temperatures; the cell's wiring adds 1.71 pF (datasheet, section 5).
       Every HBM row was rerun at the three corners (CI run) and at the
       crossings, all 2 kV rows met.
   * - D10
     - make rc left out ss devices with fast passives at 85 C, where -2 kV
       into INP returned through VDD gave 4.93 V of Vds against the 4.74 V
       quoted.
     - moderate
     - ss_bcs_3v00_85c is a corner of rc/rc.toml, and the clamp and the
       pads are both extracted with wiring resistance. A first R+C run of
       the drawn pad gave 5.45 V on that zap, because PROT lay 0.35 Ohm from
       the pad's drains; every drain now stacks up to a TopMetal1 row strap
       and the spine is 23.1 um wide (0.07 Ohm).
     - make rc, 18 zaps: worst Vds 5.07 V at that corner and zap, V(PROT)
       4.38 V, VDD-VSS 3.53 V, pad to pad Vds 4.36 V, Rs 78.6 K, no
       re-trigger; every 2 kV row met.
   * - D11
     - 1 ns edges from 50 Ohm at ff, 3.6 V, 85 C turned the GCNMOS on to
       35.5 mA and the GCPMOS to 9.0 mA in normal operation, and the
       datasheet did not say so.
     - minor
     - The edge bench (benches/edge.sp) with the project row
       edge_device_current at 40 mA, and the behaviour stated in the
       datasheet, section 5.2.
     - CI run: 32.0 mA (ff, GCPMOS, VDD to 0); crossings: 34.2 mA at ff
       devices with slow passives, 3.6 V, 85 C; outputs recover in 1.5 to
       2.2 us.
   * - D12
     - -4 kV into INP returned through VDD put 6.39 V across the GCPMOS and
       319 K of Rs heating at ss, 85 C, and no row ran it.
     - moderate (4 kV is not claimed)
     - Stretch rows hbm_vdd_vds_4kv and hbm_vdd_rs_rise_4kv, printed at
       every corner and crossing; the datasheet quotes the worst figure.
     - CI run: 6.22 V and 320 K (ss, 85 C), both missed; crossings: 6.46 V
       at ss devices with fast passives, 85 C; one R+C run at that corner:
       7.01 V.
   * - P6
     - A capacitance row set at the schematic's figure would fail with the
       wiring of the drawn pad added.
     - moderate
     - The row pad_capacitance comes with the drawn pad, at its extracted
       figure (at most 18.5 pF, goal 20 pF).
     - CI run and crossings: 18.47 pF at ss with slow passives, 85 C, pad at
       1.15 V.
   * - P7
     - An opened guard ring is caught by no check, because LVS takes taps as
       wires, LU.b is a distance rule and a capacitance-only extraction has
       no substrate.
     - moderate
     - A ring rule in the own check (layout/rules.py --rings) fails a MOS
       active outside a closed ring of its own tie.
     - signoff/esd_pad.toml: the planted fault
       tests/faults/open_nmos_ring.patch is caught with "ring rule
       violation"; the drawn cell has 0 of 14 actives outside their rings.
   * - P9
     - hbm.sp read the Rs heating from the thermal node of the schematic's
       XRs, which an extracted resistor lacks, so every zap would error or a
       renamed probe read 0 K.
     - serious
     - layout/merge.py gives the resistor between PAD and PROT the name XRs
       and its self-heating (--heat XRs:PAD:PROT), and fails where it finds
       none; hbm.sp fails a zap whose Rs heating reads under 1 mK. The R+C
       extraction keeps eight segments apart, each heated, and XRs is read.
     - The same zap (ss, +2 kV, 85 C) on the extracted pad and with
       --schematic: 76.131 K both. R+C: 78.6 K on one segment, 3 % above.
   * - P16
     - Dropping the top level's route estimates with the pad's own wire loads
       would read the drawn pad low, and the worst crossing is not a
       sign-off corner.
     - moderate
     - The top level keeps its estimates of the routes outside the pad cells
       (0.3 pF at INP, 0.2 pF at PROT), and make crossings runs the input
       bench.
     - crossings: worst 18.47 pF, the same figure as the ss sign-off corner
       at 85 C, because the input bench sets its own temperatures.
   * - DS
     - The datasheet gave the HBM rating, hot-plug current, powered release,
       10 us ramp and G4 without the conditions they hold under.
     - minor
     - Conditions stated in the datasheet and README.
     - Documents only; no run.
