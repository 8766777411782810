<!-- ---------------------------------------------------------------------------
  README.md    nampadbuffer protected differential input
---------------------------------------------------------------------------- -->

# nampadbuffer

nampadbuffer is a protected differential analog input for a sensor chip on
IHP SG13G2. Two input pads carry a differential signal at 1.65 V common mode
from a source of up to 1 kOhm. Each pad has an rppd series resistor and
gate-coupled hv NMOS and PMOS paths to the rails, and a shared RC-triggered
clamp holds VDD to VSS. The kit's MOS models have no avalanche or snapback, so
every protection path conducts through a channel that gate coupling turns on.
Behind the pads a fully differential inverting amplifier, a folded-cascode OTA
with resistive common-mode sensing, drives the ADC with 5 pF on each output in
gain 1 or gain 4, selected by the static pin G4. The supply is 3.0 to 3.6 V
over -40 to 85 C.

## 1. Block diagram

```
  INP o--[Rs]--+-- PROT_P --[Rin]-- SUM_P --+--[Rf: 4 x Ru, Cf]----------+--o OUTN (5 pF)
               |                            |   gain-1 switch at SUM_P   |
           esd_pad                       fd_ota (PMOS in, folded       |
           GCNMOS to VSS                    |    cascode)               |
           GCPMOS to VDD                 cmfb (Rcm sense, error amp, CMC)
               |                            |                            |
  INN o--[Rs]--+-- PROT_N --[Rin]-- SUM_N --+--[Rf: 4 x Ru, Cf]----------+--o OUTP (5 pF)
                        bias: PTAT + CTAT reference, start-up, wide-swing cascode biases, VOCM = VDD/2
  G4  o-- inverter -- transmission gates (gain 1 when low)
  VDD o==[0.5 Ohm bus]==+== rail_clamp: rppd + cap_cmim detector, hold timer, inverter, NOR, inverter, 3.5 mm NMOS ==+==[0.5 Ohm bus]==o VSS
```

The amplifier inverts, so each half's feedback returns to the opposite output
and OUTP - OUTN equals the gain times INP - INN.

## 2. Ports

The top level is `nampadbuffer` in cells/nampadbuffer.spice.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | pads, 1.65 V common mode, 2 Vpp differential full scale in gain 1 |
| OUTP, OUTN | output | to the ADC, 5 pF each, common mode VDD/2 |
| G4 | input | static range pin, a VDD-level logic input driven on-chip: VDD selects gain 4 and VSS gain 1. A high from 1.2 V core logic selects gain 1. |
| VDD, VSS | supply | 3.0 to 3.6 V |

## 3. Results

