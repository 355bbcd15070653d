# Hoybq

Hoybq sizes switched-capacitor biquad cascades and their bias on IHP SG13G2. It is being used to build one macro: a low-noise voice-band filter of four Fleischer-Laker biquads, clocked at 32 kHz, on 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), MIM capacitors (cap_cmim) and poly resistors (rppd). Everything from the specification to the GDS is generated from source. The macro is not finished yet: the table below shows what is built today.

## Getting started

On a fresh machine, from the project's root:

```
make          # designs the filter from specs/voiceband.toml and builds every netlist, layout and LEF abstract into build/
make check    # runs the tests and signoff run signoff/hoybq.toml
```

Both commands first make a virtual environment in `.venv` with the packages of `requirements.txt`, so nothing else needs setting up. `make check` is the project's test command, and `.ci/run` calls it. It runs `make` again (nothing to do after the first), then the tests, then signoff, and prints the time of each stage. `.ci/run` on a fresh clone of commit cc177d2, held to two cores with `taskset -c 0,1`, printed these (23 minutes in all):

| stage | time |
|---|---|
| `make`: the virtual environment | 28 s |
| `make`: design flow, netlists, KLayout layouts and LEF | 86 s |
| the tests (`make test`) | 455 s |
| `signoff run signoff/hoybq.toml` | 825 s |

`make` builds no xschem symbol. The symbols in `cells/symbols/` come only from `make views`, which also copies the generated design files, netlists and LEF over the committed ones in `design/`, `cells/` and `lef/` and regenerates the tables in `doc/generated/` (`make tables` does the last alone). Run it only when a changed design is to be committed, since signoff compares the committed views with a fresh build.

## What it builds today

| part | state | where to read |
|---|---|---|
| coefficients of the four sections (design flow step 1) | built, 0.170 dB of mask margin and 2.86 us of delay error | doc/coefficients.rst |
| capacitors, section order, damping types and OTA cores a position (steps 2 and 3) | built; the noise estimate of 131.6 uVrms at fast_hot misses the 115 uV design target and meets the 150 uV row | doc/capacitors.rst |
| position OTAs `hoybq_ota` (one core) and `hoybq_ota_x2`, `_x3`, `_x4`, `_x6` (N cores, one bias leg) | schematic, layout, LEF, symbol; DRC, LVS, extraction and the gain rows pass in signoff at the three CI corners | doc/ota.rst |
| bias core and current tree `hoybq_bias` | schematic, layout, LEF, symbol; DRC, LVS, extraction and its rows pass in signoff at the three CI corners | doc/bias.rst |
| input hold, VCM buffer, clock generator, switches, the four sections, the whole filter | not built yet | `signoff/pending` |
| tolerance centring, Optuna sizing, our own layout rules, the macro's views | not built yet | `signoff/pending` |

`signoff/pending` lists every row, cell, view and rule that is not met or not built yet, each with its reason. The design notes in `doc/` explain the design behind each built part, and `doc/design_review.rst` lists the review cases and the test or run that covers each.

## The design flow

The flow starts from `specs/voiceband.toml`, the reference paper's mask, delay targets and starting coefficients. `make` runs its steps into `build/`, and `bin/hoybq` runs them by hand (`bin/hoybq` alone lists its commands):

```
bin/hoybq optimise specs/voiceband.toml --out build/design/coefficients.toml
bin/hoybq check specs/voiceband.toml --coefficients build/design/coefficients.toml
bin/hoybq allocate build/design/coefficients.toml --out build/design/capacitors.toml
```

`hoybq optimise` fits the coefficients, `hoybq check` judges them with scipy.signal alone, and `hoybq allocate` maps them onto capacitors and OTA counts. The paths above are the defaults, so each step reads what the one before wrote, and the committed copies in `design/` change only through `make views`. Every figure that they print has its limit or target beside it and says met or missed. A step whose result misses the specification exits with 1 and writes nothing, and `make` stops there.

## Where results land

