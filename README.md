# Hoybq

Hoybq sizes switched-capacitor biquad cascades and their bias on IHP SG13G2, and ships one macro built with it: a low-noise voice-band filter of four Fleischer-Laker biquads, clocked at 32 kHz, on 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), MIM capacitors (cap_cmim) and poly resistors (rppd). Everything from the specification to the GDS is generated from source.

## Getting started

On a fresh machine, from the project's root:

```
make          # builds every netlist, layout and view from source
make check    # runs the tests and signoff run signoff/hoybq.toml
```

Both commands first make a virtual environment in `.venv` with the packages of `requirements.txt`, so nothing else needs setting up. `make check` is the project's test command, and `.ci/run` calls it.

A bench can also run outside signoff, on a netlist rendered from the current `design/sizing.toml`:

```
.venv/bin/python benches/ota.py --corner slow_cold
.venv/bin/python benches/bias.py --process ff --res wcs --temp 85 --vdd 3.0 --seed 3
```

`python -m hoybq.crossings` runs the bias bench at every corner and crossing over temperature and mismatch, which takes a few minutes and is not part of CI.

## Tools

The project needs ngspice 45, KLayout with the IHP PDK under `$PDK_ROOT` (its PCells draw every device), Magic and Netgen, xschem, Python 3.11 or newer with venv, and `signoff`. `signoff` is the project's sign-off: it runs DRC, LVS, extraction, LEF and every specification row over the corners on the extracted netlists. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the list of rows not met yet.

## Layout of the repository

| folder | contents |
|---|---|
| `hoybq/` | the Python package (netlists, ngspice runner, measurements) |
| `specs/` | the filter's specification, from the reference paper's tables |
| `design/` | design data: `coefficients.toml` and `capacitors.toml` (generated), `sizing.toml` for the device sizes, `ota_unit.toml`, `crossings.toml` |
| `bin/` | `hoybq`, the design flow's commands (`hoybq optimise`, `hoybq check`, `hoybq allocate`) |
| `cells/` | netlist templates, generated netlists, xschem symbols |
| `layout/` | KLayout generators |
| `lef/` | generated LEF abstracts |
| `benches/` | signoff benches |
| `signoff/` | `hoybq.toml`, the locked `hoybq.limits.toml`, `pending` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest, with `cases/` (our inputs), `fixtures/` (taken from elsewhere) and `faults/` (planted faults) |

After changing the design data, `make views` copies the generated netlists and LEF into `cells/` and `lef/`, where signoff compares them with a fresh build. `make lock` copies the locked corners and specification rows.