The table below gives the worst figure of every row of the specification and
of the project's own rows over the three sign-off corners (tt 3.3 V 27 C;
ss 3.0 V -40 C with slow passives; ff 3.6 V 85 C with fast passives), from
one whole `bash .ci/run` on a clean clone on 2026-12-25 (`signoff run
signoff/nampadbuffer.toml`, SIGNOFF PASS). Every bench simulates the rail clamp
and the pad cells from their extracted layouts (capacitance only) and the
other blocks from their schematics, with estimated wire loads. HBM rows run
at both polarities, both pads and -40 and 85 C at each corner, returned
through VSS unless the row names the VDD return or the other pad (pad to pad,
both rails floating). The model rows compare the Verilog-A model with those
transistors.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| hbm_vddvss: peak VDD-VSS, 2 kV | at most 5.0 V | 3.29 V | ss, +2 kV, 85 C | met, extracted clamp and pads |
| hbm_gate: buffer gate to VSS, 2 kV | at most 5.0 V | 1.92 V | ss, +2 kV, -40 C | met, extracted clamp and pads |
| hbm_vddvss_4kv (stretch) | at most 5.5 V | 3.87 V | ss, +4 kV, 85 C | met, extracted clamp and pads |
| clamp_leakage | at most 2 uA | 0.0145 uA | ff | met, extracted clamp |
| ramp_current: 10 us linear VDD ramp from 0 V | at most 5 mA | 0.0085 mA | ss | met, extracted clamp |
| function_typical: gain error | at most 10 % | 0.89 % | tt | met |
| function: gain error | at most 10 % | 0.99 % | ff | met |
| thd_gain1 | at most -70 dBc | -113.8 dBc | ff | met |
| thd_gain1_mismatch (10 samples) | at most -70 dBc | -113.8 dBc | tt, sample 10 | met |
| thd_gain1_80 (stretch) | at most -80 dBc | -113.8 dBc | ff | met |
| thd_gain4 | at most -66 dBc | -110.5 dBc | ss | met |
| noise_gain4: 10 Hz to 100 kHz | at most 30 uVrms | 16.5 uVrms | ff | met |
| power | at most 5 mW | 3.24 mW | tt only | met |
| stability_dm: phase margin | at least 60 deg | 77.2 deg | ss | met |
| stability_cm: phase margin | at least 45 deg | 71.9 deg | ss | met |
| startup: settling, 10 us and 1 ms ramps | at most 20 us | 0.55 us | ss, 10 us ramp | met |
| model_hbm: model against transistors, peak VDD-VSS at 2 kV | at most 10 % | 2.92 % | ff | met, model and extracted clamp and pads |
| hbm_vds_2kv (project): peak Vds | at most 5.3 V | 3.98 V | ss, +2 kV, 85 C | met |
| hbm_vprot_2kv (project): peak V(PROT) | at most 4.5 V | 4.12 V | ss, +2 kV, 85 C | met |
| hbm_vdd_vds_2kv (project): peak Vds, zap to VDD | at most 5.3 V | 4.43 V | ss, -2 kV, 85 C | met |
| hbm_retrigger_2kv (project): clamp re-triggers | at most 0 | 0 | every corner | met |
| hbm_vdd_retrigger_2kv (project): re-triggers, zap to VDD | at most 0 | 0 | every corner | met |
| hbm_rs_rise_2kv (project): Rs self-heating | at most 254 K | 76 K | ss, -2 kV, 85 C | met |
| hbm_pad_vds_2kv (project): peak Vds, pad to pad | at most 5.3 V | 3.96 V | ss, +2 kV, -40 C | met |
| hbm_pad_gate_2kv (project): buffer gate to VSS, pad to pad | at most 5.0 V | 1.71 V | ss, +2 kV, -40 C | met |
| hbm_pad_oxide_2kv (project): OTA input gate oxide, pad to pad | at most 5.0 V | 1.34 V | ff, +2 kV, 85 C | met |
| hbm_pad_retrigger_2kv (project): re-triggers, pad to pad | at most 0 | 0 | every corner | met |
| hbm_pad_rs_rise_2kv (project): Rs self-heating, pad to pad | at most 254 K | 76 K | ss, +2 kV, 85 C | met |
| step_false_trigger (project): clamp gate, 0.6 V 1 ns step | at most 0.3 V | 0.012 V | ff | met |
| step_fired_release (project): current after a powered fire | at most 2 uA | 0.015 uA | ff | met |
| thd_cm_ripple (project): output CM ripple | at most 5 mV | 0.017 mV | ss | met |
| headroom_swing (project): OTA Vds above saturation, full swing | at least 0.15 V | 0.229 V | ss | met |
| unpowered_pad_current (project): pad current, VDD off | at most 2 mA | 1.79 mA | ff | met |
| model_detector_tau (project): fitted detector time constant | 0.8 to 1.6 us | 0.946 to 1.366 us | ff, ss | met, extracted clamp |
| model_vprot_2kv (project): model against transistors, peak V(PROT) at 2 kV | at most 10 % | 2.73 % | ff | met |
| edge_device_current (project): pad device current, 1 ns edges from 50 Ohm | at most 40 mA | 32.0 mA | ff, GCPMOS, VDD to 0 | met |
| pad_capacitance (project): INP at 20 kHz | at most 18.5 pF | 18.47 pF | ss, 85 C, pad at 1.15 V | met, extracted pads |
| hbm_vds_4kv (project, stretch) | at most 5.3 V | 5.27 V | ss, +4 kV, 85 C | met |
| hbm_vprot_4kv (project, stretch) | at most 5.0 V | 5.77 V | ss, +4 kV, 85 C | missed |
| hbm_vdd_vds_4kv (project, stretch): peak Vds, zap to VDD | at most 5.3 V | 6.22 V | ss, -4 kV, 85 C | missed |
| hbm_vdd_rs_rise_4kv (project, stretch): Rs self-heating, zap to VDD | at most 254 K | 320 K | ss, +4 kV, 85 C | missed |

