* ------------------------------------------------------------------------------
* bias.spice    reference current, cascode biases and VOCM
* ------------------------------------------------------------------------------

.subckt bias VBP VBPC VBN VBNC VOCM VDD VSS

* ------------------------------------------------------------------------------
* Reference core
* ------------------------------------------------------------------------------
* PTAT loop: XMptat_a and XMptat_b carry equal currents, so their sources sit
* at the same voltage and XRptat drops VT ln 8.
XMptat_a      g1     g1     e1     VSS    sg13_hv_nmos w=20u  l=2u   ng=4   ; weak inversion, L 2 um for matching
XMptat_b      ptat_p g1     e2     VSS    sg13_hv_nmos w=20u  l=2u   ng=4
XMptat_pa     g1     ptat_p VDD    VDD    sg13_hv_pmos w=12u  l=4u          ; L 4 um: equal currents at any supply
XMptat_pb     ptat_p ptat_p VDD    VDD    sg13_hv_pmos w=12u  l=4u          ; as XMptat_pa
XRptat        e2     e2r    VSS           rppd         w=1u   l=81u         ; 21 kOhm: 2.7 uA PTAT at 27 C
XQptat_a      VSS    VSS    e1            pnpMPA       a=2p   p=6u   ac=7.524p pc=11.16u ; unit emitter, 1 against 8
XQptat_b1     VSS    VSS    e2r           pnpMPA       a=2p   p=6u   ac=7.524p pc=11.16u
XQptat_b2     VSS    VSS    e2r           pnpMPA       a=2p   p=6u   ac=7.524p pc=11.16u
XQptat_b3     VSS    VSS    e2r           pnpMPA       a=2p   p=6u   ac=7.524p pc=11.16u
XQptat_b4     VSS    VSS    e2r           pnpMPA       a=2p   p=6u   ac=7.524p pc=11.16u
XQptat_b5     VSS    VSS    e2r           pnpMPA       a=2p   p=6u   ac=7.524p pc=11.16u
XQptat_b6     VSS    VSS    e2r           pnpMPA       a=2p   p=6u   ac=7.524p pc=11.16u
XQptat_b7     VSS    VSS    e2r           pnpMPA       a=2p   p=6u   ac=7.524p pc=11.16u
XQptat_b8     VSS    VSS    e2r           pnpMPA       a=2p   p=6u   ac=7.524p pc=11.16u

* CTAT branch
* XMctat runs at the density of XMptat_a, so its source copies the emitter
* voltage of XQptat_a onto XRctat.
XMctat        ctat_p g1     e3     VSS    sg13_hv_nmos w=55u  l=2u   ng=11  ; 11 fingers against 4: 7.3 uA against 2.7 uA
XMctat_p      ctat_p ctat_p VDD    VDD    sg13_hv_pmos w=12u  l=4u          ; L 4 um as the PTAT references
XRctat        e3     VSS    VSS           rppd         w=1u   l=207u b=1    ; 107 kOhm: Veb/R cancels the PTAT slope

* start-up
* st stays low while the PTAT loop is off, so XMstart_kick feeds g1. Once the
* PTAT copy in XMstart_sense exceeds the pull-down, st rises to VDD and the
* injector stays off. The CTAT branch alone must not release it.
XMstart_pull  st     VDD    VSS    VSS    sg13_hv_nmos w=0.3u l=200u        ; about 0.5 uA
XMstart_sense st     ptat_p VDD    VDD    sg13_hv_pmos w=12u  l=4u          ; PTAT copy
XMstart_kick  g1     st     VDD    VDD    sg13_hv_pmos w=0.5u l=4u          ; tens of uA at most into g1

* sum of PTAT and CTAT
XMsum_ptat    n1     ptat_p VDD    VDD    sg13_hv_pmos w=12u  l=4u          ; 2.7 uA
XMsum_ctat    n1     ctat_p VDD    VDD    sg13_hv_pmos w=12u  l=4u          ; 7.3 uA
XMsum_diode   n1     n1     VSS    VSS    sg13_hv_nmos w=8u   l=4u          ; 10 uA, the NMOS reference, L 4 um against drain-voltage errors

* ------------------------------------------------------------------------------
* Current-source biases
* ------------------------------------------------------------------------------
* Both references sit under a cascode at the OTA's cascode current density, so
* their drains match the sinks and sources they mirror into. The PMOS feeds
* copy the PTAT and CTAT diodes directly, so VBN sees no more mirror stages
* than VBP.
XMn_src_ptat  VBN    ptat_p VDD    VDD    sg13_hv_pmos w=24u  l=4u   ng=2   ; 5.4 uA
XMn_src_ctat  VBN    ctat_p VDD    VDD    sg13_hv_pmos w=24u  l=4u   ng=2   ; 14.6 uA
XMn_cas       VBN    VBNC   n_mid  VSS    sg13_hv_nmos w=16u  l=0.6u ng=2   ; 0.75 uA/sq as XMcasn
XMn_unit      n_mid  VBN    VSS    VSS    sg13_hv_nmos w=8u   l=2u          ; OTA NMOS unit
XMp_sink      VBP    n1     VSS    VSS    sg13_hv_nmos w=16u  l=4u   ng=2   ; 20 uA
XMp_cas       VBP    VBPC   p_mid  VDD    sg13_hv_pmos w=12u  l=0.5u ng=2   ; 0.83 uA/sq as XMcasp
XMp_unit      p_mid  VBP    VDD    VDD    sg13_hv_pmos w=12u  l=1u   ng=2   ; OTA PMOS unit

* ------------------------------------------------------------------------------
* Cascode biases
* ------------------------------------------------------------------------------
* Each diode has its cascode's length at several times its density. The sink
* or source under an OTA cascode then sees the diode's extra overdrive, which
* tracks its own saturation voltage, plus the drop across XRnc or XRpc. That
* drop is a fixed voltage, because the current through it comes from rppd of
* the same sheet.
XMnc_src_ptat VBNC   ptat_p VDD    VDD    sg13_hv_pmos w=12u  l=4u          ; 2.7 uA
XMnc_src_ctat VBNC   ctat_p VDD    VDD    sg13_hv_pmos w=12u  l=4u          ; 7.3 uA
XMnc_diode    VBNC   VBNC   nc_mid VSS    sg13_hv_nmos w=0.6u l=0.6u        ; 10 uA/sq against 0.75 in XMcasn
XRnc          nc_mid VSS    VSS           rppd         w=1u   l=124u        ; 32 kOhm: sinks 0.2 V or more above saturation at full swing
XMpc_sink     VBPC   n1     VSS    VSS    sg13_hv_nmos w=8u   l=4u          ; 10 uA
XMpc_diode    VBPC   VBPC   pc_mid VDD    sg13_hv_pmos w=1u   l=0.5u        ; 5 uA/sq against 0.83 in XMcasp
XRpc          VDD    pc_mid VSS           rppd         w=1u   l=104u        ; 27 kOhm: sources 0.2 V or more above saturation at full swing

* ------------------------------------------------------------------------------
* VOCM divider
* ------------------------------------------------------------------------------
XRoc_top      VDD    VOCM   VSS           rppd         w=0.5u l=320u b=1    ; 330 kOhm each, 5 uA at 3.3 V
XRoc_bot      VOCM   VSS    VSS           rppd         w=0.5u l=320u b=1
XCoc_top      VDD    VOCM                 cap_cmim     w=40u  l=40u         ; 2.4 pF each side keeps VDD/2 on supply steps
XCoc_bot      VOCM   VSS                  cap_cmim     w=40u  l=40u

.ends bias
