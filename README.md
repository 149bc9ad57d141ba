# NOUREF

NOUREF is a 0.600 V current-mode (Banba) bandgap reference on SKY130 (sky130A)
for the resistor-string DAC that sets the varactor control voltages of a
76 to 81 GHz radar receiver. It works from 1.62 to 1.98 V and from -40 to
125 °C, holds its output after a 5-bit trim at 27 °C, and rejects the supply
steps of the chirp and beamforming logic beside it. Every block is a
hand-written SPICE subcircuit for ngspice 45.

The core loop is referenced to the supply. The error amplifier folds its
pfet_01v8_lvt pair into a PMOS mirror load and drives GATE, the gate line of
the core mirror, from a PMOS common-source stage on VDD. Its Miller capacitor
joins these two VDD-referenced nodes, so above the loop's bandwidth GATE
follows VDD and a supply edge moves no core current.

```
            VDD ──────────────┬───────────────┬──────────────────┬──────────
                              │               │                  │
                 ┌────────────┴───┐  GATE  ┌──┴────────────┐     │
 nouref_startup  │ nouref_core    │◀───────│ nouref_ea     │     │
 sinks GATE and ▶│ Q1 1x, Q2 8x   │ VA, VB │ folded lvt    │     │
 holds the EA    │ R0 R1 R2, M1-M4│───────▶│ pair, PMOS CS │◀── RESUME
 (RESUME low)    └───────┬────────┘        └───────────────┘     │
                         │ TOP (m = 0.5)                          │
                 ┌───────┴────────┐  TAP   ┌──────────────┐       │
 TRIM4..TRIM0 ─▶ │ nouref_trim    │───────▶│ nouref_buf   │──┬── VREF ─▶ DAC string
                 │ 215.5 units,   │        │ unity gain   │◀─┘   200 kΩ res_high_po
                 │ TG tree, 1.4p  │        │ NMOS CS out  │       20 pF cap_mim_m3_1
                 └────────────────┘        └──────────────┘
```

The start-up is a Schmitt trigger on a copy of the core current. While it is
active it sinks GATE through a slowly ramped NMOS and holds RESUME low, which
keeps the EA's second stage off so that it can't fight the sink. Once the core
current passes the release threshold it lets go of both and stays released
until the current falls by a quarter. The core with its EA is drawn by
layout/nouref_core.py and every bench simulates it extracted. The other blocks
are schematics.

## Results

Every figure below comes from one `make check` on the sources of commit
011bbc3, which ended `SIGNOFF OPEN` for nouref.toml and `SIGNOFF PASS` for
nouref_core.toml and crossings.toml, 16 minutes in all. `.ci/run` on a clean
clone of commit 7583304 (the same sources), with an empty HOME, gave the same
table and the same verdicts in 1003 s. The rows
of signoff/nouref.toml simulate the core extracted from its layout, with its
wire capacitance, and the other blocks as schematics; signoff's own table
calls this "on the schematic" because not every block is drawn. The corners
are tt (1.80 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 125 °C, low). The bench of each row
is named.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| VREF at code 16, before trim, tt | 594 to 606 mV | 600.14 mV | main |
| VREF at code 16, before trim, every corner | 570 to 630 mV | 599.99 to 600.74 mV | main |
| Drift after trim, box, -40 to 125 °C (12 points) | ≤ 60 ppm/°C | 10.0 (ff_hot), 21.0 (tt), 32.0 ppm/°C (ss_cold) | drift |
| Error at 27 °C after the production trim, 30 samples per corner | ±0.4 % | -0.242 to +0.238 % | trim |
| Spread at code 16 before trim, 90 samples (stretch, reported) | ±7.5 % | -4.67 to +5.25 % | trim |
| PSRR at DC | ≥ 50 dB | 60.6 dB (ss_cold) to 77.5 dB | psrr |
| PSRR at 1 MHz | ≥ 26 dB | 29.8 dB (ff_hot) to 32.3 dB | psrr |
| PSRR at 1 MHz (stretch) | ≥ 36 dB | 29.8 dB, **missed** | psrr |
| Supply step of 100 mV, peak deviation | ≤ 8 mV | 3.39 to 4.23 mV | step |
| Supply step of 100 mV, back within 1 mV | ≤ 5 µs | 1.23 to 2.08 µs | step |
| Start-up from a 10 µs ramp to within 0.5 % | ≤ 50 µs | 12.9 to 22.1 µs (worst ss_cold) | startup |
| Start-up injection after start | ≤ 1 nA | 0.14 nA (ff_hot) or less | startup |
| Supply current with the DAC string, tt | ≤ 40 µA | 33.8 µA | supply |
| Core loop phase margin | ≥ 45° | 51.8° (ff_hot) to 60.6° | core_loop |
| Buffer phase margin, 200 kΩ and 20 pF | ≥ 45° | 63.6° (ff_hot) to 70.9° | buffer_loop |
| Output noise, 10 Hz to 10 kHz (stretch) | ≤ 80 µV rms | 122 to 130 µV rms, **missed** | noise |
| Model against transistors on VREF(T) | ≤ 1.5 mV | not measured: the model is not built | (none) |

signoff/nouref_core.toml passes on the drawn core: zero DRC errors in
KLayout and Magic, an LVS match, 36 763 µm² with 2 306 fF of extracted wire
capacitance, and its own row (output current into a fixed res_high_po, 1.05
to 2.07 µA against 1.01 to 2.14 µA). signoff/crossings.toml passes at seven
crossed corners on the schematic (VREF 597.2 to 601.2 mV, core loop margin
52.9° to 61.3°, buffer margin 63.3° to 71.9°), with start-up at ff, -40 °C,
1.98 V in 13.4 µs, start-up with the EA pair skewed by 8 mV at ss_cold in 22.3
and 21.4 µs, and the EA's tail 248 mV above saturation at ss_cold with its
pair at a gm/ID of 26.7 to 28.6 per volt. Both planted faults are caught.

