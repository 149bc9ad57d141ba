# NOUREF

NOUREF is a 0.600 V current-mode (Banba) bandgap reference on SKY130 (sky130A)
for the resistor-string DAC that sets the varactor control voltages of a
76 to 81 GHz radar receiver. It works from 1.62 to 1.98 V and from -40 to
125 °C and rejects the supply steps of the chirp and beamforming logic
beside it. A 5-bit ladder trims its level at 27 °C, and a 5-bit slope code,
set in production from a second reading at 110 °C, trims its drift. PD
powers it down, and READY rises once VREF has settled. Every block is a
hand-written SPICE subcircuit for ngspice 45.

```
            VDD ──────────────┬───────────────┬──────────────────┬──────────
                              │               │                  │
                 ┌────────────┴───┐  GATE  ┌──┴────────────┐     │
 nouref_startup  │ nouref_core    │◀───────│ nouref_ea     │     │
 sinks GATE and ▶│ Q1 1x, Q2 8x   │ VA, VB │ folded lvt    │     │
 holds the EA    │ R0 R1 R2, M1-M5│───────▶│ pair, PMOS CS │◀── RESUME
 (RESUME low)    │ slope switches │        └───────────────┘     │
 SLOPE4..SLOPE0 ▶└───────┬────────┘                              │
                         │ TOP (m = 0.5)                          │
                 ┌───────┴────────┐  TAP   ┌──────────────┐       │
 TRIM4..TRIM0 ─▶ │ nouref_trim    │── RC ─▶│ nouref_buf   │──┬── VREF ─▶ DAC string
                 │ 215.5 units,   │        │ unity gain   │◀─┘   200 kΩ res_high_po
                 │ TG tree, 1.4p  │        │ NMOS CS out  │◀── SETTLED from the start-up
                 └────────────────┘        └──────────────┘       20 pF cap_mim_m3_1 on VREF

 PD ──▶ every block: GATE and PB to VDD; NB, NS, det, kick, TOP and BUFIN to VSS; VREF held at VSS
 READY ◀── nouref_startup: SETTLED, then a 1/20 copy of a core branch charging 2 pF
```

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 915350c:
the signoff runs of signoff/nouref.toml (`SIGNOFF OPEN`),
signoff/nouref_core.toml and signoff/crossings.toml (both `SIGNOFF PASS`).
Three rows of signoff/nouref.toml are missed and stand in signoff/pending
with their reasons: the error after trim in one mismatch sample, and
READY's two rows in a supply dip at tt and ff_hot. The rows of
signoff/nouref.toml simulate the core extracted from its layout, with its
wire capacitance, and the other blocks as schematics; signoff's own table
calls this "on the schematic" because not every block is drawn. The corners
are tt (1.80 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 125 °C, low). Every slope pin and
PD are low unless a row says otherwise. The bench of each row is named, and
the datasheet (doc/datasheet.rst) gives each figure's source.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| VREF at code 16, before trim, tt | 594 to 606 mV | 600.61 mV | main |
| VREF at code 16, before trim, every corner | 570 to 630 mV | 600.40 to 601.75 mV | main |
| Drift after trim at 27 °C, box, -40 to 125 °C (12 points) | ≤ 60 ppm/°C | 6.0 (tt), 13.9 (ss_cold), 16.5 ppm/°C (ff_hot) | drift |
| Error at 27 °C after the model's production trim, 30 samples per corner | ±0.4 % | -1.107 to +0.234 %, missed in sample 23 (-0.57 to -1.11 %), pending | trim |
| Spread at code 16 before trim, 90 samples (stretch, reported) | ±7.5 % | -8.10 to +5.46 %, missed in sample 23 | trim |
| PSRR at DC | ≥ 50 dB | 59.8 dB (ss_cold) to 74.6 dB | psrr |
| PSRR at 1 MHz | ≥ 26 dB | 44.0 dB (ss_cold) to 48.1 dB | psrr |
| PSRR at 1 MHz (stretch) | ≥ 36 dB | 44.0 dB, met | psrr |
| Supply step of 100 mV, peak deviation | ≤ 8 mV | 0.90 to 1.71 mV | step |
| Supply step of 100 mV, back within 1 mV | ≤ 5 µs | 2.47 µs (tt), 2.18 µs (ff_hot); within 1 mV throughout at ss_cold | step |
| Start-up from a 10 µs ramp to within 0.5 % | ≤ 50 µs | 23.7 to 41.0 µs (worst ss_cold) | startup |
| Start-up injection after start | ≤ 1 nA | 0.23 nA (ff_hot) or less | startup |
| Supply current with the DAC string, tt | ≤ 40 µA | 38.65 µA | supply |
| Core loop phase margin | ≥ 45° | 49.7° (tt) to 52.0° | core_loop |
| Buffer phase margin, 200 kΩ and 20 pF | ≥ 45° | 64.5° (ff_hot) to 72.0° | buffer_loop |
| Model against transistors on VREF(T) and the trim codes | ≤ 1.5 mV | 0.065 to 0.128 mV | model |
| Output noise, 10 Hz to 10 kHz (stretch) | ≤ 80 µV rms | 55.2 to 72.0 µV rms, met | noise |
| PSRR at DC, 30 mismatch samples at ss_cold (project row) | ≥ 50 dB | 57.5 dB in the worst sample | psrr |
| Drift after the two-temperature step (project row) | ≤ 60 ppm/°C | 6.0 (tt), 6.1 (ss_cold), 5.2 ppm/°C (ff_hot) | two_temperature |
| Error at 27 °C after both steps (project row) | ±0.4 % | -0.213 to +0.102 % | two_temperature |
| Drift after the two-temperature step (project stretch row) | ≤ 15 ppm/°C | 6.1 ppm/°C, met | two_temperature |
| Model against transistors on VREF(110 °C) - VREF(27 °C), s = -16, 0, +15 (project row) | ≤ 0.1 mV | 0.052 to 0.064 mV | model |
| Model's ladder against the ladder alone (project row) | ≤ 0.3 mV | 0.041 to 0.043 mV | ladder |
| Walk of VREF under ten 100 mV supply pulses, 200 ns every 1 µs (project row) | ≤ 0.15 mV | 0.013 (ff_hot), 0.072 (tt), 0.090 mV (ss_cold) | train |
| Back within 1 mV after the train (project row) | ≤ 5 µs | within 1 mV throughout at every corner | train |
| Supply current with PD held 20 µs, tt (project row) | ≤ 0.1 µA | 0.0024 µA | powerdown |
| Supply current with PD held 20 µs (project row) | ≤ 2 µA | 0.0019 (ss_cold) to 0.29 µA (ff_hot) | powerdown |
| VREF with PD held, DAC string on (project row) | ≤ 10 mV | 1.01 mV (ff_hot) or less | powerdown |
| READY's fall after PD rises (project rows) | ≤ 0.5 µs | 0.012 to 0.039 µs | powerdown, wakeup |
| READY while PD is high (project rows) | ≤ 100 mV | 2.0 mV or less | powerdown, wakeup, toggle |
| Wake-up after a 20 µs and a 1 µs PD pulse, to within 0.5 % (project row) | ≤ 50 µs | 15.6 (ff_hot) to 29.7 µs (ss_cold) | wakeup |
| Start-up injection after a wake-up (project rows) | ≤ 1 nA | 0.23 nA (ff_hot) or less | wakeup, toggle |
| READY's rise after VREF enters 0.5 %, from a 10 µs ramp (project row) | 0 to 10 µs | 3.05 (ff_hot) to 5.26 µs (ss_cold) | startup |
| READY's rise after VREF enters 0.5 %, after each PD pulse (project rows) | 0 to 10 µs | 2.05 (ff_hot) to 5.25 µs (ss_cold) | wakeup |
| PD high through the ramp, then toggled at 10 kHz for five periods: settling after each release (project row) | ≤ 50 µs | 16.7 (ff_hot) to 33.8 µs (ss_cold) | toggle |
| READY's rise after VREF enters 0.5 %, each release of the toggle (project rows) | 0 to 10 µs | 1.89 (ff_hot) to 5.23 µs (ss_cold) | toggle |
| READY's fall after the start-up re-arms in a 5 µs dip to 0.8 V (project row) | ≤ 0.5 µs | 0.052 µs at ss_cold; no re-arm at tt and ff_hot, missed, pending | dip |
| Settling after the dip (project row) | ≤ 50 µs | 6.3 (ff_hot) to 21.2 µs (ss_cold) | dip |
| READY's rise after VREF enters 0.5 %, after the dip (project row) | 0 to 10 µs | 7.7 µs at ss_cold; -12.3 (tt) and -6.3 µs (ff_hot), READY high throughout, missed, pending | dip |

