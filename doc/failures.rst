=========================
NOUREF design failures
=========================

Each design failure met while building the design is listed with its cause
and its fix. Figures name the run that showed them. Runs named scratch were
single ngspice decks made from the runner's netlist copy of that corner.

1. Core
=======

1.1 Zero-TC ratio
-----------------

The plan's starting ratio R1/R0 of 8.7 (23 and 200 units) gave a VREF that
rose 164 ppm/C (box) with an ideal error amplifier and the body coefficient
restored (scratch sweep, tt, seven temperatures). Cause: the PTAT term was too
large for the diode current as it really runs on this kit. Fix: the ratio was
swept in whole units of R1; 178 over 23 gave 8 ppm/C, and the final core uses
198 over 25.5 units (ratio 7.76), which also centres VREF on 0.600 V.

1.2 Systematic EA offset at ff, 125 C
-------------------------------------

With a wide, short second-stage PMOS (16/1) under a long mirror load (4/8),
VA - VB was 6 mV at ff_hot and VREF read 5 % low. Cause: the two devices ran at
different current densities, so the load's output device sat at 0.24 V of VSD
against 0.5 V on its diode. Fix: the second stage is four load devices of the
same size, so the first stage sits at the diode's voltage (offset under
0.1 mV at every corner).

1.3 Offset spread from the input pairs
--------------------------------------

With 20/0.5 pairs in the EA and the buffer, six mismatch samples at tt gave EA
offsets from -3.8 to +5.9 mV, buffer offsets up to 10 mV, and one trim sample
read 11.7 % high at code 16 (signoff sim trim --samples 2, tt). Fix: the EA
pair is 80/0.5 (four fingers) with an 8/8 load, and the buffer pair is 40/1.
The same six samples then spread from -2.4 to +2.1 %.

1.4 Core loop margin after the offset fix
-----------------------------------------

The larger load and second stage put 45 deg of margin at ff_hot (scratch loop
run). Fix: the Miller capacitor went from 3.2 to 7 pF and the nulling resistor
from four to eight units, for 55 to 64 deg at 100 kHz.

2. Start-up
===========

2.1 Relaxation with a hard kick
-------------------------------

A 10/2 NMOS sink driven by a single threshold inverter made the whole circuit
oscillate near 2 MHz at tt (GATE swinging 0.8 to 1.5 V). Cause: the Miller
capacitor holds GATE to VDD at high frequency, so a fast kick drags the first
stage with it and the second stage fights back. The core overshoots, the sense
drops below the threshold and the sink comes back. Fix: the kick node ramps on
1 pF from a 0.5 uA pull-up, so the sink grows slowly.

2.2 Stuck in the dead zone at ss, -40 C
---------------------------------------

At ss_cold the core stopped at VA = 0.685 V with the start-up half on. While
the diodes are off VA equals VB exactly (open-loop GATE sweep), so the EA's own
offset decides the direction there, and the soft threshold left the sink too
weak to push through. Three changes that did not help are kept here: a
sharpened threshold (two inverters) and hysteresis made the core relax in and
out at tt and ss_cold; a deliberate 20 % skew of the EA pair sent tt into a
false high-voltage state and moved ff_hot 9 %; a stronger 8/2 sink alone still
stuck. Fix: the threshold device was narrowed to 0.5/2, so the sink stays fully
on until the core is past the dead zone. With the final sizes the startup
bench settles in 19.7 to 33.8 us over the three corners (CI run of commit
0d75e61), and in 28.7 to 46.5 us over 30 mismatch samples at ss_cold
(make startup-mismatch).

2.3 False operating point at power-up
-------------------------------------

A transient that began with its own operating point at VDD = 0 started from a
false solution of the res_xhigh_po string (TOP at -0.82 V at ss_cold). Fix: the
power-up benches start from zero with uic.

2.4 Weak pull-up device out of the model's range
------------------------------------------------

A pfet_01v8 of 0.42/20 stopped ngspice at ss (Pclm negative in the model card).
Fix: the always-on pull-up uses two pfet_01v8_lvt of 0.42/20 in series.

2.5 Oscillation at power-up at ff, -40 C, 1.98 V
------------------------------------------------

At ff, -40 C, 1.98 V with resistors and capacitors low (inside the specified
ranges, not a locked corner) the first cut never reached its operating point.
VREF sat near 383 mV for the whole run, and an operating point of the same
netlist found the right point (600.5 mV). The waveforms showed no second DC
state but a limit cycle near 5.3 MHz: GATE swung 1.05 to 1.24 V, VA 0.46 to
0.85 V, the sense node 0.33 to 0.79 V and the kick node 0.62 to 0.73 V (scratch
transient, 50 us). That scratch run lacked ngspice's hsa compatibility mode,
which signoff sets, but signoff sim startup at the same corner gave the same
389 mV, and a review run in hsa mode showed the same cycle. Cause: the start-up closed a fast local loop of its own,
GATE to the sense mirror, the threshold device with its current-source
pull-up, the kick node and the sink back to GATE. Its gain is near 1000
wherever the kick node rests between its rails, and its hysteresis device,
driven by the kick node itself, never switched. At the locked corners the same
cycle was the plateau near 400 mV before the core escaped.

Two attempts did not hold. A Schmitt trigger with a fast release let the core
reach 0.85 V on VA and then collapse back to zero current within 1 us, and
a slow release made it cycle between the two every few microseconds (scratch
transients at the same corner). In both the EA's PMOS second stage had been
driven fully on while the sink pulled GATE down, because the Miller capacitor
drags the first stage with GATE. At release it pulled GATE back to VDD, and in
the dead zone, where VB lags VA as the current falls, the EA kept it there.

Fix: the threshold is a Schmitt trigger (trip, RESUME, state and the
hysteresis device form a positive-feedback loop), the kick node ramps both
ways at about 0.5 uA into 1 pF, and RESUME, low while the start-up is active,
also holds the EA's first stage at VDD through a switch inside the core. The
EA's second stage is then off while the sink works, and at release the EA
takes over from the side of more current. At that corner VREF now overshoots
to 685 mV and settles at 600 mV by 11 us (scratch transient); section 2.7
gives the shape at the locked corners. The
start-up bench settles in 18.3 us at ss_cold, and in 19.0 and 17.8 us with
the EA pair skewed by 8 mV each way (signoff sim crossings startup,
startup_skew_up and startup_skew_down). The corner stays as a row of
signoff/crossings.toml.

2.6 Weak pull-down out of the model's range
-------------------------------------------

