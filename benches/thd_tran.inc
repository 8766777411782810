* ------------------------------------------------------------------------------
* thd_tran.inc    transient settings shared by the THD benches
* ------------------------------------------------------------------------------

* coherent window
* The step divides the period exactly, so the linearized record holds whole
* periods and needs no window.
.param fsig    = 20k
.param tstep   = 25n
.param settle  = 100u
.param periods = 4
.param tstop   = {settle + periods / fsig}

* integration
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran {tstep} {tstop} {settle} {tstep}
