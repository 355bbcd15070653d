# Working on Hoybq

## Own checks and measurements

A measurement or check that we write is product code and gets short tests in `tests/`:

- a case just past each limit it applies, on both sides where it has two,
- unequal values in both orders wherever it picks a worst, least or greatest value,
- a missing, short or garbled input, which must fail with a message that names the problem.

A check that cannot run fails. A missing tool, file or report section, an unparsed line, a crash or an undecided result is never read as a pass or a zero. Each kind of figure that signoff does not simulate itself is compared once with a hand calculation or a second simulation, tightly enough to catch a factor of 2.

Simulations run one ngspice thread each, in a folder of their own, with fixed seeds. Limits are counts (points, periods, iterations), never seconds. Our own test inputs go in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`. A case that fails stays in and is listed in `signoff/pending` as a `miss:` row with its reason.

## Design data and views

The design flow starts from `specs/voiceband.toml`. `bin/hoybq optimise specs/voiceband.toml` writes the section coefficients to `build/design/coefficients.toml`, and `bin/hoybq check` judges them with scipy.signal alone, never with the optimiser's own formulas. `bin/hoybq allocate` maps them onto Fleischer-Laker capacitors, picks the section order and damping types, sizes every integrator's unit capacitor under the chip's MIM area and counts the unit OTAs at every position, in `build/design/capacitors.toml`. `make` runs the same steps, and only `make views` copies the results over the committed files in `design/`. The tables of the design notes that repeat these files are generated into `doc/generated/` by `make tables`, which `make views` runs too, and a test fails while the committed tables differ from a fresh run.

Sizes live in `design/sizing.toml`. Netlists are rendered from the jinja2 templates in `cells/` by `hoybq.netlist`, which refuses a sizing entry that is missing, unused or of the wrong type. Layouts are drawn by the KLayout scripts in `layout/` from the rendered netlist in `build/cells/`, so the two views cannot disagree on a device. Each cell's script holds only its floorplan, and the kit's layers and rules (`layout/sg13g2.py`, read from the kit's own technology file) and the row, channel and ring machinery (`layout/rows.py`) are shared. Poly resistors (rppd) are drawn by `layout/resistors.py` in a bank below the NMOS rows, inside the substrate ring, and each is given exactly the w, l and b of its netlist line, because the kit's PCell and ngspice model read l as the length of one straight part. Never edit a generated file; its first line names its generator.

## Sign-off

`signoff run signoff/hoybq.toml` judges the build. The corners and specification rows in `signoff/hoybq.limits.toml` are a locked copy and are never edited. A row that is not met yet stays in `signoff/pending`, and a row is dropped from there as soon as it is met. Faults of the specification are patches under `tests/faults/` that say in their first lines that they are deliberate test bugs, applied by signoff to a copy of the project.
