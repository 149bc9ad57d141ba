===============================
NOUREF 0.600 V bandgap reference
===============================

1. Description
==============

NOUREF is a current-mode (Banba) bandgap reference on SKY130 (sky130A) that
gives 0.600 V to the resistor-string DAC setting the varactor control voltages
of a 76 to 81 GHz radar receiver. It runs from 1.62 to 1.98 V and from -40 to
125 °C. A 5-bit ladder trims it at 27 °C in steps of 0.5 %.

The core sums a CTAT current VBE/R1 and a PTAT current VT ln 8/R0 in each of
two branches. Q1 is one pnp_05v5 unit and Q2 is eight separate units. The
error amplifier forces VA = VB, and a PMOS mirror copies half of the branch
current into the trim ladder, so

    VREF = 0.5 · R_tap · (VBE/R1 + VT ln 8/R0)

where R_tap is the ladder resistance below the selected tap. Every resistor
of the core, the ladder and the start-up threshold is the same res_xhigh_po
unit (w = 1.41 µm, l = 1.41 µm, 2.13 kΩ), so the output depends on ratios
only. R0 is 25.5 units and R1 = R2 is 198 units, a ratio set on the drift
bench with the body coefficient restored.

The error amplifier's second stage is a PMOS common-source stage on VDD, and
its 7 pF Miller capacitor joins two VDD-referenced nodes. Above the loop's
100 kHz crossover GATE therefore follows VDD, the mirror's VSG stays constant,
and supply edges move no core current. A PMOS capacitor from GATE to VDD
swamps the ground-side wiring of the line. The amplifiers take their bias from
PB, the gate of a PMOS diode that carries a copy of the core current, and a
2 pF MIM from PB to VDD makes PB follow VDD in the same way.

A unity-gain buffer with a pfet_01v8_lvt input pair and an NMOS
common-source output copies the selected tap onto VREF and drives the DAC
string.

2. Pins
=======

The top cell is ``nouref`` in ip/nouref.spice. Its pins are listed below.

======== ========= ==========================================================
Pin      Direction Function
======== ========= ==========================================================
VDD      supply    1.62 to 1.98 V
VSS      supply    ground and substrate
VREF     output    reference, 0.600 V after trim, drives the DAC string
TRIM4    input     trim code, MSB, CMOS level from VDD's domain
TRIM3    input     trim code
TRIM2    input     trim code
TRIM1    input     trim code
TRIM0    input     trim code, LSB
======== ========= ==========================================================

3. Blocks
=========

The reference contains five blocks, each a hand-written subcircuit in ip/.
The core with its error amplifier is drawn by layout/nouref_core.py, and
every bench of signoff/nouref.toml simulates it extracted with its wire
capacitance. The other blocks are simulated as schematics with estimated
wire loads between blocks.

=============== =====================================================
Block           Contents
=============== =====================================================
nouref_core     Q1, Q2, R0 to R2, degenerated lvt mirror, bias branch
                for PB and NB, PB's power-up boost, and nouref_ea
                (drawn)
nouref_ea       lvt pair 80/0.5 folded into NMOS cascodes, PMOS
                mirror load, PMOS second stage, a biased copy of the
                second stage and a switch that holds the first stage
                at it while RESUME is low
nouref_startup  sense copy into 120 + 40 units, Schmitt trigger,
                kick ramped both ways on 1 pF, 8/2 NMOS sink on GATE
                limited to a few µA, RESUME to the EA, SETTLED to the
                buffer
nouref_trim     215.5-unit string, 5-level transmission-gate tree
                with the PMOS wells on TOP, bit drivers, 1.4 pF on TOP
nouref_buf      lvt pair 40/1, NMOS mirror, NMOS output under a 15 µA
                PMOS load, 5 pF Miller, a switch that holds the output
                stage on while SETTLED is low
=============== =====================================================

The start-up senses a copy of one core branch. While the current is below
its threshold, the trigger holds RESUME low, the kick node ramps up over
about 2 µs and a sink of a few µA pulls GATE down. RESUME low also ties the
EA's first stage to the gate of a diode-connected copy of its PMOS second
stage, biased like that stage's sink, so the second stage sources what it
sinks, GATE answers to the start-up alone, and the first stage waits at its
working level. Past the threshold the trigger snaps, RESUME goes high, the
sink fades over about 2 µs, and the EA takes over without slewing its Miller
capacitor. The trigger re-arms only when the core current falls by a quarter,
as in a supply dip. The buffer's output stage is held on, and VREF at 0 V,
until SETTLED rises about 2 µs after a release that holds, and VREF then
follows TAP up. At -40 °C the start-up releases twice, because its first
release comes before PB has settled, and the buffer waits for the second.

PB, the PMOS bias line, is held to VDD by its 2 pF MIM, so at power-up it
must be pulled down by a VSG before the EA and the buffer have current. Four
NB fingers help through a switch while PB sits above its settled level, and a
detector (two PB units against one NB finger) opens the switch once PB is
within about 30 mV. A 2 pF MIM on TOP smooths the core current's step after
release.