Over mismatch (`make two-temperature-mismatch` on commit b6e5635, thirty
samples, extracted core, not run again on the power-down netlist) the
two-temperature step took the worst drift from 60.4 ppm/°C after the 27 °C
trim alone (ss_cold sample 6) to 14.0 ppm/°C (ff_hot sample 2), and every
sample ended within -0.231 to +0.274 % at 27 °C. `make budget` then gave
0.051° of LNA phase between calibrations with the step, against 0.120° with
the 27 °C trim alone and the 0.1° that long-range radar asks (datasheet,
section 8). Re-read from the run of 915350c with the drift entry kept, the
sums between calibrations are unchanged to four digits; the error after
trim grows from 1.47 to 6.64 mV with sample 23, so the absolute budget
becomes 0.219° and 0.150°.

signoff/nouref_core.toml passes on the drawn core: zero DRC errors in
KLayout and Magic, an LVS match, 80 617 µm² with 6 689 fF of extracted wire
capacitance, and its own row (output current into a fixed res_high_po,
1.048 to 2.076 µA against 1.01 to 2.14 µA). signoff/crossings.toml passes at
eight crossed corners on the schematic: VREF 598.9 to 601.6 mV, core loop
margin 49.9° to 55.4°, buffer margin 64.3° to 72.4°, start-up at ff,
-40 °C, 1.98 V in 24.5 µs, start-up with the EA pair skewed by 8 mV at
ss_cold in 40.8 µs, release from power-down at ss_cold and ff, -40 °C,
1.98 V in 31.2 and 16.9 µs with READY 4.7 to 7.9 µs after VREF's entry, and
at ss, 1.62 V, 125 °C with resistors low the largest slope switch at 1.34 %
of a unit and the slope segments spanning 30.92 units. All six planted
faults are caught.

