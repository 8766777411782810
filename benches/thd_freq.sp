nampadbuffer THD against frequency
* ------------------------------------------------------------------------------
* thd_freq.sp    THD of the transistor circuit, one range and frequency
* ------------------------------------------------------------------------------

.include cells/esd_pad.spice
.include cells/rail_clamp.spice
.include cells/gain_net.spice
.include cells/fd_ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/nampadbuffer.spice

.param vdd  = 3.3
.param freq = 20e3
.param g4   = 0

* supply and range pin
Vdd vdd    0  {vdd}
Vg4 g4_src 0  {g4 * vdd}
Rg4 g4_src g4 1k

* device under test
Xdut inp inn outp outn g4 vdd 0 nampadbuffer

* source, load and record
.include benches/thd_sweep.inc

.end
