* ------------------------------------------------------------------------------
* nampadbuffer.spice    behavioural model, top level
* ------------------------------------------------------------------------------
* The model cards esd_pad_fit, rail_clamp_fit and buffer_fit come from the
* model bench's fit. The bus estimate is the transistor top level's.

.subckt nampadbuffer_model INP INN OUTP OUTN G4 VDD VSS

* ESD bus estimate
Rbus_vdd VDD vdd_pad 0.5
Rbus_vss VSS vss_pad 0.5

* input pads
Npadp INP prot_p vdd_pad vss_pad esd_pad_fit
Npadn INN prot_n vdd_pad vss_pad esd_pad_fit

* rail clamp
Nclamp VDD VSS rail_clamp_fit

* buffer
Nbuffer prot_p prot_n OUTP OUTN G4 VDD VSS buffer_fit

.ends nampadbuffer_model
