nampadbuffer input noise bench, gain 4
* ------------------------------------------------------------------------------
* noise_g4.sp    whole-circuit input noise, gain 4
* ------------------------------------------------------------------------------
.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/nampadbuffer.spice

.param vdd = 3.3

* supply and range pin high
Vdd vdd    0  {vdd}
Vg4 g4_src 0  {vdd}
Rg4 g4_src g4 1k

* differential source around 1.65 V
* The 1 kOhm source resistors are noiseless, so the figure is the IP's own.
Vcm cm    0   dc 1.65
Vd  vd    0   dc 0 ac 1
Esp src_p cm  vd 0  0.5
Esn src_n cm  vd 0 -0.5
Rsp src_p inp 1k noisy=0
Rsn src_n inn 1k noisy=0

xdut inp inn outp outn g4 vdd 0 nampadbuffer

* ADC load
Clp outp 0 5p
Cln outn 0 5p

* KLU gives wrong .noise results, so keep the sparse solver.
.options sparse

.control
shell rm -f noise_g4_density.raw noise_g4_gain.raw
set filetype=ascii
set sqrnoise

* densities in V^2/Hz with every source, so a negative one shows its sign
noise v(outp, outn) Vd dec 50 10 100k 1
setplot noise1
write noise_g4_density.raw

* gain on the same sweep
ac dec 50 10 100k
let gain_diff = mag(v(outp) - v(outn))
write noise_g4_gain.raw gain_diff
.endc

.end
