pad leakage
* ------------------------------------------------------------------------------
* pad_leak.sp    steady pad current of one pad cell at the corner supply
* ------------------------------------------------------------------------------

.include cells/esd_pad.spice
.param vdd=3.3

* supply and pad
* The supply ramps up and holds, and the pad steps from 0 to VDD/2 to VDD.
* Each current is read over the last 5 us of its step, some 50 gate time
* constants after it, because an operating point is not trusted here.
Vsup   vdd 0 pwl(0 0 10u {vdd})
Vpad   pad 0 pwl(0 0 20u 0 21u {vdd/2} 40u {vdd/2} 41u {vdd})

* pad cell alone
* PROT carries no load. The substrate PNP is the GCPMOS drain junction, so it
* stays beside the pad as in the top level.
Xpad   pad prot vdd 0 esd_pad
XQsub  0   vdd  prot pnpMPA a=1140p p=6228u ac=7800p pc=810u

.options method=gear reltol=1e-4
.save i(vpad)
.tran 50n 60u

.control
run
if time[length(time) - 1] < 59.999u
  echo "pad_leak: transient stopped early"
  quit 1
end

* A window outside the run gives exactly 0 rather than keeping the old value.
let low  = 1
let mid  = 1
let high = 1
meas tran low  avg i(vpad) from=15u to=20u
meas tran mid  avg i(vpad) from=35u to=40u
meas tran high avg i(vpad) from=55u to=60u
let failed = 0
foreach value low mid high
  if $value = 1 or $value = 0
    let failed = 1
  end
end
if failed = 1
  echo "pad_leak: measure failed"
  quit 1
end

* worst current into the pad, in nA
let worst = abs(low)
if abs(mid) > worst
  let worst = abs(mid)
end
if abs(high) > worst
  let worst = abs(high)
end
let pad_leak_na = worst * 1e9
let low_na  = -low * 1e9
let mid_na  = -mid * 1e9
let high_na = -high * 1e9
echo "pad_leak_low_na = $&low_na"
echo "pad_leak_mid_na = $&mid_na"
echo "pad_leak_high_na = $&high_na"
echo "pad_leak_na = $&pad_leak_na"
.endc

.end