4. Trim
=======

Code c (TRIM4 is the MSB) multiplies the core output by 0.9225 + 0.005·c, so
the codes run from -7.75 % to +7.75 % of 0.600 V, which lies between codes 15
and 16. Read from code 16, the codes correct an error from -7.3 % to +9.1 %.
The production search measures VREF at code 16, computes the code from the
correction factor, measures there, and steps by one code while the error
falls (model/trim.py).

5. Electrical characteristics
=============================

The table lists every row of the specification with its figure, over the
corners tt (1.80 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 125 °C, low). Every figure comes
from signoff run of signoff/nouref.toml on the sources of commit 6f6f7e2,
with the core extracted from its layout and the other blocks as schematics. The drift
curves in section 8 come from make sweep.

Figures marked missed are stretch rows, which gate nothing and stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 16 30 14

   * - Row
     - Limit
     - Figure
     - Bench
   * - VREF at code 16, before trim, tt
     - 594 to 606 mV
     - 600.14 mV
     - main
   * - VREF at code 16, before trim, every corner
     - 570 to 630 mV
     - 599.99 to 600.74 mV
     - main
   * - Drift after trim, box, -40 to 125 °C (12 points)
     - ≤ 60 ppm/°C
     - 9.99 (ff_hot), 21.0 (tt), 32.0 ppm/°C (ss_cold)
     - drift
   * - Error at 27 °C after the production trim, 30 samples per corner
     - ±0.4 %
     - -0.242 to +0.240 %
     - trim
   * - Spread at code 16 before trim, 90 samples (stretch, reported)
     - ±7.5 %
     - -6.86 to +6.42 %
     - trim
   * - PSRR at DC
     - ≥ 50 dB
     - 60.6 dB (ss_cold) to 77.4 dB
     - psrr
   * - PSRR at 1 MHz
     - ≥ 26 dB
     - 30.2 dB (ss_cold) to 32.8 dB
     - psrr
   * - PSRR at 1 MHz (stretch)
     - ≥ 36 dB
     - 30.2 dB, missed
     - psrr
   * - Supply step of 100 mV, peak deviation
     - ≤ 8 mV
     - 2.54 to 2.74 mV
     - step
   * - Supply step of 100 mV, back within 1 mV
     - ≤ 5 µs
     - 1.43 to 1.88 µs
     - step
   * - Start-up from a 10 µs ramp to within 0.5 %
     - ≤ 50 µs
     - 16.0 to 30.2 µs (worst ss_cold)
     - startup
   * - Start-up injection after start
     - ≤ 1 nA
     - 0.23 nA (ff_hot) or less
     - startup
   * - Supply current with the DAC string, tt
     - ≤ 40 µA
     - 36.2 µA
     - supply
   * - Core loop phase margin
     - ≥ 45°
     - 51.8° (ff_hot) to 60.6°
     - core_loop
   * - Buffer phase margin, 200 kΩ and 20 pF
     - ≥ 45°
     - 63.9° (ff_hot) to 71.0°
     - buffer_loop
   * - Output noise, 10 Hz to 10 kHz (stretch)
     - ≤ 80 µV rms
     - 122 to 130 µV rms, missed
     - noise
   * - Model against transistors on VREF(T)
     - ≤ 1.5 mV
     - not measured: the model is not built
     - (none)

PSRR dips to 27.1 to 29.7 dB between 10 kHz and 1 MHz (psrr bench, worst
point of its sweep), below its 1 MHz figure at tt and ff_hot. The locked rows are at DC and 1 MHz.

6. Crossed corners
==================

The locked corners do not cross process, supply and temperature. The
configuration signoff/crossings.toml runs the shortest bench of each block at
the crossings on the schematic, with resistors and capacitors typical for sf
and fs, high for ss and low for ff, except in the two crossed pairs. The table
gives its figures from the same make check run as section 5.

=============== ======================== ========= ============ ==============
Corner          Process, supply, temp    VREF (mV) Core PM (°)  Buffer PM (°)
=============== ======================== ========= ============ ==============
ss_cold_hv      ss, 1.98 V, -40 °C       600.61    61.3         72.0
ff_hot_lv       ff, 1.62 V, 125 °C       599.80    53.0         63.6
ff_cold_hv      ff, 1.98 V, -40 °C       600.45    56.2         68.9
sf              sf, 1.80 V, 27 °C        598.95    57.5         68.1
fs              fs, 1.80 V, 27 °C        600.68    54.7         68.3
ff_hot_rhigh    ff, 1.98 V, 125 °C, high 597.17    55.9         67.2
ss_cold_rlow    ss, 1.62 V, -40 °C, low  601.23    58.8         67.3
=============== ======================== ========= ============ ==============

