nampadbuffer model THD bench
* ------------------------------------------------------------------------------
* model_thd.sp    THD of the behavioural model, one range and frequency
* ------------------------------------------------------------------------------
* The model is compiled from model/nampadbuffer.va, and the runner loads it.

.param vdd       = 3.3
.param freq      = 20e3
.param g4        = 0

* full scale
* The source amplitude makes up the 1 kOhm divider into the 50 kOhm input and
* the closed-loop pole near 0.76 MHz, so the output stays close to 2 Vpp
* differential in both ranges up to 1 MHz.
.param gain      = {1 + 3 * g4}
.param bandwidth = 0.76e6
.param amp       = {0.5 / gain * (1k + 50k) / 50k * sqrt(1 + (freq / bandwidth)**2)}

* coherent window
* The step divides the period exactly, so the linearized record holds whole
* periods. Settling spans at least 50 us, some 200 closed-loop time constants.
.param samples   = 400
.param periods   = 4
.param tstep     = {1 / (freq * samples)}
.param settle    = {max(50u, 2 / freq)}
.param tstop     = {settle + periods / freq}

* supply and range pin
Vdd vdd    0  {vdd}
Vg4 g4_src 0  {g4 * vdd}
Rg4 g4_src g4 1k

* source in antiphase through 1 kOhm
Vsp src_p 0   dc 1.65 sin(1.65 {amp} {freq} 0 0 0)
Vsn src_n 0   dc 1.65 sin(1.65 {amp} {freq} 0 0 180)
Rsp src_p inp 1k
Rsn src_n inn 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* The whole model with the cards that make model fits at tt_3v30_27c. The
* pads' capacitance loads the 1 kOhm source at the top of the sweep, so the
* output there falls short of 2 Vpp; the record prints its amplitude.
.include build/model/cards_tt.inc
.include model/nampadbuffer.spice
Xdut inp inn outp outn g4 vdd 0 nampadbuffer_model

* ------------------------------------------------------------------------------
* Load and analysis
* ------------------------------------------------------------------------------
* ADC load
Clp outp 0 5p
Cln outn 0 5p

* Tighter tolerances shorten some steps, and linearize then interpolates them
* into harmonics near -105 dBc, above the model's own.
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran {tstep} {tstop} {settle} {tstep}

.save v(outp) v(outn)

.control
set num_threads=1
shell rm -f model_thd.dat
run
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata model_thd.dat vdiff vcm
.endc

.end
