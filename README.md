# lento-peak

lento-peak is a buffered sub-1 V voltage reference for the IHP SG13G2 process, built from sg13_lv
MOS devices, rppd and rhigh resistors and cap_cmim capacitors. It runs from 1.08 to 1.32 V over
-40 to 105 C and biases the receiver front end and the clock-recovery ADC of an optical link. Its
main figure is the integrated output noise from 10 Hz to 1 MHz, at most 50 uVrms in the low-noise
range.

The [datasheet](doc/datasheet.rst) tells you how to use it, with its electrical characteristics
over the three corners, its model and its curves.

A self-biased peaking current mirror in weak inversion (a PMOS pair with a ratio of 3 and an NMOS
forcing mirror) makes a PTAT current I = n VT ln(3) / R. A copy of I flows through R1 into a
diode-connected NMOS, so the rising drop across R1 cancels the falling gate-source voltage of the
diode. An RC filter of 2 MOhm and 50 pF removes the core's noise above a few kilohertz, and a
two-stage Miller OTA buffers the filtered voltage into 10 pF. The core and the output leg are eight
identical slices. The `low_power` pin switches seven of them off, so both ranges run at the same
current densities and share one tempco.

```
                 en, low_power (pins, to every block that switches)
                       |
  +----------------------------- reference -----------------------------------+
  |  startup --inject--> ngate   ptat_core   pmirror --> output_leg --vraw------+--> noise_filter --vfilt--> buffer --+--> vout
  |     ^                         |      \                                      |     2 MOhm rhigh       (inp)     |   10 pF
  |     +-------sense (pgate)-----+       +-- ibias (PTAT copy) ----------------+---------------------------> ibias  |
  +-----------------------------------------------------------------------------+                          inn <-----+
```

## Pins

| Pin | Function |
|---|---|
| vdd, vss | Supply, 1.08 to 1.32 V |
| en | High to run. Low stops every current, disables the start-up and pulls vout to vss. |
| low_power | High selects the low-power range (one slice of eight), low the low-noise range. It may change while the IP runs (datasheet, "Using the ranges and the enable"). |
| vout | Buffered reference into 10 pF and no DC load |

## Results

