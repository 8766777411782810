* ------------------------------------------------------------------------------
* rail_clamp.spice    RC-triggered VDD to VSS clamp
* ------------------------------------------------------------------------------

.subckt rail_clamp VDD VSS

* transient detector
XRdet   VDD    detect VSS   rppd         w=1u    l=84.5u b=9    $ 220 kOhm: 1.1 us with Cdet
XCdet   detect VSS          cap_cmim     w=57.7u l=57.7u        $ 5 pF

* hold timer
* The follower charges hold to the peak of VDD less one threshold while the
* detector fires, and is cut off when VDD falls again. A zap arms it to about
* 1 V. A 10 us ramp fires the detector only below 0.75 V of VDD, which leaves
* hold within 0.1 V of VSS.
XMarm   VDD    drive1 hold  VSS sg13_hv_nmos w=2u    l=0.6u        $ hold to 0.9 V within 50 ns of a 2 kV zap
XChold  hold   VSS          cap_cmim     w=36.5u l=36.5u        $ 2 pF
XRhold  hold   VSS    VSS   rppd         w=0.5u  l=72.3u b=19   $ 750 kOhm: 1.5 us with Chold; 0.4 us re-triggered

* driver chain
* The first inverter is skewed low. Near VDD of 0.75 V on a 10 us ramp the
* chain runs in subthreshold and this stage switches near half the supply, so
* only the strong NMOS keeps the clamp off there (ff devices, slow passives,
* kit mismatch).
XMp1    drive1 detect VDD   VDD sg13_hv_pmos w=4u    l=0.5u ng=1
XMn1    drive1 detect VSS   VSS sg13_hv_nmos w=60u   l=0.6u ng=6  $ 60 um: under 6 uA on 100 mismatch samples of that ramp, 13.7 mA at 40 um

* The second stage is a NOR of drive1 and hold. After the detector lets go it
* keeps the clamp on while hold stays within a threshold of the falling rail,
* so the clamp discharges the zap through to its tail. On a powered rail hold
* sits a threshold or more below VDD and the stage acts as an inverter.
XMp2h   stack  hold   VDD   VDD sg13_hv_pmos w=48u   l=0.5u ng=4  $ 48 um: the stack keeps two thirds of the pull-up of XMp2 alone
XMp2    drive2 drive1 stack VDD sg13_hv_pmos w=24u   l=0.5u ng=2  $ 24 um: at 48 um one of 100 ramp mismatch samples drew 3.9 mA
XMn2    drive2 drive1 VSS   VSS sg13_hv_nmos w=48u   l=0.6u ng=4
XMn2h   drive2 hold   VSS   VSS sg13_hv_nmos w=4u    l=0.6u       $ 4 um: holds drive2 low against XMp2h in subthreshold
XMp3    gate   drive2 VDD   VDD sg13_hv_pmos w=320u  l=0.5u ng=32 $ clamp gate of 13 pF up in 2 ns
XMn3    gate   drive2 VSS   VSS sg13_hv_nmos w=80u   l=0.6u ng=8

* clamp
XMclamp VDD    gate   VSS   VSS sg13_hv_nmos w=3500u l=0.6u ng=350 $ 3.5 mm: 11 nA at ff 3.6 V 85 C

.ends rail_clamp