The clean-clone `.ci/run` of commit 915350c, with an empty HOME and nothing
else running on 8 cores, took 1 501 s and exited 0. signoff/nouref.toml's
rows took 1 118 s of it and about 7 250 s of run time, the slowest benches
being toggle (1 494 s over three corners, 519 s at the longest), trim
(1 318 s over 90 samples), model (636 s), wakeup (588 s) and
two_temperature (572 s). The step bench now starts from the operating point
and took 470 s over three corners, against about 960 s from a supply ramp.
A second clean-clone `.ci/run`, of commit cfd3ee5 (tests, comments and
documents only since 915350c), took 1 595 s, exited 0 and gave the same
figures; nouref.toml's rows took 1 190 s of it.

## Design

The core loop is referenced to the supply. The error amplifier folds its
pfet_01v8_lvt pair into a PMOS mirror load and drives GATE, the gate line of
the core mirror, from a PMOS common-source stage on VDD. Its Miller capacitor
joins these two VDD-referenced nodes, so above the loop's bandwidth GATE
follows VDD and a supply edge moves no core current. The buffer takes the
trim tap through a 1.1 MΩ, 1.4 pF filter, and its load and tail take the
bias line PB through 1.1 MΩ with 2 pF to VDD, so ripple on PB and on the
ladder stays off VREF above the loops' crossovers. The EA's folding sinks
are degenerated by 64 resistor units a side and biased from their own core
mirror finger, which keeps their 1/f noise out of VREF. The EA's tail copies
a replica of one folding side through a degenerated diode, so the tail keeps
its ratio to the sinks as VDD moves, and a mismatched EA's offset moves with
it no more. VA and VB each carry a 2 pF MIM to VSS: without them the drawn
core's wiring put spikes of some 30 mV on both at every supply edge, and
the branches rectified them into a walk of VREF under trains of edges.