The table holds every row of the specification and the project's own rows. Its figures come from
`signoff sim` runs of every bench at the typical, slow_cold and fast_hot corners in both ranges on
revision a37274b (the circuit of this revision), with the reference, the noise filter and the
buffer extracted from their layouts and joined by the capacitance of the macro's tracks. The
sign-off report of `.ci/run` on a clean clone of f7c4d34, the same circuit, prints the same worst
figures, and the two sigma rows come from that report (the mismatch bench on the schematic at
typical, 50 fixed seeds). `make datasheet` was not run on this revision, so the datasheet's
generated tables still hold the figures of 6c05724. The sign-off itself, `signoff run` of every
configuration, is run by CI, and only its last line of SIGNOFF PASS signs the design off.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Integrated output noise, 10 Hz to 1 MHz, low-noise range | at most 50 uVrms | 31.0 uVrms | fast_hot | met |
| Box tempco, -40 to 105 C, low-noise range | at most 200 ppm/C | 99.1 ppm/C | fast_hot | met |
| Box tempco, -40 to 105 C, low-power range | at most 200 ppm/C | 70.2 ppm/C | fast_hot | met |
| Output sigma over mean, low-noise range, 50 seeds | at most 1.5 % | 0.28 % | typical | met |
| Output sigma over mean, low-power range, 50 seeds | at most 1.5 % | 0.79 % | typical | met |
| Buffer phase margin with 10 pF, both ranges | at least 55 deg | 75.7 deg | fast_hot, low-noise | met |
| Settling after a 10 us supply ramp, both ranges | at most 2 ms | 0.90 ms | slow_cold, low-power | met |
| Supply current, low-noise range | at most 240 uA | 193.4 uA | typical | met |
| Supply current, low-power range | at most 30 uA | 27.2 uA | typical | met |
| Output after start-up at typical, both ranges | 0.45 to 0.9 V | 0.512 to 0.513 V | typical | met |
| Output after start-up at every corner, both ranges | 0.4 to 0.95 V | 0.468 to 0.562 V | fast_hot to slow_cold | met |
| Settling after the end of a 1 ms supply ramp | at most 2 ms | 0.55 ms | slow_cold, low-power | met |
| Settling after en rises again | at most 2 ms | 0.90 ms | slow_cold, low-power | met |
| Range switch on-resistance, share of its segment | at most 1 % | 139 %, the core's tap onto pmirror (46.3 kOhm); the leg's links at most 0.34 % | fast_hot for the taps, slow_cold for the links, low-noise | missed, listed |
| Model against transistors, -40 to 105 C, both ranges | at most 2 mV | 0.20 mV | fast_hot, low-noise | met |
| Supply rejection at 100 kHz (stretch) | at least 40 dB | 43.3 dB | slow_cold, low-power | met |
| Box tempco at typical, low-noise range (stretch) | at most 100 ppm/C | 46.9 ppm/C | typical | met |
| Box tempco at typical, low-power range (stretch) | at most 100 ppm/C | 33.5 ppm/C | typical | met |
| Line regulation, largest slope from 1.08 to 1.32 V, both ranges (own) | at most 1 mV/V | 0.82 mV/V | fast_hot, low-noise | met |
| Least VDS/VDSsat of the held devices over the sweep (own) | at least 1 | 1.35 | fast_hot | met |
| Difference between the ranges' settled outputs (own) | at most 0.5 mV | 2.65 mV | fast_hot | missed at typical and fast_hot, listed |
| Least VSD of M1 over the sweep (own) | at least 5 VT | 5.87 VT | fast_hot | met |
| Least leg diode VGS over the sweep (own) | at least 0.16 V | 0.185 V | fast_hot | met |
| Largest injector VSG over the sweep (own) | at most 0.1 V | 7.1 mV | fast_hot | met |
| Injector VSG after settling (own) | at most 0.1 V | 4.0 mV | slow_cold | met |
| Buffer gain margin with 10 pF (own) | at least 10 dB | 22.2 dB | fast_hot, low-noise | met |
| Least drain-source voltage of the buffer input pair (own) | at least 0.1 V | 0.255 V | slow_cold | met |
| Excursion of vout at a range change while running, both edges (own) | at most 5 mV | 2.65 mV | fast_hot, idle edge | met at the corners; the injector and the hold were missed at three crossings before the cascodes, listed |
| Excursion of vout at a range toggle with 1 us edges at a 2 us print step and a 5 us maximum step (own) | at most 5 mV | 3.77 mV | fast_hot, idle edge | met |
| Injector VSG and power-up hold at a range change (own) | at most 0.1 V | 17.9 mV and 54.7 mV | slow_cold | met at the corners |
| Peak of vout above its final value on supply ramps of 10 us to 10 ms and a ramp with a range edge (own) | at most 10 mV | 0.43 mV | fast_hot, low-power, ramp with a range edge | met |
| Settling after each of those ramps (own) | at most 2 ms | 0.90 ms | slow_cold, low-power, 10 us | met |
| Peak of vout above its final value after a 100 us dip to 0.8 V while running (own) | at most 10 mV | 3.22 mV | fast_hot, low-noise | met |
| Peak of vout above its final value after a 100 us dip to 0.45 V while running (own) | at most 10 mV | 0.0007 mV | fast_hot, low-power | met |
| Settling after each dip (own) | at most 2 ms | 0.52 ms | slow_cold, low-power, 0.45 V | met |

Each dip falls in 5 us, stays 100 us and returns in 5 us; a supply that returns within about 1 us
lifts vout far above its final value for a few microseconds and fails (datasheet, "Power-up and
brown-out").

Each drawn block has its own sign-off of DRC, LVS, extraction and a row on the block alone:
`signoff/reference.toml` (`reference_function`, vraw at the three corners in both ranges, 0.4 to
0.95 V), `signoff/noise_filter.toml` (`filter_time_constant`, 0.08 to 0.12 ms at typical) and
`signoff/buffer.toml` (`buffer_phase_margin`, at least 55 deg at the three corners in both
ranges), each with an area row of its own and a planted layout fault. The macro's sign-off,
`signoff/lento_peak_macro.toml`, runs DRC, LVS, extraction and the LEF check on the whole macro,
and its row `macro_function` holds vout after a 10 us supply ramp to 0.4 to 0.95 V at the three
corners in both ranges, on the macro extracted as one. The kit's wide-metal spacing rules (M1.e,
M1.f, Mn.e, Mn.f and TM2.bR) are also measured by the project's own script, `layout/metal_space.py`,
on each drawn block and the macro (`tests/test_layout.py`), since the kit's deck that signoff's drc
runs lets an edge on a wide line's own edge hide a space below the rule's.

