rail clamp supply ramp
* ------------------------------------------------------------------------------
* ramp.sp    peak rail clamp current on a 10 us supply ramp
* ------------------------------------------------------------------------------

.include cells/rail_clamp.spice
.param vdd=3.3

* supply
Vsup   supply 0 pwl(0 0 10u {vdd})
Rsup   supply vdd 1
Xclamp vdd 0 rail_clamp

.options method=gear reltol=1e-4
.save i(vsup) v(vdd)
.tran 10n 20u

.control
run
if time[length(time) - 1] < 19.999u
  echo "ramp: transient stopped early"
  quit 1
end

let iclamp = -i(vsup)
let peak = -1
meas tran peak max iclamp from=0 to=20u
if peak = -1
  echo "ramp: measure failed"
  quit 1
end
let peak_ma = peak * 1e3
echo "clamp_peak_ma = $&peak_ma"
.endc

.end
