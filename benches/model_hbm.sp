nampadbuffer model HBM bench
* ------------------------------------------------------------------------------
* model_hbm.sp    HBM zap into the behavioural model, one rail floating
* ------------------------------------------------------------------------------

.include build/model/cards_tt.inc
.include model/nampadbuffer.spice

.param kv=2
.param pad=1
.param to_vdd=0
.param to_pad=0
.csparam zap_pad={pad}

* The supply is never applied during a zap. It is kept only as a parameter so
* that every corner runs this deck unchanged.
.param vdd=3.3
.param supply_unused={vdd}

* tester
.include benches/hbm_tester.inc

* chip
Xdut    INP INN OUTP OUTN G4 VDD VSS nampadbuffer_model
RG4     G4   VSS  10k
COUTP   OUTP VSS  5p
COUTN   OUTN VSS  5p

* The clamp gate and the summing nodes are internal nodes of the OSDI
* instances, which ngspice names n.INSTANCE#NODE.
.options method=gear reltol=1e-4
.save v(VDD) v(VSS) v(xdut.vdd_pad) v(xdut.vss_pad) v(xdut.prot_p) v(xdut.prot_n)
+ v(n.xdut.nbuffer#sum_p) v(n.xdut.nbuffer#sum_n) v(n.xdut.nclamp#gate)
+ v(coil) v(INP) v(INN)
.tran 0.1n 4u 0 2n uic

.control
run
if zap_pad <> 1 and zap_pad <> 2
  echo "model_hbm: pad must be 1 or 2"
  quit 1
end
if length(time) < 10
  echo "model_hbm: transient wrote no record"
  quit 1
end
if time[length(time) - 1] < 3.999u
  echo "model_hbm: transient stopped early"
  quit 1
end

* supply, gate and pad peaks
let vddvss = vecmax(abs(v(VDD) - v(VSS)))
let vddvss_pad = vecmax(abs(v(xdut.vdd_pad) - v(xdut.vss_pad)))
if vddvss_pad > vddvss
  let vddvss = vddvss_pad
end
let gate = vecmax(abs(v(n.xdut.nbuffer#sum_p) - v(VSS)))
let gate_n = vecmax(abs(v(n.xdut.nbuffer#sum_n) - v(VSS)))
if gate_n > gate
  let gate = gate_n
end
let prot = vecmax(abs(v(xdut.prot_p) - v(VSS)))
let prot_n = vecmax(abs(v(xdut.prot_n) - v(VSS)))
if prot_n > prot
  let prot = prot_n
end

* zap current
if zap_pad = 1
  let izap = (v(coil) - v(INP)) / 1.5k
else
  let izap = (v(coil) - v(INN)) / 1.5k
end
let zap_peak = vecmax(abs(izap))

* clamp release
* The thresholds are those of hbm.sp, so that both decks time the same event.
* The gate is on once it passes half of VDD by 50 mV and 0.6 V, and off once it
* drops 50 mV below half of VDD or below 0.5 V. A gate still on at the end of
* the run is taken as released there and flagged by clamp_on_at_end, and a
* clamp that never turns on (a negative zap) prints a release time of 0.
let gate_vss = v(n.xdut.nclamp#gate) - v(VSS)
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

echo "vddvss_peak_v = $&vddvss"
echo "gate_peak_v = $&gate"
echo "vprot_peak_v = $&prot"
echo "zap_peak_a = $&zap_peak"
echo "retrigger_count = $&retrigger_count"
echo "clamp_on_at_end = $&clamp_on_at_end"
echo "clamp_release_us = $&clamp_release_us"
echo "clamp_final_release_us = $&clamp_final_release_us"
echo "release_current_ma = $&release_current_ma"
.endc

.end