The clamp turns on once and holds until the rail has discharged, and it lets
go with at most 0.42 mA of zap current left. Pad to pad the peak between the
two PROT nodes is 5.32 V and the OTA input gate oxide sees 1.34 V. At 4 kV,
V(PROT) misses the plan's 5.0 V budget on the positive zap, and a zap
returned through VDD drives the GCPMOS above BVDSS, so 4 kV is not claimed.
The HBM rating covers the unpowered chip and the tester of the datasheet,
section 8, only.

Every row is also met at the 16 crossed corners of crossings/crossings.toml
except the three 4 kV stretch rows above (5.72 V, 6.46 V and 320 K),
including 100 kit-mismatch samples of the ramp with ff devices and slow
passives (doc/crossings.rst, `make crossings` on 2026-12-25, clamp and pads
extracted). The crossings' worst 2 kV figures are a V(PROT) of 4.29 V and a
Vds of 4.61 V on the VDD return, both at ss devices with fast passives, 85 C,
and the worst fast edge drives 34.2 mA. Closed-loop bandwidth is 0.74 MHz in gain 1 and
0.78 MHz in gain 4 (func, tt, same CI run). The review findings and what
covers them are in doc/design_review.rst, and the failures met on the way in
doc/failures.rst.

The worst 2 kV zaps also run on the rail clamp and the pad cells extracted
with their wiring resistance (`make rc` on 2026-12-25, rc/rc.toml, outside
sign-off: ss devices with slow passives, ff devices with fast passives and
ss devices with fast passives, 85 C, both polarities into INP, returned
through VSS, VDD and INN; 18 zaps). Every 2 kV row is met there: peak Vds
5.07 V (ss devices with fast passives, -2 kV returned through VDD), V(PROT)
4.38 V, VDD-VSS 3.53 V, pad to pad Vds 4.36 V, Rs 78.6 K, no re-trigger. The
pad cell's ports lie 0.07 (PROT), 0.08 (VDD) and 0.11 Ohm (VSS) from its
devices, and the clamp's 0.21 Ohm (VDD) and 0.10 Ohm (VSS), against the top
level's 0.5 Ohm bus estimates. A -4 kV zap returned through VDD reaches
7.01 V there (one run at ss devices with fast passives, 85 C).

Each pad presents 17.3 pF at 20 kHz at tt, 18.5 pF at ss and 16.2 pF at ff,
worst over pad levels and temperature (input bench, same CI run, pads
extracted), against a goal of at most 20 pF; 1.5 to 1.7 pF of it is the
substrate PNP's emitter, the GCPMOS drain junction, and 1.7 pF is the pad
cell's wiring, within the 2.2 pF budgeted before drawing. The bond pad adds
an estimated 0.02 to 0.24 pF. The datasheet (doc/datasheet.rst) gives the
pad cell, the leakage, the fast-edge behaviour, the limits with VDD off, the
clamp's on-time and port resistances, the HBM rating and the model.

