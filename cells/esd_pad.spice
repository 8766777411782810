* ------------------------------------------------------------------------------
* esd_pad.spice    gate-coupled input pad protection
* ------------------------------------------------------------------------------

.subckt esd_pad PAD PROT VDD VSS sw_et=0

* series resistor
* Self-heating is passed to Rs alone, because only Rs carries the whole zap.
XRs   PAD    PROT   VSS rppd         w=600u  l=5.5u  b=0  sw_et={sw_et} $ 2.5 Ohm, 2.2 mA/um at 2 kV, 4.4 mA/um at 4 kV

* pull-down to VSS
XMn   PROT   gate_n VSS VSS sg13_hv_nmos w=3000u l=0.6u ng=300 $ 3 mm: |V(PROT)| <= 4.5 V on a -2 kV zap, ss 85 C
XCcn  PROT   gate_n     cap_cmim     w=100u  l=100u          $ 15 pF
XRgn  gate_n VSS    VSS rppd         w=2u    l=54u   b=0     $ 7 kOhm: 120 ns with Cc and Cgs, 7 mV ripple

* pull-up to VDD
XMp   PROT   gate_p VDD VDD sg13_hv_pmos w=4000u l=0.5u ng=400 $ 4 mm: PROT-VDD under 5.3 V on a -2 kV zap to VDD, ss 85 C
XCcp  PROT   gate_p     cap_cmim     w=115u  l=115u          $ 20 pF
XRgp  gate_p VDD    VSS rppd         w=2u    l=39u   b=0     $ 5.1 kOhm: 120 ns with Cc and Cgs, 7 mV ripple

* gate clamps
* The kit's drain junctions turn linear above about 2 mA, so in simulation a
* zap is carried by channels alone. These devices hold each coupled gate near
* its own rail when the pad swings the other way, so XMn also conducts on a
* negative zap and XMp on a positive one.
XMnc  gate_n VSS    VSS VSS sg13_hv_nmos w=300u  l=0.6u ng=30  $ gate within 0.6 V of VSS at the -2 kV peak
XMpc  gate_p VDD    VDD VDD sg13_hv_pmos w=100u  l=0.5u ng=10

.ends esd_pad