| result | file |
|---|---|
| coefficients and capacitors | `build/design/coefficients.toml`, `build/design/capacitors.toml` (committed copies in `design/`) |
| response against the mask and the delay targets | `build/optimise/coefficients.png` |
| netlists | `build/cells/*.spice` |
| layouts | `build/gds/*.gds` |
| LEF abstracts | `build/lef/*.lef` |
| sign-off verdict, figures and logs | `build/signoff/hoybq/report.json` and the tools' logs beside it |
| bench runs outside signoff (decks, ngspice output, printed figures) | `build/bench/BENCH/CORNER/`, or the folder given with `--dir` |
| tables of the design notes | `doc/generated/` (committed, from `make tables`) |

A bench can also run outside signoff, on a netlist rendered from the current `design/sizing.toml`:

```
.venv/bin/python benches/ota.py --corner slow_cold
.venv/bin/python benches/ota.py --cell hoybq_ota_x6 --corner tt --merge
.venv/bin/python benches/bias.py --process ff --res wcs --temp 85 --vdd 3.0 --seed 3
```

`--cell hoybq_ota_xN` runs a position OTA of N cores, with the least and the most load of the positions that the allocation gives N, and `--merge` merges exactly parallel devices first (`python -m hoybq.simulation.merge IN OUT` does the same to any netlist). `benches/chain.py --corner slow_cold --bias 0.817 --duty 0.45` runs the whole cascade at transistor level and prints each OTA position's phase-end error and settling time in both phases and the range of its output against the OTA's swing, in 8 to 14 minutes on two cores (920 to 1620 s of CPU at the loudest frequency). `benches/tones.py --corner tt --frequency 2000` runs the same cascade with one full-level tone and prints its gain error against K(z), 6 to 10 minutes a tone on one core. Both run on the schematic cascade: position OTAs rendered from `design/sizing.toml`, MOS switches, and ideal capacitors, clock phases, VCM and input hold. They are study benches for the allocation and not signoff benches yet (the extracted filter's tones bench is a row of `signoff/pending`). `hoybq allocate` sets the OTA cores with a model of that chain (`hoybq/flow/chain_model.py`), and `benches/chain_ranges.py` scans the band with the same model for every position's lowest and highest output in phase 2, in about 15 seconds. `python -m hoybq.simulation.crossings` runs the bias bench at every corner and crossing over temperature and mismatch, which takes a few minutes and is not part of CI.

## Tools

The project needs ngspice 45, KLayout with the IHP PDK under `$PDK_ROOT` (its PCells draw every device), Magic and Netgen, xschem, Python 3.11 or newer with venv, and `signoff`. `signoff` is the project's sign-off: it runs DRC, LVS, extraction, LEF and every specification row over the corners on the extracted netlists. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the list of rows not met yet.

## Layout of the repository

| folder | contents |
|---|---|
| `hoybq/` | the Python package: `hoybq/flow/` holds the design flow's steps (specification, optimise, check, allocate, chain model, noise), `hoybq/simulation/` the ngspice runner, benches' shared code and measurements, and the top level the netlist and symbol writers |
| `specs/` | the filter's specification, from the reference paper's tables |
| `design/` | design data: `coefficients.toml` and `capacitors.toml` (generated), `sizing.toml` for the device sizes, `ota_unit.toml`, `crossings.toml` |
| `bin/` | `hoybq`, the design flow's commands (`hoybq optimise`, `hoybq check`, `hoybq allocate`) |
| `cells/` | netlist templates, generated netlists, xschem symbols |
| `layout/` | KLayout generators |
| `lef/` | generated LEF abstracts |
| `benches/` | the OTA and bias benches that signoff runs (`ota.py`, `bias.py`), and study benches run by hand (`chain.py`, `tones.py`, `ota_capacitance.py`, `ota_margins.py`, `sc_integrator.py`) |
| `signoff/` | `hoybq.toml`, the locked `hoybq.limits.toml`, `pending` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest, with `cases/` (our inputs), `fixtures/` (taken from elsewhere) and `faults/` (planted faults) |

After changing the design data, `make views` copies the generated design files, netlists and LEF into `design/`, `cells/` and `lef/`, where signoff compares them with a fresh build. `make lock` copies the locked corners and specification rows.
