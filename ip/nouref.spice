* ==============================================================================
* nouref.spice: NOUREF top level
* ==============================================================================

.subckt nouref VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xcore  VDD VSS GATE GATE TOP PB RESUME nouref_core
xstart VDD VSS GATE RESUME SETTLED nouref_startup
xtrim  VDD VSS TOP TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nouref_trim
xbuf   VDD VSS TAP VREF VREF PB SETTLED nouref_buf

* TOP settles through the ladder into this MIM in about 2 us, which smooths
* the dip in the core current that follows release at ff, 125 C, 1.62 V
xctop  TOP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
* The core's own wiring comes from its extracted layout. cwgate and cwres
* stand for the runs from the core's ports to the start-up, cwset for the
* run from the start-up to the buffer.
cwgate GATE   VSS 10f
cwres  RESUME VSS 10f
cwset  SETTLED VSS 10f
cwtop  TOP  VSS 20f
cwtap  TAP  VSS 20f
cwpb   PB   VSS 30f
cwref  VREF VSS 50f

.ends nouref
