* ------------------------------------------------------------------------------
* gain_net.spice    switched rppd feedback, gain 1 or 4
* ------------------------------------------------------------------------------

.subckt gain_net PROT_P PROT_N SUM_P SUM_N OUTP OUTN G4 VDD VSS

* ------------------------------------------------------------------------------
* Input resistors
* ------------------------------------------------------------------------------
* Every unit is the same 2 um x 386 um rppd (about 50 kOhm), so the gain is a
* ratio of identical units.
XRinp PROT_P SUM_P VSS rppd w=2u l=386u    ; Ru: gain-1 load 100 kOhm differential
XRinn PROT_N SUM_N VSS rppd w=2u l=386u

* ------------------------------------------------------------------------------
* Feedback ladders
* ------------------------------------------------------------------------------
* Segment 1 sits at the summing node, segment 4 at the output.
XRfp1 SUM_P fbp1  VSS rppd w=2u l=386u
XRfp2 fbp1  fbp2  VSS rppd w=2u l=386u
XRfp3 fbp2  fbp3  VSS rppd w=2u l=386u
XRfp4 fbp3  OUTN  VSS rppd w=2u l=386u

XRfn1 SUM_N fbn1  VSS rppd w=2u l=386u
XRfn2 fbn1  fbn2  VSS rppd w=2u l=386u
XRfn3 fbn2  fbn3  VSS rppd w=2u l=386u
XRfn4 fbn3  OUTP  VSS rppd w=2u l=386u

* feedback capacitors
* Cf times Ru equals the input time constant, so the feedback zero is the
* same in both ranges and cancels the pole of Rf with the OTA input.
XCfp1 SUM_P fbp1 cap_cmim w=53u l=53u      ; 4.2 pF: OTA input capacitance per segment
XCfp2 fbp1  fbp2 cap_cmim w=53u l=53u
XCfp3 fbp2  fbp3 cap_cmim w=53u l=53u
XCfp4 fbp3  OUTN cap_cmim w=53u l=53u

XCfn1 SUM_N fbn1 cap_cmim w=53u l=53u
XCfn2 fbn1  fbn2 cap_cmim w=53u l=53u
XCfn3 fbn2  fbn3 cap_cmim w=53u l=53u
XCfn4 fbn3  OUTP cap_cmim w=53u l=53u

* ------------------------------------------------------------------------------
* Gain-1 switches
* ------------------------------------------------------------------------------
* Both ends sit at the virtual ground in gain 1, so the on-resistance adds a
* fixed gain error and no distortion.
XMswp_p SUM_P G4   fbp3 VDD sg13_hv_pmos w=50u l=0.5u ng=5    ; 50 um: Ron under 1 % of Ru at 1.6 V
XMswp_n SUM_P g4_b fbp3 VSS sg13_hv_nmos w=20u l=0.6u ng=2    ; 20 um: balances the PMOS feedthrough
XMswn_p SUM_N G4   fbn3 VDD sg13_hv_pmos w=50u l=0.5u ng=5
XMswn_n SUM_N g4_b fbn3 VSS sg13_hv_nmos w=20u l=0.6u ng=2

* ------------------------------------------------------------------------------
* G4 decode
* ------------------------------------------------------------------------------
XMinv_p g4_b G4 VDD VDD sg13_hv_pmos w=2u l=0.5u                  ; static pin, small
XMinv_n g4_b G4 VSS VSS sg13_hv_nmos w=1u l=0.6u

.ends gain_net