The start-up no longer stops in the first cut's state near 390 mV, but it
does not yet rise cleanly: VREF overshoots to about 1.0 V for about 2 µs at
tt and ss_cold, and at ff_hot it falls from 590 to 462 mV at the end of the
supply ramp before it rises to 600 mV. This is open (doc/failures.rst, 2.7).

## Set-up

```
python3 -m pip install pytest numpy klayout
make check
```

`make check` is the test command. It runs the Python tests, then
`signoff run` on every configuration in signoff/, and prints the open items.
signoff is a tool the project needs: it is on the machine image (it is not in
this repository, and the project does not wrap or copy it). Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in signoff/pending with its reason. `make check` draws
the core first (`make layout`), runs every configuration to its end, and fails
only after all have printed. `.ci/run` installs the Python packages, checks
that ngspice, signoff, Magic, Netgen, KLayout and the kit are present, runs
`make check` and prints its own wall time.

## res_xhigh_po in ngspice

In ngspice the body of the kit's res_xhigh_po is a behavioural resistor, so it
loses the temperature coefficient of the model card (tc1 = -1.47e-3 -
5e-7·rs, tc2 = 2.7e-6) and its thermal noise. Only the two heads keep theirs.
Left alone, every core-derived current would read 18 % high at -40 °C and
22 % low at 125 °C. Every bench therefore runs through `benches/runner.py`,
which takes the netlist and header that signoff hands it, stretches the body
length (l - 0.0592 µm) of each res_xhigh_po instance by
1 + tc1·ΔT + tc2·ΔT² at the run's temperature (ΔT from 25 °C, rs from the
corner's resistor card), and runs the plain deck. The noise bench also puts a
noise voltage of the body's resistance in series with each body. The kit's
sheet-resistance parameter can't be set from a deck, which is why the length
is scaled instead.

## Recorded runs

Five make targets run what CI leaves out. Their last results are recorded
here, with the commit whose sources they ran.

| Target | What it runs | Result |
|---|---|---|
| `make startup-grid` | start-up from a 10 µs ramp at every process (tt, ss, ff, sf, fs, with resistors and capacitors typical, high, low, typical, typical), at 1.62 and 1.98 V and at -40, 27 and 125 °C, 30 runs, schematic (signoff/crossings.toml) | 30 of 30 started and settled within 0.5 % in 12.2 to 21.8 µs (worst ss, -40 °C, 1.62 V), VREF 597.1 to 601.3 mV at code 16, injection after start at most 0.17 nA (sf, 125 °C, 1.98 V). VREF peaked at up to 1.41 V (ss, -40 °C, 1.98 V), and in some runs fell back to 436 mV after first passing 550 mV; commit 011bbc3 |
| `make startup-mismatch` | start-up over 30 mismatch samples at ss_cold (extracted core) and 30 at ff, -40 °C, 1.98 V with resistors and capacitors low (schematic) | ss_cold: 30 of 30 started, settling 21.2 to 22.9 µs, injection below 1 fA; ff, -40 °C, 1.98 V: 30 of 30 started, settling 12.9 to 13.7 µs; commit 011bbc3 |
| `make sweep` | drift after trim at 5 °C steps, 34 temperatures, every corner, extracted core | 21.0 ppm/°C (tt), 32.0 (ss_cold), 10.0 (ff_hot), all under 60; commit 011bbc3 |
| `make dip` | supply held at 0.8 V for 5 µs after start, then restored, extracted core | VREF fell to 319 mV (tt), 452 (ss_cold) and 406 (ff_hot) during the dip and came back to 600.14, 600.74 and 599.99 mV, the same as before it; commit 011bbc3 |

The table gives the grid's settling time in µs, from the same run.

| Process | -40 °C, 1.62 V | -40 °C, 1.98 V | 27 °C, 1.62 V | 27 °C, 1.98 V | 125 °C, 1.62 V | 125 °C, 1.98 V |
|---|---|---|---|---|---|---|
| tt | 19.1 | 16.3 | 15.9 | 14.8 | 14.5 | 13.2 |
| ss, high | 21.8 | 21.0 | 19.7 | 17.9 | 17.7 | 15.8 |
| ff, low | 15.0 | 13.4 | 15.9 | 12.2 | 14.3 | 12.2 |
| sf | 19.4 | 17.4 | 17.0 | 15.6 | 15.4 | 14.0 |
| fs | 17.3 | 15.2 | 17.4 | 16.2 | 15.8 | 14.9 |

## Contents

| Folder | Contents |
|---|---|
| ip/ | one block per file, each written by hand |
| layout/ | `nouref_core.py`, the klayout.db script that draws the core into build/layout/ |
| benches/ | plain ngspice decks, the runner, the trim and drift commands, waveform measurements |
| model/ | the production trim search (the rest of the model is not built yet) |
| signoff/ | `nouref.toml` (every locked row, core extracted), `nouref_core.toml` (the drawn core: DRC, LVS, extraction), `crossings.toml` (corners the locked file does not hold, on the schematic), the locked `nouref.limits.toml`, and `pending` |
| tests/ | Python tests; `cases/` holds inputs written here, `faults/` the planted faults |
| doc/ | datasheet, design review and design failures |