The Verilog-A model (model/nampadbuffer.va) is fitted at each corner to
transistor runs of every block, and its peak VDD-VSS on the same 2 kV zap
differs from the transistors' by 1.1 % at tt, 1.9 % at ss and 2.9 % at ff,
and its peak V(PROT) by 1.5 to 2.7 % (model bench, same CI run). `make
model` runs its long records, THD from 1 kHz to 1 MHz and HBM from 0.5 to
4 kV, into doc/model.rst.

The CI run took 350 s on 8 cores. The benches simulate the clamp and the
pads from the netlists of layout/merge.py, which joins the extracted MOS
fingers into devices of m copies each (409 clamp fingers into 10 devices,
1540 pad fingers into 4). One 2 kV zap at tt (`make timing`, one thread,
three runs each, alternated, on 2026-12-25) takes 1.84 to 2.37 s of ngspice
analysis with the clamp and pads as schematics against 2.30 to 3.32 s
extracted, 1.38 times. The whole `signoff sim` call takes 3.3 to 4.2 s
against 17.9 to 20.3 s, 5.35 times, because signoff extracts every drawn cell
with Magic and matches it by LVS in each call before any zap runs (13 s for
the pad cell), whatever the number of zaps. A zap with wiring resistance
extracted takes about 12 minutes.

The plots below are written by `make plots` from the hbm and thd_g1 benches
at tt, with the extracted rail clamp and pads, by `make model` from the
model, and by layout/rail_clamp.py and layout/esd_pad.py for the layouts.

![2 kV zap](doc/img/hbm_2kv.png)

![gain-1 spectrum](doc/img/thd_g1_spectrum.png)

![THD against frequency, model](doc/img/model_thd_sweep.png)

![HBM sweep, model](doc/img/model_hbm_sweep.png)

![rail clamp layout](doc/img/rail_clamp_layout.png)

![input pad cell layout](doc/img/esd_pad_layout.png)

## 4. Sign-off

`signoff` is a required tool: it judges every row above at every corner and
compares the project's copy of the locked limits. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN (items on signoff/pending) is
accepted by CI, and SIGNOFF FAIL fails it. signoff/pending is empty. Two
planted circuit faults are patches that signoff applies to a copy:
tests/faults/short_detector.patch draws the detector resistor at half its
length, which the model bench's fitted time constant (row model_detector_tau)
catches, and tests/faults/open_trim_leg.patch ties the common-mode trim legs
to VSS, which the start-up bench catches. The drawn rail clamp has its own
configuration, signoff/rail_clamp.toml: the kit's DRC, LVS, extraction, the
leakage row and two planted layout faults, which the own check of
layout/rules.py catches: tests/faults/middle_ties_dropped.patch drops the
substrate ties in the middle of the clamp (LU.b), and
tests/faults/supply_track_label.patch labels VDD on a 0.6 um driver track
(port rule). The drawn pad cell has signoff/esd_pad.toml in the same way,
with the pad leakage row (at most 100 nA at the corner supply, with the pad
at 0, VDD/2 and VDD; 70.2 nA at ff in the CI run, on the cell extracted
alone) and two planted layout faults:
tests/faults/open_nmos_ring.patch opens the GCNMOS guard ring, which the ring
rule of layout/rules.py catches, and tests/faults/pad_supply_strap_label.patch
moves the VDD label onto the 2.9 um supply strap of a GCPMOS row (port
rule). An open ring is caught by no
other check, because LVS takes taps as wires, LU.b is a distance rule and a
capacitance-only extraction has no substrate.

## 5. Use

The targets below need ngspice 45 with the kit's OSDI models, OpenVAF, KLayout 0.30,
the ihp-sg13g2 kit under `$PDK_ROOT`, `signoff`, GNU make and Python 3.11.
The first target installs the Python packages (numpy, scipy, matplotlib,
pytest, klayout) with pip and leaves the stamp build/.setup, which only a
change of requirements.txt renews. Every bench runs through `signoff sim`.
The GDS of the rail clamp and of the pad cell, Magic's netlists of them and
the merged netlists that the benches simulate are file targets, so a target
that simulates draws and extracts a cell only when its layout script or its
cell file has changed.

