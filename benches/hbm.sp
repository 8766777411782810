human-body-model zap into one pad
* ------------------------------------------------------------------------------
* hbm.sp    HBM zap into INP or INN
* ------------------------------------------------------------------------------

.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/nampadbuffer.spice

.param kv=2
.param pad=1
.param to_vdd=0
.param to_pad=0
.csparam zap_pad={pad}
.csparam zap_returns={to_vdd + to_pad}

* The zap returns through VSS with VDD floating, through VDD with VSS floating
* when to_vdd is 1, or through the other pad with both rails floating when
* to_pad is 1. The corner supply is never applied; it is kept only as a
* parameter so that every corner runs this deck unchanged.
.param vdd=3.3
.param supply_unused={vdd}

* tester
.include benches/hbm_tester.inc

* chip
Xdut    INP INN OUTP OUTN G4 VDD VSS nampadbuffer rs_et=1
RG4     G4   VSS  10k
COUTP   OUTP VSS  5p
COUTN   OUTN VSS  5p

.options method=gear reltol=1e-4
.save v(VDD) v(VSS) v(xdut.vdd_pad) v(xdut.vss_pad) v(xdut.prot_p) v(xdut.prot_n)
+ v(xdut.sum_p) v(xdut.sum_n) v(xdut.xclamp.detect) v(xdut.xclamp.drive1)
+ v(xdut.xclamp.drive2) v(xdut.xclamp.gate) v(xdut.xpadp.gate_n) v(xdut.xpadp.gate_p)
+ v(xdut.xpadn.gate_n) v(xdut.xpadn.gate_p) v(xdut.xpadp.xrs.dt) v(xdut.xpadn.xrs.dt)
+ v(xdut.xota.tail) v(xdut.xota.fold_n) v(xdut.xota.fold_p) v(coil) v(INP) v(INN)
* The first time step follows the 0.1 ns print step. With 1 ns the substrate
* PNP stalled at 10 ps (ff devices, slow HBT section, -40 C). uic starts the
* tester's capacitor charged and the unpowered chip at 0 V.
.tran 0.1n 4u 0 2n uic

.control
run
if zap_pad <> 1 and zap_pad <> 2
  echo "hbm: pad must be 1 or 2"
  quit 1
end
if zap_returns > 1
  echo "hbm: to_vdd and to_pad exclude each other"
  quit 1
end
if time[length(time) - 1] < 3.999u
  echo "hbm: transient stopped early"
  quit 1
end

* analysis time, read by make timing
rusage time

* supply, gate and pad peaks
let vddvss = vecmax(abs(v(VDD) - v(VSS)))
let vddvss_pad = vecmax(abs(v(xdut.vdd_pad) - v(xdut.vss_pad)))
if vddvss_pad > vddvss
  let vddvss = vddvss_pad
end
let gate = vecmax(abs(v(xdut.sum_p) - v(VSS)))
let gate_n = vecmax(abs(v(xdut.sum_n) - v(VSS)))
if gate_n > gate
  let gate = gate_n
end
let prot = vecmax(abs(v(xdut.prot_p) - v(VSS)))
let prot_n = vecmax(abs(v(xdut.prot_n) - v(VSS)))
if prot_n > prot
  let prot = prot_n
end

* input pair oxide
* On a pad-to-pad zap both rails float, so the input gates are also taken
* against the pair's own source and drains.
let oxide = vecmax(abs(v(xdut.sum_p) - v(xdut.xota.tail)))
let oxide_n = vecmax(abs(v(xdut.sum_n) - v(xdut.xota.tail)))
let oxide_fold_p = vecmax(abs(v(xdut.sum_p) - v(xdut.xota.fold_n)))
let oxide_fold_n = vecmax(abs(v(xdut.sum_n) - v(xdut.xota.fold_p)))
foreach span oxide_n oxide_fold_p oxide_fold_n
  if $span > oxide
    let oxide = $span
  end
end
let prot_prot = vecmax(abs(v(xdut.prot_p) - v(xdut.prot_n)))

* drain-source peaks
* The core supply is included, because it bounds every buffer device.
let vds = vddvss
foreach node xdut.prot_p xdut.prot_n xdut.xpadp.gate_n xdut.xpadn.gate_n xdut.vdd_pad
  let span = vecmax(abs(v($node) - v(xdut.vss_pad)))
  if span > vds
    let vds = span
  end
