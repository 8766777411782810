* ------------------------------------------------------------------------------
* nampadbuffer.spice    protected differential input, top level
* ------------------------------------------------------------------------------
* Leaf blocks are not included here: every deck includes them beside this file.

.subckt nampadbuffer INP INN OUTP OUTN G4 VDD VSS rs_et=0

* ESD bus estimate
* A top-metal bus of about 300 um between the pad cells and the rail clamp.
Rbus_vdd VDD vdd_pad 0.5
Rbus_vss VSS vss_pad 0.5

* input pads
Xpadp INP prot_p vdd_pad vss_pad esd_pad sw_et={rs_et}
Xpadn INN prot_n vdd_pad vss_pad esd_pad sw_et={rs_et}

* substrate estimate
* The GCPMOS drain in its n-well is a vertical PNP that the MOS model lacks:
* emitter at the drain's area and perimeter, collector at the n-well's. The
* emitter follows the kit's drain formula for 600 fingers of 10 um, W z2 / 2
* and (W / ng + z2) ng, and the n-well takes 1.3 um^2 and 0.135 um of
* perimeter for each um of width.
XQsubp vss_pad vdd_pad prot_p pnpMPA a=1140p p=6228u ac=7800p pc=810u $ GCPMOS 6 mm
XQsubn vss_pad vdd_pad prot_n pnpMPA a=1140p p=6228u ac=7800p pc=810u $ GCPMOS 6 mm

* route estimates outside the pad cells
* The pad cell's own wiring comes with its extraction. These routes, bond pad
* to cell and PROT to the buffer, lie outside it and stay.
XCwire_inp   INP    vss_pad cap_cmim w=14.1u l=14.1u $ 300 fF: bond pad to the pad cell
XCwire_inn   INN    vss_pad cap_cmim w=14.1u l=14.1u $ 300 fF
XCwire_protp prot_p vss_pad cap_cmim w=11.5u l=11.5u $ 200 fF: PROT to the buffer
XCwire_protn prot_n vss_pad cap_cmim w=11.5u l=11.5u $ 200 fF

* rail clamp
Xclamp VDD VSS rail_clamp

* buffer
Xgain prot_p prot_n sum_p sum_n OUTP OUTN G4 VDD VSS gain_net
Xota  sum_p sum_n OUTP OUTN cmc vbp vbpc vbn vbnc VDD VSS fd_ota
Xcmfb OUTP OUTN vocm cmc vbp VDD VSS cmfb
Xbias vbp vbpc vbn vbnc vocm VDD VSS bias

* buffer wire load estimate
XCwire_sump sum_p VSS cap_cmim w=5.8u l=5.8u  $ 50 fF: summing node beside the OTA
XCwire_sumn sum_n VSS cap_cmim w=5.8u l=5.8u  $ 50 fF
XCwire_outp OUTP  VSS cap_cmim w=10u  l=10u   $ 150 fF: output route to the cell edge
XCwire_outn OUTN  VSS cap_cmim w=10u  l=10u   $ 150 fF

.ends nampadbuffer
