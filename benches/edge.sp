edge: fast input edges from a 50 Ohm source
* ------------------------------------------------------------------------------
* edge.sp    pad device turn-on on fast input edges
* ------------------------------------------------------------------------------

.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/nampadbuffer.spice

.param vdd=3.3
.param common=1.65

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------
* INP steps in 1 ns through 50 Ohm, 10 us apart, after 20 us of settling.
* The return to the common mode at 60 us takes 2 us, slow enough to couple
* nothing, and no figure is read there.
*
*   30 us   1.65 V to VDD   rise_mid
*   40 us   VDD to 0        fall_top
*   50 us   0 to VDD        rise_bottom
*   60 us   VDD to 1.65 V   slow return
*   70 us   1.65 V to 0     fall_mid
Vsupply VDD   0 pwl(0 0 10u {vdd})
Vground VSS   0 0
Vinp    src_p 0 pwl(0 0 10u {common} 30u {common} 30.001u {vdd}
+                   40u {vdd} 40.001u 0 50u 0 50.001u {vdd}
+                   60u {vdd} 62u {common} 70u {common} 70.001u 0)
Vinn    src_n 0 pwl(0 0 10u {common})
Rsrc_p  src_p INP 50
Rsrc_n  src_n INN 50
RG4     G4    VSS 10k
Cload_p OUTP  VSS 5p
Cload_n OUTN  VSS 5p

xdut INP INN OUTP OUTN G4 VDD VSS nampadbuffer

.options method=gear reltol=1e-4
.save v(VDD) v(VSS) v(OUTP) v(OUTN) i(vsupply) v(xdut.vdd_pad) v(xdut.vss_pad)
+ v(xdut.prot_p) v(xdut.xpadp.gate_n) v(xdut.xpadp.gate_p)
.tran 1n 80u 0 20n

.control
run
if time[length(time) - 1] < 79.999u
  echo "edge: transient stopped early"
  quit 1
end

* ------------------------------------------------------------------------------
* Bus currents, gates and output
* ------------------------------------------------------------------------------
* Each bus estimate carries the pad cells' current and nothing else. The VSS
* bus is counted positive out of the pads into VSS, the VDD bus positive from
* VDD into the pads, and the supply positive out of VDD.
let bus_vss = (v(xdut.vss_pad) - v(VSS)) / 0.5
let bus_vdd = (v(VDD) - v(xdut.vdd_pad)) / 0.5
let supply  = -i(vsupply)
let gate_n  = v(xdut.xpadp.gate_n) - v(xdut.vss_pad)
let gate_p  = v(xdut.vdd_pad) - v(xdut.xpadp.gate_p)
let output  = v(OUTP) - v(OUTN)
let slope   = deriv(v(xdut.prot_p))

* ------------------------------------------------------------------------------
* Pad capacitance on each bus
* ------------------------------------------------------------------------------
* A bus carries the device current and the displacement current of the pad's
* capacitance to that rail, which at 1 ns runs to several milliamperes. Each
* bus is calibrated on the rail-to-rail edge that turns its device off, the
* VSS bus on fall_top and the VDD bus on rise_bottom, as the charge it carries
* in 5 us above its settled current, over the swing of PROT. This is the
* large-signal capacitance of the whole swing, gate coupling paths included.
let charge_vss = 1
let charge_vdd = 1
let end_vss = 1
let end_vdd = 1
let top_before = -10
let top_after = -10
let bottom_before = -10
let bottom_after = -10
meas tran end_vss avg bus_vss from=44u to=45u
meas tran end_vdd avg bus_vdd from=54u to=55u
let above_vss = bus_vss - end_vss
let above_vdd = bus_vdd - end_vdd
meas tran charge_vss integ above_vss from=40u to=45u
meas tran charge_vdd integ above_vdd from=50u to=55u
meas tran top_before avg v(xdut.prot_p) from=39u to=40u
meas tran top_after avg v(xdut.prot_p) from=44u to=45u
meas tran bottom_before avg v(xdut.prot_p) from=49u to=50u
meas tran bottom_after avg v(xdut.prot_p) from=54u to=55u
let swing_vss = top_before - top_after
let swing_vdd = bottom_after - bottom_before
let failed = 0
foreach value charge_vss charge_vdd end_vss end_vdd
  if $value = 1
    let failed = 1
  end
end
foreach value top_before top_after bottom_before bottom_after
  if $value = -10
    let failed = 1
  end
end
if failed = 1 or swing_vss < 1 or swing_vdd < 1
  echo "edge: capacitance measure failed"
  quit 1
