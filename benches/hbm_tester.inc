* ------------------------------------------------------------------------------
* hbm_tester.inc    HBM tester of the zap decks
* ------------------------------------------------------------------------------
* The 100 pF starts charged, so a deck that includes this tester runs its
* transient with uic; without it the capacitor starts empty and nothing is
* zapped. A floating pin is left at 1 TOhm.
*
* The earlier 1 ns step into an empty capacitor stopped ngspice on a time step
* too small in about one zap in sixty with the pads extracted, at 1.5 to 2 ns,
* as the substrate PNPs came on.

Czap    store 0     100p ic={kv*1000}
Lzap    store  coil  7.5u
Rzap_p  coil   INP  {pad == 1 ? 1.5k : 1e12}
Rzap_n  coil   INN  {pad == 2 ? 1.5k : 1e12}
Rret_ss VSS    0    {to_vdd == 1 || to_pad == 1 ? 1e12 : 1m}
Rret_dd VDD    0    {to_vdd == 1 && to_pad == 0 ? 1m : 1e12}
Rret_p  INP    0    {to_pad == 1 && pad == 2 ? 1m : 1e12}
Rret_n  INN    0    {to_pad == 1 && pad == 1 ? 1m : 1e12}
