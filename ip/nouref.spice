* ==============================================================================
* nouref.spice: NOUREF top level
* ==============================================================================

.subckt nouref VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xcore  VDD VSS GATE GATE TOP PB RESUME nouref_core
xstart VDD VSS GATE RESUME nouref_startup
xtrim  VDD VSS TOP TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nouref_trim
xbuf   VDD VSS TAP VREF VREF PB nouref_buf

* TOP rises with the ladder and this MIM, about 4 us, so that the buffer,
* which wakes with PB as the core current arrives, follows TAP in its linear
* range rather than slewing 15 uA into the DAC's capacitance and overshooting
xctop  TOP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
* The core's own wiring comes from its extracted layout. cwgate and cwres
* stand for the runs from the core's ports to the start-up.
cwgate GATE   VSS 10f
cwres  RESUME VSS 10f
cwtop  TOP  VSS 20f
cwtap  TAP  VSS 20f
cwpb   PB   VSS 30f
cwref  VREF VSS 50f

.ends nouref
