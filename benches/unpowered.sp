unpowered: pads driven while VDD is off
* ------------------------------------------------------------------------------
* unpowered.sp    pad current and VDD lift with the supply off
* ------------------------------------------------------------------------------

.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/nampadbuffer.spice

* The supply is off in both runs; the corner supply is kept only as a
* parameter so that every corner runs this deck unchanged.
.param vdd=3.3
.param supply_unused={vdd}
.param held=1

* ------------------------------------------------------------------------------
* Sources and rails
* ------------------------------------------------------------------------------
* The pads sit at the peaks of the full-scale signal, 1.65 V +/- 0.5 V, from
* the 1 kOhm sensor source. VDD is held at 0 V through 1 Ohm by the rest of
* an unpowered board, or left floating with the chip's own load.
Vsrc_p  src_p 0 pwl(0 0 20u 2.15)
Vsrc_n  src_n 0 pwl(0 0 20u 1.15)
Rsrc_p  src_p INP 1k
Rsrc_n  src_n INN 1k
Rhold   VDD   0   {held == 1 ? 1 : 1e12}
RG4     G4    0   10k
Cload_p OUTP  0   5p
Cload_n OUTN  0   5p
Vvss    VSS   0   0

xdut INP INN OUTP OUTN G4 VDD VSS nampadbuffer

.options method=gear reltol=1e-4
.save v(VDD) i(vsrc_p) i(vsrc_n) i(vvss)

.control
let worst_pad = 0
let rail = -1
let lift = -1
foreach case 1 0
  alterparam held = $case
  reset
  tran 100n 60u
  if time[length(time) - 1] < 59.999u
    echo "unpowered: transient stopped early"
    quit 1
  end

  * settled figures, mean of the last 10 us
  let pad_p = -1
  let pad_n = -1
  let supply = -1
  let ground = -1
  meas tran pad_p avg i(vsrc_p) from=50u to=60u
  meas tran pad_n avg i(vsrc_n) from=50u to=60u
  meas tran supply avg v(VDD) from=50u to=60u
  meas tran ground avg i(vvss) from=50u to=60u
  if pad_p = -1 or pad_n = -1 or supply = -1 or ground = -1
    echo "unpowered: measure failed"
    quit 1
  end
  let pad_p_ma = -pad_p*1e3
  let pad_n_ma = -pad_n*1e3
  let ground_ma = ground*1e3
  if abs(pad_p_ma) > worst_pad
    let worst_pad = abs(pad_p_ma)
  end
  if abs(pad_n_ma) > worst_pad
    let worst_pad = abs(pad_n_ma)
  end
  if $case = 1
    let rail = supply/1*1e3
    echo "held_inp_ma = $&pad_p_ma"
    echo "held_inn_ma = $&pad_n_ma"
    echo "held_rail_ma = $&rail"
    echo "held_vss_ma = $&ground_ma"
  else
    let lift = supply
    echo "float_inp_ma = $&pad_p_ma"
    echo "float_inn_ma = $&pad_n_ma"
    echo "float_vdd_v = $&lift"
    echo "float_vss_ma = $&ground_ma"
  end
  destroy all
end

echo "pad_current_ma = $&worst_pad"
echo "vdd_lift_v = $&lift"
.endc

.end
