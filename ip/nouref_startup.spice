* ==============================================================================
* nouref_startup.spice: self-releasing start-up on GATE
* ==============================================================================

.include nouref_unit.spice
.include nouref_driver.spice

.subckt nouref_startup VDD VSS GATE RESUME SETTLED PD READY

* ------------------------------------------------------------------------------
* Sense: a copy of one core branch into the threshold resistor
* ------------------------------------------------------------------------------
xrss  VDD   source VSS   nouref_unit16                                                          ; same degeneration as a core branch
xms1a sense GATE  source VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=8  ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two core fingers
xms1b sense GATE  source VDD   sky130_fd_pr__pfet_01v8_lvt w=4    l=8  ad=1.16 as=1.16 pd=8.58 ps=8.58

* 120 units set the release current, which scales with 1/R as the core
* current does. While the start-up is active xmsh shorts 40 more units, so
* release lifts the sense voltage by a third and the start-up re-arms only
* after the core current falls by a quarter.
xrt1  sense t1    VSS   nouref_unit16
xrt2  t1    t2    VSS   nouref_unit16
xrt3  t2    t3    VSS   nouref_unit16
xrt4  t3    t4    VSS   nouref_unit16
xrt5  t4    t5    VSS   nouref_unit16
xrt6  t5    t6    VSS   nouref_unit16
xrt7  t6    t7    VSS   nouref_unit16
xrt8  t7    t8    VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt9  t8    t9    VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt10 t9    t10   VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt11 t10   t11   VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt12 t11   t12   VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt13 t12   t13   VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt14 t13   t14   VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrt15 t14   hold  VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrh1  hold  h1    VSS   nouref_unit16
xrh2  h1    h2    VSS   nouref_unit16
xrh3  h2    h3    VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrh4  h3    h4    VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrh5  h4    h5    VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrh6  h5    h6    VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrh7  h6    h7    VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrh8  h7    h8    VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrh9  h8    h9    VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41
xrh10 h9    VSS   VSS   sky130_fd_pr__res_xhigh_po w=1.41 l=1.41

* ------------------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------------------

