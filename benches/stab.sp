stab: loop gain by double injection and headroom at full swing
* ------------------------------------------------------------------------------
* stab.sp    loop gain and full-swing headroom of the buffer
* ------------------------------------------------------------------------------

.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice

.param vdd=3.3
.param range4=0

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------
Vsupply VDD   0 {vdd}
Vground VSS   0 0
VG4     g4_src 0 {range4*vdd}
RG4     g4_src G4 1k
Vsrc_p  src_p 0 1.65
Vsrc_n  src_n 0 1.65
Rsrc_p  src_p INP 1k
Rsrc_n  src_n INN 1k
Cload_p OUTP  0 5p
Cload_n OUTN  0 5p

* ------------------------------------------------------------------------------
* Buffer, as in the top level
* ------------------------------------------------------------------------------
* The OTA drives ota_p and ota_n, and the loops are broken between them and
* OUTP, OUTN, where the loads, the feedback network and the sense resistors sit.
* The pad wire estimates are left out, because they are small beside the pad
* cells' own capacitance. The substrate PNPs stay, because they carry the
* GCPMOS drain junctions.
Rbus_vdd VDD vdd_pad 0.5
Rbus_vss VSS vss_pad 0.5
Xpadp INP prot_p vdd_pad vss_pad esd_pad
Xpadn INN prot_n vdd_pad vss_pad esd_pad
XQsubp vss_pad vdd_pad prot_p pnpMPA a=1140p p=6228u ac=7800p pc=810u
XQsubn vss_pad vdd_pad prot_n pnpMPA a=1140p p=6228u ac=7800p pc=810u
Xclamp VDD VSS rail_clamp
Xgain prot_p prot_n sum_p sum_n OUTP OUTN G4 VDD VSS gain_net
Xota  sum_p sum_n ota_p ota_n cmc vbp vbpc vbn vbnc VDD VSS fd_ota
Xcmfb OUTP OUTN vocm cmc vbp VDD VSS cmfb
Xbias vbp vbpc vbn vbnc vocm VDD VSS bias
XCwire_sump sum_p VSS cap_cmim w=5.8u l=5.8u
XCwire_sumn sum_n VSS cap_cmim w=5.8u l=5.8u
XCwire_outp OUTP  VSS cap_cmim w=10u  l=10u
XCwire_outn OUTN  VSS cap_cmim w=10u  l=10u

* injection
Vinj_p OUTP ota_p dc 0 ac 0
Vinj_n OUTN ota_n dc 0 ac 0
Iinj_p VSS  OUTP  dc 0 ac 0
Iinj_n VSS  OUTN  dc 0 ac 0

.options method=gear reltol=1e-4

.control
set worst_dm = 999
set worst_cm = 999
set headroom = 999

