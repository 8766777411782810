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
| G4 | input | static range pin, high selects gain 4 |
| VDD, VSS | supply | 3.0 to 3.6 V |

## 3. Results

The table below gives the worst figure of every row of the specification and
of the project's own rows over the three sign-off corners (tt 3.3 V 27 C;
ss 3.0 V -40 C with slow passives; ff 3.6 V 85 C with fast passives), from
one whole `signoff run signoff/nampadbuffer.toml` on 2026-12-24. Every figure
comes from the schematic (transistor-level SPICE cells with estimated wire
loads); no block is drawn or extracted yet. HBM rows run at both 2 kV
polarities, both pads and -40 and 85 C at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| hbm_vddvss: peak VDD-VSS, 2 kV | at most 5.0 V | 2.90 V | ff, +2 kV, 85 C | met, schematic |
| hbm_gate: buffer gate to VSS, 2 kV | at most 5.0 V | 2.03 V | ff, +2 kV, 85 C | met, schematic |
| hbm_vddvss_4kv (stretch) | at most 5.5 V | 4.89 V | ff, +4 kV, 85 C | met, schematic |
| clamp_leakage | at most 2 uA | 0.017 uA | ff | met, schematic |
| ramp_current: 10 us VDD ramp | at most 5 mA | 0.0083 mA | ss | met, schematic |
| function_typical: gain error | at most 10 % | 0.89 % | tt | met, schematic |
| function: gain error | at most 10 % | 0.89 % | tt | met, schematic |
| thd_gain1 | at most -70 dBc | -106.7 dBc | ff | met, schematic |
| thd_gain1_mismatch (10 samples) | at most -70 dBc | -110.1 dBc | tt, sample 7 | met, schematic |
| thd_gain1_80 (stretch) | at most -80 dBc | -106.7 dBc | ff | met, schematic |
| thd_gain4 | at most -66 dBc | -100.3 dBc | ff | met, schematic |
| noise_gain4: 10 Hz to 100 kHz | at most 30 uVrms | 16.6 uVrms | ff | met, schematic |
| power | at most 5 mW | 3.18 mW | tt only | met, schematic |
| stability_dm: phase margin | at least 60 deg | 77.8 deg | ss | met, schematic |
| stability_cm: phase margin | at least 45 deg | 71.0 deg | ff | met, schematic |
| startup: settling, 10 us and 1 ms ramps | at most 20 us | 0.58 us | ss, 10 us ramp | met, schematic |
| model_hbm: model against transistors | at most 10 % | not measured | | pending: model not built |
| hbm_vds_2kv (project): peak Vds | at most 5.3 V | 3.48 V | ss, -2 kV, 85 C | met, schematic |
| hbm_vprot_2kv (project): peak V(PROT) | at most 4.5 V | 4.08 V | ss, -2 kV, 85 C | met, schematic |
| hbm_vdd_vds_2kv (project): peak Vds, zap to VDD | at most 5.3 V | 4.84 V | ss, -2 kV, 85 C | met, schematic |
| hbm_rs_rise_2kv (project): Rs self-heating | at most 254 K | 76 K | ss, -2 kV, 85 C | met, schematic |
| thd_cm_ripple (project): output CM ripple | at most 5 mV | 0.013 mV | ss | met, schematic |
| hbm_vds_4kv (project, stretch) | at most 5.3 V | 5.27 V | ff, +4 kV, 85 C | met, schematic |
| hbm_vprot_4kv (project, stretch) | at most 5.0 V | 6.27 V | ss, -4 kV, 85 C | missed, schematic |

The 4 kV row on VDD-VSS is met while V(PROT) misses the plan's 5.0 V budget
and, in a crossing run with ss devices and fast passives, the peak Vds
reaches 5.57 V, above the 5.3 V minimum BVDSS. The models have no avalanche,
so 4 kV is not claimed.

Closed-loop bandwidth is 0.67 MHz in gain 1 and 0.70 MHz in gain 4 (func,
tt, schematic, same run). Runs outside sign-off at the crossed corners are in
doc/crossings.rst; the review findings and what covers them are in
doc/design_review.rst, and the failures met on the way in doc/failures.rst.

The two plots below are written by `make plots` from the hbm and thd_g1
benches at tt on the schematic.

![2 kV zap](doc/img/hbm_2kv.png)

![gain-1 spectrum](doc/img/thd_g1_spectrum.png)

## 4. Sign-off

`signoff` is a required tool: it judges every row above at every corner and
compares the project's copy of the locked limits. Only a run whose last line
is SIGNOFF PASS is signed off. While items stand in signoff/pending the run
ends SIGNOFF OPEN, which CI accepts; SIGNOFF FAIL fails CI. The pending list
names every part of the specification that is not built yet: the drawn and
extracted rail clamp, the Verilog-A model with its agreement row, and the
planted faults.

## 5. Use

The targets below need ngspice 45 with the kit's OSDI models, KLayout 0.30,
the ihp-sg13g2 kit under `$PDK_ROOT`, `signoff`, GNU make and Python 3.11.
Each target installs the Python packages it uses (numpy, scipy, matplotlib,
pytest, klayout) with pip first. Every bench runs through `signoff sim`, and
every target that simulates draws the rail clamp first, because the benches
simulate its extracted netlist.

| Command | What it does |
|---|---|
| `make typ` | whole circuit at `CORNER` (default tt): gain, THD, noise, power and clamp leakage |
| `make hbm KV=2 PIN=INP` | one zap with VSS grounded and VDD floating, at -40 and 85 C or at `TEMP` |
| `make thd RANGE=4` | THD in gain 1 or 4 through 1 kOhm |
| `make gds` | draws the rail clamp (build/layout/rail_clamp.gds) and runs the own LU.b and wide-metal check |
| `make layout` | `make gds`, then `signoff run signoff/rail_clamp.toml` (DRC, LVS, extraction, leakage, layout fault) and hbm and leak of the whole circuit on the extracted clamp |
| `make crossings` | every bench at the crossed corners of crossings/crossings.toml, rewrites doc/crossings.rst |
| `make plots` | datasheet plots at tt, rewrites doc/img/hbm_2kv.png and thd_g1_spectrum.png |
| `make test` | unit tests of the measurement code, the cell netlists, the table writer and the own rule check |
| `make signoff` | `signoff run` on both sign-off configurations |

`bash .ci/run` is the CI script: it installs what it uses, runs `make test`,
draws the clamp with `make gds`, prints signoff/pending and runs `signoff run`
on each configuration in signoff/.

## 6. Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level |
| benches/ | plain ngspice decks, one per bench of the sign-off configuration |
| layout/ | the rail clamp's KLayout script and the own LU.b and wide-metal check |
| crossings/ | the crossed-corner configuration, outside sign-off |
| nampad/ | measurement module, table writer for doc/crossings.rst, plots |
| tests/ | pytest tests; tests/cases holds the decks they run, tests/faults the planted faults |
| signoff/ | sign-off configurations, locked limits (a copy, never edited), pending list |
| doc/ | datasheet, design review, failure notes, crossing runs, plots |
