* ------------------------------------------------------------------------------
* hbm_tester.inc    HBM tester of the zap decks
* ------------------------------------------------------------------------------
* A step into the uncharged 100 pF equals the charged capacitor of the model,
* and a floating pin is left at 1 TOhm.

Vzap    charge 0    pwl(0 0 1n {kv*1000})
Czap    charge store 100p
Lzap    store  coil  7.5u
Rzap_p  coil   INP  {pad == 1 ? 1.5k : 1e12}
Rzap_n  coil   INN  {pad == 2 ? 1.5k : 1e12}
Rret_ss VSS    0    {to_vdd == 1 || to_pad == 1 ? 1e12 : 1m}
Rret_dd VDD    0    {to_vdd == 1 && to_pad == 0 ? 1m : 1e12}
Rret_p  INP    0    {to_pad == 1 && pad == 2 ? 1m : 1e12}
Rret_n  INN    0    {to_pad == 1 && pad == 1 ? 1m : 1e12}
