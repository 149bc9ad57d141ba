=======================
NOUREF design review
=======================

1. Plan review
==============

The plan was read by reviewers who had no part in it, with the requirements
and the plan alone. They worked concrete cases through it by reading and
calculation, with no circuit simulation, and reported only faults they could
show. The table gives each failing case, its severity,
the fix taken into the design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An NMOS second stage in the EA holds GATE to ground above the EA's
       bandwidth. Stabilised, a 100 mV supply step peaks at 20 to 75 mV and
       PSRR falls near 0 dB from 10 to 100 kHz.
     - serious
     - The EA folds its lvt pair into a PMOS mirror load and drives GATE from
       a PMOS common-source stage on VDD, with the Miller capacitor between
       the two VDD-referenced nodes.
     - rows core_loop_margin, step_peak, step_settle; psrr bench prints 10 kHz
       to 1 MHz
   * - 2
     - R1/R0 taken from the constant-current VBE slope drifts 140 to
       180 ppm/C, and trim can't mend a slope.
     - serious
     - The ratio is tuned in whole units of R1 with the body coefficient
       restored (198 over 25.5 units).
     - row drift at every corner; make sweep (5 C steps)
   * - 3
     - No start-up threshold fits between the peak of VA - VB and the
       operating current at -40 C, so a start-up that never releases keeps
       sinking from GATE.
     - serious
     - The threshold is set by res_xhigh_po units against a low-threshold
       NMOS, above the dead zone and below the operating current. It releases
       to picoamperes.
     - rows startup_time and startup_off at every corner; make
       startup-mismatch; make dip
   * - 4
     - Fixed-temperature benches keep the res_xhigh_po body at its 27 C value,
       18 % high at -40 C and 22 % low at 125 C.
     - serious
     - Every bench runs through benches/runner.py, which scales each body
       length by the model card's coefficient at the run's temperature.
     - tests/test_runner.py; every bench
   * - 5
     - One deck per temperature at 5 C steps and 90 trim samples take about
       28 minutes on eight cores.
     - serious
     - Drift runs 12 temperatures at 15 C steps; the 5 C sweep is make sweep;
       the trim measures by operating point.
     - CI wall time printed by .ci/run
   * - 6
     - A 100 mV step down from 1.62 V leaves the EA tail 0.10 V.
     - minor
     - The step goes into the range and back, each edge judged against its
       own value before the edge.
     - step bench
   * - 7
     - The ladder multiplies, so read from code 16 it corrects -7.3 to +9.1 %.
     - minor
     - The trim search uses the correction factor 0.9225 + 0.005 code.
     - tests/test_trim.py at codes 0 and 31
   * - 8
     - 9 uA in the buffer output stage leaves at most 58 deg at ff, 125 C.
     - minor
     - 15 uA in the output stage, crossover near 0.5 MHz.
     - row buffer_loop_margin
   * - 9
     - The supply current counted the DAC string twice.
     - minor
     - The DAC's 3 uA is counted once, inside the output stage.
     - row supply_current

2. Second review
================

A second reading of the plan gave one case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, -40 C, 1.62 V an EA offset that acts as VB above VA lets the
       EA's second stage pull GATE up with tens of microamperes, so a weak
       start-up sink loses and the core stays off. The start-up row has no
       mismatch samples, so it can pass regardless.
     - serious
     - The case held on the first cut without any offset: with the diodes
       off VA equals VB exactly, and the EA held the core in that dead zone
       against the sink (design failures, 2.2). The threshold device was
       narrowed so that the sink stays fully on past the dead zone. A sink
       stronger than the second stage's full pull-up was tried and made the
       core relax in and out of start-up, because the Miller capacitor holds
       GATE to VDD. The rule kept is a slow kick that the second stage can't
       outrun.
     - rows startup_skew_up_time and startup_skew_down_time of
       signoff/crossings.toml (startup bench at ss_cold with the EA pair
       skewed 8 mV each way in the bench copy of the schematic, which the
       extracted core no longer names)

3. Review of the first cut
==========================

