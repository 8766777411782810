* ------------------------------------------------------------------------------
* rail_clamp.spice    RC-triggered VDD to VSS clamp
* ------------------------------------------------------------------------------

.subckt rail_clamp VDD VSS

* transient detector
XRdet   VDD    detect VSS rppd         w=1u    l=84.5u b=9    $ 220 kOhm: 1.1 us with Cdet
XCdet   detect VSS        cap_cmim     w=57.7u l=57.7u        $ 5 pF

* driver chain
* The first inverter is skewed low. Near VDD of 0.75 V on a 10 us ramp the
* chain runs in subthreshold and this stage switches near half the supply, so
* only the strong NMOS keeps the clamp off there (ff devices, slow passives,
* kit mismatch).
XMp1    drive1 detect VDD VDD sg13_hv_pmos w=4u    l=0.5u ng=1
XMn1    drive1 detect VSS VSS sg13_hv_nmos w=60u   l=0.6u ng=6  $ 60 um: 6 uA worst of 100 mismatch samples on that ramp, 13.7 mA at 40 um
XMp2    drive2 drive1 VDD VDD sg13_hv_pmos w=24u   l=0.5u ng=2
XMn2    drive2 drive1 VSS VSS sg13_hv_nmos w=48u   l=0.6u ng=4
XMp3    gate   drive2 VDD VDD sg13_hv_pmos w=320u  l=0.5u ng=32 $ clamp gate of 13 pF up in 2 ns
XMn3    gate   drive2 VSS VSS sg13_hv_nmos w=80u   l=0.6u ng=8

* clamp
XMclamp VDD    gate   VSS VSS sg13_hv_nmos w=3500u l=0.6u ng=350 $ 3.5 mm: 11 nA at ff 3.6 V 85 C

.ends rail_clamp
