nampadbuffer power bench
* ------------------------------------------------------------------------------
* power.sp    idle supply power of the whole circuit
* ------------------------------------------------------------------------------
.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/nampadbuffer.spice

.param vdd=3.3

* supply ramp, then idle
* The current is read from a transient, so a wrong operating point cannot
* hide behind .op.
VDD vdd 0 pwl(0 0 10u {vdd})
VG4 g4_src 0 0
RG4 g4_src g4 1k

* inputs at the common mode through 1 kOhm
Vsp src_p 0 1.65
Vsn src_n 0 1.65
Rsp src_p inp 1k
Rsn src_n inn 1k

xdut inp inn outp outn g4 vdd 0 nampadbuffer

* ADC load
Clp outp 0 5p
Cln outn 0 5p

.options method=gear reltol=1e-4

.control
save i(VDD) v(vdd) v(outp) v(outn)
tran 50n 200u 0 100n uic
meas tran idd avg i(VDD) from=150u to=200u
meas tran vsup avg v(vdd) from=150u to=200u
meas tran vocm avg v(outp) from=150u to=200u
let idd_ma = -idd * 1e3
let power_mw = vsup * idd_ma
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
.endc
.end
