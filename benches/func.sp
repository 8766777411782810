nampadbuffer func bench
* ------------------------------------------------------------------------------
* func.sp    whole-circuit gain in both ranges
* ------------------------------------------------------------------------------
.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/nampadbuffer.spice

.param vdd=3.3
.param vin_pk=0.05
.param fin=20k

* supply and range pin
VDD vdd 0 {vdd}
VG4 g4_src 0 pwl(0 0 60u 0 60.01u {vdd})
RG4 g4_src g4 1k

* source: 0.1 V peak differential through 1 kOhm each side
Vsp src_p 0 dc 1.65 ac 0.5 sin(1.65 {vin_pk} {fin} 0 0 0)
Vsn src_n 0 dc 1.65 ac -0.5 sin(1.65 {vin_pk} {fin} 0 0 180)
Rsp src_p inp 1k
Rsn src_n inn 1k

xdut inp inn outp outn g4 vdd 0 nampadbuffer

* ADC load
Clp outp 0 5p
Cln outn 0 5p

.options method=gear reltol=1e-4

.control
save v(inp) v(inn) v(outp) v(outn) v(vdd)
tran 20n 120u 0 20n
let vsup = vecmax(v(vdd))
set supply = "$&vsup"
let vd_in  = v(inp) - v(inn)
let vd_out = v(outp) - v(outn)

* gain 1 then gain 4, one full period each after settling
meas tran in1  pp vd_in  from=10u to=60u
meas tran out1 pp vd_out from=10u to=60u
meas tran in4  pp vd_in  from=70u to=120u
meas tran out4 pp vd_out from=70u to=120u
if in1 > 0 and in4 > 0
  let gain_g1 = out1 / in1
  let gain_g4 = out4 / in4
  let err1 = 100 * abs(gain_g1 - 1)
  let err4 = 100 * abs(gain_g4 / 4 - 1)
  let gain_error_pct = err1
  if err4 > err1
    let gain_error_pct = err4
  end
  echo "gain_g1 = $&gain_g1"
  echo "gain_g4 = $&gain_g4"
  echo "gain_error_pct = $&gain_error_pct"
else
  echo "func: no input swing measured"
end

* closed-loop bandwidth, both ranges
alter @VG4[pwl] = [ 0 0 1 0 ]
ac dec 50 1k 100meg
let gd = vm(outp, outn)
meas ac g_lo find gd at=1k
let g_cut = g_lo / sqrt(2)
meas ac bw_g1_hz when gd=g_cut fall=1
let bw_g1_mhz = bw_g1_hz / 1e6
echo "bw_g1_mhz = $&bw_g1_mhz"
alter @VG4[pwl] = [ 0 $supply 1 $supply ]
ac dec 50 1k 100meg
let gd = vm(outp, outn)
meas ac g_lo4 find gd at=1k
let g_cut = g_lo4 / sqrt(2)
meas ac bw_g4_hz when gd=g_cut fall=1
let bw_g4_mhz = bw_g4_hz / 1e6
echo "bw_g4_mhz = $&bw_g4_mhz"
.endc
.end
