* ==============================================================================
* nouref_core.spice: Banba core, mirror, bias and error amplifier
* ==============================================================================

.include nouref_unit.spice
.include nouref_ea.spice

* ------------------------------------------------------------------------------
* Resistor strings
* ------------------------------------------------------------------------------

* R1 and R2: 198 units (12 x 16 + 4 + 2)
.subckt nouref_ctat a b sub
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
xs12 n11 n12 sub nouref_unit16
xs13 n12 n13 sub nouref_unit4
xr1  n13 n14 sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr2  n14 b   sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
.ends nouref_ctat

* R0: 25.5 units (16 + 4 + 4 + 1 + two in parallel)
.subckt nouref_ptat a b sub
xs1 a  n1 sub nouref_unit16
xs2 n1 n2 sub nouref_unit4
xs3 n2 n3 sub nouref_unit4
xr1 n3 n4 sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr2 n4 b  sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xr3 n4 b  sub sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
.ends nouref_ptat

* Degeneration for one mirror finger: 32 units, 68 kohm, about 0.1 V
.subckt nouref_degen a b sub
xs1 a  n1 sub nouref_unit16
xs2 n1 b  sub nouref_unit16
.ends nouref_degen

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.subckt nouref_core VDD VSS EAOUT GATE IOUT PB RESUME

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
xr1   VA    VSS   VSS   nouref_ctat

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
xr2   VB    VSS   VSS   nouref_ctat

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
