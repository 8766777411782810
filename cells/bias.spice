* ------------------------------------------------------------------------------
* bias.spice    constant-gm reference, cascode biases and VOCM
* ------------------------------------------------------------------------------

.subckt bias VBP VBPC VBN VBNC VOCM VDD VSS

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
XMcore_n1     n1    n1   VSS   VSS sg13_hv_nmos w=4u   l=2u
XMcore_n2     pb    n1   nr    VSS sg13_hv_nmos w=16u  l=2u   ng=4  ; K = 4
XMcore_p1     n1    pb   VDD   VDD sg13_hv_pmos w=6u   l=2u
XMcore_p2     pb    pb   VDD   VDD sg13_hv_pmos w=6u   l=2u
XRcore        nr    VSS  VSS       rppd         w=1u   l=56u         ; 14.5 kOhm: 10 uA at tt

* start-up
* st sits high while the core carries no current and injects into n1. Once n1
* rises, XMstart_sense pulls st to VSS and the injector stays off.
XMstart_pull  st    VSS  VDD   VDD sg13_hv_pmos w=0.5u l=40u         ; about 1 uA
XMstart_sense st    n1   VSS   VSS sg13_hv_nmos w=4u   l=2u
XMstart_kick  pb    st   n1    VSS sg13_hv_nmos w=2u   l=1u

* ------------------------------------------------------------------------------
* Cascode biases
* ------------------------------------------------------------------------------
XMnc_src      VBNC  pb   VDD   VDD sg13_hv_pmos w=6u   l=2u
XMnc_diode    VBNC  VBNC VSS   VSS sg13_hv_nmos w=1u   l=5u          ; folding nodes 0.3 to 0.5 V above saturation
XMpc_sink     VBPC  n1   VSS   VSS sg13_hv_nmos w=4u   l=2u
XMpc_diode    VBPC  VBPC VDD   VDD sg13_hv_pmos w=1u   l=2u          ; sources 0.2 to 0.4 V above saturation

* ------------------------------------------------------------------------------
* Current-source biases
* ------------------------------------------------------------------------------
* Both references sit under a cascode like the OTA's, so their drains match
* the sinks and sources they mirror into.
XMn_src       VBN   pb   VDD   VDD sg13_hv_pmos w=12u  l=2u   ng=2  ; 20 uA
XMn_cas       VBN   VBNC n_mid VSS sg13_hv_nmos w=8u   l=0.6u
XMn_unit      n_mid VBN  VSS   VSS sg13_hv_nmos w=8u   l=2u          ; OTA NMOS unit
XMp_sink      VBP   n1   VSS   VSS sg13_hv_nmos w=8u   l=2u   ng=2  ; 20 uA
XMp_cas       VBP   VBPC p_mid VDD sg13_hv_pmos w=6u   l=0.5u
XMp_unit      p_mid VBP  VDD   VDD sg13_hv_pmos w=6u   l=1u          ; OTA PMOS unit

* ------------------------------------------------------------------------------
* VOCM divider
* ------------------------------------------------------------------------------
XRoc_top      VDD   VOCM VSS       rppd         w=0.5u l=320u b=1    ; 330 kOhm each, 5 uA at 3.3 V
XRoc_bot      VOCM  VSS  VSS       rppd         w=0.5u l=320u b=1
XCoc_top      VDD   VOCM           cap_cmim     w=40u  l=40u         ; 2.4 pF each side keeps VDD/2 on supply steps
XCoc_bot      VOCM  VSS            cap_cmim     w=40u  l=40u

.ends bias
