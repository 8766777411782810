nampadbuffer THD bench, gain 1
* ------------------------------------------------------------------------------
* thd_g1.sp    whole-circuit THD, gain 1, 2 Vpp differential
* ------------------------------------------------------------------------------
.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/nampadbuffer.spice
.include benches/thd_tran.inc

.param vdd = 3.3
.param amp = 0.5

* supply and range pin low
Vdd vdd    0  {vdd}
Vg4 g4_src 0  0
Rg4 g4_src g4 1k

* source in antiphase, 2 Vpp differential: 0.5 V peak on each pad
Vsp src_p 0   dc 1.65 sin(1.65 {amp} {fsig} 0 0 0)
Vsn src_n 0   dc 1.65 sin(1.65 {amp} {fsig} 0 0 180)
Rsp src_p inp 1k
Rsn src_n inn 1k

xdut inp inn outp outn g4 vdd 0 nampadbuffer

* ADC load
Clp outp 0 5p
Cln outn 0 5p

.save v(outp) v(outn)

.control
shell rm -f thd_g1.dat
run
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata thd_g1.dat vdiff vcm
.endc

.end
