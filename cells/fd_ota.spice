* ------------------------------------------------------------------------------
* fd_ota.spice    folded-cascode OTA, PMOS input pair
* ------------------------------------------------------------------------------

.subckt fd_ota SUM_P SUM_N OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
XMtail   tail   VBP   VDD    VDD  sg13_hv_pmos w=360u  l=1u   ng=24  ; 600 uA, 30 units of the 12 um reference
XMinp    fold_n SUM_P tail   tail sg13_hv_pmos w=1200u l=1u   ng=48  ; 300 uA, 3.2 to 4.0 mS: 44 dB loop gain in gain 1
XMinn    fold_p SUM_N tail   tail sg13_hv_pmos w=1200u l=1u   ng=48

* folding sinks
* Three quarters of each sink sits on VBN, the rest on CMC, so the common-mode
* loop moves only the trim leg and CMC stays a low-impedance mirror gate.
XMsink_n fold_n VBN   VSS    VSS  sg13_hv_nmos w=128u  l=2u   ng=8   ; 320 uA, 16 units, L 2 um for output resistance and flicker noise
XMsink_p fold_p VBN   VSS    VSS  sg13_hv_nmos w=128u  l=2u   ng=8
XMtrim_n fold_n CMC   VSS    VSS  sg13_hv_nmos w=40u   l=2u   ng=4   ; 100 uA nominal, 5 units
XMtrim_p fold_p CMC   VSS    VSS  sg13_hv_nmos w=40u   l=2u   ng=4

* ------------------------------------------------------------------------------
* Output branches
* ------------------------------------------------------------------------------
XMcasn_n OUTN   VBNC  fold_n VSS  sg13_hv_nmos w=96u   l=0.6u ng=8   ; 120 uA, 0.75 uA/sq for a low saturation voltage
XMcasn_p OUTP   VBNC  fold_p VSS  sg13_hv_nmos w=96u   l=0.6u ng=8
XMcasp_n OUTN   VBPC  src_n  VDD  sg13_hv_pmos w=72u   l=0.5u ng=8   ; 0.83 uA/sq
XMcasp_p OUTP   VBPC  src_p  VDD  sg13_hv_pmos w=72u   l=0.5u ng=8
XMsrc_n  src_n  VBP   VDD    VDD  sg13_hv_pmos w=72u   l=1u   ng=8   ; 120 uA, 6 units
XMsrc_p  src_p  VBP   VDD    VDD  sg13_hv_pmos w=72u   l=1u   ng=8

.ends fd_ota
