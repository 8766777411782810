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
* Settling figures
* ------------------------------------------------------------------------------
* Tolerances: the bias core current within 1 % and the output common mode
* within 10 mV of their final values, taken as the mean of the last 10 us.
.csparam ramp_end={ramp_us*1u}
.csparam stop={ramp_us*1u + tail_us*1u}
.csparam step_max={ramp_us*1u/1000}

.options method=gear reltol=1e-4

.control
save v(outp) v(outn) @n.xdut.xbias.xmcore_n1.nsg13_hv_nmos[ids]
let ramp_end  = const.ramp_end
let stop      = const.stop
let step_max  = const.step_max
let mean_from = stop - 10e-6
tran $&step_max $&stop 0 $&step_max uic

let core = @n.xdut.xbias.xmcore_n1.nsg13_hv_nmos[ids]
let common = (v(outp) + v(outn))/2
let core_final   = -1
let common_final = -1
meas tran core_final avg core from=$&mean_from to=$&stop
meas tran common_final avg common from=$&mean_from to=$&stop

* last sample outside either band
let points = length(time)
let k = points - 1
let last_out = 0
while k > 0
  let core_error = abs(core[k]/core_final - 1)
  let common_error = abs(common[k] - common_final)
  if core_error > 0.01 or common_error > 0.01
    let last_out = time[k]
    break
  end
  let k = k - 1
end
let settle_us = (last_out - ramp_end)*1e6
if settle_us < 0
  let settle_us = 0
end

* A core or an output that never starts, or a failed measure, reads 999.
if core_final < 1e-6 or common_final < 0.5
  let settle_us = 999
end
let core_final_ua = core_final*1e6
echo "core_final_ua = $&core_final_ua"
echo "common_final_v = $&common_final"
echo "settle_us = $&settle_us"
.endc

.end
