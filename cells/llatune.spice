* llatune: the analog top of the tuning DAC, its blocks joined. The start-up trim logic
* (rtl/llatune_cal.sv) sits outside it and drives LD, TRIM, CAL, NULLEN, ARST and CMPCLK.
*
* LD9..LD0 set the ladder (from llatune_cal: 512 during trim, then D); VLAD is the buffer's
* INP. SENSE is the top of the feedback divider: the user joins it to OUT at the load.
* FB, the divider's tap, is a named net for the probes (the offset is V(VLAD) - V(FB)).
* The comparator reads OUT against VREFH (its INP = OUT, INN = VREFH): CMPOUT = 1 when OUT is
* above VREFH at the rising CMPCLK. The bias sinks IBIAS from the buffer's diode, the one
* owner of the bias current (design review R5).

.subckt llatune VDD VSS VREFH VREFL OUT SENSE LD9 LD8 LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL NULLEN ARST CMPCLK CMPOUT
XLAD  VDD VSS VREFH VREFL LD9 LD8 LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 VLAD llatune_ladder
XCORE VDD VSS VLAD OUT SENSE FB IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL NULLEN ARST VREFH llatune_core
XCMP  VDD VSS OUT VREFH CMPCLK CMPOUT llatune_comparator
XBIAS VDD VSS IBIAS llatune_bias
CWLAD VLAD VSS 50f   $ wire: ladder output to the buffer's input pair
.ends llatune