R0 is 25.25 units of the one res_xhigh_po unit, and R1 = R2 is 199 + s
units, where s is the slope code on SLOPE4..SLOPE0 (two's complement, -16 to
+15, all pins low for s = 0). The last 31 units of each string are binary
segments of 16, 8, 4, 2 and 1 units at the VSS end, each shorted by an
nfet_01v8 switch (six 10/0.15 fingers) that the slope bits drive through the
same inverters as the trim bits. One code moves the box drift by about
6.7 ppm/°C and the level by -0.31 %. At s = 0 the ratio gives the least
drift at tt on the drawn core.

Production trims each part at two temperatures. At 27 °C the level search
picks the trim code with s = 0. At 110 °C VREF is read once more at the same
codes. The model of the part's corner (model/two_temperature.py), corrected
by the part's own two readings, then predicts VREF(T) at every slope code,
curvature included, picks the slope code with the least box drift from -40
to 125 °C, and picks the trim code that holds VREF at 27 °C with that slope
code from the 27 °C reading and the predicted level shift. Nothing is read
again at 27 °C.

The start-up is a Schmitt trigger on a copy of the core current. While it is
active it sinks a few µA from GATE through a slowly ramped NMOS and holds
RESUME low. RESUME low ties the EA's first stage to a biased copy of the EA's
second stage, so that stage leaves GATE to the sink and the first stage waits
at its working level. Once the core current passes the release threshold
the start-up lets go of both and stays released until the current falls by a
quarter. The buffer's output stage is held on, and VREF at 0 V, until about
2 µs after a release that holds. A boost in the core pulls PB, the PMOS bias
line, down at power-up.

PD high pulls GATE and PB to VDD and NB, NS and PB's boost detector to VSS,
so no branch carries current. It opens the start-up's kick pull-up and
clamps kick, holds the trigger active, opens the buffer's wake path, and
holds VREF, TOP and BUFIN at VSS, so that every release from power-down
starts from the state of a supply ramp, whatever the pulse's length. READY
comes from SETTLED through a timer: once SETTLED rises, a copy of a
twentieth of a core branch, degenerated by twenty times a branch's units,
charges a 2 pF MIM, and READY rises when it crosses an inverter. The delay
thus goes as the capacitor over the core current, as the core's settling
after release does; an RC of the same units spread too widely over the
corners (design failures, 10.1). The copy's gate leaves GATE once READY is
high. The MIM is emptied at once while SETTLED is low, PD is high or the
start-up is active, so READY falls within tens of ns.

The core with its EA, its slope switches and its PD devices is drawn by
layout/nouref_core.py and every bench simulates it extracted. The other
blocks are schematics.

## The model

model/nouref.py gives VREF against temperature, trim code and slope code
from the core's equations, VREF = ratio(c) · (m · I_core - I_leak) ·
215.5 R_unit + V_buf with I_core = (VBE1 + V_ea)/R1 + (ΔVBE + V_ea)/R0 and
R1 = 199 + s units. The model bench (benches/model.py) runs five block decks
at each corner and at 12 temperatures: the kit's pnp pair over current, one
res_xhigh_po unit, the trim ladder, the extracted core into its ladder, and
the buffer at five bias currents. It reads every parameter from them, never
from the whole reference, and then compares the model with the whole
reference at those temperatures, at four more trim codes, and on
VREF(110 °C) - VREF(27 °C) at slope codes -16, 0 and +15. The ladder bench
compares the model's ladder with the ladder's transistors alone. The model
also runs both production steps (model/trim.py and model/two_temperature.py),
carries the error and noise to the varactor and to phase (`make budget`), and
estimates the area of the blocks not drawn (`make area`). The datasheet,
sections 6 to 9, gives its figures.

## Set-up