A reading of the first cut found three faults, listed first below. Two of
their repairs changed the architecture, so the changed plan (a start-up
without a linear operating region, and transmission-gate taps with their
wells on TOP) went to one reviewer who had no part in it, with the
specification. The reviewer worked cases at the worst corners in ngspice on
copies of the first cut's netlists with the plan's parts added, and reported
the cases A1 to B3. The plan was then fixed and built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff, -40 C, 1.98 V with resistors and capacitors low, a 10 us
       supply ramp ends near 390 mV with the start-up half on. The same
       state is the plateau near 400 mV in every locked corner's start-up.
     - serious
     - The start-up's own loop oscillated near 5.3 MHz (design failures,
       2.5). The threshold is now a Schmitt trigger, the kick ramps both ways,
       and RESUME holds the EA's first stage at VDD while the start-up is
       active.
     - rows crossed_startup_time and crossed_startup_off at ff_cold_hv
       (signoff/crossings.toml); startup_time and startup_off at every
       locked corner; make startup-grid; make startup-mismatch
   * - 2
     - The trim block was written by a generator, where the IP must be
       hand-written.
     - minor
     - nouref_trim.spice is written by hand from a unit string, one two-way
       tap switch and one bit driver. VREF at tt and the code ratios did not
       move (600.137 mV, ratios within 1e-10 with NMOS switches).
     - rows output_typical, output_corners, trim_error, drift
   * - 3
     - The specification asks for transmission-gate taps, and the tree was
       NMOS only.
     - minor
     - Each switch is a transmission gate. The PMOS wells sit on TOP, not
       VDD, so they carry no more ripple than the output itself.
     - rows psrr_dc, psrr_1mhz, step_peak, trim_error, drift
   * - A1
     - The plan's start-up relaxes at ss, 1.62 V, -40 C. The sink drags the
       EA's first stage low through the Miller capacitor, the release (at
       1.02 times the operating current there) discharges the kick in 20 ns,
       the overdriven second stage pulls GATE back up and VA collapses, about
       twelve times in 60 us.
     - serious
     - RESUME holds the EA's first stage at VDD while the start-up is active,
       so the second stage is off and stores no fight. The kick ramps down
       over about 2 us. The release threshold is kept: with the EA held the
       sink alone carries the core past it, and the EA then takes over from
       the side of more current.
     - rows startup_time at every locked corner, startup_skew_up_time and
       startup_skew_down_time at ss_cold (signoff/crossings.toml); make
       startup-grid; make startup-mismatch
   * - A2
     - Without wire loads on the trigger's nodes the solver stopped at the
       trigger's edges (timestep too small at ff and ss, -40 C) or jumped to
       a non-physical state.
     - serious
     - 5 fF estimated wire loads on trip and state. The kick's weak
       pull-down uses lvt devices, because a regular nfet of 0.42/20 stopped
       every transient at ss, -40 C (design failures, 2.6).
     - rows startup_time and crossed_startup_time; make startup-grid
   * - B1
     - The wells on TOP still couple supply ripple, through the gates of the
       off PMOS on the bit lines at VDD. The worst PSRR from 10 kHz to 1 MHz
       falls by about 2 dB at ss_cold and ff_hot and dips below the 1 MHz
       figure at ss_cold.
     - minor
     - None. The locked rows keep their margin and the plan's claim is
       corrected (design failures, 5.2).
     - rows psrr_dc and psrr_1mhz; the psrr bench prints 10 kHz to 1 MHz
   * - B2
     - The taps span 0.856 to 1.0 of TOP, not 0.92 to 1.0 as the plan said.
     - minor
     - Text corrected. Every junction to the well is still at zero or reverse
       bias.
     - trim bench
   * - B3
     - The scratch transients that diagnosed the oscillation ran without
       ngspice's hsa compatibility mode.
     - minor
     - The stuck state was first seen under signoff's settings (VREF 389.2 mV
       from signoff sim startup at that corner), and the reviewer's runs in
       hsa mode showed the same relaxation. The rows run under signoff.
     - rows crossed_startup_time and crossed_startup_off

4. Review of the start-up hand-over
===================================