What is not built yet, and every row not met, is listed in `signoff/pending`, which CI prints.

## Layout

![Layout of the lento_peak macro, with its three blocks named](doc/lento_peak_layout.png)

The macro `lento_peak` (504.5 by 345.45 um) places the three drawn blocks and joins them with
straight tracks in a channel between its two rows: the buffer below, the reference (mirrored, its
ports facing down) and the noise filter above. The blocks are drawn by `layout/reference.py`,
`layout/noise_filter.py` and `layout/buffer.py`, each from the same sizes as its schematic
(`cells/slices.py` for the reference, the block's own netlist for the others), and the macro by
`layout/lento_peak.py`, which also writes its LEF. `make gds` writes every GDS to `build/gds/` and
the LEF to `build/lef/lento_peak.lef`, and `make picture` draws a picture of each cell into
`doc/`. The datasheet's "Integration" section gives the pins, the obstructions and the star
ground, and the design notes describe each floorplan.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Python 3.11, GNU make and the sign-off
command `signoff`, which this project uses but does not contain. `signoff` runs the benches at every
corner and judges each figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in `signoff/pending`.

On a fresh machine, these two commands set everything up. The first runs the whole circuit at
typical and prints vout, the supply current and the settling time in both ranges. The second draws the
three blocks and the macro, runs the layout and measurement tests, and runs every sign-off configuration.

```
make typical
make test
```

Both install the Python packages pinned in `requirements.txt`.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | One block a file. `startup.spice`, `ptat_core.spice` and `output_leg.spice` are typed out by `cells/slices.py` from its size tables, and the others are hand-written. `lento_peak.spice` joins the three blocks, as the macro's schematic for LVS. |
| `benches/` | ngspice decks, one a bench, and `top_wires.spice`, the whole circuit with the capacitance of the tracks between its blocks, which the benches of the whole circuit load |
| `lento_peak/measure.py` | Settling time, box tempco, phase and gain margin, integrated noise, line regulation, and the figures of a range change and of a supply event, run as the post step of a bench |
| `lento_peak/model.py` | The model of the output from block curves, its fit of A + B T + C T ln(T) and its noise sum |
| `lento_peak/blocks.py`, `lento_peak/model_bench.py` | The model's block benches and the command bench `model` that compares it with the whole circuit |
| `layout/` | The layout scripts of the reference, the noise filter, the buffer and the macro (with its LEF), the script of their pictures, and `metal_space.py`, which measures the kit's wide-metal spacing rules |
| `tests/` | pytest tests of the measurement code, the model and the layout, the inputs of the tests in `tests/cases/`, and the planted faults in `tests/faults/` |
| `scripts/` | The table of `make typical`, the datasheet's plots and tables (`make datasheet`), the crossings table of the design notes, the noise table by device group, and the wire loads between the blocks from the macro's extraction |
| `signoff/` | The sign-off configurations of the whole circuit, of each drawn block and of the macro, the locked limits and the pending list |
| `crossings/` | The configuration of the crossing corners, with the benches of the sign-off |
| `doc/` | The datasheet with its plots, the design review and the design notes |

Other make targets run outside CI: `make datasheet` runs every bench at the three corners in both
ranges and the mismatch bench at typical, and writes the datasheet's plots and tables from those
runs. `make corners` runs every bench at the three corners, `make model` runs the model bench there,
`make crossings` runs the settle, tempco, line, noise, stability, switches, startup, range_change,
range_steps, ramps and brownout benches at eight crossing corners (`python3
scripts/crossings_table.py` then prints their table), `make range-grid` runs the range toggle at
three pairs of print and maximum steps with 1 and 10 us edges at the three corners and three cold
crossings, and `make noise-table` lists the output noise by device group.