foreach range 0 1
  alterparam range4 = $range
  reset
  if $range = 0
    set gain = g1
  else
    set gain = g4
  end

  * headroom at both ends of the swing
  * A DC differential input puts OUTP - OUTN at +1 V, then -1 V, the 2 Vpp
  * full scale. The input is scaled once by the swing reached, because the
  * closed-loop gain falls a little short of 1 or 4.
  if $range = 0
    set input_full = 1.0
  else
    set input_full = 0.25
  end
  set range_least = 999
  foreach polarity 1 -1
    if $polarity = 1
      set extreme = "OUTP high"
    else
      set extreme = "OUTN high"
    end
    let input_diff = $polarity*$input_full
    set input_diff = "$&input_diff"
    foreach attempt 0 1
      let input_p = 1.65 + $input_diff/2
      let input_n = 1.65 - $input_diff/2
      alter vsrc_p dc = $&input_p
      alter vsrc_n dc = $&input_n
      op
      let output_diff = v(outp) - v(outn)
      let input_diff = $input_diff*$polarity/output_diff
      set input_diff = "$&input_diff"
    end
    let swing_error = abs(v(outp) - v(outn) - $polarity)
    let cm_error = abs((v(outp) + v(outn))/2 - v(vdd)/2)
    set swing_error = "$&swing_error"
    set cm_error = "$&cm_error"

    * Vds above the model's saturation voltage
    let least = 999
    set least_device = none
    foreach device xmtail xmsrc_n xmsrc_p xmcasp_n xmcasp_p
      let margin = abs(@n.xota.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xota.{$device}.nsg13_hv_pmos[vdss])
      if margin < least
        let least = margin
        set least_device = $device
      end
    end
    foreach device xmsink_n xmsink_p xmtrim_n xmtrim_p xmcasn_n xmcasn_p
      let margin = @n.xota.{$device}.nsg13_hv_nmos[vds] - @n.xota.{$device}.nsg13_hv_nmos[vdss]
      if margin < least
        let least = margin
        set least_device = $device
      end
    end
    set least = "$&least"
    let hold_p = v(outp)
    let hold_n = v(outn)
    let hold_c = v(cmc)
    set hold_p = "$&hold_p"
    set hold_n = "$&hold_n"
    set hold_c = "$&hold_c"

    * hold check
    * A failed operating point turns into a transient one without a word, so
    * the point is run on for 1 us and must not move.
    tran 2n 1u
    let last = length(time) - 1
    let drift = abs(v(outp)[last] - $hold_p)
    if abs(v(outn)[last] - $hold_n) > drift
      let drift = abs(v(outn)[last] - $hold_n)
    end
    if abs(v(cmc)[last] - $hold_c) > drift
      let drift = abs(v(cmc)[last] - $hold_c)
    end

    let least = $least
    if $swing_error > 0.01 or $cm_error > 0.05 or drift > 1e-3
      echo "headroom point not reached in $gain with $extreme: swing error $swing_error V, common-mode error $cm_error V, drift $&drift V"
      let least = -999
      set least_device = "an operating point that failed"
    end
    if least < $range_least
      set range_least = "$&least"
      set range_device = "$least_device with $extreme"
    end
    destroy all
  end
  alter vsrc_p dc = 1.65
  alter vsrc_n dc = 1.65
  echo "headroom_{$gain}_v = $range_least"
  echo "headroom in $gain limited by $range_device"
  let least = $range_least
  if least < $headroom
    set headroom = "$range_least"
  end

  foreach loop_index 0 1
    if $loop_index = 0
      set mode = dm
      set phase = 180
    else
      set mode = cm
      set phase = 0
    end

    * voltage injection
    alter vinj_p acmag = 1
    alter vinj_n acmag = 1
    alter vinj_n acphase = $phase
    alter iinj_p acmag = 0
    alter iinj_n acmag = 0
    ac dec 40 10 1g
    if $loop_index = 0
      let forward  = v(outp) - v(outn)
      let returned = v(ota_p) - v(ota_n)
    else
      let forward  = v(outp) + v(outn)
      let returned = v(ota_p) + v(ota_n)
    end
    let tv = -returned/forward
    set voltage_plot = $curplot

    * current injection
    alter vinj_p acmag = 0
    alter vinj_n acmag = 0
    alter iinj_p acmag = 1
    alter iinj_n acmag = 1
    alter iinj_n acphase = $phase
    ac dec 40 10 1g
    if $loop_index = 0
      let returned = -i(vinj_p) + i(vinj_n)
      let forward  = returned + 2
    else
      let returned = -i(vinj_p) - i(vinj_n)
      let forward  = returned + 2
    end
    let ti = -returned/forward

    * Middlebrook combination
    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let f = real(frequency)
    let points = length(f)

    * crossover and phase margin
    let crossing = -1
    let margin = -999
    let k = 0
    while k < points - 1
      if loop_db[k] >= 0 and loop_db[k+1] < 0
        let frac = loop_db[k]/(loop_db[k] - loop_db[k+1])
        let crossing = exp(ln(f[k]) + frac*(ln(f[k+1]) - ln(f[k])))
        let margin = 180 + loop_deg[k] + frac*(loop_deg[k+1] - loop_deg[k])
        break
      end
      let k = k + 1
    end

    * loop gain at 20 kHz
    let gain_20k = -999
    let k = 0
    while k < points - 1
      if f[k] <= 20e3 and f[k+1] > 20e3
        let frac = (ln(20e3) - ln(f[k]))/(ln(f[k+1]) - ln(f[k]))
        let gain_20k = loop_db[k] + frac*(loop_db[k+1] - loop_db[k])
        break
      end
      let k = k + 1
    end

    * no crossover, or positive feedback at low frequency
    if crossing < 0
      let margin = -999
    end
    if loop_deg[0] > 90 or loop_deg[0] < -90
      let margin = -999
    end
    echo "lg_{$mode}_{$gain}_20k_db = $&gain_20k"
    let crossing_mhz = crossing/1e6
    echo "ugf_{$mode}_{$gain}_mhz = $&crossing_mhz"
    echo "pm_{$mode}_{$gain}_deg = $&margin"

    if $loop_index = 0
      let worst = $worst_dm
      if margin < worst
        set worst_dm = "$&margin"
      end
    else
      let worst = $worst_cm
      if margin < worst
        set worst_cm = "$&margin"
      end
    end

    * A failed analysis then leaves no plot behind, so its figures read -999.
    destroy all
  end
end

echo "pm_dm_deg = $worst_dm"
echo "pm_cm_deg = $worst_cm"
echo "headroom_v = $headroom"
.endc

.end
