* llatune_core: the buffer and its trim DAC, the block that is drawn and
* extracted. FB is a port so that it survives extraction for the probes; X (the Miller
* capacitor's inner node) and G11 (the replica's level) are nets of the core, brought out of the
* buffer as ports, so that the drawn core's labels keep them named for the cal bench's probes.

.subckt llatune_core VDD VSS INP OUT SENSE FB IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL NULLEN ARST VREFH
XBUF VDD VSS INP OUT SENSE FB IBIAS PB TP TN CAL NULLEN ARST X G11 VREFH VW llatune_buffer
XTD  VDD VSS PB TP TN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL VREFH llatune_trimdac
.ends llatune_core
