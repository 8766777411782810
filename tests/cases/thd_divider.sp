sine through an ideal divider on the THD transient settings
* ------------------------------------------------------------------------------
* thd_divider.sp    pure sine through an ideal resistor divider
* ------------------------------------------------------------------------------

.param vdd = 3.3
.param amp = 0.5

* sources and divider
Vinp srcp 0 dc 1.65 sin(1.65 {amp} {fsig})
Vinn srcn 0 dc 1.65 sin(1.65 {-amp} {fsig})
Rsp  srcp outp 1k
Rsn  srcn outn 1k
Rdp  outp 0    3k
Rdn  outn 0    3k
Cp   outp 0    5p
Cn   outn 0    5p

.include benches/thd_tran.inc
.save v(outp) v(outn)

.control
shell rm -f thd_divider.dat
run
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd_divider.dat vdiff
.endc

.end
