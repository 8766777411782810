* ------------------------------------------------------------------------------
* esd_pad.spice    gate-coupled input pad protection
* ------------------------------------------------------------------------------

.subckt esd_pad PAD PROT VDD VSS sw_et=0

* series resistor
* Self-heating is passed to Rs alone, because only Rs carries the whole zap.
XRs   PAD    PROT   VSS rppd         w=600u  l=5.5u  b=0  sw_et={sw_et} $ 2.5 Ohm, 2.2 mA/um at 2 kV, 4.4 mA/um at 4 kV

* Each MOS is m copies of one 10 um finger, as its drawn fingers extract. The
* kit's card gives a device of ng=900 about 1.6 times the channel current of
* 900 single fingers at 1.3 V of gate, so the ng form overstates the clamping.
* Each copy carries its share of the kit's shared-diffusion junctions.

* pull-down to VSS
* XMn is wide and lightly coupled. Both -2 kV zaps turn it on through its gate
* clamp, and at ss a millimetre of it adds 0.36 pF at the pad where a
* picofarad of coupling adds 1.1 pF.
XMn   PROT   gate_n VSS VSS sg13_hv_nmos w=10u l=0.6u m=900 $ 9 mm: V(PROT) 4.12 V on a +2 kV zap, ss 85 C, extracted
+ as=1.9033p ps=10.4029u ad=1.9p pd=10.38u
XCcn  PROT   gate_n     cap_cmim     w=45u   l=45u           $ 3 pF: the same zap, gate_n 1.18 V
XRgn  gate_n VSS    VSS rppd         w=2u    l=67u   b=0     $ 8.7 kOhm: 110 to 130 ns with the gate node, 3 mV ripple

* pull-up to VDD
* The drain's p+ to n-well junction is the emitter of the top level's
* substrate PNP, which carries its capacitance, its current into VDD and its
* collector path into the substrate. XMp's drain therefore carries none
* (layout/merge.py zeroes the drawn drain the same way).
XMp   PROT   gate_p VDD VDD sg13_hv_pmos w=10u l=0.5u m=600 $ 6 mm: 4.43 V across it on a -2 kV zap to VDD, ss 85 C, extracted
+ as=1.905p ps=10.4143u ad=0 pd=0
XCcp  PROT   gate_p     cap_cmim     w=63u   l=63u           $ 6 pF: the same zap, gate_p 2.04 V below VDD
XRgp  gate_p VDD    VSS rppd         w=2u    l=72u   b=0     $ 9.3 kOhm: 105 to 135 ns with the gate node, 5 mV ripple

* gate clamps
* The kit's drain junctions turn linear above about 2 mA, so in simulation a
* zap is carried by channels alone. These devices hold each coupled gate near
* its own rail when the pad swings the other way, so XMn also conducts on a
* negative zap and XMp on a positive one.
XMnc  gate_n VSS    VSS VSS sg13_hv_nmos w=10u   l=0.6u m=30 as=2p   ps=11.067u ad=1.9p pd=10.38u $ gate_n at most 0.62 V below VSS on a -2 kV zap, ss 85 C, extracted
XMpc  gate_p VDD    VDD VDD sg13_hv_pmos w=10u   l=0.5u m=10 as=2.2p ps=12.44u  ad=1.9p pd=10.38u $ gate_p at most 0.76 V above VDD on a +2 kV zap to VDD, ss -40 C, extracted

.ends esd_pad