The start-up of section 3 still let VREF overshoot to about 1.0 V
(design failures, 2.7). Its repair changed the architecture again: the EA's
first stage held at a biased copy of its second stage rather than at VDD, a
current-limited sink, a power-up boost on PB, and a MIM on TOP. That plan
went to one reviewer who had no part in it, with the specification. The
reviewer worked cases at the cold corners in ngspice on copies of the
netlists of commit 26723b1, including eight mismatch samples and the
extracted core at ss_cold, and reported the cases C1 to C5. The buffer's
hold, its delayed release and the smaller MIM on TOP came in the same round
and were not in the reviewed plan. The reviewer did not run the PSRR, loop and supply-dip
benches on the changed circuit; make check and make dip run them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At every -40 C run the start-up released and re-armed before it
       held: two releases at ss_cold, three at ff_cold_hv, four at
       ss_cold_hv, and two to four over the mismatch samples. After each
       early release the core current fell by up to 43 %.
     - major
     - C2 and C3 fixed, which leaves two releases at the -40 C corners and
       one elsewhere. Gating the release on PB's detector gave one release
       but let VREF pass its final value by up to 106 mV, so it was not
       kept (design failures, 2.7). The buffer is held until about 2 us
       after a release that holds, so a second release does not move VREF.
     - rows startup_time, crossed_startup_time, startup_skew_up_time and
       startup_skew_down_time; make startup-grid; make startup-mismatch
   * - C2
     - PB's boost was not armed at power-up. Its detector output floated at
       0.7 to 1.2 V on the supply ramp, coupled through the detector's drain
       junction to the VDD well, so the boost switched on only after the
       first release, with VDD - PB still 19 to 26 mV at most corners.
     - major
     - A 4/4 NMOS gate capacitor from the detector output to VSS holds it
       near 0.2 V on the ramp.
     - rows startup_time at every locked corner; make startup-grid
   * - C3
     - At ss, -40 C the 2/0.5 hold switch carried the Miller capacitor's
       displacement current at a VSG of only 0.85 V, so at release the
       first stage sat 36 to 47 mV below the copy and GATE rose by 30 to
       240 mV within 0.5 us.
     - major
     - The switch is now 8/0.5.
     - rows startup_time and crossed_startup_time; make startup-mismatch
   * - C4
     - With 5 pF on TOP, start-up over mismatch at ss, -40 C reached 43.7 us
       of the 50 allowed, each extra release costing 1.3 to 2.8 us.
     - medium
     - The MIM on TOP is 2 pF and the buffer's hold keeps VREF from
       following TOP early.
     - make startup-mismatch at ss_cold, extracted core
   * - C5
     - The startup bench read the injection at xms4, which no longer touches
       GATE once xms5 limits the sink. At ff, 125 C, 1.98 V xms5 drew
       0.235 nA against the 0.138 nA reported.
     - low
     - The bench reads xms5 (design failures, 5.9).
     - rows startup_off and crossed_startup_off

5. Review of the model and the budget
=====================================

