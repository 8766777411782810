nampadbuffer model THD bench
* ------------------------------------------------------------------------------
* model_thd.sp    THD of the behavioural model, one range and frequency
* ------------------------------------------------------------------------------
* The model is compiled from model/nampadbuffer.va, and the runner loads it.

.param vdd  = 3.3
.param freq = 20e3
.param g4   = 0

* supply and range pin
Vdd vdd    0  {vdd}
Vg4 g4_src 0  {g4 * vdd}
Rg4 g4_src g4 1k

* device under test
* The whole model with the cards that make model fits at tt_3v30_27c. The
* pads' capacitance loads the 1 kOhm source at the top of the sweep, so the
* output there falls short of 2 Vpp; the record prints its amplitude.
.include build/model/cards_tt.inc
.include model/nampadbuffer.spice
Xdut inp inn outp outn g4 vdd 0 nampadbuffer_model

* source, load and record
.include benches/thd_sweep.inc

.end
