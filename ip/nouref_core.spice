* ==============================================================================
* nouref_core.spice: Banba core, mirror, bias and error amplifier
* ==============================================================================

.include nouref_unit.spice
.include nouref_driver.spice
.include nouref_ea.spice

* ------------------------------------------------------------------------------
* Resistor strings
* ------------------------------------------------------------------------------

* R1 and R2: 183 fixed units (11 x 16 + 4 + 3) over the slope segments
* R1 = R2 = 199 + s units for slope code s. The block-run model of the first
* cut (R0 25.5, R1 198) put the least box drift at tt at R1 = 201 to 202
* units, but R1 alone would have lowered VREF at code 16 by 1.3 %, so R0 and
* R1 were scaled together by 0.99. The drift bench on the drawn core then
* gave 5.9, 7.6 and 14.2 ppm/C at tt for 199, 200 and 201 units, and 199 is
* kept (13.4 at ss_cold, 16.2 at ff_hot).
.subckt nouref_ctat a b sub g16 g8 g4 g2 g1
xs1  a   n1  sub nouref_unit16
xs2  n1  n2  sub nouref_unit16
xs3  n2  n3  sub nouref_unit16
xs4  n3  n4  sub nouref_unit16
xs5  n4  n5  sub nouref_unit16
xs6  n5  n6  sub nouref_unit16
xs7  n6  n7  sub nouref_unit16
xs8  n7  n8  sub nouref_unit16
xs9  n8  n9  sub nouref_unit16
xs10 n9  n10 sub nouref_unit16
xs11 n10 n11 sub nouref_unit16
xs12 n11 n12 sub nouref_unit4
xr1  n12 n13 sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr2  n13 n14 sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr3  n14 m16 sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41

* slope segments at the VSS end, each shorted by its switch
xg16 m16 m8  sub nouref_unit16
xg8a m8  m8b sub nouref_unit4
xg8b m8b m4  sub nouref_unit4
xg4  m4  m2  sub nouref_unit4
xg2a m2  m2b sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xg2b m2b m1  sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xg1  m1  b   sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xw16 m16 g16 m8  sub nouref_slope_switch
xw8  m8  g8  m4  sub nouref_slope_switch
xw4  m4  g4  m2  sub nouref_slope_switch
xw2  m2  g2  m1  sub nouref_slope_switch
xw1  m1  g1  b   sub nouref_slope_switch
.ends nouref_ctat

* Slope switch, six fingers
* On-resistance is highest against the unit at ss, 1.62 V, 125 C with the
* resistors low, where one unit is about 1.40 kohm: 60 um gives about 19 ohm
* there (1.3 % of a unit). Off at ff, 1.98 V, 125 C a switch passes about
* 20 pA along its channel, but its junctions draw up to 0.55 nA to VSS, 2.1 nA
* from a string's five, 0.1 % of the string current.
.subckt nouref_slope_switch a g b sub
xma a g b sub sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; short channel, least on-resistance
xmb a g b sub sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; six of 10 in place of two of 30 keep the drawn row 13 um tall
xmc a g b sub sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd a g b sub sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme a g b sub sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf a g b sub sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends nouref_slope_switch

* R0: 25.25 units (16 + 4 + 4 + 1 + four in parallel)
.subckt nouref_ptat a b sub
xs1 a  n1 sub nouref_unit16
xs2 n1 n2 sub nouref_unit4
xs3 n2 n3 sub nouref_unit4
xr1 n3 n4 sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr2 n4 b  sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr3 n4 b  sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr4 n4 b  sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr5 n4 b  sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
.ends nouref_ptat

* Degeneration for one mirror finger: 32 units, 68 kohm, about 0.1 V
.subckt nouref_degen a b sub
xs1 a  n1 sub nouref_unit16
xs2 n1 b  sub nouref_unit16
.ends nouref_degen

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.subckt nouref_core VDD VSS EAOUT GATE IOUT PB RESUME PD SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0

* slope bit drivers
* Code s in two's complement: the 16-unit segment is shorted while SLOPE4 is
* high, each lower segment while its bit is low, so R1 = R2 = 199 + s units.
xd4 VDD VSS SLOPE4 s4_bar s4_buf nouref_driver
xd3 VDD VSS SLOPE3 s3_bar s3_buf nouref_driver
xd2 VDD VSS SLOPE2 s2_bar s2_buf nouref_driver
xd1 VDD VSS SLOPE1 s1_bar s1_buf nouref_driver
xd0 VDD VSS SLOPE0 s0_bar s0_buf nouref_driver

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* With GATE at VDD no branch carries current. NB and NS at VSS keep the EA's
* sinks, tail and second stage off, and det at VSS arms the PB boost, so that
* the core leaves power-down as it leaves a supply ramp. None of these nodes
* has a driver that fights its switch once GATE is at VDD.
xdpd  VDD   VSS   PD    pd_bar pd_buf nouref_driver
xmpdg GATE  pd_bar VDD  VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off: 8 pA into GATE at ff, 1.98 V, 125 C
xmpdp PB    pd_bar VDD  VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; charges xcpb in well under 1 us
xmpdn NB    pd_buf VSS  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate loads only on NB
xmpds NS    pd_buf VSS  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate loads only on NS
xmpdd det   pd_buf VSS  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; xmdet is off with PB at VDD
xmpdo IOUT  pd_buf VSS  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; empties TOP, so a short pulse wakes as a long one