* trip, RESUME, state and xmsh close a positive-feedback loop, so the
* start-up is either fully active or fully released and never rests between.
* A start-up that could rest half on (the first cut's single threshold stage)
* closed a fast loop GATE, sense, kick, GATE that oscillated near 5 MHz at ff,
* -40 C, 1.98 V and held VREF near 390 mV.
xms2  trip   sense  VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=2   ad=0.15 as=0.15 pd=1.58  ps=1.58  ; narrow threshold device
xms3a trip   VSS    pull   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42  ; always-on pull-up, about 0.5 uA
xms3b pull   VSS    VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42
xmi1n RESUME trip   VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42  ; long, no shoot-through worth counting
xmi1p RESUME trip   VDD    VDD   sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  ; also drives xmhold and the kick legs
xmi2n state  RESUME VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42  ; drives one gate only
xmi2p state  RESUME VDD    VDD   sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  ; as xmi1p, no leakage worth counting when hot
xmsh  hold   state  VSS    VSS   sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  ; a few kohm against 85 kohm when on

* Power-down holds the trigger active, so every release starts from the
* state of a supply ramp however short the pulse.
xdpd  VDD    VSS    PD     pd_bar pd_buf nouref_driver
xmpdt trip   pd_bar VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42  ; beats xms2 while sense decays

* estimated wire loads; without them the trigger's edges were fast enough to
* stop the solver at ss, -40 C in a trial of this loop
cwtrip  trip  VSS 5f
cwstate state VSS 5f

* ------------------------------------------------------------------------------
* Injection
* ------------------------------------------------------------------------------

* RESUME low also holds the EA's first stage at a copy of its working level
* inside the core, where the EA's second stage sources what it sinks, so
* GATE answers to the sink alone and the EA takes over at release without
* slewing its Miller capacitor.
*
* The kick node ramps both ways at about 0.5 uA into 1 pF, so the sink grows
* over 2 us and fades over 2 us while the core's diode nodes settle. xms5
* limits the sink to a few uA, so GATE falls slowly enough that the sense
* copy releases near the working current and the Miller capacitor's
* displacement current stays within what the copy in the EA absorbs.
xmkpa kick   RESUME kpull  VDD   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42  ; weak, slow rise
xmkpb kpull  RESUME kpd    VDD   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42
xmkpd kpd    pd_buf VDD    VDD   sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  ; opens the pull-up in power-down, strong beside xmkpb
xmkna kick   RESUME kdown  VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42  ; weak, slow fall (a regular nfet of 0.42/20 stops ngspice at ss, -40 C)
xmknb kdown  RESUME VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42
xmkcl kick   pd_buf VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42  ; kick clamp, no current with the pull-up open
xck   kick   VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                  ; about 1 pF
xms5  GATE   VDD    klim   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42  ; current limit, lvt as xmkna
xms4  klim   kick   VSS    VSS   sky130_fd_pr__nfet_01v8     w=8    l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 ; off at VGS = 0, with xms5 it draws 0.23 nA from GATE at ff, 125 C

* ------------------------------------------------------------------------------
* Buffer release
* ------------------------------------------------------------------------------

* SETTLED rises over about 2 us once RESUME is high and falls at once when it
* goes low, so the buffer's output stage is let go only after a release that
* holds. With the buffer on RESUME itself, a re-arm at -40 C after VREF had
* begun to rise pulled VREF back to 0 V (by up to 154 mV over 30 mismatch
* samples at ff, -40 C, 1.98 V).
xmdpa SETTLED state  dpull  VDD   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42  ; weak, slow rise
xmdpb dpull  state  VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42
xmdn  SETTLED state  VSS    VSS   sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  ; fast fall
xcd   SETTLED VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                  ; about 1 pF

* ------------------------------------------------------------------------------
* Ready flag
* ------------------------------------------------------------------------------
* A twentieth of a core branch charges the MIM from the moment SETTLED rises, so
* the delay scales with the capacitor over the core current, as the core's
* settling after release does. An RC of the same units spread 2.2 to 1
* between ss_cold and ff_hot, where the settling spreads 1.7 to 1, and no
* value fitted READY's window at both. xmrca and xmrcb have a twentieth of a
* mirror finger's W/L and twenty times its 32 units.
*
* The copy's 0.3 pF of gate hangs on GATE, so the MIM goes to VDD: with it
* to VSS, GATE saw the copy's channel as a ground-side load, and the walk
* under a train of supply pulses rose from 0.096 to 0.130 mV at ss_cold.
* The timer is the same either way, as only rdel moves.
xrrs1 VDD    rrs1   VSS   sky130_fd_pr__res_xhigh_po  w=0.35 l=46                                            ; 0.34 Mohm a piece, 640 units in all
xrrs2 rrs1   rrs2   VSS   sky130_fd_pr__res_xhigh_po  w=0.35 l=46
xrrs3 rrs2   rrs3   VSS   sky130_fd_pr__res_xhigh_po  w=0.35 l=46
xrrs4 rrs3   rsrc   VSS   sky130_fd_pr__res_xhigh_po  w=0.35 l=46
xmrca rmid   GATE   rsrc   VDD   sky130_fd_pr__pfet_01v8_lvt w=1    l=20  ad=0.29 as=0.29 pd=2.58  ps=2.58  ; two in series, a twentieth of a finger's W/L, 70 nA
xmrcb rdel   GATE   rmid   VDD   sky130_fd_pr__pfet_01v8_lvt w=1    l=20  ad=0.29 as=0.29 pd=2.58  ps=2.58  ; the kit's lvt model stops at l = 20
xcrd  rdel   VDD    sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                                  ; about 2 pF

* Only the rise is timed: rdel is emptied at once while SETTLED is low or PD
* is high, and xmrfb latches it high once READY has risen, so that a supply
* edge at the crossing can't make READY chatter. A re-arm in a supply dip
* comes at 0.8 V, where the regular devices of SETTLED's path barely
* conduct at ss, -40 C, so RESUME and trip also drive READY's fall directly
* through lvt devices.
xmsbn sbar   SETTLED VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.12 as=0.12 pd=1.42  ps=1.42  ; long, SETTLED rises slowly
xmsbp sbar   SETTLED VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=4   ad=0.24 as=0.24 pd=1.98  ps=1.98  ; twice xmsbn, threshold near mid-rail
xmre1 rdel   sbar   VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42  ; empties rdel in 0.1 us
xmre2 rdel   pd_buf VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42  ; as xmre1
xmre3 rdel   trip   VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  ; on at 0.8 V
xmrfb rdel   rdb    VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.42 l=4   ad=0.12 as=0.12 pd=1.42  ps=1.42  ; weak, the emptying NMOS wins
xmrin rdb    rdel   VSS    VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.12 as=0.12 pd=1.42  ps=1.42  ; long, small crowbar on the slow input
xmrip rdb    rdel   VDD    VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=4   ad=0.24 as=0.24 pd=1.98  ps=1.98  ; sets the threshold with xmrin
xmrup rdb    RESUME VDD    VDD   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  ; on at 0.8 V when RESUME falls
xmron READY  rdb    VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  ; lvt, drives 1 pF in a few ns
xmrop READY  rdb    VDD    VDD   sky130_fd_pr__pfet_01v8     w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58  ; twice xmron for even edges

.ends nouref_startup