The kick node's weak pull-down, first two nfet_01v8 of 0.42/20 in series,
stopped every transient at ss, -40 C at its initial timepoint ("timestep too
small", with the trouble reported at Q1). The same deck with nfet_01v8_lvt of
0.42/20 or with nfet_01v8 of 0.42/8 ran (scratch transients). Fix: the
pull-down uses nfet_01v8_lvt of 0.42/20.

2.7 Start-up overshoot
----------------------

With the repaired start-up of section 2.5 the startup bench peaked at
1012 mV at tt and 996 mV at ss_cold for about 2 us before it settled, and at
ff_hot VREF reached 590 mV during the ramp, fell to 462 mV and rose again
(make check of commit 011bbc3). Waveforms of GATE, PB, the EA's nodes and the
buffer's nodes in scratch copies of the startup deck at tt and ss_cold showed
three causes.

* PB followed VDD through its 2 pF MIM (section 1.5) until one NB finger of
  0.48 uA pulled it down. At ss_cold that took until 3.5 us after release,
  and meanwhile the EA's tail and the buffer had no current. GATE sat at
  0.47 V (0.58 V settled) and TOP rose to 0.96 V.
* While RESUME held the EA's first stage at VDD, its PMOS second stage was
  off and its NMOS sink, biased from NB, was alone on GATE. That sink grows
  with the core current, so GATE ran down to 0.39 V at tt (0.87 V settled)
  before release, and the EA pulled it back only at its slew rate.
* The buffer woke with its output stage's gate at 0 V. Its 15 uA load
  charged the DAC's 20 pF while that gate climbed through the 5 pF Miller
  capacitor, and VREF passed TAP by about 0.2 V (455 mV against 229 mV at
  tt) before it fell back.

Fix: four NB fingers pull on PB through a switch while PB sits above its
settled level, and a detector (two PB units against one NB finger) opens the
switch once PB is within about 30 mV. A gate capacitor holds the detector's
output low on the supply ramp, where its drain junction to the VDD well had
coupled it up and kept the boost off until after release. RESUME holds the EA's first stage at the
gate of a diode-connected copy of its second stage, biased like the second
stage's sink, so the second stage sources what it sinks and the first stage
waits at its working level. The hold switch is a pfet_01v8_lvt of 8/0.5,
because at 2/0.5 the Miller capacitor's displacement current left the first
stage 36 to 47 mV below the copy at release at ss, -40 C. The start-up's
sink is limited to a few uA by an
nfet_01v8_lvt of 0.42/20 in series. The buffer's output stage is held on
until about 2 us after a release that holds (SETTLED, from the start-up), so
the output follows TAP up from 0 V. Holding it on RESUME itself let a re-arm
after VREF had begun to rise pull VREF back to 0 V, by up to 154 mV over the
30 mismatch samples at ff, -40 C, 1.98 V (make startup-mismatch of commit
c55af02). A 2 pF MIM on
TOP smooths the dip in the core current that follows release at ff, 125 C,
1.62 V, where VREF fell by 58 mV without it.

These attempts were not kept (signoff sim startup on the schematic, one
run per corner, unless named otherwise).

* Holding the first stage at the copy through a regular pfet of 1/1: at
  ss_cold that switch barely conducted at a VSG of 1.1 V, the first stage
  followed GATE down to 0.68 V, and the start-up released and re-armed every
  0.6 us.
* The buffer's load gate on PB through about 1 Mohm and 2 pF: VREF rose late
  and still passed TAP by 0.2 V, peaking at 801 mV at tt.
* PB pulled down by the start-up while it was active, so that the buffer woke
  before TAP rose: VREF still jumped to 380 mV with TAP at 22 mV at tt, so the
  wake itself was the fault.
* A 5 pF MIM on TOP without the buffer hold: no overshoot, but start-up took
  38.5 us at ss_cold and VREF still fell back by up to 227 mV.
* The copy switched off after release to save its 1.9 uA: rep rose to VDD and
  the low-VT hold switch leaked 29 nA into the first stage at ff_hot. The core
  current into the core_alone load rose from 2.070 to 2.115 uA (signoff run
  of nouref_core.toml). The copy now stays biased, so the switch has no
  drain-source voltage.
* Release gated on PB's detector: the detector's output floated high during
  the supply ramp, before NB carried current, so the start-up released and
  withdrew its release at ss_cold.
* Re-arming only after the core current falls by half rather than by a
  quarter: start-up took 59.6 us at ss, -40 C, 1.98 V.
* Release gated on PB's detector once the gate capacitor held it low: one
  release at every corner and settling in 15.6 to 22.8 us, but the sink kept
  pulling while PB settled, and VREF passed its final value by 106 mV at
  ff_cold_hv, 74 mV at ss_cold_hv and 41 mV at fs.

VREF now passes its final value at no corner. While VDD ramps, VREF rises to
at most 92 mV before the held output stage turns on, and returns to 0 V. At
-40 C the start-up still releases twice: it first lets go while NB is still
rising and PB has not settled, the EA's second stage then pulls GATE up by
about 0.1 V, and the core current falls past the re-arm point. The buffer
stays held until the second release has held, so VREF does not move. In two
of the 30 mismatch samples at ss_cold (extracted core, make startup-mismatch
of commit 6f6f7e2) the re-arm came more than 2 us after the first release,
once the buffer had let go, and VREF rose to 67 and 72 mV before it was
pulled back to 0 V and rose for good. That part stays open. Section 6 of the
datasheet and the README give the grid and mismatch runs.

3. Output buffer
================

The buffer's first cut hit these failures in its block bench.

* A node named null was not local to the subcircuit in ngspice and tied the
  bench copies together. It was renamed.
* 1/f noise of a 20/2 mirror gave 25 uV rms. The mirror became 40/4.
* The longer mirror then gave 0.9 mV of systematic offset against the 20/2
  output device. The output device count went from 12 to 16.
* With 7.3 pF the crossover was 0.37 MHz, because the pair's gm/ID was 18 and
  not 28. The capacitor became 5 pF.
* At ff_hot the step rang. The nulling resistor went from three to four units.

4. Trim ladder
==============

The ladder's first cut hit these failures in its block bench.

* Without ngspice's hsa compatibility mode the resistor model gave TOP at 9 V.
  signoff's start-up file sets it, and the block bench sets it too.
* Plain Newton iteration found the false solution of the string in most codes.
  The operating-point decks use noopiter and check TOP, VA and the start-up.
* Substrate leakage of 124 NMOS switches pulled the tap 0.58 mV low at ff_hot.
  The NMOS switches were cut to 0.42 um and the PMOS widened to 4 um, so their
  leakages cancel.
* Minimum-length bit inverters drew up to 13 uA at ff_hot with a 1.8 V pin on a
  1.98 V supply. They are now 1 um long (1.2 nA).
* String and switch junctions added 0.4 pF, so TOP's time constant was 1.03 us.
  The MIM capacitor went from 30 x 30 to 26 x 26 um.

5. Benches
==========

5.1 PSRR through the ladder's switch wells
------------------------------------------

The first full run gave 21.2 dB at 1 MHz (ff_hot) and 25.4 dB (tt), with a dip
to 19 dB near 300 kHz, and a 100 mV supply step peaked at 8.9 mV (ff_hot).
Probing showed TOP and TAP at -18.6 dB of the supply at 300 kHz while GATE
tracked VDD to -35 dB. Cause: the ladder's 62 PMOS switches, 4 um wide to
cancel the NMOS leakage when hot, hung their n-well junctions (on VDD) on the
high-impedance taps. Fix: the tree is NMOS only, since the taps at 0.55 to
0.65 V leave a gate at VDD well on at every corner. PSRR at 1 MHz went to 31.9
and 35.5 dB (tt, ff_hot) and the step peak to 2.3 to 2.7 mV (signoff sim psrr
and step). The cost, measured afterwards on the ladder's block bench: the NMOS
junction leakage is no longer cancelled, so at ff, 125 C the string sits
0.40 mV low (it was 4 uV), while the code ratios still hold to 0.002 %. The
shift appears only when hot, so it is part of the drift figures (10.0 ppm/C at
ff_hot in make sweep).

5.2 Transmission-gate taps
--------------------------

The taps became transmission gates again, with each PMOS (pfet_01v8_lvt
0.42/0.35) in an n-well tied to TOP rather than VDD. The taps lie between 0.86
and 1.0 of TOP, so no junction to the well is forward biased, and VREF and the
code ratios did not move (600.137 mV at tt, ratios within 4.3e-7). PSRR still
lost about 2.5 dB between 100 and 300 kHz (worst from 10 kHz to 1 MHz 28.17 dB
against 30.75 at tt, 27.98 against 29.75 at ff_hot) and 1.3 dB at 1 MHz at
ff_hot (signoff sim psrr at tt and ff_hot, before and after). Cause, found on
copies of the netlist: the gates of the PMOS that are off sit at VDD and couple
ripple into the TOP well and the taps. Tying the wells to a clean node, or
driving those gates from a clean supply, each restored the NMOS-only figures.
The loss is kept, because both rows hold with margin (26 dB at 1 MHz), and the
tree comment states it.

5.3 Buffer loop deck
--------------------

The buffer_loop deck first connected OUT and INN the wrong way round, so the
injection saw no loop and the crossover measure failed at every corner. The
deck was corrected (68 deg at tt, signoff sim buffer_loop).

5.4 Transient too slow to use
-----------------------------

The first main bench ran past ten minutes at tt. Cause: the start-up
oscillation of section 2.1, which forced the time step down. With the start-up fixed,
the 100 us main bench at tt takes 66 s in the full sign-off run.

5.5 Convergence messages
------------------------

Some operating points printed a singular-matrix warning or an overflow in the
res_xhigh_po expression while ngspice's dynamic gmin stepping failed, and then
converged by true gmin stepping. The runner at first voided these runs. It
now passes them only when the log reports that stepping completed, and the
trim and drift benches reject any solution with the start-up still active or
VA outside 0.3 to 1.0 V.

5.6 A dead reference could pass
-------------------------------

Reading the benches again after the first green CI showed that the step,
supply, psrr, noise and loop benches did not look at VREF itself. A core stuck
at zero current would have given a tiny step deviation and supply current and
passed. Every bench now prints vref_mv, and the runner voids any run whose
VREF lies outside 450 to 750 mV (tests/test_runner.py, tests/test_measure.py).

5.7 Operating points of the extracted core
------------------------------------------

With the core extracted, one operating point of the trim and drift benches
took 40 to 50 s at tt, against about 14 s on the schematic, because gmin
stepping needed 1340 Newton iterations in place of 450 (ngspice rusage on
scratch copies of one trim deck). A first sign-off run reached only 35 of the
90 trim samples in 22 minutes. A gmin factor of 100 per step cut the typical
point to 10 s but ran for over ten minutes at ff_hot and in two tt samples,
and source stepping failed at tt. Starting each point from a nearby solution
took 7 s, and from the schematic core's solution with its nets renamed as the
extraction names them, 3 s and 11 iterations. Fix: the trim and drift benches
solve the first point of a run on the schematic core by gmin stepping (about
11 s), start the extracted core from it, and start every later point from the
nearest point solved before, all at a relative tolerance of 1e-5. A trim
sample then takes about 40 s and a drift corner under 3 minutes, with the
same figures as from zero (drift 9.99 and 31.95 ppm/C at ff_hot and
ss_cold, signoff sim drift).

5.8 Core-alone operating point at ff_hot
----------------------------------------

Once PB's power-up boost was drawn, the core_alone bench's operating point at
ff_hot settled in the zero-current state (0.002 uA, signoff run of
nouref_core.toml), because the detector and its inverter started from no
defined level. Fix: the deck sets det at 1.6 V and detb at 0 V, where they
rest in operation, beside its other nodesets, and gives 2.070 uA again.

5.9 Start-up injection read at the wrong device
-----------------------------------------------

Once the current limit xms5 was placed between GATE and the sink xms4, the
startup bench still read the injection at xms4, which no longer touches
GATE. At ff, 125 C, 1.98 V xms5 drew 0.235 nA from GATE where the bench
reported 0.138 nA, the rest leaking from the node between them. Fix: the
bench reads xms5's drain current.

5.10 Numerical runaway in one mismatch sample
---------------------------------------------

In make startup-mismatch of commit 6ea10bb one of the 30 samples at ff,
-40 C, 1.98 V ended with VREF at 3109 mV. Its waveforms showed a runaway,
not a circuit state: just after a fast release and re-arm of the start-up
the buffer's nulling-resistor node went to -2.5 kV and VDD rose above its
source. The res_xhigh_po body resistance falls with the voltage across it
and can turn negative far outside its range, so one bad Newton step feeds
itself. The same deck with a 20 ns step ceiling settled at 630 mV (scratch
run, five times longer). The runner voided the run, as it must. No bench
was changed. The next two designs (c55af02 and 6f6f7e2) removed the quick
release and re-arm, and all 60 mismatch samples of each ran.

5.11 Core-alone operating point with the sink line NS
-----------------------------------------------------

Once the EA's folding sinks took their gate from NS, the core_alone bench
found the zero-current state again, first at tt (GATE at 1.70 V, NB and NS at
0.15 V). Setting NB, NS and PB then lost ff_hot, and PB as VDD - 0.45 V lost
ss_cold, so a PB level that suits every corner was not found. Fix: the deck
sets NB at 0.6 V and NS at 0.77 V, where both rest within about 50 mV at every
locked corner, and leaves PB free. It gives 1.048, 1.411 and 2.070 uA at
ss_cold, tt and ff_hot (signoff run of nouref_core.toml). The trial runs
had to use signoff's own .spiceinit, because without it true gmin stepping
took a different path and passed decks that failed under signoff.

5.12 Noise spectrum written from the wrong plot
-----------------------------------------------

The noise bench wrote onoise_spectrum for the plots while ngspice had
already made noise2, the integrated plot, the current one. Every noise run
printed its figure and then failed on "no such vector", so the runner voided
it. Fix: the deck selects noise1 before wrdata.

5.13 TAP filter outside the runner's reach
------------------------------------------

A read of the runner after the TAP filter landed found that the runner
restored the body coefficient and added body noise only in the leaf cells
that signoff hands over, and included ip/nouref.spice as it stands. The
filter's three res_xhigh_po at the top level therefore kept their 27 C body
and made no body noise, so the noise bench left out about 13 uV rms of their
thermal noise. The body-noise source also took the body width without the
model card's current crowding below 0.69 um, 8 % low in resistance for the
0.35 um filter units. Fix: the runner writes the top level into each run's
cells file with the leaf cells and treats its resistors the same way, and
the body width takes the crowding term. Both have tests.

1.5 PSRR at 1 MHz on the extracted core
---------------------------------------

With the core first extracted, PSRR at 1 MHz fell from about 30.7 to 24.8 dB
at ss_cold, under the 26 dB limit (27.3 dB at tt, 31.3 dB at ff_hot, signoff
run of nouref.toml). Removing the extracted wire capacitors from a scratch
copy, a net at a time, found PB: without its 69 fF (about 45 fF of it to VSS
and to ground-referenced nets) the figure came back to 30.4 dB, and nothing
else moved it by more than 2 dB. PB is the gate line of every PMOS current
source in the EA and the buffer, so it must follow VDD as GATE does. A
pfet_01v8 of 15/15 from PB to VDD gave only 26.5 dB, because the 0.6 V of VDD
- PB leaves it below threshold at ss, -40 C. Fix: a 2 pF cap_mim_m3_1 from PB
to VDD, drawn beside the Miller capacitor. PSRR at 1 MHz is now 29.8 to
32.3 dB over the three corners (signoff sim psrr on the extracted core). The
dip near 300 kHz stays at 23 to 26 dB, below the 1 MHz figure.

6. Model
========

6.1 Mirror ratio taken as a constant
------------------------------------

The first fit took the mirror ratio m as one number per corner. The model
then ran 1.2 mV below the transistors at -40 C and 1.1 mV above them at
125 C (model bench at tt, error_mv = 1.20 against the 1.5 mV row). Cause:
the ratio of the core's output current to the branch current that the
equations gave fell from 0.5012 to 0.4995 over temperature. Part of that is
real: VA falls from 846 to 589 mV while TOP stays near 645 mV, so the branch
devices and the output device see drain voltages that differ by +200 to
-56 mV. A straight-line fit of m against VA - V_TOP brought the error to
0.38 mV, but the review of the model (design review, section 5, M1) showed that such a fit takes
up any core error linear in temperature. Fix: the core run also lifts the
output device's drain by 50 mV and reads lambda = 0.0061 to 0.0069 per volt
from the fall of its current, and m0 is taken at 27 C alone. The error then
rose to 0.75 mV at tt, which 6.5 explains.

6.2 Ladder at a false solution
------------------------------

At ff_hot, 35 C the ladder run fed by 1.4 uA reported TOP at 876 V, and the
model's VREF at that temperature went wrong by 282 V (model bench at ff_hot).
Cause: the kit's res_xhigh_po body resistance falls with the voltage across
it, so a current-fed string has a second solution at hundreds of volts, and
the operating point found it with no error message. Fix: the deck sets TOP
and TAP near their working level, and the model rejects a ladder, core,
unit or buffer run far from any working level before it fits anything.

6.3 Core run in its zero-current state
--------------------------------------

The first core run at ff_hot reported VA = 9 uV, the core's zero-current
state. A plain operating point from the nodesets of core_alone.sp (5.8) fixed
it until the EA's sinks moved to NS, after which ff_hot fell into that state
again (model bench at ff_hot, commit 1654b6a), and so did the whole
reference's gmin stepping from zero at 20 C, which had been the first point.
Cause: the sink line gives the zero-current state a wider basin, and gmin
stepping ends in it at some temperatures. Fix: like the trim and drift
benches, both runs of the model bench solve their first point at 27 C, from
the schematic core's gmin stepping on the whole reference, and the core run
takes that solution as its starting point. Every later temperature starts
from the nearest one solved.

6.4 Substrate coefficient and ladder leakage
--------------------------------------------

With m fitted, the model still read V(TOP) 0.1 to 0.5 mV above the core run.
Two causes, found by comparing V(TOP) of the core run with the model's output
current through 215.5 units. The kit gives the res_xhigh_po body a substrate
coefficient of about -5e-4 per volt, so a unit near ground is 0.03 % longer
than one at the ladder's 0.645 V. And at 110 and 125 C the switch junctions
on the taps and the wells on TOP draw current that never reaches the base
string, 0.93 nA at ff_hot, 125 C (0.07 %). Fix: the unit run reads the unit
near ground and at 0.645 V, the ladder takes the unit at its mean potential,
and the ladder run reads the current that reaches the top of the base string
over 16 units. A first reading over one unit at the default tolerance came
out at 0.45 nA at every temperature, because ngspice's default reltol of
1e-3 left the 3 mV drop across a unit a few per cent uncertain, so every block
deck now sets reltol to 1e-6.

6.5 VBE fitted over the whole sweep
-----------------------------------

With nothing fitted over temperature the model missed by 0.75 mV at 125 C
(model bench at tt, on the extracted and on the schematic core alike). Ammeters in a
scratch copy of the schematic core at -40 and 125 C gave Q1's current and
R1's current directly, and Q1's VBE at that current read from the pnp run's
table matched VA to 1 uV, while the model's VBE was 92 uV high at -40 C and
135 uV low at 125 C. Cause: VBE was a quadratic in ln I over the whole sweep
from 0.2 to 4 uA, which bends away from the diode law at both ends and so
misplaced the diode current by -0.22 to +0.13 %. Fix: VBE runs straight in ln
I between neighbouring swept currents, 0.1 uA apart, and a current outside
the sweep is an error. The model then agrees within 0.06 mV at tt on the
extracted core, at code 16 and at codes 0, 15, 17 and 31.


7. Stretch rows
===============

Each stretch row had up to three recorded attempts. Attempt figures come
from single bench runs named in each note, on the schematic core where the
change touched the core.

7.1 Output noise
----------------

At the start the row read 122 to 130 uV rms against 80 uV (signoff run of
nouref.toml, commit 6f6f7e2). A breakdown of the noise bench's deck at tt,
each device's integrated noise summed by group, put 110 uV of the 122 in the
EA's four folding sinks (nfet_01v8 4/8), mostly 1/f, because each side's
sinks had 1.6 times the gm of its half of the input pair. The pair gave
33 uV, the EA's PMOS load 23 uV, the buffer 15 uV and the resistors of the
core and ladder 21 uV. The output density was 9.3 uV/rtHz at 10 Hz and
0.82 uV/rtHz at 10 kHz.

* Attempt 1: 64 res_xhigh_po units under each side's sinks, with the sinks'
  gates on a new line from one PB unit. 64.7 uV at tt and 77.7 uV at ff_hot
  (noise bench, schematic). A first sizing that lifted the cascode bias by
  the whole drop left the pair 0.11 V from triode at ff_hot and read
  88.4 uV there; the cascode bias then moved to a tap of the new string.
* Attempt 2: attempt 1 with the pair doubled to 160/0.5 and the cascodes at
  16/2. 60.5 uV at tt and 73.4 uV at ff_hot, but at ss_cold VREF rose to
  80 mV, fell back to 0 V and rose again (startup bench, schematic). Cause:
  the sinks' bias waited for PB, and the folding nodes' late fall pulled
  the core current under the start-up's re-arm level. Not kept.
* Attempt 3: attempt 2 with the sinks' bias taken from a fifth core mirror
  finger, so it comes up with the core current. 60.1 uV at tt and 73.0 uV
  at ff_hot, start-up at ss_cold 27.7 us with a 0.1 mV fall (schematic).
  Kept, and drawn (section 11 of the datasheet gives the drawn figures).

7.2 PSRR at 1 MHz
-----------------

At the start the row read 30.2 dB at ss_cold to 32.8 dB against 36 dB. A
split of the 1 MHz ripple, with the buffer taken as a linear block of three
inputs (TAP, PB and its own VDD) and each input quieted in turn, showed the
buffer's own path at -30 dB of VDD and the path through TAP at -36 to
-46 dB. The buffer's load and tail take their gate from PB, which carries
-30 dB of VDD at 1 MHz, and above the buffer's crossover that ripple reaches
VREF almost unattenuated (psrr deck copies at the three corners).

* Attempt 1: the buffer's load and tail gate fed from PB through 1.1 Mohm
  with 2 pF to VDD. 43.1, 41.0 and 36.3 dB at ss_cold, tt and ff_hot (psrr
  bench), only 0.3 dB over the row at ff_hot, where the path through TAP
  then set the figure.
* Attempt 2: attempt 1 and TAP fed to the buffer through 0.37 Mohm into
  4 pF. 44.0 to 46.7 dB, but start-up at ss_cold took 50.6 us against the
  50 us limit (startup bench), because the core current charges the 4 pF
  through the ladder. Not kept.
* Attempt 3: attempt 1 and TAP fed through 1.1 Mohm into 1.4 pF. 44.1, 44.8
  and 46.9 dB, start-up at ss_cold 38.9 us, step peak 0.81 to 1.04 mV, noise
  unchanged (psrr, startup, step and noise benches at ss_cold and tt). Kept.

Between 100 and 300 kHz the path through TAP still sets a worst point of
33.8 to 39.6 dB. That part comes from the core's own rejection above its
loop crossover, so only a change to the core would move it.

7.3 PSRR at DC over mismatch
----------------------------

The project's own row on PSRR at DC over 30 mismatch samples at ss_cold read
46.3 dB in its worst sample, with two samples under 50 dB (signoff run of
nouref.toml on commit dd80fa9), while every nominal corner reads 60.4 dB or
more. An AC run of the worst sample at 1 Hz gave 1.13 mV of VB - VA per volt
of VDD, against 0.024 mV/V nominal, and 4.9 mV/V at VREF: the EA's offset
moves with the supply once its halves are mismatched, and the core carries
VB - VA to VREF about four times over. The EA's tail (4/2), its cascode bias
(2/2) and its pair (L = 0.5 µm) all see VDD or the tail node across short
channels.

* Attempt 1: the degenerated folding sinks of 7.1, landed for noise. Before
  them 11 of 30 samples were under 50 dB, the worst at 44.5 dB (psrr bench,
  30 samples at ss_cold, commit f077146), and after them two, the worst at
  46.3 dB.
* Attempt 2: the EA's tail at 16/8 in place of 4/2, on the schematic core.
  The worst sample rose from 45.6 dB with six under 50 dB to 48.5 dB with
  one (psrr bench, 30 samples at ss_cold, schematic, against the schematic
  of dd80fa9). Not drawn.
* Attempt 3: attempt 2 with the cascode bias device xmpc at 8/8 in place of
  2/2, so that NC moves less with VDD. 48.1 dB with two samples under 50 dB
  (psrr bench, 30 samples at ss_cold, schematic), no better than attempt 2,
  so the cascode bias is not the path. Not drawn.

* Attempt 4: a tail that keeps its ratio to the sinks. On the worst
  schematic sample at ss_cold the PB-fed tail rose by 23.7 %/V with VDD,
  17 %/V of it from xmt itself (4/2 with 0.36 V across it) and 6 %/V
  through PB, whose NB finger has PB on its drain, while the sinks moved by
  1.3 %/V. An ideal source of the same current in place of xmt took that
  sample from 48.9 to 60.9 dB (scratch), so the tail is the path. xmt is
  now a degenerated 16/8 copy of a diode (xmtd) that carries the current
  of a replica folding side: two sinks as xmsa1 and xmsa2 under their own
  64 units and a cascode on NC. Its worst sample read 55.9 dB on the
  schematic (none under 50 dB, against 48.9 dB and three on the same
  baseline) and 56.5 dB on the drawn core (signoff run of nouref.toml on
  commit fa0fd5d, 30 samples at ss_cold, extracted). Two variants that were tried first fell short:
  a tail on a GATE-driven mirror finger (48.95 dB, because at ss_cold GATE
  sits at 0.58 V and the finger kept 0.26 V across it against 0.20 V of
  VDSAT) and 64 units under xmt and xmtd (54.5 dB, with only 0.22 V left
  across xmt). The replica draws 0.95 µA more from the supply.

The row is met with attempt 4. Note that removing a device from a hand
copy of a deck changes every later mismatch draw, because the kit draws in
instance order. The ideal tail of attempt 4 was therefore placed beside
xmt, whose drain went to a dummy source, and the sample's offset and
currents matched the signoff run.

8. Slope trim
=============

8.1 Level lost with R1 alone
----------------------------

The model of the first cut (block runs of the extracted core, commit 26bcaab)
put the least box drift at tt at R1 = R2 = 201 to 202 units with R0 at 25.5.
Moving R1 alone there would have lowered VREF at code 16 by 0.314 % a unit,
to about 592.6 mV at tt against the 594 mV of output_typical. Cause: the
level of a Banba core scales with 1/R as well as its slope. Fix: R0 and R1
scaled together by 0.99, to 25.25 and 200 units, which keeps the ratio of
the least drift; the schematic then read 598.69 mV at tt (vref bench of
crossings.toml).

8.2 Re-centred one unit off at tt
---------------------------------

With R1 = R2 = 200 units the drift bench on the drawn core read 7.6, 9.0 and
22.5 ppm/C at tt, ss_cold and ff_hot, and at 199 units (slope code -1) 5.9,
13.4 and 16.2 ppm/C (make recentre on commit 407b00d). Cause: the model of
the first cut was read at a ratio of 25.5 units of R0, and the drawn core's
own curvature sits one unit lower. Fix: R1 = R2 = 199 units at slope code 0.

8.3 Slope taps on the wrong band
--------------------------------

Taking one more unit off the start of R1 and R2 for 8.2 moved every tap one
unit along its serpentine, onto the upper band of the resistor row, and the
drawn core failed LVS (18 against 24 resistor groups) and DRC (met3 spacing,
20 errors in Magic). Cause: a string's straps alternate bands with the unit
count, and the taps must sit on the lower band, where the risers to the
switches start. Fix: both strings are drawn flipped, which puts the taps back
on the lower band and moves only the first unit's terminal.

8.4 Wiring in series with the switches
--------------------------------------

The first drawing of the slope trim passed DRC and LVS, but a scratch
extraction with wire resistance, simulated at ss, 1.62 V, 125 C with
resistors low and slope code -16, put the switch paths at 6.5 % (16-unit
segment), 2.2, 2.2, 2.4 and 7.5 % (1-unit segment with its VSS return) of a
unit, against 1.34 % for the switch alone. Cause: each tap reached its
switches over the trunk bus, through 58 to 75 ohm of met1 and met2 and
single vias. Sign-off extracts capacitance only, so no row saw it. Fix: the
taps rise straight to the switches in 2 um met3 (R2) and met4 (R1) over via
stacks that fill a whole resistor head, the switches stand in chain order,
and each VSS end returns on met3 or met4. The paths then read 1.56 to 1.75 %
(same scratch extraction). The extraction gives metal no temperature
coefficient; with every wire raised by 30 % as a stand-in for 125 C the
worst path reads 1.88 %.

8.5 Finger count outside LVS
----------------------------

With the schematic's switch as two 30/0.15 fingers and the drawing as six
10/0.15 fingers, LVS still matched, because netgen merges parallel devices.
Fix: the schematic takes the drawn six fingers. LVS does catch a wrong unit
count in a segment (tried on a copy).

8.6 VBE read between block temperatures
---------------------------------------

The model's row on VREF(110 C) - VREF(27 C) first read 0.066 mV at tt,
two thirds of its 0.1 mV limit, with nearly the same error at slope codes
-16, 0 and +15 (model bench on the schematic). Cause: the model took VBE
straight between its 20 and 35 C block runs, which read VREF 0.025 mV low at
27 C. Fix: VBE lies on a parabola through the three nearest block
temperatures, which took the error to 0.035 mV.

8.7 A model that knew the sample
--------------------------------

The two-temperature bench first fitted its model from block runs at the
sample's own mismatch, so over mismatch samples the model already held the
sample's EA offset and mirror ratio, which a production model can't know.
Fix: the bench fits the model from block runs with mismatch switched off,
so a part reaches the step only through its two readings.

8.8 Slope code swept in one DC run
----------------------------------

A transistor sweep of every slope code takes 32 codes at 12 temperatures, 384
operating points a sample, about 10 to 50 s each on the drawn core here. A
DC sweep of the slope code, with the pins decoded from one swept source, was
tried to share the work: its first point fell into gmin stepping on the
ladder's false solution and ran over 11 minutes at tt on the schematic
(scratch), so it was dropped. `make slope-sweep` now solves the first code
at each temperature from the nearest solved point and the other 31 in the
same ngspice run, each after an `alter` of the slope pins' sources, from the
same nodesets (benches/solver.py, Solver.sweep). At ff_hot one such run of
three codes took 11 to 13 s against 4 to 11 s for one code alone, and the
three codes read what three separate runs read (574.435 and 633.175 mV at
codes +15 and -16, tt, 27 C, scratch).

8.9 Operating points slowed by wire capacitance and nodesets
------------------------------------------------------------

Symptom: an operating point of the drawn core took 30 to 50 s from a
solved neighbour, and a clean-clone CI took 62 minutes (stop 16), most of it
in the trim, model and two-temperature benches. Cause, from a profile of one
such run (tt, 50 C): 20 s went to reading the netlist and 23 s to the
solution, of which 22.8 s was the matrix load of 15 iterations. ngspice
zeroes the row of every nodeset node in each iteration while the nodesets
hold, and finds each entry by walking the matrix's columns; the run held
2 934 nodesets, 1 960 of them the body ends (t1, t2) of kit resistors, over a
matrix that the 5 929 wire capacitors of the extraction fill out, though an
operating point leaves every capacitor open. Fix: a deck that runs an
operating point alone gets the netlist without its two-terminal capacitors
(spice.without_capacitors; a deck with another analysis fails if asked), and
no nodeset goes on a kit resistor's body end (spice.kit_internal). The same
point took 14 s (11 s reading, 3 s solving), and the two-temperature bench at
tt went from 1 001 s to 297 s with the same figures (6.027 ppm/C, +0.0935 %).
Since reading the netlist is now most of a point, the trim bench solves each
code that its search asks for after the first together with the code's two
neighbours in one ngspice run (Solver.batch), as the slope sweep does
(section 8.8).

8.10 A start from zero that ran ten minutes
-------------------------------------------

Symptom: the PSRR bench over 30 mismatch samples at ss_cold took 666 s,
because two samples' starting points ran 626 and about 640 s where the rest
took 20 s. Cause: each sample's start is the schematic core solved from zero
with gmin stepping at the sample's own mismatch; in those two samples dynamic
gmin stepping met a singular matrix and ngspice fell back to true gmin
stepping. Fix: the start is solved without the sample's mismatch
(Solver.first_guess takes run.nominal()), so every sample of a corner starts
from the same solution, and Newton takes the sample from there. The bench
then took 205 s, with the same figures (worst sample 47.2725 dB against
47.272 dB). Since that start is the same for every sample of a corner, the
first sample to solve it leaves its nodes in build/starts/, in a file named
by a hash of all that the solve reads (Solver.shared_start), and the others
read it; each run folder names the file it used.

8.11 A deck rerun outside sign-off drew another sample
------------------------------------------------------

Symptom: a mismatch sample's PSRR deck, rerun by hand from its run folder,
read VREF 592.3 mV and 91.6 dB where sign-off's run had read 613.0 mV and
53.6 dB, and the difference first looked like a second operating point.
Cause: sign-off runs ngspice with its own start-up file (SPICE_USERINIT_DIR,
with `set ngbehavior=hsa` for this kit), and without it ngspice draws the
kit's mismatch differently; the hand run simulated another part. With the
run's start-up file both starts read 613.0 mV and 53.6 dB, at reltol 1e-3 and
1e-5 alike. Fix: a hand rerun of a run folder sets SPICE_USERINIT_DIR to the
run's spice folder, as README, section "Set-up", now says.

8.12 A bend below 27 °C that the step can't see
-----------------------------------------------

Symptom: make two-temperature-mismatch (commit 7e24b0f, 30 samples) left
mismatch sample 10 at 16.5, 19.5 and 16.0 ppm/C after the step at tt,
ss_cold and ff_hot, where the model predicted 6.0, 6.6 and 5.1; the other
27 samples end at 15 ppm/C or less. Cause, as far as the run shows: at
ss_cold the step picked s = +4, and the part's VREF then still fell by
1.9 mV from 35 to -40 °C while it moved by 0.6 mV from 35 to 125 °C. The
step fixes the part's error against the model as a line through its
readings at 27 and 110 °C, so a bend below 27 °C goes unseen. The same
sample reads the worst PSRR at DC (47.3 dB, section 7.3), where the EA's
offset moves with the supply, so the EA's offset in that sample is the
first suspect for the bend too. make slope-sweep (same commit, samples 1
to 3 at each corner) found a second, smaller error: in five of nine samples
the model's pick lies one or two codes further from 0 than the best code,
up to 8.5 ppm/C worse. No fix was aimed at it. make two-temperature-mismatch
on commit b6e5635, after the EA's replica tail of 7.3 and the capacitors of
9.1, ended every one of its thirty samples at 14.0 ppm/C or less. That
netlist change also changes the kit's mismatch draws, so the two runs
simulate different parts and do not show whether the bend came from the
EA's offset. The item left signoff/pending with that run.

8.13 A shared start that no sample shared
-----------------------------------------

Symptom: in the clean-clone run of commit 4c0dac8, build/starts/ held 112
start files where one a corner and deck was meant, so every sample still
solved its own start. Cause: the file's name hashed the header, and the
header's first line is a comment that names the sample ("* tt sample 1").
Fix: comments are left out of the hash (commit b4b87da), and the test of a
shared start now gives each sample its own title line. A second trim sample
at tt then read the first one's start and took 15 s in place of 32 s
(scratch run), and .ci/run of commit 02ea211 left 38 start files.

9. Supply robustness
====================

9.1 VREF walk under a train of supply pulses
--------------------------------------------

Symptom: ten supply pulses of +100 mV, 200 ns wide and 1 µs apart with 1 ns
edges (train bench, commit 9e85449, extracted core) walked VREF down by
0.49 mV at tt and 0.71 mV at ss_cold, and by 0.18 mV at ff_hot with pulses
of -100 mV. The train's mean supply shift is 20 mV, which the PSRR at DC of
60 dB or more carries to VREF as 0.02 mV. The schematic core walked by
0.004 mV at ss_cold. VREF recovered after the train with a time constant of
about 4 µs and never left the 1 mV band.

Cause: supply edges put common-mode spikes on VA and VB, and the branches
rectify them. Probes of the extracted run at ss_cold (scratch) showed VA and
VB spiking by 31 and 29 mV at each edge, with VDD - GATE moving by up to
25 mV, while VB - VA spiked by 4.8 mV. The drawn core couples VA to PB and
VDD by 38.8 fF, and VB to VDD and det by 25.9 fF, where the schematic has
none of it. Scratch reruns of the same run with extracted capacitors taken
out located the walk:

============================================================ ==================
Extracted capacitors left out, or capacitors added           Walk (mV)
============================================================ ==================
none (the drawn core)                                        0.71
the six from VA and VB to VDD, PB and det                    0.27
every one on VA and VB except VA to VB                       0.25
every one on GATE, EAOUT, PB, NB, NS and mirror sources      0.32
every one on the EA's inner nets                             0.54
those on VA and VB and the EA's inner nets                   0.13
0.5, 1 and 2 pF from each of VA and VB to VSS                0.31, 0.19, 0.089
2 pF from VA to VB                                           0.63
============================================================ ==================

A capacitor between VA and VB, which shorts the EA's differential input at
the edges, left most of the walk, so the EA does not rectify it. The spikes
themselves do: Q1 alone on VA and R0 in series with Q2 on VB respond to them
unequally, so the loop settles at a lower core current while the train
lasts. Fix: a 2 pF MIM from each of VA and VB to VSS (xcva, xcvb), drawn as
a tier of its own. The walk then read 0.059 mV (tt), 0.075 mV (ss_cold) and
0.009 mV (ff_hot), each under a fifth of its value before (train bench,
extracted core, commit 36c6c05). With the EA's replica tail of 7.3 and the
Miller capacitor of 9.2 it reads 0.072, 0.096 and 0.014 mV (signoff sim of
the train bench on commit b6e5635). A smaller cap on VB alone does not
serve: 2 pF on VA with 1 or 0.5 pF on VB left 0.18 and 0.27 mV at ss_cold
(scratch reruns of the same run), so both branches rectify.

9.2 Core loop margin lost to the branch capacitors
--------------------------------------------------

Symptom: with the 2 pF MIMs of 9.1 the core loop's phase margin fell from
between 52.1 and 58.2° to 48.7° (ss_cold) and 48.1° (ff_hot) on the drawn
core, and
with the EA's replica tail of 7.3 as well to 42.7° (tt), 44.6° (ss_cold)
and 46.7° (ff_hot), against the 45° of core_loop_margin (core_loop bench,
extracted core). Cause: the loop senses VB - VA, the difference of the two
branch impedances, and with equal capacitors on both nodes that difference
falls off with two poles, near 1/(2π R_B C) and 1/(2π R_A C), where small
wiring capacitance had left them far above the crossover. The replica tail
carries its design current at ss_cold (0.69 µA against 0.60 µA), which
raised the crossover from 93 to 107 kHz on the schematic. A smaller cap on
VB would have kept the margin (49.4° at tt with 0.5 pF, scratch) but not
the walk (9.1). Fix: the Miller capacitor at 11 pF in place of 7 pF, which
moves the crossover to 61 to 73 kHz. The margin then reads 50.1° (tt),
52.4° (ss_cold) and 52.3° (ff_hot) (signoff run of nouref.toml on commit
fa0fd5d). The lower crossover costs PSRR between 10 kHz and 1 MHz, whose
worst point fell from 31.8 to 31.0 dB at ff_hot and from 40.4 to 38.5 dB
at ss_cold, and the start-up at ss_cold now settles in 41.7 µs against
39.5 µs.

9.3 Tail string across the slope taps
-------------------------------------

Symptom: the first drawing of the EA's replica tail failed LVS. One
extracted net joined R1's and R2's 16-unit taps, snc and ten switch
terminals. Cause: RTN, the replica sink's string, started on the lower band
of row 12, and its line to the trunks ran in met2 through that band, where
the via stacks of R1's tap risers fill whole resistor heads. Fix: RTN is
drawn flipped, so its line leaves on the upper band. DRC and LVS then passed
(signoff run of signoff/nouref_core.toml with --only drc,lvs).

9.4 Pair headroom at ff, 125 °C
-------------------------------

Symptom: a review of the EA's netlist against its operating point found
that the comment beside the cascodes gave the pair 0.2 V from triode at
ff, 125 °C. The ea_bias deck at ff, 1.98 V, 125 °C with resistors and
capacitors low (signoff sim of crossings.toml on commit c7e1d3e, with
prints of the pair's VSD and VDSAT added to a copy of the run's deck) gives
92 mV across the pair, 33 mV above VDSAT, and a gm/ID of 18.1 per volt. On
commit 9e85449, before the replica tail, the same deck gave 91 mV, 32 mV and
18.1 per volt, so the tail change did not cause it. Not fixed: the comment
now gives the measured figures. The core loop's gain at ff_hot is 73.8 dB
and every row holds there. ea_pair_gm_id is judged at ss_cold and
ff_cold_hv only, and no row checks the pair's VSD. At 125 °C, 18.1 per volt
is 0.62 in units of 1/UT, against 0.56 at ff_cold_hv.

10. Power-down and READY
========================

10.1 READY from an RC delay
---------------------------

Symptom: READY first came from SETTLED through 8.9 MΩ of res_xhigh_po and a
3 pF MIM into an inverter, as the plan gave it. With the delay set for tt,
READY rose 1.5 µs before VREF entered 0.5 % at ff_hot and up to 7 µs after
it at ss_cold (wakeup bench, schematic, scratch runs). Measured from
SETTLED's rise, VREF needed 15.3 (tt), 19.6 (ss_cold) and 11.6 µs (ff_hot)
to settle after the 20 µs pulse, and 13.7, 16.0 and 9.4 µs after the 1 µs
pulse, while the RC's time spreads with the resistor and capacitor corners
and the body coefficient by about 2.2 to 1 between ss_cold and ff_hot.
Worked through, no RC value put READY between 0 and 10 µs after VREF's
entry at both ends. Cause: much of the core's settling after release is
set by the EA's gm over its capacitors, and in weak inversion gm over
current falls as 1/T, so the settling spreads less than R·C does. Fix: a
copy of the core current charges the MIM (10.2), so the delay goes as C
over the core current, times the inverter's threshold, which follows VDD.

10.2 A full mirror finger's copy on GATE
----------------------------------------

Symptom: the first current-starved delay took its current from ten
4/8 lvt fingers in series on GATE, to copy a mirror finger's geometry. The
wake-up slowed from 19.5 to 28.6 µs at tt (wakeup bench, schematic). Cause:
320 µm² of gate put about 2.6 pF on GATE, the core loop's gate line. Fix: a
copy of a twentieth of a finger's W/L (two 1/20 lvt devices in series) with
twenty times its 32 degeneration units as long res_xhigh_po strips, about
0.3 pF on GATE. The wake-up went back to 19.4 µs (same bench).

10.3 No lvt model beyond l = 20
-------------------------------

Symptom: the copy drawn as one pfet_01v8_lvt of 1/40 stopped ngspice with
"could not find a valid modelname" at every corner. Cause: the kit's lvt
bins end at l = 20 µm. Fix: two 1/20 devices in series.

10.4 A short pulse woke faster than a long one
----------------------------------------------

Symptom: with the delay of 10.2, READY rose 10.3 µs after VREF's entry at
ss_cold after the 1 µs PD pulse, while it rose 4.6 µs after it after the
20 µs pulse (wakeup bench, extracted core, scratch run with probes). VREF
needed 22.2 µs from SETTLED's rise after the long pulse and 15.5 µs after
the short one. Cause: a 1 µs pulse left TOP, on 3.4 pF through the ladder,
and BUFIN, behind the 1.1 MΩ TAP filter, partly charged, and VREF followed
them up early. Fix: PD also empties IOUT (TOP) in the core and INP (BUFIN)
in the buffer through 0.42/1 NMOS. Both pulses then need 20.1 and 20.7 µs at
ss_cold (schematic), and every wake-up starts from the state of a supply
ramp. Off, the two switches leak about 20 pA at ff_hot, 6 µV at VREF.

10.5 Core-alone operating point with the PD driver
--------------------------------------------------

Symptom: once the core held its PD driver, core_current gave no value at
tt: the runner read a false operating point (signoff run of
signoff/nouref_core.toml, extracted core). Cause: Newton started pd_bar and
pd_buf at 0 V, which turns the PB pull-up on in its first steps, and ngspice
fell back to gmin stepping and settled in the zero-current state. Eight
shuffled device orders of the same extracted netlist failed in three (scratch
runs). Fix: core_alone.sp sets pd_bar at VDD and pd_buf at 0 V by nodeset;
all eight orders then gave 1.41262 µA.

10.6 Driver nodesets that slowed the start from zero
----------------------------------------------------

Symptom: the same two nodesets, added to the whole reference's decks, made
the start that the benches solve from zero at ff_hot run for over ten
minutes, where it took 10 s without them (the solver's vref deck, schematic,
scratch reruns of one run folder). Cause: gmin stepping from zero takes a
path that the nodesets change, and at ff_hot it crawled. Fix: the whole
reference's decks set no nodeset on the PD drivers; only core_alone.sp,
which solves the core on its own, keeps them.

10.7 READY late to fall in a supply dip
---------------------------------------

Symptom: in a 5 µs dip to 0.8 V at ss_cold the start-up re-armed, but READY
fell only 4.6 µs later, once the supply came back (dip bench, extracted
core, scratch run). Cause: at 0.8 V and -40 °C the regular devices on
SETTLED's path (the trigger's second inverter, xmdn and the inverter on
SETTLED) barely conduct, so rdel was not emptied. Fix: trip empties rdel
through an lvt NMOS, RESUME pulls READY's inner node high through an lvt
PMOS, and READY's output NMOS is lvt. READY then fell 0.15 µs after the
re-arm (signoff sim of the dip bench), and 0.052 µs with the delay's MIM of
10.12 (signoff run of nouref.toml on commit 915350c). A first try that made the inverter on rdel lvt as well moved its
threshold and READY's rise by 2 to 4 µs (startup bench, 11.96 µs against
the 10 µs allowed at ss_cold), and was undone.