end
let cap_vss = -charge_vss / swing_vss
let cap_vdd = -charge_vdd / swing_vdd
if cap_vss <= 0 or cap_vdd <= 0
  echo "edge: capacitance measure gave no positive capacitance"
  quit 1
end

* device currents
* The displacement is taken as the bus's capacitance times the slope of PROT
* and removed from each bus. The GCNMOS figure is the rest of the VSS bus
* into VSS, the GCPMOS figure the rest of the VDD bus out of VDD. On the
* schematic pads at ff, 3.6 V and 85 C this came within 4 % of the devices'
* own channel current on all four edges, where the bus alone read 4 to 18 %
* high.
let device_n = bus_vss - cap_vss * slope
let device_p = bus_vdd + cap_vdd * slope

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
* On the steep part of an edge the removal leaves several milliamperes on the
* bus whose device stays off, so each edge reads only the device it turns on.
* The output has recovered once it stays within 1 mV of its mean over the
* last microsecond before the next edge. Outside the window the error vector
* is held at minus the band, so that its last fall lies inside the window.
compose edges  values 30u 40u 50u 70u
compose rising values 1   0   1   0
let band = 1m
let worst_n = 0
let worst_p = 0
let worst_supply = 0
let worst_gate_n = 0
let worst_gate_p = 0
let worst_recover = 0
let index = 0
foreach case rise_mid fall_top rise_bottom fall_mid
  let start = edges[index]
  let stop = start + 10u
  let settle_from = stop - 1u
  let current = -1
  let peak_supply = -1
  let peak_gate = -1
  let final = 1e3
  let leaves = -1
  if rising[index] = 1
    meas tran current max device_n from=$&start to=$&stop
    meas tran peak_gate max gate_n from=$&start to=$&stop
  else
    meas tran current max device_p from=$&start to=$&stop
    meas tran peak_gate max gate_p from=$&start to=$&stop
  end
  meas tran peak_supply max supply from=$&start to=$&stop
  meas tran final avg output from=$&settle_from to=$&stop
  let inside = (time ge start) * (time le stop)
  let outside_band = abs(output - final) * inside - band
  meas tran leaves when outside_band=0 fall=last td=$&start
  if current = -1 or peak_supply = -1 or peak_gate = -1 or final = 1e3 or leaves = -1
    echo "edge: measure failed on $case"
    quit 1
  end
  let recover = leaves - start
  if recover > 8u
    echo "edge: output not settled 8 us after $case"
    quit 1
  end

  let current_ma = current * 1e3
  let supply_ma  = peak_supply * 1e3
  let settle_us  = recover * 1e6
  if rising[index] = 1
    echo "{$case}_gcnmos_ma = $&current_ma"
    echo "{$case}_gate_n_v = $&peak_gate"
    if current > worst_n
      let worst_n = current
    end
    if peak_gate > worst_gate_n
      let worst_gate_n = peak_gate
    end
  else
    echo "{$case}_gcpmos_ma = $&current_ma"
    echo "{$case}_gate_p_v = $&peak_gate"
    if current > worst_p
      let worst_p = current
    end
    if peak_gate > worst_gate_p
      let worst_gate_p = peak_gate
    end
  end
  echo "{$case}_supply_ma = $&supply_ma"
  echo "{$case}_recover_us = $&settle_us"
  if peak_supply > worst_supply
    let worst_supply = peak_supply
  end
  if recover > worst_recover
    let worst_recover = recover
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Worst edge
* ------------------------------------------------------------------------------
let gcnmos_peak_ma = worst_n * 1e3
let gcpmos_peak_ma = worst_p * 1e3
let device_peak_ma = gcnmos_peak_ma
if gcpmos_peak_ma > device_peak_ma
  let device_peak_ma = gcpmos_peak_ma
end
let supply_peak_ma = worst_supply * 1e3
let recover_us     = worst_recover * 1e6
let cap_vss_pf     = cap_vss * 1e12
let cap_vdd_pf     = cap_vdd * 1e12
echo "cap_vss_pf = $&cap_vss_pf"
echo "cap_vdd_pf = $&cap_vdd_pf"
echo "gcnmos_peak_ma = $&gcnmos_peak_ma"
echo "gcpmos_peak_ma = $&gcpmos_peak_ma"
echo "device_peak_ma = $&device_peak_ma"
echo "supply_peak_ma = $&supply_peak_ma"
echo "gate_n_peak_v = $&worst_gate_n"
echo "gate_p_peak_v = $&worst_gate_p"
echo "recover_us = $&recover_us"
.endc

.end