end
foreach node xdut.prot_p xdut.prot_n xdut.xpadp.gate_p xdut.xpadn.gate_p
  let span = vecmax(abs(v($node) - v(xdut.vdd_pad)))
  if span > vds
    let vds = span
  end
end
foreach node xdut.xclamp.drive1 xdut.xclamp.drive2 xdut.xclamp.gate
  let span = vecmax(abs(v($node) - v(VSS)))
  if span > vds
    let vds = span
  end
  let span = vecmax(abs(v(VDD) - v($node)))
  if span > vds
    let vds = span
  end
end

* gate-source peaks of the pad and clamp devices
let vgs = vecmax(abs(v(xdut.xpadp.gate_n) - v(xdut.vss_pad)))
foreach node xdut.xpadn.gate_n
  let span = vecmax(abs(v($node) - v(xdut.vss_pad)))
  if span > vgs
    let vgs = span
  end
end
foreach node xdut.xpadp.gate_p xdut.xpadn.gate_p
  let span = vecmax(abs(v($node) - v(xdut.vdd_pad)))
  if span > vgs
    let vgs = span
  end
end
foreach node xdut.xclamp.detect xdut.xclamp.drive1 xdut.xclamp.drive2 xdut.xclamp.gate
  let span = vecmax(abs(v($node) - v(VSS)))
  if span > vgs
    let vgs = span
  end
  let span = vecmax(abs(v(VDD) - v($node)))
  if span > vgs
    let vgs = span
  end
end

* series resistor heating
* XRs keeps its name and its sw_et through layout/merge.py. A rise of 0 K
* means that self-heating was not simulated, so the run fails.
if zap_pad = 1
  let rise = vecmax(v(xdut.xpadp.xrs.dt))
else
  let rise = vecmax(v(xdut.xpadn.xrs.dt))
end
if rise < 1e-3
  echo "hbm: series resistor heating not simulated"
  quit 1
end

* clamp release
* The gate is on once it passes half of VDD by 50 mV and 0.6 V, and off once it
* drops 50 mV below half of VDD or below 0.5 V, where the clamp carries less
* than 0.5 mA at ff and 85 C. The margins keep solver noise and a discharged
* rail from counting as a re-trigger. A gate still on at the end of the run is
* taken as released there and flagged by clamp_on_at_end, and a clamp that
* never turns on prints a release time and current of 0.
if zap_pad = 1
  let izap = (v(coil) - v(INP)) / 1.5k
else
  let izap = (v(coil) - v(INN)) / 1.5k
end
let gate_vss = v(xdut.xclamp.gate) - v(VSS)
let half_vdd = 0.5 * (v(VDD) - v(VSS))
let points = length(time)
let index = 0
let high = 0
let rises = 0
let release = 0
let release_current = 0
let final_release = 0
while index < points
  if high = 0
    if gate_vss[index] > half_vdd[index] + 0.05 and gate_vss[index] > 0.6
      let high = 1
      let rises = rises + 1
    end
  else
    if gate_vss[index] < half_vdd[index] - 0.05 or gate_vss[index] < 0.5
      let high = 0
      if rises = 1
        let release = time[index]
        let release_current = abs(izap[index])
      end
      let final_release = time[index]
    end
  end
  let index = index + 1
end
if high = 1
  if rises = 1
    let release = time[points - 1]
    let release_current = abs(izap[points - 1])
  end
  let final_release = time[points - 1]
end
let retrigger_count = 0
if rises > 1
  let retrigger_count = rises - 1
end
let clamp_on_at_end = high
let clamp_release_us = release * 1e6
let clamp_final_release_us = final_release * 1e6
let release_current_ma = release_current * 1e3

* waveforms for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata hbm_wave.dat v(xdut.prot_p) v(VDD) v(VSS) v(xdut.sum_p) v(xdut.xclamp.gate) izap

echo "vddvss_peak_v = $&vddvss"
echo "gate_peak_v = $&gate"
echo "vprot_peak_v = $&prot"
echo "vds_peak_v = $&vds"
echo "input_oxide_peak_v = $&oxide"
echo "prot_prot_peak_v = $&prot_prot"
echo "vgs_peak_v = $&vgs"
echo "rs_temp_rise_k = $&rise"
echo "retrigger_count = $&retrigger_count"
echo "clamp_on_at_end = $&clamp_on_at_end"
echo "clamp_release_us = $&clamp_release_us"
echo "clamp_final_release_us = $&clamp_final_release_us"
echo "release_current_ma = $&release_current_ma"
.endc

.end
