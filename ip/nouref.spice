* ==============================================================================
* nouref.spice: NOUREF top level
* ==============================================================================

.subckt nouref VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xcore  VDD VSS GATE GATE TOP PB nouref_core
xstart VDD VSS GATE nouref_startup
xtrim  VDD VSS TOP TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nouref_trim
xbuf   VDD VSS TAP VREF VREF PB nouref_buf

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwgate GATE VSS 30f
cwtop  TOP  VSS 20f
cwtap  TAP  VSS 20f
cwpb   PB   VSS 30f
cwref  VREF VSS 50f

.ends nouref
