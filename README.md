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
                 │ TG tree, 1.4p  │        │ NMOS CS out  │◀── SETTLED from the start-up
                 └────────────────┘        └──────────────┘       20 pF cap_mim_m3_1 on VREF
```

The start-up is a Schmitt trigger on a copy of the core current. While it is
active it sinks a few µA from GATE through a slowly ramped NMOS and holds
RESUME low. RESUME low ties the EA's first stage to a biased copy of the EA's
second stage, so that stage leaves GATE to the sink and the first stage waits
at its working level. Once the core current passes the release threshold
the start-up lets go of both and stays released until the current falls by a
quarter. The buffer's output stage is held on, and VREF at 0 V, until about
2 µs after a release that holds. A boost in the core pulls PB, the PMOS bias
line, down at power-up. The core with its EA is drawn by
layout/nouref_core.py and every bench simulates it extracted. The other blocks
are schematics.

## Results

Every figure below comes from the `signoff run` of each configuration on the
sources of commit 6f6f7e2: `make check` ended `SIGNOFF OPEN` for nouref.toml
and `SIGNOFF PASS` for nouref_core.toml and crossings.toml, and nouref.toml
was then run again alone (11 minutes) for its table, with the same verdict,
because its first report was overwritten. `.ci/run` on a clean clone is
recorded below the table. The rows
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
| Drift after trim, box, -40 to 125 °C (12 points) | ≤ 60 ppm/°C | 9.99 (ff_hot), 21.0 (tt), 32.0 ppm/°C (ss_cold) | drift |
| Error at 27 °C after the production trim, 30 samples per corner | ±0.4 % | -0.242 to +0.240 % | trim |
| Spread at code 16 before trim, 90 samples (stretch, reported) | ±7.5 % | -6.86 to +6.42 % | trim |
| PSRR at DC | ≥ 50 dB | 60.6 dB (ss_cold) to 77.4 dB | psrr |
| PSRR at 1 MHz | ≥ 26 dB | 30.2 dB (ss_cold) to 32.8 dB | psrr |
| PSRR at 1 MHz (stretch) | ≥ 36 dB | 30.2 dB, **missed** | psrr |
| Supply step of 100 mV, peak deviation | ≤ 8 mV | 2.54 to 2.74 mV | step |
| Supply step of 100 mV, back within 1 mV | ≤ 5 µs | 1.43 to 1.88 µs | step |
| Start-up from a 10 µs ramp to within 0.5 % | ≤ 50 µs | 16.0 to 30.2 µs (worst ss_cold) | startup |
| Start-up injection after start | ≤ 1 nA | 0.23 nA (ff_hot) or less | startup |
| Supply current with the DAC string, tt | ≤ 40 µA | 36.2 µA | supply |
| Core loop phase margin | ≥ 45° | 51.8° (ff_hot) to 60.6° | core_loop |
| Buffer phase margin, 200 kΩ and 20 pF | ≥ 45° | 63.9° (ff_hot) to 71.0° | buffer_loop |
| Output noise, 10 Hz to 10 kHz (stretch) | ≤ 80 µV rms | 122 to 130 µV rms, **missed** | noise |
| Model against transistors on VREF(T) | ≤ 1.5 mV | not measured: the model is not built | (none) |

`.ci/run` on a clean clone of commit cf56d4d (the same circuits and benches as
6f6f7e2, with one test helper factored out), with an empty HOME, exited 0 in
755 s with the same three verdicts and the same tables for nouref.toml and
crossings.toml.

signoff/nouref_core.toml passes on the drawn core: zero DRC errors in
KLayout and Magic, an LVS match, 47 550 µm² with 2 682 fF of extracted wire
capacitance, and its own row (output current into a fixed res_high_po, 1.05
to 2.07 µA against 1.01 to 2.14 µA). signoff/crossings.toml passes at seven
crossed corners on the schematic (VREF 597.2 to 601.2 mV, core loop margin
53.0° to 61.3°, buffer margin 63.6° to 72.0°), with start-up at ff, -40 °C,
1.98 V in 17.1 µs, start-up with the EA pair skewed by 8 mV at ss_cold in 28.1
and 27.7 µs, and the EA's tail 248 mV above saturation at ss_cold with its
pair at a gm/ID of 26.7 to 28.6 per volt. Both planted faults are caught.

VREF rises to its final value without passing it at every corner, in the
start-up grid and over the mismatch samples. In two of 30 mismatch samples at
ss_cold a late re-arm of the start-up pulled VREF back to 0 V from 67 and
72 mV before its final rise; that case stays open (design failures, 2.7).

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
| `make startup-grid` | start-up from a 10 µs ramp at every process (tt, ss, ff, sf, fs, with resistors and capacitors typical, high, low, typical, typical), at 1.62 and 1.98 V and at -40, 27 and 125 °C, 30 runs, schematic (signoff/crossings.toml) | 30 of 30 started and settled within 0.5 % in 15.8 to 31.8 µs (worst sf, -40 °C, 1.62 V), VREF 597.1 to 601.3 mV at code 16, injection after start at most 0.27 nA (sf, 125 °C, 1.98 V). No run passed its final value by more than 0.1 µV. Once VDD was up, VREF fell back by at most 10.1 mV (tt, -40 °C, 1.98 V, from 10.6 mV before the buffer's release); during the ramp it rose and fell back by up to 120 mV (fs, 125 °C, 1.62 V); commit 6f6f7e2 |
| `make startup-mismatch` | start-up over 30 mismatch samples at ss_cold (extracted core) and 30 at ff, -40 °C, 1.98 V with resistors and capacitors low (schematic) | ss_cold: 30 of 30 started, settling 28.4 to 31.8 µs, injection at most 0.02 nA, no run past its final value; in two samples VREF rose to 67 and 72 mV and fell back to 0 V before its final rise, because a late re-arm held the buffer again (every other fall at most 13 mV). ff, -40 °C, 1.98 V: 30 of 30 started, settling 16.9 to 18.0 µs, no fall or overshoot above 1 µV; commit 6f6f7e2 |
| `make sweep` | drift after trim at 5 °C steps, 34 temperatures, every corner, extracted core | 21.0 ppm/°C (tt), 32.0 (ss_cold), 9.99 (ff_hot), all under 60; commit 6f6f7e2 |
| `make dip` | supply held at 0.8 V for 5 µs after start, then restored, extracted core | VREF fell to 338 mV (tt), 333 (ss_cold) and 422 (ff_hot) during the dip and came back to 600.14, 600.74 and 599.99 mV, the same as before it; commit 6f6f7e2 |

The table gives the grid's settling time in µs, from the same run.

| Process | -40 °C, 1.62 V | -40 °C, 1.98 V | 27 °C, 1.62 V | 27 °C, 1.98 V | 125 °C, 1.62 V | 125 °C, 1.98 V |
|---|---|---|---|---|---|---|
| tt | 23.7 | 22.1 | 20.6 | 19.7 | 20.3 | 18.6 |
| ss, high | 27.8 | 26.2 | 24.4 | 23.8 | 24.1 | 21.6 |
| ff, low | 19.5 | 17.1 | 17.2 | 15.8 | 17.2 | 15.8 |
| sf | 31.8 | 24.7 | 22.4 | 20.8 | 20.6 | 18.8 |
| fs | 22.0 | 20.1 | 20.4 | 18.4 | 20.7 | 19.1 |

## Contents

| Folder | Contents |
|---|---|
| ip/ | one block per file, each written by hand |
| layout/ | `nouref_core.py`, the klayout.db script that draws the core into build/layout/ |
| benches/ | plain ngspice decks, the runner, the trim, drift and model commands, the model's block decks (`model_*.sp`), waveform measurements |
| model/ | `nouref.py` (VREF against temperature and code from block runs), `trim.py` (the production trim search), `budget.py` (error and noise to the varactor and to phase), `area.py` (device-area estimate), `two_temperature.py` (study of a hot second trim step) |
| signoff/ | `nouref.toml` (every locked row, core extracted), `nouref_core.toml` (the drawn core: DRC, LVS, extraction), `crossings.toml` (corners the locked file does not hold, on the schematic), the locked `nouref.limits.toml`, and `pending` |
| tests/ | Python tests; `cases/` holds inputs written here, `faults/` the planted faults |
| doc/ | datasheet, design review, design failures, the plots and `plots.py` and `core_layout.py`, which draw them |
