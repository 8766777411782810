rail clamp leakage
* ------------------------------------------------------------------------------
* leak.sp    steady rail clamp current at the corner supply
* ------------------------------------------------------------------------------

.include cells/rail_clamp.spice
.param vdd=3.3

* supply
* The supply is ramped up and held, and the current read 30 detector time
* constants later, because an operating point is not trusted here.
Vsup   supply 0 pwl(0 0 10u {vdd})
Rsup   supply vdd 1
Xclamp vdd 0 rail_clamp

.options method=gear reltol=1e-4
.save i(vsup)
.tran 50n 50u

.control
run
if time[length(time) - 1] < 49.999u
  echo "leak: transient stopped early"
  quit 1
end

let leak = -1
meas tran leak avg i(vsup) from=40u to=50u
if leak = -1
  echo "leak: measure failed"
  quit 1
end
let leak_ua = -leak * 1e6
echo "clamp_leak_ua = $&leak_ua"
.endc

.end
