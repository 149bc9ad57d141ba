* ==============================================================================
* nouref_ea.spice: core loop error amplifier
* ==============================================================================

* OUT rises with INP - INN. The core loop needs GATE to rise when VB - VA
* rises, so the core ties INP to VB and INN to VA. INN sits on the diode side
* of the PMOS load and INP on its output side: the folded pair and the
* inverting second stage make two inversions.

* The sink strings use the unit strings of nouref_unit.spice, which the core
* includes ahead of this file.

.subckt nouref_ea VDD VSS INP INN OUT PB NB NS RESUME

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
xrt1  VDD   rt1   VSS   nouref_unit16                                                                      ; 32 units, 65 mV at 0.95 uA
xrt2  rt1   st    VSS   nouref_unit16
xmt   tail  PT    st    VDD   sky130_fd_pr__pfet_01v8_lvt w=16  l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  ; long and degenerated, copies xmtd
xmpn  folda INN   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=23.2  as=23.2  pd=174.4 ps=174.4 nf=8 ; weak inversion, twice the area of 80/0.5 halves the 1/f power
xmpp  foldb INP   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=23.2  as=23.2  pd=174.4 ps=174.4 nf=8 ; matched to xmpn

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
* Undegenerated, the sinks gave 80 % of the output noise power, 1/f and
* thermal alike, because their gm was 1.6 times the pair's. The 64 units
* under each side put gm times R near 2, so the sinks' own noise power falls
* tenfold and the string's thermal noise takes its place.
xmsa1 folda NS    sa    VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; long sink, low mismatch
xmsa2 folda NS    sa    VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmsb1 foldb NS    sb    VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmsb2 foldb NS    sb    VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xrsa1 sa    sa1   VSS   nouref_unit16                                                                      ; 64 units, 136 kohm, 0.13 V at 0.96 uA
xrsa2 sa1   sa2   VSS   nouref_unit16
xrsa3 sa2   sa3   VSS   nouref_unit16
xrsa4 sa3   VSS   VSS   nouref_unit16
xrsb1 sb    sb1   VSS   nouref_unit16                                                                      ; matched to xrsa
xrsb2 sb1   sb2   VSS   nouref_unit16
xrsb3 sb2   sb3   VSS   nouref_unit16
xrsb4 sb3   VSS   VSS   nouref_unit16

* At ff, 1.98 V, 125 C the pair has 92 mV across it, 33 mV above VDSAT, so
* its output conductance sets the folding node and passes the cascodes' gate
* noise to the output. Hence the cascodes' area.
xmca  loada NC    folda VSS   sky130_fd_pr__nfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58  ; weak inversion, eight times the area of 4/1 for 1/f
xmcb  first NC    foldb VSS   sky130_fd_pr__nfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Sink and cascode gate bias
* ------------------------------------------------------------------------------
* NS takes the 1.43 uA of a core mirror finger, so the sinks come up with the
* core current. Fed from a PB unit they waited for PB at ss, -40 C, the
* folding nodes rose to 1.5 V meanwhile, and their fall after release pulled
* the core current under the re-arm level.
*
* The 16 units at the foot of xmns's string also carry xmnc, so 38 units drop
* what a side's 64 drop at two fingers, and NC rises by half the sinks' drop.
* With xmnc on the full drop the pair was left 0.11 V at ff, 125 C and the
* cascodes' 1/f noise doubled.
xmns1 NS    NS    sns   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; three sink fingers, 0.48 uA each
xmns2 NS    NS    sns   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xmns3 NS    NS    sns   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xrsn1 sns   sn1   VSS   nouref_unit16                                                                      ; 22 units for xmns alone
xrsn2 sn1   sn2   VSS   nouref_unit4
xrsn3 sn2   sn3   VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrsn4 sn3   snc   VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrsn5 snc   VSS   VSS   nouref_unit16                                                                      ; 16 units shared with xmnc
xmpc  NC    PB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=2   l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   ; one PB unit
xmnc  NC    NC    snc   VSS   sky130_fd_pr__nfet_01v8     w=1   l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58   ; weak diode lifts NC above the sinks' saturation

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* The tail takes the current of a replica of one folding side, so tail and
* sinks keep their ratio as VDD moves, and so does a mismatched EA's offset.
* Fed from PB, the tail rose by 24 %/V at ss, -40 C (xmt at 4/2 on 0.36 V,
* and the NB finger under PB), and the worst mismatch sample lost 12 dB of
* PSRR at DC.
xmtsa stc   NS    stn   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; as xmsa1 and xmsa2
xmtsb stc   NS    stn   VSS   sky130_fd_pr__nfet_01v8     w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xrtn1 stn   stn1  VSS   nouref_unit16                                                                      ; as xrsa
xrtn2 stn1  stn2  VSS   nouref_unit16
xrtn3 stn2  stn3  VSS   nouref_unit16
xrtn4 stn3  VSS   VSS   nouref_unit16
xmtc  PT    NC    stc   VSS   sky130_fd_pr__nfet_01v8     w=32  l=2   ad=9.28  as=9.28  pd=64.58 ps=64.58  ; twice xmca at twice its current, holds stc at the folding level
xrtp1 VDD   rtp1  VSS   nouref_unit16                                                                      ; as xrt
xrtp2 rtp1  stp   VSS   nouref_unit16
xmtd  PT    PT    stp   VDD   sky130_fd_pr__pfet_01v8_lvt w=16  l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  ; as xmt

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
* The 2 pF on VA and on VB put two poles into the core loop, estimated by
* hand near 1.5 and 8 MHz, and with 7 pF here the drawn core kept 42.7
* degrees at tt.
xcc   first zero  sky130_fd_pr__cap_mim_m3_1 w=75 l=75                                                ; 11 pF, crossover 61 to 73 kHz
xrz1  zero  z1    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41                                    ; nulling resistor, eight units
xrz2  z1    z2    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz3  z2    z3    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz4  z3    z4    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz5  z4    z5    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz6  z5    z6    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz7  z6    z7    VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41
xrz8  z7    OUT   VSS   sky130_fd_pr__res_xhigh_po  w=1.41 l=1.41

.ends nouref_ea
