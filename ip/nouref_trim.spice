* ==============================================================================
* nouref_trim.spice: trim ladder and tap selector
* ==============================================================================

.include nouref_unit.spice
.include nouref_driver.spice

* ------------------------------------------------------------------------------
* Base section
* ------------------------------------------------------------------------------

* base section: 184 units (11 x 16 + 2 x 4)
.subckt nouref_trim_base a b sub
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
xs13 n12 b   sub nouref_unit4
.ends nouref_trim_base

* ------------------------------------------------------------------------------
* Two-way tap switch
* ------------------------------------------------------------------------------

* in1 when select is high, in0 when it is low
.subckt nouref_trim_switch out in0 in1 select select_bar sub well
xn0 out select_bar in0 sub  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum junction, least leakage
xp0 out select     in0 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; smallest lvt, least junction on the taps
xn1 out select     in1 sub  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 out select_bar in1 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nouref_trim_switch

* ------------------------------------------------------------------------------
* Trim ladder
* ------------------------------------------------------------------------------

.subckt nouref_trim VDD VSS TOP TAP T4 T3 T2 T1 T0

* bit drivers
xd4 VDD VSS T4 t4_bar t4_buf nouref_driver
xd3 VDD VSS T3 t3_bar t3_buf nouref_driver
xd2 VDD VSS T2 t2_bar t2_buf nouref_driver
xd1 VDD VSS T1 t1_bar t1_buf nouref_driver
xd0 VDD VSS T0 t0_bar t0_buf nouref_driver

* resistor string
* Tap c sits 184.5 + c units above VSS, and TOP is tap 31.
xrb   base184 VSS     VSS nouref_trim_base
xrh1  tap00   base184 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41  ; half unit, two in parallel
xrh2  tap00   base184 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt01 tap01   tap00   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41  ; one unit per code step
xrt02 tap02   tap01   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt03 tap03   tap02   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt04 tap04   tap03   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt05 tap05   tap04   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt06 tap06   tap05   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt07 tap07   tap06   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt08 tap08   tap07   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt09 tap09   tap08   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt10 tap10   tap09   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt11 tap11   tap10   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt12 tap12   tap11   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt13 tap13   tap12   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt14 tap14   tap13   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt15 tap15   tap14   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt16 tap16   tap15   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt17 tap17   tap16   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt18 tap18   tap17   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt19 tap19   tap18   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt20 tap20   tap19   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt21 tap21   tap20   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt22 tap22   tap21   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt23 tap23   tap22   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt24 tap24   tap23   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt25 tap25   tap24   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt26 tap26   tap25   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt27 tap27   tap26   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt28 tap28   tap27   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt29 tap29   tap28   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt30 tap30   tap29   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt31 TOP     tap30   VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41

* TOP filter
* The string and switch junctions add to the MIM. 26 x 26 um (1.4 pF) gives
* TOP a time constant of about 0.7 us at tt.
xcfilt TOP VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26  ; about 1.4 pF

* selector tree, T4 is the MSB
* The PMOS wells are tied to TOP, not VDD, so that they carry no supply ripple.
* The taps lie between 0.86 and 1.0 of TOP, so every p+ junction to the well is
* at zero or reverse bias. With the wells on VDD, PSRR at 1 MHz fell to 21 dB
* (ff_hot) in the first cut. The off PMOS gates sit at VDD and still couple
* some ripple into the well, which costs 2 to 3 dB of PSRR near 300 kHz.

* level 0, T0
xs0_00 sel1_00 tap00   tap01   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_01 sel1_01 tap02   tap03   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_02 sel1_02 tap04   tap05   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_03 sel1_03 tap06   tap07   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_04 sel1_04 tap08   tap09   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_05 sel1_05 tap10   tap11   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_06 sel1_06 tap12   tap13   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_07 sel1_07 tap14   tap15   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_08 sel1_08 tap16   tap17   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_09 sel1_09 tap18   tap19   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_10 sel1_10 tap20   tap21   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_11 sel1_11 tap22   tap23   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_12 sel1_12 tap24   tap25   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_13 sel1_13 tap26   tap27   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_14 sel1_14 tap28   tap29   t0_buf t0_bar VSS TOP nouref_trim_switch
xs0_15 sel1_15 tap30   TOP     t0_buf t0_bar VSS TOP nouref_trim_switch

* level 1, T1
xs1_00 sel2_00 sel1_00 sel1_01 t1_buf t1_bar VSS TOP nouref_trim_switch
xs1_01 sel2_01 sel1_02 sel1_03 t1_buf t1_bar VSS TOP nouref_trim_switch
xs1_02 sel2_02 sel1_04 sel1_05 t1_buf t1_bar VSS TOP nouref_trim_switch
xs1_03 sel2_03 sel1_06 sel1_07 t1_buf t1_bar VSS TOP nouref_trim_switch
xs1_04 sel2_04 sel1_08 sel1_09 t1_buf t1_bar VSS TOP nouref_trim_switch
xs1_05 sel2_05 sel1_10 sel1_11 t1_buf t1_bar VSS TOP nouref_trim_switch
xs1_06 sel2_06 sel1_12 sel1_13 t1_buf t1_bar VSS TOP nouref_trim_switch
xs1_07 sel2_07 sel1_14 sel1_15 t1_buf t1_bar VSS TOP nouref_trim_switch

* level 2, T2
xs2_00 sel3_00 sel2_00 sel2_01 t2_buf t2_bar VSS TOP nouref_trim_switch
xs2_01 sel3_01 sel2_02 sel2_03 t2_buf t2_bar VSS TOP nouref_trim_switch
xs2_02 sel3_02 sel2_04 sel2_05 t2_buf t2_bar VSS TOP nouref_trim_switch
xs2_03 sel3_03 sel2_06 sel2_07 t2_buf t2_bar VSS TOP nouref_trim_switch

* level 3, T3
xs3_00 sel4_00 sel3_00 sel3_01 t3_buf t3_bar VSS TOP nouref_trim_switch
xs3_01 sel4_01 sel3_02 sel3_03 t3_buf t3_bar VSS TOP nouref_trim_switch

* level 4, T4
xs4_00 TAP     sel4_00 sel4_01 t4_buf t4_bar VSS TOP nouref_trim_switch

.ends nouref_trim