On a machine with ngspice, Magic, Netgen, KLayout, signoff and the sky130A
kit in `$PDK_ROOT`, two commands do the work. Each installs the Python
packages it uses (pytest, numpy and, where `$PYTHON_EXE` lacks it, klayout)
before it starts.

```
make sim      # VREF at the typical corner, extracted core
make check    # the tests, then signoff run on every configuration
```

`make check` is the test command. It runs the Python tests, draws the core
(`make layout`), runs `signoff run` on every configuration in signoff/ to its
end, prints the open items of signoff/pending, and fails only after all have
printed. signoff is a tool the project needs: it is on the machine image (it
is not in this repository, and the project does not wrap or copy it). Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item stands in signoff/pending with its reason. `.ci/run`
installs what it uses, checks that ngspice, signoff, Magic, Netgen, KLayout
and the kit are present, runs `make check` and prints its own wall time.

A deck in a run folder (build/signoff/NAME/spec/BENCH/CORNER/) can be rerun by
hand with `SPICE_USERINIT_DIR=build/signoff/NAME/spice ngspice -b DECK.sp`.
Without sign-off's start-up file, ngspice draws the kit's mismatch
differently and simulates another part (design failures, 8.11).

NOUREF contains no synthesised logic. The five trim bits drive a tree of
transmission gates through inverters inside nouref_trim, and the five slope
bits drive the segment switches through the same inverters inside
nouref_core, so no logic bench, Icarus reset test, OpenROAD flow or logic
fault applies.

## res_xhigh_po in ngspice

In ngspice the body of the kit's res_xhigh_po is a behavioural resistor, so it
loses the temperature coefficient of the model card (tc1 = -1.47e-3 -
5e-7·rs, tc2 = 2.7e-6) and its thermal noise. Only the two heads keep theirs.
Left alone, every core-derived current would read 18 % high at -40 °C and
22 % low at 125 °C. Every bench therefore runs through `benches/runner.py`
(or a command that uses the same library, benches/spice.py), which takes the
netlist and header that signoff hands it, stretches the body length
(l - 0.0592 µm) of each res_xhigh_po instance by 1 + tc1·ΔT + tc2·ΔT² at the
run's temperature (ΔT from 25 °C, rs from the corner's resistor card), and
runs the plain deck. The noise bench also puts a noise voltage of the body's
resistance in series with each body. The kit's sheet-resistance parameter
can't be set from a deck, which is why the length is scaled instead.

## Recorded runs

Make targets run what CI leaves out. Their last results are recorded here,
with the commit whose sources they ran. The start-up mismatch and sweep runs
predate the slope trim and the new R0 and R1 (commit b4f4013) and were not
run again since. The dip bench now runs in CI (section Results).