The plan for the Python model, its agreement check, the production trim, the
planted model fault and the budget to the varactor went to one reviewer who
had no part in it, with the requirements and the plan. The reviewer worked
cases by hand and with a small numerical model of the core, with no circuit
simulation, and reported the findings M1 to M9. The plan then measured the
mirror's output conductance where it had fitted it, scaled the buffer's bias
with the core, widened the agreement check to more codes and widened the
budget. The review of the model's landing added M10, measured on the
extracted core of commit 26bcaab. Its fix and the fourth attempt on PSRR at
DC over mismatch (a replica-biased EA tail, 2 pF MIMs on VA and VB and an
11 pF Miller capacitor) change the core, and have not had a review of their
own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The mirror ratio m0 and its slope lambda were fitted to the core's own
       output current over temperature. VA - V_TOP falls almost linearly
       with temperature, so the fit took up any core error linear in
       temperature: Q2 drawn as seven units (78 ppm/C) and R0 drawn one unit
       short left the agreement at 0.13 and 0.02 mV.
     - serious
     - lambda is read on the core run from the fall of its output current
       when the output device's drain is lifted by 50 mV, and m0 is taken at
       27 C alone. No parameter of the core is fitted over temperature.
     - tests/test_model.py (a core error of 2e-5 per degree shows in full,
       in both signs); row model_agreement
   * - M2
     - The planted fault (one unit missing from the ladder's base string)
       trips the check only because the model keeps the ladder's design
       length, and the faulted circuit still meets every binding row,
       because the trim moves to code 17.
     - serious
     - Kept as planned. The model is built on the ladder's design units so
       that a slip in the drawn string shows as disagreement; reading the
       length from the ladder run would make the model follow the slip. The
       patch's text now says the base string holds 183 units in place of
       184. A core fault must change the schematic and the drawing script
       together and is not planted.
     - [[fault]] tests/faults/ladder_base_short.patch on row
       model_agreement
   * - M3
     - The plan named no known-answer tests, and the agreement check alone
       passed a doubled PTAT term and a swapped sign of V_ea.
     - serious
     - Known-answer tests: the zero-TC ratio of a linear CTAT plus PTAT sum,
       the ideal-diode PTAT current, V_ea with both signs, the mirror ratio,
       leakage, buffer offset, tap ratios at both ends, worst point in both
       orders, missing and garbled block results.
     - tests/test_model.py, tests/test_budget.py
   * - M4
     - Supply pickup was carried up to 1 MHz but noise only to 10 kHz. White
       noise of 130 uV rms carried to 1 MHz would exceed the phase limit.
     - serious
     - The noise bench also integrates 10 kHz to 1 MHz, and the budget counts
       both bands. The path to Vc is taken as unfiltered below 1 MHz.
     - noise bench (vn_10khz_1mhz_uv); make budget
   * - M5
     - The trim search takes 0.9225 + 0.005 c as the gain of code c, which
       is 1.0025 at code 16, and was said to land one code low.
     - minor
     - No change: the search uses the ratio of the factors of the new code
       and code 16, so 0.5925 V at code 16 gives code 19.
     - tests/test_trim.py (predicted code from the ratio to code 16)
   * - M6
     - Code 16 is 10000 in binary, so a stuck or swapped bit among bits 0 to
       3 leaves the comparison at code 16 unchanged.
     - minor
     - The model bench also compares codes 0, 15, 17 and 31 at 20 C.
     - row model_agreement
   * - M7
     - The budget's drift entry took the nominal drift only. A 1 % error in
       R1/R0 adds about 12 ppm/C.
     - minor
     - The drift entry takes the worst of ten mismatch samples per corner.
     - make drift-mismatch; make budget
   * - M8
     - The buffer run used a fixed 0.48 uA bias, where the real PB current
       follows the core current by -27 % to +10 % over temperature. The
       buffer's offset moves by about 100 uV per 0.1 uA at ff, 125 C.
     - minor
     - The buffer run reads its offset at five PB currents from 0.25 to
       0.85 uA, and the model takes the offset at a third of the mirror
       finger's current.
     - row model_agreement
   * - M9
     - No entry covered a slow supply shift between calibrations, and the
       trim residue was added to the error after trim, which already holds
       it.
     - minor
     - A supply-shift entry over 1.62 to 1.98 V at the worst PSRR at DC,
       mismatch samples included; the residue is shown and not added.
     - make budget; tests/test_budget.py
   * - M10
     - Logic supply bounce comes in trains of edges, and no bench had one.
       Ten pulses of +100 mV, 200 ns wide and 1 us apart with 1 ns edges
       walked VREF down by 0.72 mV at ss_cold on the extracted core, where
       the 60 dB of PSRR at DC predicts 0.02 mV from the train's 20 mV mean.
       The walk changes with the logic's activity between calibrations, and
       the budget had no entry for it.
     - serious
     - A train bench from the solved operating point, and a row on its walk.
       The cause was common-mode spikes on VA and VB, fed by the drawn
       core's wiring and rectified by the branches (design failures, 9.1). A
       2 pF MIM from each of VA and VB to VSS brought the walk under 0.1 mV
       at the three corners, and an 11 pF Miller capacitor in place of 7 pF
       restored the core loop's margin (design failures, 9.2). The budget
       takes the walk as an entry.
     - supply_train_walk and supply_train_settle at the three corners;
       make budget

6. Review of the slope trim and power-down plan
===============================================

The plan for a slope trim with a two-temperature production step, and for
power-down with a ready flag, went to one reviewer who had no part in it,
with the requirements, the plan, the netlists, the datasheet and the design
failures. The reviewer worked cases by reading and calculation and reported
the findings S1 to S5. S1 was checked by running the model of the landed
design against R1. S2 and S3 were checked by the power-down benches once the
power-down work was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The slope code was centred on the built ratio (R1 = R2 = 198 units),
       3 to 5 units below the least drift at tt and ss_cold (model of the
       landed design, 6.7 ppm/C a unit). At ss_cold the nominal part already
       needed about +5 codes, and the ten mismatch samples spread by up to
       42 ppm/C more, so a code of -8 to +7 ran out at the top.
     - serious
     - R1 = R2 re-centred on the least drift at tt, with R0 scaled with it so
       that the level holds (section 8.1 of the design failures); the range
       is five bits, -16 to +15, from each drift-mismatch sample's best code.
     - drift at the three corners; two_temperature_drift and
       two_temperature_error; make two-temperature-mismatch
   * - S2
     - Power-down fights the start-up's pull-ups: with GATE at VDD the
       trigger sits active and its kick pull-up and a forced-off output stage
       draw about 0.5 and 10 uA against 0.1 uA.
     - serious
     - A PD-driven PMOS opens the kick's pull-up and an NMOS clamps kick, so
       kick ramps from 0 V at release as at power-up; det is pulled low so
       that the PB boost acts at release. The buffer's part was corrected
       by D1.
     - powerdown_current_typical, powerdown_current and powerdown_vref;
       wakeup_time, wakeup_off, toggle_time and toggle_off at the three
       corners; crossed_wakeup_time and crossed_wakeup_off at ss_cold and
       ff_cold_hv; make startup-grid (wake-ups)
   * - S3
     - A plain RC delay for READY falls by only a third within a 1 us PD
       pulse, so READY stays high while VREF is at 0 V.
     - serious
     - Only the rising edge is timed; an NMOS empties the delay's capacitor
       while SETTLED is low, another while PD is high. The delay is a copy
       of the core current into a MIM, not an RC (design failures, 10.1).
     - powerdown_ready_fall, wakeup_ready_fall and dip_ready_fall (0.5 us
       after PD rises or the start-up re-arms); startup_ready,
       wakeup_ready_early, wakeup_ready_late, toggle_ready_early,
       toggle_ready_late and dip_ready (0 to 10 us after VREF's entry)
   * - S4
     - One slope code moves VREF(110 C) - VREF(27 C) by 0.33 mV, while
       model_agreement allows 1.5 mV at s = 0 only. An earlier fit of the
       model passed it while 1.2 mV off at the ends of the range, which
       would move s by about three codes.
     - serious
     - A project row holds the model's VREF(110 C) - VREF(27 C) within
       0.1 mV of the transistors' at s = -16, 0 and +15, and a recorded
       run compares the model's pick with a transistor sweep of every code.
     - model_slope at the three corners; make slope-sweep
   * - S5
     - The switches' on-resistance was judged at ff_hot. At ss, 1.62 V,
       125 C with resistors low the overdrive is 1.14 V against 1.66 V and
       the unit is 1.40 kohm, so a switch sized for 2 % at ff_hot reads
       2.6 to 3.5 %.
     - minor
     - Switches sized at that crossing (nfet_01v8, 60/0.15 each) and the
       core run there.
     - crossed_slope_switch and crossed_slope_span at ss_hot_rlow in
       crossings.toml

7. Review of the core's changes and of the plan for the rest
============================================================

The replica tail, the 2 pF MIMs on VA and VB, the 11 pF Miller capacitor and
the slope switches, with the plan for power-down, every block drawn, CI time
and a behavioural view, went to one reviewer who had no part in them, with
the requirements, the plan, the kit notes, the netlists and the core's
layout script. The reviewer worked cases by reading and calculation. D1 was
checked by an operating point of the schematic buffer and again by the
planted fault of section 13 of the datasheet. D2 to D4 belong to later work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In power-down, with PB at VDD and SETTLED low, the buffer's xmwake
       (VSG = 1.8 V) lifts its first node, the pair conducts backwards into
       its floating tail and on into the mirror diode, and the mirror pulls
       the same current out of first: 11.4 uA at tt from an operating point
       of the schematic buffer, against 0.1 uA.
     - serious
     - A PD-driven PMOS (xmwpd) in series with xmwake opens that path, and a
       PD-driven NMOS (xmpdo) holds VREF at VSS.
     - powerdown_current_typical and powerdown_current; the planted fault
       wake_switch_phase.patch (xmwpd on the wrong phase of PD, 7.5 uA at
       tt) fails powerdown_current_typical
   * - D2
     - CI reaches about 2 000 s with power-down, three more drawn leaves and
       no shared starts.
     - serious
     - A CPU budget per bench and the savings of the plan. Taken with the
       power-down work: the step bench starts from the operating point, and
       the wake-up, toggle and dip transients run at 0.2 us steps.
     - CI wall time printed by .ci/run and recorded in the README. The rest
       comes with the drawing of every leaf.
   * - D3
     - A behavioural view's checks can't fail on an unknown input or a stale
       table.
     - serious
     - NaN on X or Z inputs and out-of-range VDD; the view checked inside
       the benches that simulate the transistors.
     - Not built yet; comes with the behavioural view.
   * - D4
     - A trim row at codes 0, 16 and 31 passes with two bits swapped or a
       tap a unit off.
     - minor
     - Codes 1, 2, 4, 8 and 16, each within 0.1 unit.
     - Not built yet; comes with the drawn ladder's own configuration.
