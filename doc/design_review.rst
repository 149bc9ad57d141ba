=======================
NOUREF design review
=======================

1. Plan review
==============

The plan was read by reviewers who had no part in it, with the requirements
and the plan alone. They worked concrete cases through it by hand and reported
only faults they could show. The table gives each failing case, its severity,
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
       against the sink (doc/failures.rst, 2.2). The threshold device was
       narrowed so that the sink stays fully on past the dead zone. A sink
       stronger than the second stage's full pull-up was tried and made the
       core relax in and out of start-up, because the Miller capacitor holds
       GATE to VDD. The rule kept is a slow kick that the second stage can't
       outrun.
     - rows startup_skew_up_time and startup_skew_down_time (startup bench
       at ss_cold with the EA pair skewed 8 mV each way in the bench copy)
