ideal resistor divider on the noise bench analyses
* ------------------------------------------------------------------------------
* noise_divider.sp    thermal noise of an ideal resistor divider
* ------------------------------------------------------------------------------

.param vdd = 3.3

* noiseless source resistor and divider
Vd   src 0   dc 0 ac 1
Rsrc src in  1k noisy=0
Rtop in  out 49k
Rbot out 0   50k

.options sparse

.control
shell rm -f noise_divider_density.raw noise_divider_gain.raw
set filetype=ascii
set sqrnoise
noise v(out) Vd dec 50 10 100k 1
setplot noise1
write noise_divider_density.raw
ac dec 50 10 100k
let gain_diff = mag(v(out))
write noise_divider_gain.raw gain_diff
.endc

.end