| Command | What it does |
|---|---|
| `make typ` | whole circuit at `CORNER` (default tt): gain, THD, noise, power and clamp leakage |
| `make hbm KV=2 PIN=INP [RETURN=VDD]` | one zap returned through VSS (VDD floating), VDD (VSS floating) or the other pad (`RETURN=PAD`, both rails floating), at -40 and 85 C or at `TEMP` |
| `make thd RANGE=4 [FREQ=2e5,1e6]` | THD in gain 1 or 4 through 1 kOhm, at 20 kHz or at each FREQ |
| `make gds` | draws the rail clamp and the pad cell (build/layout) and runs the own LU.b, wide-metal and supply port check, and the ring rule on the pad cell |
| `make extracted` | `make gds`, Magic's capacitance-only netlists (build/magic) and the netlists with parallel fingers merged by layout/merge.py (build/extracted), which sign-off and every bench simulate; the pad's GCPMOS drain junction is left to the top level's PNP and its Rs keeps its self-heating |
| `make layout` | `make extracted`, then `signoff run` on signoff/rail_clamp.toml and signoff/esd_pad.toml (DRC, LVS, extraction, leakage, layout faults) and hbm and leak of the whole circuit on the extracted cells |
| `make rc` | worst 2 kV zaps on the rail clamp and pads extracted with wiring resistance (rc/rc.toml, three corners at 85 C, both polarities into INP, VSS, VDD and pad returns, about an hour on 4 cores) and the port-to-device resistances of nampad/ports.py |
| `make edge` | pad device turn-on on 1 ns input edges at the three sign-off corners |
| `make timing` | one 2 kV zap on the extracted cells against their schematics, analysis time and whole call |
| `make crossings` | every bench at the crossed corners of crossings/crossings.toml, rewrites doc/crossings.rst |
| `make plots` | datasheet plots at tt, rewrites doc/img/hbm_2kv.png and thd_g1_spectrum.png |
| `make input` | pad input capacitance, with and without the substrate PNP, and leakage at the three sign-off corners |
| `make model` | fits the model at tt, then THD against frequency and the HBM sweep on it, rewrites doc/model.rst and its two plots |
| `make test` | unit tests of the measurement and fitting code, the cell netlists, the table writers and the own rule check |
| `make signoff` | `signoff run` on the three sign-off configurations |

`bash .ci/run` is the CI script: it installs what it uses, runs `make test`,
draws, checks and extracts the clamp and the pad cell with `make extracted`, prints
signoff/pending and runs `signoff run` on each configuration in signoff/.

## 6. Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level |
| benches/ | plain ngspice decks, one per bench of the sign-off configuration, the model's record decks, and hbm.toml with the HBM bench and its project rows, which the sign-off and R+C configurations include |
| model/ | the Verilog-A model, one file per block, its SPICE top level and the configuration of make model |
| layout/ | the KLayout scripts of the rail clamp and the pad cell with their shared drawing helpers, the own LU.b, wide-metal, port and ring check, the finger merge and the configuration that gives Magic's netlists |
| crossings/ | the crossed-corner configuration, outside sign-off |
| rc/ | the configuration with wiring resistance extracted, outside sign-off |
| nampad/ | measurement module, the model bench and its fits, table writers for doc/crossings.rst and doc/model.rst, plots, port-to-device resistance |
| tests/ | pytest tests; tests/cases holds the decks they run, tests/faults the planted faults |
| signoff/ | sign-off configurations, locked limits (a copy, never edited), pending list |
| doc/ | datasheet, design review, failure notes, crossing runs, model records, plots |
