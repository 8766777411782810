* ------------------------------------------------------------------------------
* esd_pad.spice    gate-coupled input pad protection
* ------------------------------------------------------------------------------

.subckt esd_pad PAD PROT VDD VSS sw_et=0

* series resistor
* Self-heating is passed to Rs alone, because only Rs carries the whole zap.
XRs    PAD   PROT   VSS rppd         w=600u  l=5.5u  b=0    sw_et={sw_et} $ 2.5 Ohm, 2.2 mA/um at 2 kV, 4.4 at 4 kV

* pull-down to VSS
XMn    PROT  gate_n VSS VSS sg13_hv_nmos w=3000u l=0.6u ng=300 $ 3 mm: |V(PROT)| <= 4.5 V on a -2 kV zap, ss 85 C
XCcn   PROT  gate_n     cap_cmim     w=100u  l=100u          $ 15 pF: gate at 0.7 V(PROT) against Cgs
XRgn   gate_n VSS   VSS rppd         w=2u    l=40u   b=0     $ 5.2 kOhm: 130 ns with Cgs, 5 mV ripple at 20 kHz
XMnc   gate_n VSS   VSS VSS sg13_hv_nmos w=300u l=0.6u ng=30 $ gate held above -1 V on a negative zap

* pull-up to VDD
XMp    PROT  gate_p VDD VDD sg13_hv_pmos w=2000u l=0.5u ng=200 $ 2 mm: drain junction and substrate PNP carry the VDD share
XCcp   PROT  gate_p     cap_cmim     w=100u  l=100u          $ 15 pF
XRgp   gate_p VDD   VSS rppd         w=2u    l=50u   b=0     $ 6.5 kOhm: 130 ns with Cgs
XMpc   gate_p VDD   VDD VDD sg13_hv_pmos w=100u l=0.5u ng=10 $ gate held below VDD + 1 V on a positive zap

.ends esd_pad