| Target | What it runs | Result |
|---|---|---|
| `make two-temperature-mismatch` | the two-temperature step on the transistors over ten mismatch samples at each corner, with the drift after the 27 °C trim alone on the same part, extracted core | ran on commit b6e5635 over all thirty samples. Drift after the 27 °C trim alone 7.9 to 60.4 ppm/°C (ss_cold sample 6 over 60); after the step 5.1 to 14.0 ppm/°C, every sample at 15 or less, where the model predicted 4.8 to 7.3; slope codes -8 to +10; trim codes 11 to 17 at 27 °C, then 8 to 21; error at 27 °C after both steps -0.231 to +0.274 %. On commit 7e24b0f, before the EA's replica tail, it gave 5.3 to 19.5 ppm/°C after the step on other mismatch draws. Every sample is in the datasheet, section 7.2 |
| `make slope-sweep` | every slope code at the 12 drift temperatures on three mismatch samples a corner, trim code of 27 °C held, against the model's pick | ran on commit 7e24b0f, before the EA's replica tail, and not run again (each code after the first at a temperature solved in the same ngspice run). The model's pick is the best code in 4 of 9 samples; in the other 5 it lies one or two codes further from 0 (+2 for +1, -10 for -9, +3 for +2, -9 for -7, -12 for -11), up to 8.5 ppm/°C worse (ss_cold sample 3: 14.8 against 6.3). The best code keeps all nine at 9.6 ppm/°C or less. Every sample is in the datasheet, section 7.2 |
| `make recentre` | drift after trim with the slope code at -1, 0 and +1, that is R1 = R2 one unit either side of the built ratio, extracted core | run on commit 407b00d, where s = 0 gave 200 units: 5.9, 7.6 and 14.2 ppm/°C at tt for 199, 200 and 201 units, 13.4, 9.0 and 6.2 at ss_cold, 16.2, 22.5 and 29.1 at ff_hot; 199 is the least at tt and is built for s = 0 since b4f4013 |
| `make drift-mismatch` | drift after trim over 10 mismatch samples at each corner, extracted core | on the first cut (R1 = R2 = 198, R0 = 25.5, commit 2e1d8bf): tt 9.3 to 57.7 ppm/°C, ss_cold 4.1 to 73.7, ff_hot 10.2 to 49.4. The model of the same commit gave each sample's best R1 from 11 units below to 8 above the least drift at tt (scratch run of the model on those samples), which set the slope code at five bits. Not run again: make two-temperature-mismatch reads the same drift on the same parts |
| `make startup-grid` | start-up from a 10 µs ramp, and wake-up from a 20 µs and a 1 µs PD pulse from the operating point, at every process (tt, ss, ff, sf, fs, with resistors and capacitors typical, high, low, typical, typical), at 1.62 and 1.98 V and at -40, 27 and 125 °C, 30 runs each, schematic (signoff/crossings.toml) | ran on commit 915350c. From the ramp 30 of 30 started and settled within 0.5 % in 23.3 to 47.9 µs (worst sf, -40 °C, 1.62 V, against 40.1 µs on commit 2e1d8bf), VREF 598.8 to 601.7 mV at code 16, injection after start at most 0.27 nA (sf, 125 °C, 1.98 V); during the ramp VREF rose and fell back by up to 117 mV (fs, 125 °C, 1.62 V), and once VDD was up it fell back by at most 10.7 mV. From power-down 30 of 30 woke within 0.5 % in 15.1 to 32.1 µs after the slower of the two pulses, injection after it at most 0.27 nA, READY's fall 0.05 µs or less. READY's rise less VREF's entry missed 0 to 10 µs in 7 of the 60 runs, from -3.5 µs (sf, -40 °C, 1.62 V, wake-up) to +12.8 µs (ss, -40 °C, 1.98 V, ramp), because its delay follows VDD (signoff/pending). The tables below give every run |
| `make startup-mismatch` | start-up over 30 mismatch samples at ss_cold (extracted core) and 30 at ff, -40 °C, 1.98 V with resistors and capacitors low (schematic) | ss_cold: 30 of 30 started, settling 37.3 to 44.4 µs, injection at most 0.020 nA. ff, -40 °C, 1.98 V: 30 of 30 started, settling 22.0 to 25.1 µs. No sample fell back towards 0 V. In both sets VREF dips for about 1 µs just after it first reaches its final value, by up to 23 mV (ss_cold) and 29 mV (ff, -40 °C), and one sample at ss_cold first passed its final value by 3.1 mV; commit 2e1d8bf |
| `make sweep` | drift after trim at 5 °C steps, 34 temperatures, every corner, extracted core | 21.3 ppm/°C (tt), 32.1 (ss_cold), 10.3 (ff_hot), all under 60; at tt the point at -35 °C failed Newton from its neighbour's solution and dynamic gmin stepping, and true gmin stepping took about 15 minutes on a loaded machine, against seconds for the others; its 600.56 mV lies between its neighbours' 600.51 and 600.59 mV; commit dd80fa9 |

The tables give the grid's settling time within 0.5 % and READY's rise less
VREF's entry into that band, in µs, from the same run (commit 915350c). From
a 10 µs supply ramp:

| Process | -40 °C, 1.62 V | -40 °C, 1.98 V | 27 °C, 1.62 V | 27 °C, 1.98 V | 125 °C, 1.62 V | 125 °C, 1.98 V |
|---|---|---|---|---|---|---|
| tt | 33.1 / 3.7 | 30.6 / 8.5 | 30.7 / 2.9 | 28.5 / 6.2 | 28.7 / 0.9 | 27.1 / 5.3 |
| ss, high | 40.3 / 5.4 | 37.2 / 12.8 | 37.2 / 5.0 | 34.3 / 9.5 | 34.3 / 2.1 | 31.9 / 7.9 |
| ff, low | 26.6 / 2.1 | 24.3 / 5.6 | 25.1 / 1.7 | 23.3 / 4.1 | 26.9 / -2.4 | 23.3 / 3.3 |
| sf | 47.9 / 1.2 | 33.7 / 7.2 | 32.9 / 1.7 | 29.3 / 5.4 | 30.4 / 1.6 | 27.3 / 4.7 |
| fs | 32.6 / 3.5 | 29.7 / 8.4 | 30.5 / 3.6 | 28.0 / 7.3 | 34.6 / -2.8 | 31.3 / 3.0 |

From power-down, with the slower settling of the two pulses and the earlier
and later of READY's two rises:

| Process | -40 °C, 1.62 V | -40 °C, 1.98 V | 27 °C, 1.62 V | 27 °C, 1.98 V | 125 °C, 1.62 V | 125 °C, 1.98 V |
|---|---|---|---|---|---|---|
| tt | 22.5 / 2.7, 2.9 | 22.3 / 6.2, 7.8 | 20.7 / 1.6, 2.1 | 20.0 / 6.0, 6.4 | 19.8 / 1.0, 2.4 | 18.8 / 5.0, 5.3 |
| ss, high | 29.8 / 4.7, 8.2 | 27.7 / 9.9, 12.7 | 25.7 / 4.0, 4.0 | 25.6 / 9.0, 10.0 | 24.7 / 2.0, 4.3 | 22.2 / 6.6, 7.7 |
| ff, low | 17.8 / 0.9, 1.2 | 16.9 / 4.4, 5.5 | 16.1 / 0.4, 1.1 | 16.0 / 3.2, 4.0 | 18.9 / -2.5, 1.3 | 15.1 / 2.3, 3.2 |
| sf | 32.1 / -3.5, 3.5 | 20.7 / 7.1, 7.6 | 21.5 / 0.6, 2.1 | 20.9 / 5.0, 6.4 | 19.5 / 0.6, 2.0 | 17.7 / 3.7, 4.4 |
| fs | 22.0 / 3.0, 3.2 | 21.8 / 6.9, 8.2 | 21.7 / 3.0, 3.6 | 20.0 / 6.3, 7.2 | 26.6 / -2.9, 1.9 | 23.9 / 3.0, 3.7 |

## Contents

| Folder | Contents |
|---|---|
| ip/ | one block per file, each written by hand; `nouref_driver.spice` holds the bit driver that the trim, the slope code and PD share |
| layout/ | `nouref_core.py`, the klayout.db script that draws the core into build/layout/ |
| benches/ | plain ngspice decks; `spice.py` (runs with the res_xhigh_po body restored) and `solver.py` (operating points started from solved ones), on which `runner.py` and the trim, drift, model, ladder and two-temperature commands are built; the model's block decks (`model_*.sp`); waveform measurements |
| model/ | `nouref.py` (VREF against temperature, trim code and slope code from block runs), `trim.py` (the level search at 27 °C), `two_temperature.py` (the slope pick from a second reading at 110 °C), `budget.py` (error and noise to the varactor and to phase, both modes), `area.py` (device-area estimate) |
| signoff/ | `nouref.toml` (every locked row and the project's rows, core extracted), `nouref_core.toml` (the drawn core: DRC, LVS, extraction), `crossings.toml` (corners the locked file does not hold, on the schematic), the locked `nouref.limits.toml`, and `pending` |
| tests/ | Python tests; `cases/` holds inputs written here, `faults/` the planted faults |
| doc/ | datasheet, design review, design failures, the plots and `plots.py` and `core_layout.py`, which draw them |