10.8 No re-arm in a supply dip at tt and ff_hot
-----------------------------------------------

Symptom: in the same dip at tt and ff_hot RESUME stays high, READY stays
high, and VREF falls to 423 and 433 mV and comes back within 0.5 % only
12.3 and 6.5 µs after the supply returns (dip bench, extracted core). Cause:
at tt the sense node falls from 0.956 to 0.50 V, half the current, but the
trigger's always-on pull-up weakens with the supply and xms2 still holds
trip at 0.01 V; at ss_cold sense falls to 0.19 V and the start-up re-arms
(scratch run with probes). Not fixed: a re-arm at low supply needs a trip
point that holds as VDD falls. dip_ready_fall and dip_ready stand in
signoff/pending.

10.9 Output conductance run in the zero-current state
-----------------------------------------------------

Symptom: the model bench stopped at ff_hot with no R1 that zeroes the slope,
its mirror ratio read 0.317 and the two-temperature step left 92 ppm/°C
(signoff run of nouref.toml on commit e64965a). Cause: model_core.sp solves
the core again with its output device's drain 50 mV higher, and at 20 °C
that op fell to gmin stepping and the core's zero-current state, which the
core alone allows (0.00015 µA). Without the new PD switches on GATE and PB
it did the same, so the new netlist's order, not the switches, moved it
there. Fix: a lift of 10 mV, which Newton solves from the same start, with
the current's drop printed in pA, and the model now rejects a lifted run
whose current falls by 1 % or more. The model then agreed within 0.065 mV
at ff_hot and the step gave 5.2 ppm/°C (signoff sim of both benches).