* mirror: one finger is 1.43 uA through 32 units
xrs1  VDD   s1    VSS   nouref_unit16                                                                 ; two fingers share half a degeneration
xm1a  VA    GATE  s1    VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; long finger, matched mirror
xm1b  VA    GATE  s1    VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs2  VDD   s2    VSS   nouref_unit16
xm2a  VB    GATE  s2    VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b  VB    GATE  s2    VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs3  VDD   s3    VSS   nouref_degen
xm3   IOUT  GATE  s3    VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; output, one finger (m = 0.5)
xrs4  VDD   s4    VSS   nouref_degen
xm4   NB    GATE  s4    VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; bias copy, one finger
xrs5  VDD   s5    VSS   nouref_degen
xm5   NS    GATE  s5    VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; EA sink bias, one finger

* GATE held to VDD at high frequency
xmcg  VDD   GATE  VDD   VDD   sky130_fd_pr__pfet_01v8     w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; about 0.9 pF, swamps ground-side wiring

* branch A: Q1 with R1
xq1   VSS   VSS   VA    sky130_fd_pr__pnp_05v5_W0p68L0p68
xr1   VA    VSS   VSS   s4_buf s3_bar s2_bar s1_bar s0_bar nouref_ctat

* branch B: eight Q2 units under R0, with R2
xr0   VB    e2    VSS   nouref_ptat
xq2a  VSS   VSS   e2    sky130_fd_pr__pnp_05v5_W0p68L0p68                                              ; eight instances, eight mismatch draws
xq2b  VSS   VSS   e2    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2c  VSS   VSS   e2    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2d  VSS   VSS   e2    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2e  VSS   VSS   e2    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2f  VSS   VSS   e2    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2g  VSS   VSS   e2    sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2h  VSS   VSS   e2    sky130_fd_pr__pnp_05v5_W0p68L0p68
xr2   VB    VSS   VSS   s4_buf s3_bar s2_bar s1_bar s0_bar nouref_ctat

* Supply edges reach VA and VB through the mirror and the wiring, and the
* diodes rectify the spikes: ten 100 mV pulses walked VREF by 0.71 mV on the
* drawn core at ss, -40 C. A MIM to VSS on each node cuts the spikes. Equal
* caps keep the branches matched. By hand, R0 with 2 pF puts VB's pole near
* 1.5 MHz.
xcva  VA    VSS   sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                            ; about 2 pF, walk under 0.1 mV at ss, -40 C
xcvb  VB    VSS   sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                            ; matched to xcva

* ------------------------------------------------------------------------------
* Bias branch: NB and PB follow the core current
* ------------------------------------------------------------------------------
xmnb1 NB    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; three fingers, 0.48 uA each
xmnb2 NB    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb3 NB    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp  PB    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; one finger
xmpb  PB    PB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; PB unit, 0.48 uA

* PB settling at power-up. Until the core current flows, xcpb holds PB at
* VDD, and one NB finger alone took 3.5 us at ss, -40 C to pull it down by
* a VSG; meanwhile the EA's tail and the buffer had no current. xmdet, two PB
* units against one NB finger, holds det low only while PB sits more than
* about 30 mV above its settled level; then detb is high and xmbsw lets four
* more NB fingers pull on PB. Settled, det sits near VDD and xmbsw is off.
* Before NB carries current, xmdet's drain junction coupled det up with the
* supply ramp, so the boost stayed off until after release; xmcd holds det
* down against that.
xmdet det   PB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; two PB units, twice xmdn when settled
xmdn  det   NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; one NB finger, 0.48 uA
xmcd  VSS   det   VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gate capacitor, keeps det low on the ramp
xmiva detb  det   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter, drives one gate
xmivb detb  det   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; off when det sits near VDD
xmbsw PB    detb  boost VSS   sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; NMOS switch, on down to PB of a few 100 mV
xmbka boost NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; four NB fingers, 1.9 uA while active
xmbkb boost NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbkc boost NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbkd boost NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PB held to VDD at high frequency. The extracted core put about 45 fF of
* ground-side wiring on PB, and PSRR at 1 MHz fell to 24.8 dB at ss_cold. A
* MIM, because a PMOS capacitor at the 0.6 V of VDD - PB sits below threshold
* at ss, -40 C and gave a third of its area's worth.
xcpb  PB    VDD   sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                    ; about 2 pF

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
xea   VDD   VSS   VB    VA    EAOUT PB    NB    NS    RESUME nouref_ea

.ends nouref_core