The start-up at ff_cold_hv, where the first cut never started, settles in
17.1 µs. At ss_cold the EA's tail keeps 248 mV above saturation and the
input pair runs at a gm/ID of 28.6 per volt (26.7 at ff_cold_hv), so the
pair is in weak inversion and its tail saturated at -40 °C and 1.62 V. With
the EA pair skewed by 8 mV either way the start-up at ss_cold settles in
28.1 and 27.7 µs.

7. Layout
=========

The core, with its error amplifier, is drawn by layout/nouref_core.py, a
klayout.db script of rectangles and the kit's pnp cell. The table lists how
its parts are placed.

=================== ==========================================================
Part                Placement
=================== ==========================================================
Q1, Q2              5 x 5 array of the kit's pnp_05v5_W0p68L0p68 cell, Q1 in
                    the centre, the eight Q2 around it, sixteen dummies on VSS
R0, R1, R2          rows of the one res_xhigh_po unit, R1 and R2 in ABBA order
                    about R0 so the three share a centroid, a dummy at each
                    row end
degeneration, Rz    further rows of the same unit
mirror M1 to M4     one row, fingers interleaved with dummies, in an n-well
                    ring on VDD
EA pair             ABBA BAAB common-centroid row with dummies in its own well
EA sinks, loads     matched rows, sinks in ABBA order
capacitors          7 pF Miller MIM, 2 pF MIM from PB to VDD, PMOS capacitor
                    from GATE to VDD
power-up devices    the EA's second-stage copy beside the second stage, PB's
                    boost and the copy's sink fingers in a row of NB
                    fingers with dummies
=================== ==========================================================

signoff/nouref_core.toml checks it at the three locked corners: zero DRC
errors in KLayout's and Magic's decks, an LVS match by Netgen, and the core's
output current into a fixed res_high_po (1.01 to 2.14 µA, a row of the
project's own). The cell measures 47 550 µm² with 2 682 fF of extracted wire
capacitance. Every bench of signoff/nouref.toml simulates this extracted
netlist in place of the core's schematic.

.. image:: core_layout.png

8. Plots
========

The plots are generated by doc/plots.py from the runs named in each title,
and doc/core_layout.png by doc/core_layout.py from the drawn core. The 5 °C
sweep on the extracted core gives 21.0 (tt), 32.0 (ss_cold) and 10.0 ppm/°C
(ff_hot). At tt and ss_cold VREF falls with temperature, so one unit less in
R1 and R2 would flatten it (about 6 ppm/°C per unit); that step has not been
taken.

During start-up VREF stays near 0 V while the start-up holds the buffer, and
then rises to its final value without passing it. In the 30 runs of make
startup-grid it overshot by less than 0.1 µV and, once VDD was up, fell back
by at most 10.1 mV. During the supply ramp, before the buffer's output stage
turns on, VREF rises and falls back by up to 120 mV. In two of 30 mismatch
samples at ss_cold the start-up re-armed after the buffer had let go, and
VREF rose to 67 and 72 mV before it was pulled back to 0 V. That case stays
open (design failures, 2.7).

.. image:: drift.png

.. image:: startup.png

.. image:: psrr.png

9. Verification
===============

Every bench is a plain ngspice deck in benches/, run through
benches/runner.py, which restores the res_xhigh_po body coefficient at the
run's temperature. The benches load VREF with a 200 kΩ res_high_po string and
20 pF of cap_mim_m3_1, feed VDD through 10 Ω with 1 ns edges, and drive the
trim pins through 1 kΩ from a 1.8 V level. Start-up is shown by transients
from a 10 µs supply ramp, never by an operating point. Trim and drift are
Python commands that measure VREF by operating point and reject any solution
with the start-up still active or VA outside 0.3 to 1.0 V. The first
operating point of each run starts from the schematic core's solution at the
same corner, and every later one from the nearest point solved before,
because gmin stepping from zero on the extracted core took up to ten minutes.
The loop, PSRR and noise benches start from the same kind of solution.

Two faults are planted and must be caught on every run of sign-off. A patch
that leaves one Q2 emitter strap off in the layout script must fail LVS
(signoff/nouref_core.toml), and a patch that swaps the select lines of the
tap tree's MSB switch must move VREF at code 16 out of 570 to 630 mV at the
crossed corners (signoff/crossings.toml).

10. Open items
==============

The items below are not built yet. Each stands in signoff/pending.

* The Python model (error and noise budget from VREF to the varactor control
  voltage and phase), and so the model_agreement row and the planted fault
  that must move a figure of the model.
* The stretch rows are missed: noise, with no attempt aimed at it yet, and
  PSRR at 1 MHz, with one attempt (the NMOS-only tree of the first cut).

One design item is open without a row of its own: a late re-arm of the
start-up can still pull VREF back to 0 V after it has begun to rise (two of
30 mismatch samples at ss_cold, from up to 72 mV). Both runs settle within
the start-up row.

NOUREF has no synthesised logic, so no logic fault, logic bench or
OpenROAD run applies.
