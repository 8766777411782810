* ------------------------------------------------------------------------------
* thd_sweep.inc    THD record at one frequency, shared by two decks
* ------------------------------------------------------------------------------
* The deck sets vdd, freq and g4, drives VDD and G4 and places the device
* between inp, inn, outp and outn.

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

* source in antiphase through 1 kOhm
Vsp src_p 0   dc 1.65 sin(1.65 {amp} {freq} 0 0 0)
Vsn src_n 0   dc 1.65 sin(1.65 {amp} {freq} 0 0 180)
Rsp src_p inp 1k
Rsn src_n inn 1k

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
shell rm -f thd_sweep.dat
run
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata thd_sweep.dat vdiff vcm
.endc