10.10 A trim sample past the ladder's reach
-------------------------------------------

Symptom: trim_error missed at sample 23 of every corner, -0.57 to -1.11 %
after trim, from 7.6 to 8.1 % low at code 16 (signoff run of nouref.toml on
commit e64965a). The spread before trim over the 90 samples went from
-2.7 to +4.5 % to -8.1 to +5.5 %. Cause: the netlist's new devices changed
the order in which the fixed mismatch samples are drawn, so every sample is
a new part, and in sample 23 VA - VB is 6.6 mV. The eight 20/0.5 lvt
fingers of each side of the EA pair vary by about 4.5 mV each and their
means differ by 5.2 mV (scratch run printing each finger's threshold); with
the kit's mismatch halved, VA - VB halved as well. Tried: 40/0.5 fingers,
320 µm a side, which the drawn core's latch-up rule LU.3 refuses
(p-diffusion more than 15 µm from an n-tap); undone. Open: the pair as two
rows of 20 µm fingers needs a tier of its own. trim_error stands in
signoff/pending.

10.11 Wake-up stopped at a coarse time step
-------------------------------------------

Symptom: at ss_cold on the schematic the wakeup bench at 0.5 µs steps
stopped at 81.8 µs with "timestep too small" at a node of the trim tree
(signoff run of crossings.toml on commit e64965a). The same deck at 0.2 or
0.1 µs, or with Gear integration, ran through with the same VREF (scratch
reruns). Fix: the wakeup, toggle and dip benches run at 0.2 µs steps.

10.12 The READY copy on GATE raised the walk
--------------------------------------------

Symptom: the walk under ten supply pulses rose from 0.096 to 0.130 mV at
ss_cold against 0.15 mV, and the supply step's peak at ff_hot from 1.52 to
1.85 mV (signoff run of nouref.toml on commit e64965a). The step deck
started from a ramp as before gave the same figures as the deck that starts
from the operating point, so the circuit moved them, not the bench. Without
the READY copy the walk read 0.096 mV and the step's peak 1.73 mV; without
the PD switches on TOP and BUFIN the walk read 0.135 mV (scratch runs of
copies of the tree). Cause: the copy's 0.3 pF of gate hangs on GATE, and its
channel ends on rdel, which the delay's MIM tied to VSS, so GATE saw a
ground-side load at every supply edge. A 1 pF MIM from the copy's source to
VDD left 0.127 mV (scratch run). Fix: the delay's MIM goes from rdel to VDD,
which times the same ramp. The walk then read 0.090 mV at ss_cold (signoff
sim of the train bench on the fix). The step's peak at ff_hot stays about
0.2 mV above its 1.52 mV before the power-down work; that rest was not
traced to a device.

10.13 A start from zero that crawled at tt
------------------------------------------

Symptom: a first fix of 10.12 switched the copy's gate between GATE and VDD
from READY's inner node. The start that the benches solve from zero then
took 540 to 590 s at tt, against 12 to 73 s at the other corners, and every
bench at tt waited for it (signoff run of nouref.toml on commit 00c62b1,
stopped). Cause: the switch closed a loop from rdel through READY's
inverter back to the copy, and gmin stepping from zero crawled through it.
The same deck with nodesets on rdel, its inverter and READY took 23 s, and
without the loop 15 s (scratch reruns). Fix: the MIM to VDD of 10.12, which
needs no switch; the three starts then took 11 to 17 s.

10.14 READY's delay follows the supply
--------------------------------------

Symptom: over make startup-grid (schematic, commit 915350c) READY rose
between -3.5 and +12.8 µs after VREF's entry into 0.5 %, outside 0 to 10 µs
in 7 of 60 runs: early at 1.62 V (sf at -40 °C after a wake-up, fs and ff
at 125 °C), late at 1.98 V (ss at -40 °C). At the three locked corners,
where the slow process meets the low supply and the fast one the high
supply, it stays within 1.9 to 5.3 µs. Cause: the timer ends where the MIM
crosses an inverter's threshold, which follows VDD, so the delay changes by
a fifth over the supply range while the core's settling barely does.
Supply and process then move the two the same way only at the locked
corners. Not fixed: a threshold that does not follow VDD is the next step,
and the miss stands in signoff/pending. The same grid's slowest start from a
ramp, sf at -40 °C and 1.62 V, took 47.9 µs against 40.1 µs on commit
2e1d8bf, within the 50 µs of the start-up row; that rise was not traced.

10.15 Planted faults that no longer applied
-------------------------------------------

Symptom: the first clean-clone run of this work (commit e64965a) could not
plant slope_msb_swapped: one hunk of its patch to layout/nouref_core.py
failed, and signoff counts that as an error, not a catch. Cause: the line
added above the bit drivers' device list changed the hunk's context. Fix:
the patches of slope_msb_swapped, buffer_miller_narrow and layout_q2_strap
were made again against the changed files, with their first lines as they
were; the next runs caught every fault.
