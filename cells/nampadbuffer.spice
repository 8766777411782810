* ------------------------------------------------------------------------------
* nampadbuffer.spice    protected differential input, top level
* ------------------------------------------------------------------------------
* Leaf blocks are not included here: every deck includes them beside this file.

.subckt nampadbuffer INP INN OUTP OUTN G4 VDD VSS

* ESD bus estimate
* A top-metal bus of about 300 um between the pad cells and the rail clamp.
Rbus_vdd VDD vdd_pad 0.5
Rbus_vss VSS vss_pad 0.5

* input pads
Xpadp INP prot_p vdd_pad vss_pad esd_pad
Xpadn INN prot_n vdd_pad vss_pad esd_pad

* rail clamp
Xclamp VDD VSS rail_clamp

* buffer
Xgain prot_p prot_n sum_p sum_n OUTP OUTN G4 VDD VSS gain_net
Xota  sum_p sum_n OUTP OUTN cmc vbp vbpc vbn vbnc VDD VSS fd_ota
Xcmfb OUTP OUTN vocm cmc vbp vbpc vbn vbnc VDD VSS cmfb
Xbias vbp vbpc vbn vbnc vocm VDD VSS bias

.ends nampadbuffer
