// ------------------------------------------------------------------------------
// nampadbuffer.va    behavioural model of the protected input
// ------------------------------------------------------------------------------
// One compiled file holds every block. model/nampadbuffer.spice connects them
// as the transistor top level does.

`include "disciplines.vams"
`include "constants.vams"

`include "esd_pad.va"
`include "rail_clamp.va"
`include "buffer.va"
