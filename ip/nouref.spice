* ==============================================================================
* nouref.spice: NOUREF top level
* ==============================================================================

.subckt nouref VDD VSS VREF READY PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xcore  VDD VSS GATE GATE TOP PB RESUME PD SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0 nouref_core
xstart VDD VSS GATE RESUME SETTLED PD READY nouref_startup
xtrim  VDD VSS TOP TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 nouref_trim
xbuf   VDD VSS BUFIN VREF VREF PB SETTLED PD nouref_buf

* TOP settles through the ladder into this MIM in about 2 us, which smooths
* the dip in the core current that follows release at ff, 125 C, 1.62 V
xctop  TOP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* TAP filter
* The ladder passes the core's supply ripple, which peaks near 300 kHz, and
* the switch gates on VDD add their own, so the buffer takes TAP through a
* second pole near 100 kHz. Only the buffer's gate hangs on BUFIN, so the
* resistor carries no current and adds no offset. The core current charges
* the capacitor through the ladder, so it is kept small: 4 pF behind 0.37 Mohm
* stretched start-up at ss, -40 C to 50.6 us.
xrtap1 TAP     filter1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50    ; 0.37 Mohm a piece
xrtap2 filter1 filter2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
xrtap3 filter2 BUFIN   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50    ; 1.1 Mohm, 0.14 uV/rtHz
xctap  BUFIN   VSS     sky130_fd_pr__cap_mim_m3_1 w=26 l=26          ; about 1.4 pF, as the ladder's own

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
* The core's own wiring comes from its extracted layout. cwgate and cwres
* stand for the runs from the core's ports to the start-up, cwset for the
* run from the start-up to the buffer, cwin for the run from the TAP filter
* to the buffer, cwpd for the PD line to three blocks and cwrdy for READY's
* run to its pin.
cwgate GATE   VSS 10f
cwres  RESUME VSS 10f
cwset  SETTLED VSS 10f
cwtop  TOP  VSS 20f
cwtap  TAP  VSS 20f
cwin   BUFIN VSS 10f
cwpb   PB   VSS 30f
cwref  VREF VSS 50f
cwpd   PD   VSS 30f
cwrdy  READY VSS 10f

.ends nouref
