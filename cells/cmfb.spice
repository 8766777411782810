* ------------------------------------------------------------------------------
* cmfb.spice    output common-mode sense and error amplifier
* ------------------------------------------------------------------------------

.subckt cmfb OUTP OUTN VOCM CMC VBP VDD VSS

* ------------------------------------------------------------------------------
* Common-mode sense
* ------------------------------------------------------------------------------
XRcm_p OUTP sense VSS rppd     w=0.5u l=584u b=3  ; 1.2 MOhm: 1.08 MOhm with fast passives
XRcm_n OUTN sense VSS rppd     w=0.5u l=584u b=3
XCcm_p OUTP sense     cap_cmim w=18u  l=18u       ; 0.5 pF: sense divider flat beyond 300 kHz
XCcm_n OUTN sense     cap_cmim w=18u  l=18u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
XMtail       tail  VBP   VDD  VDD  sg13_hv_pmos w=24u l=1u ng=4  ; 40 uA, 2 units
XMsense      other sense tail tail sg13_hv_pmos w=60u l=1u ng=4  ; 60 um: output common mode within 15 mV of VOCM
XMref        CMC   VOCM  tail tail sg13_hv_pmos w=60u l=1u ng=4

* diode loads
* CMC is the gate of the OTA trim legs, 10 units against this one.
XMload_cmc   CMC   CMC   VSS  VSS  sg13_hv_nmos w=8u  l=2u
XMload_other other other VSS  VSS  sg13_hv_nmos w=8u  l=2u

.ends cmfb
