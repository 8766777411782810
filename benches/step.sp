rail clamp supply step
* ------------------------------------------------------------------------------
* step.sp    rail clamp on a fast 0.6 V supply step
* ------------------------------------------------------------------------------

.include cells/rail_clamp.spice
.param vdd=3.3
.param step_v=0.6

* supply
* The supply settles for 30 detector time constants before it steps up by
* 0.6 V in 1 ns at 40 us and back down at 50 us. It is then switched off for
* 10 us and on again in 1 ns, which fires the clamp on a powered rail.
Vsup   supply 0 pwl(0 0 10u {vdd} 40u {vdd} 40.001u {vdd + step_v}
+                  50u {vdd + step_v} 50.001u {vdd} 60u {vdd} 60.001u 0
+                  70u 0 70.001u {vdd} 85u {vdd})
Rsup   supply vdd 1
Xclamp vdd 0 rail_clamp

.options method=gear reltol=1e-4
.save i(vsup) v(vdd) v(xclamp.gate)
.tran 10n 85u

.control
run
if time[length(time) - 1] < 84.999u
  echo "step: transient stopped early"
  quit 1
end

* clamp gate
let gate_peak = -1
meas tran gate_peak max v(xclamp.gate) from=39u to=60u
if gate_peak = -1
  echo "step: gate measure failed"
  quit 1
end

* clamp current above the settled level of each plateau
* The 10 ns after each edge carry the charging current of the cell's
* capacitance and are left out of the current, though not of the gate peak.
let iclamp = -i(vsup)
let up_peak = -1
let up_end = -1
let down_peak = -1
let down_end = -1
meas tran up_peak max iclamp from=40.011u to=50u
meas tran up_end avg iclamp from=49u to=50u
meas tran down_peak max iclamp from=50.011u to=60u
meas tran down_end avg iclamp from=59u to=60u
if up_peak = -1 or up_end = -1 or down_peak = -1 or down_end = -1
  echo "step: current measure failed"
  quit 1
end
let excess = up_peak - up_end
if down_peak - down_end > excess
  let excess = down_peak - down_end
end

* release after firing on a powered rail
* The on-time runs to the last fall of the gate, so a clamp that fires again
* after letting go shows a longer on-time.
let fire_peak = -1
let fire_off = -1
let fire_idle = -1
let fire_margin = v(xclamp.gate) - 0.5 * v(vdd)
meas tran fire_peak max fire_margin from=70u to=71u
meas tran fire_off when fire_margin=0 fall=last td=70.001u
meas tran fire_idle avg iclamp from=80u to=85u
if fire_peak = -1 or fire_idle = -1
  echo "step: fire measure failed"
  quit 1
end
if fire_peak < 0.1
  echo "step: the clamp did not fire on the powered edge"
  quit 1
end
if fire_off = -1
  echo "step: the clamp stayed on after firing"
  quit 1
end

let step_gate_peak_v = gate_peak
let step_clamp_peak_ma = excess * 1e3
let fire_on_us = (fire_off - 70.001u) * 1e6
let fire_idle_ua = fire_idle * 1e6
echo "step_gate_peak_v = $&step_gate_peak_v"
echo "step_clamp_peak_ma = $&step_clamp_peak_ma"
echo "fire_on_us = $&fire_on_us"
echo "fire_idle_ua = $&fire_idle_ua"
.endc

.end
