input: pad input capacitance, resistance and leakage
* ------------------------------------------------------------------------------
* input.sp    pad input impedance and protection leakage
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
.param fin=20k

* ------------------------------------------------------------------------------
* Supply and buffer
* ------------------------------------------------------------------------------
* Every source ramps with the supply for the transient and carries its final
* value as the DC value for the operating point of the .ac.
Vsupply VDD    0 dc {vdd} pwl(0 0 10u {vdd})
Vin     INP    0 dc {common} ac 1 pwl(0 0 10u {common})
Vsrc_n  src_n  0 dc {common} pwl(0 0 10u {common})
Rsrc_n  src_n  INN 1k
RG4     G4     0   10k
Cload_p OUTP   0   5p
Cload_n OUTN   0   5p

xdut INP INN OUTP OUTN G4 VDD 0 nampadbuffer

* ------------------------------------------------------------------------------
* Pad cell alone
* ------------------------------------------------------------------------------
* Leakage is read on a separate pad cell whose PROT carries only the pad
* devices, because in the buffer the 50 kOhm input resistor draws microamperes
* and a difference of two such currents cannot resolve picoamperes. The
* substrate PNP is the GCPMOS drain junction, so it stays as in the top level.
Vpad    pad    0 pwl(0 0 10u 0.65 40u 0.65 41u 1.65 80u 1.65 81u 2.65)
Xpad    pad prot VDD 0 esd_pad
XQsub   0   VDD  prot pnpMPA a=1140p p=6228u ac=7800p pc=810u

.csparam freq={fin}

.options method=gear reltol=1e-4
.save i(vpad) i(vin) v(outp) v(outn) v(vdd)

.control

* ------------------------------------------------------------------------------
* Leakage
* ------------------------------------------------------------------------------
tran 100n 120u 0 100n
if time[length(time) - 1] < 119.999u
  echo "input: transient stopped early"
  quit 1
end

let low = 1
let mid = 1
let high = 1
let settled_p = -1
let settled_n = -1
meas tran low avg i(vpad) from=30u to=40u
meas tran mid avg i(vpad) from=70u to=80u
meas tran high avg i(vpad) from=110u to=120u
meas tran settled_p avg v(outp) from=110u to=120u
meas tran settled_n avg v(outn) from=110u to=120u

* A window outside the run gives exactly 0 rather than keeping the old value.
let failed = 0
foreach value low mid high
  if $value = 1 or $value = 0
    let failed = 1
  end
end
if settled_p <= 0 or settled_n <= 0
  let failed = 1
end
if failed = 1
  echo "input: leakage measure failed"
  quit 1
end

* current into the pad
let low  = -low*1e9
let mid  = -mid*1e9
let high = -high*1e9
set leak_low  = "$&low"
set leak_mid  = "$&mid"
set leak_high = "$&high"
set settled_p = "$&settled_p"
set settled_n = "$&settled_n"
destroy all

* ------------------------------------------------------------------------------
* Input impedance
* ------------------------------------------------------------------------------
* The operating point must match the end of the transient, because a failed
* one turns into a transient one without a word.
op
let drift = abs(v(outp) - $settled_p)
if abs(v(outn) - $settled_n) > drift
  let drift = abs(v(outn) - $settled_n)
end
if drift > 1e-3
  echo "input: operating point lies $&drift V from the settled transient"
  quit 1
end
let common_error = abs((v(outp) + v(outn))/2 - v(vdd)/2)
if common_error > 0.05
  echo "input: output common mode $&common_error V from VDD/2"
  quit 1
end

* substrate PNP's share
* Its emitter junction from PROT to VDD is the GCPMOS drain junction, so the
* pad without the substrate estimate is the figure less this capacitance.
let substrate_pf = @q.xdut.xqsubp.qpnpmpa[cpi]*1e12
if substrate_pf <= 0
  echo "input: no emitter capacitance on the substrate PNP"
  quit 1
end
set substrate_pf = "$&substrate_pf"
destroy all

ac lin 11 15k 25k
let into_real = real(-i(vin))
let into_imag = imag(-i(vin))
let conductance = -1
let susceptance = -1
let freq = const.freq
meas ac conductance find into_real at=$&freq
meas ac susceptance find into_imag at=$&freq
if conductance <= 0 or susceptance <= 0
  echo "input: impedance measure failed"
  quit 1
end
let input_cap_pf   = susceptance/(2*pi*freq)*1e12
let input_res_kohm = 1/conductance/1e3

let input_cap_no_pnp_pf = input_cap_pf - $substrate_pf
echo "input_cap_pf = $&input_cap_pf"
echo "input_cap_no_pnp_pf = $&input_cap_no_pnp_pf"
echo "input_res_kohm = $&input_res_kohm"
echo "leak_low_na = $leak_low"
echo "leak_mid_na = $leak_mid"
echo "leak_high_na = $leak_high"
.endc

.end
