startup: bias and output common-mode settling after a supply ramp
* ------------------------------------------------------------------------------
* startup.sp    bias and OTA start-up from a VDD ramp
* ------------------------------------------------------------------------------

.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/nampadbuffer.spice

.param vdd=3.3
.param ramp_us=10
.param tail_us=60

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------
* The inputs follow the supply up to the common mode, as a sensor powered from
* the same rail would.
Vsupply VDD    0 pwl(0 0 {ramp_us*1u} {vdd})
VG4     g4_src 0 0
RG4     g4_src G4 1k
Vsrc_p  src_p  0 pwl(0 0 {ramp_us*1u} 1.65)
Vsrc_n  src_n  0 pwl(0 0 {ramp_us*1u} 1.65)
Rsrc_p  src_p  INP 1k
Rsrc_n  src_n  INN 1k
Cload_p OUTP   0 5p
Cload_n OUTN   0 5p

xdut INP INN OUTP OUTN G4 VDD 0 nampadbuffer

* ------------------------------------------------------------------------------
* Targets
* ------------------------------------------------------------------------------
* The core current is the sum that XMsum_diode carries, at 27 C with typical
* rppd: about 57 mV (VT ln 8 and small base and drain-voltage terms) over the
* 21 kOhm PTAT resistor, 2.7 uA, and the 0.78 V emitter voltage over the
* 107 kOhm CTAT resistor, 7.3 uA. It is a design value and is never taken from
* the run.
.csparam core_nominal=10e-6
.csparam core_band=0.2
.csparam common_band=0.05
.csparam diff_band=0.02
.csparam kick_limit=10e-9
.csparam core_settle=0.01
.csparam volt_settle=0.01

.csparam ramp_end={ramp_us*1u}
.csparam stop={ramp_us*1u + tail_us*1u}
.csparam step_max={ramp_us*1u/1000}

.options method=gear reltol=1e-4

.control
save v(outp) v(outn) v(vdd) @n.xdut.xbias.xmsum_diode.nsg13_hv_nmos[ids]
+ @n.xdut.xbias.xmstart_kick.nsg13_hv_pmos[ids]
let ramp_end  = const.ramp_end
let stop      = const.stop
let step_max  = const.step_max
let mean_from = stop - 10e-6
tran $&step_max $&stop 0 $&step_max uic

* errors against the fixed targets
* The common mode is held to half the supply that the run applies, read from
* the supply node and not from the VOCM divider inside the design.
let core_error   = @n.xdut.xbias.xmsum_diode.nsg13_hv_nmos[ids]/const.core_nominal - 1
let common_error = (v(outp) + v(outn))/2 - v(vdd)/2
let diff         = v(outp) - v(outn)
let kick         = abs(@n.xdut.xbias.xmstart_kick.nsg13_hv_pmos[ids])

* end of the run
let core_end   = 999
let common_end = 999
let diff_end   = 999
let kick_end   = 999
meas tran core_end avg core_error from=$&mean_from to=$&stop
meas tran common_end avg common_error from=$&mean_from to=$&stop
meas tran diff_end avg diff from=$&mean_from to=$&stop
meas tran kick_end avg kick from=$&mean_from to=$&stop

* last sample outside any fixed band
let points = length(time)
let k = points - 1
let last_out = 0
while k > 0
  if abs(core_error[k]) > const.core_band or abs(common_error[k]) > const.common_band or abs(diff[k]) > const.diff_band
    let last_out = time[k]
    break
  end
  let k = k - 1
end

* settling to 1 % of the core and 10 mV of the outputs
* The fixed bands follow VDD/2 up the ramp and are met before it ends, so the
* figure is the last sample away from the run's end values by more than these
* finer steps. The end values themselves are held to the fixed bands below.
let k = points - 1
let last_moving = 0
while k > 0
  if abs(core_error[k] - core_end) > const.core_settle or abs(common_error[k] - common_end) > const.volt_settle or abs(diff[k] - diff_end) > const.volt_settle
    let last_moving = time[k]
    break
  end
  let k = k - 1
end
let settle_us = (last_moving - ramp_end)*1e6
if settle_us < 0
  let settle_us = 0
end

* verdict at the end
* A failed measure keeps its 999, which lies outside every band.
let core_end_ua   = (1 + core_end)*const.core_nominal*1e6
let common_end_mv = common_end*1e3
let diff_end_mv   = diff_end*1e3
if abs(core_end) > const.core_band
  echo "startup fails: core current $&core_end_ua uA lies outside 20 % of the 10 uA design value"
  let settle_us = 999
end
if abs(common_end) > const.common_band
  echo "startup fails: output common mode lies $&common_end_mv mV from VDD/2, more than 50 mV"
  let settle_us = 999
end
if abs(diff_end) > const.diff_band
  echo "startup fails: differential output $&diff_end_mv mV, more than 20 mV from zero"
  let settle_us = 999
end
if kick_end > const.kick_limit
  let kick_na = kick_end*1e9
  echo "startup fails: the start-up injector still feeds $&kick_na nA, more than 10 nA"
  let settle_us = 999
end
if last_out >= time[points - 1] or last_moving >= time[points - 1]
  echo "startup fails: still outside a band at the end of the run"
  let settle_us = 999
end

let settled_at_us = last_out*1e6
echo "settled_at_us = $&settled_at_us"
echo "core_end_ua = $&core_end_ua"
echo "common_error_mv = $&common_end_mv"
echo "diff_end_mv = $&diff_end_mv"
let kick_end_na = kick_end*1e9
echo "kick_end_na = $&kick_end_na"
echo "settle_us = $&settle_us"
.endc

.end
