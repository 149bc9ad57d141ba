* ==============================================================================
* nouref_ea.spice: core loop error amplifier
* ==============================================================================

* OUT rises with INP - INN. The core loop needs GATE to rise when VB - VA
* rises, so the core ties INP to VB and INN to VA. INN sits on the diode side
* of the PMOS load and INP on its output side: the folded pair and the
* inverting second stage make two inversions.

.subckt nouref_ea VDD VSS INP INN OUT PB NB RESUME

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
xmt   tail  PB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=4   l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; two PB units, 0.95 uA
xmpn  folda INN   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=80  l=0.5 ad=11.6  as=11.6  pd=87.2  ps=87.2  nf=4 ; weak inversion, area for offset
xmpp  foldb INP   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=80  l=0.5 ad=11.6  as=11.6  pd=87.2  ps=87.2  nf=4 ; matched to xmpn

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
xmsa1 folda NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; long sink, low mismatch
xmsa2 folda NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmsb1 foldb NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmsb2 foldb NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmca  loada NC    folda VSS   sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; cascode, weak inversion
xmcb  first NC    foldb VSS   sky130_fd_pr__nfet_01v8     w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58

* cascode gate bias
xmpc  NC    PB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=2   l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   ; one PB unit
xmnc  NC    NC    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1   l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   ; weak diode lifts NC above the sinks' saturation

* ------------------------------------------------------------------------------
* PMOS mirror load
* ------------------------------------------------------------------------------
xmla  loada loada VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=8   ad=2.32  as=2.32  pd=16.58 ps=16.58  ; same density as xmp2, area for offset
xmlb  first loada VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=8   ad=2.32  as=2.32  pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Second stage on VDD
* ------------------------------------------------------------------------------
xmp2  OUT   first VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=32  l=8   ad=9.28  as=9.28  pd=64.58 ps=64.58  ; four load devices, 1.9 uA
xmn2a OUT   NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; four bias fingers, 1.9 uA
xmn2b OUT   NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmn2c OUT   NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmn2d OUT   NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58

* While the start-up is active, xmhold ties first to rep, the gate of a
* diode-connected copy of xmp2 that carries the current of xmn2. The second
* stage then sources what it sinks and leaves GATE to the start-up's sink, and
* first waits at its working level, so at release the EA takes over without
* slewing 7 pF. Holding first at VDD instead left xmn2 alone on GATE: its
* current grows with the core's, so GATE ran down to 0.4 V, and the EA then
* pulled it back at its slew rate while VREF overshot.
*
* The copy stays biased after release, so rep sits where first does and the
* low-VT switch has no drain-source voltage to leak through. With the copy
* switched off, rep rose to VDD and xmhold leaked 29 nA into first at ff,
* 125 C, enough to move the core current by 2 %.
xmhold first RESUME rep   VDD   sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58  ; low VT and wide: carries the Miller current at VSG = 0.85 V
xmrep  rep   rep    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=32  l=8   ad=9.28  as=9.28  pd=64.58 ps=64.58  ; as xmp2, so it sets xmp2's current
xmrna  rep   NB     VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; as xmn2a to xmn2d, 1.9 uA, twice the
xmrnb  rep   NB     VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; first stage's tail, so that stage moves
xmrnc  rep   NB     VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; xmp2's current by half at most
xmrnd  rep   NB     VSS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58

* Miller capacitor between the two VDD-referenced nodes
xcc   first zero  sky130_fd_pr__cap_mim_m3_1 w=60 l=60                                                ; 7 pF, crossover near 100 kHz
xrz1  zero  z1    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41                                    ; nulling resistor, eight units
xrz2  z1    z2    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz3  z2    z3    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz4  z3    z4    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz5  z4    z5    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz6  z5    z6    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz7  z6    z7    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz8  z7    OUT   VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41

.ends nouref_ea
