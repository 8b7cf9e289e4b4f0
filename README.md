# dartpump

dartpump sizes fully integrated switched-capacitor step-down converters on IHP SG13G2 with the 1.2 V devices. Its first design is a 2:1 series-parallel converter from 1.2 V to about 0.55 V at 1 mA, with its clock. The tool writes SPICE schematics from the templates in `cells/` and draws every layout itself with gdstk.

## Set-up

The repository builds on a Linux machine that has:

- Python 3.11 or later, and a package index that pip can reach for numpy, gdstk, matplotlib, pytest and setuptools;
- ngspice, Magic, Netgen and KLayout on the PATH;
- the `signoff` command on the PATH, which judges the design;
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` set.

With those in place, these two commands do the rest:

```
make
make check
```

`make` builds a Python environment in `.venv`, sizes the converter into `build/sizing/dartpump.json`, then writes the schematics of the power stage and the phase driver into `build/cells/` and their layouts into `build/gds/`. The ring oscillator and the top level are not built yet. `make check` runs the tests, prints the rows of `signoff/pending`, and runs `signoff run signoff/dartpump.toml` on the whole design. A healthy `make check` ends with the verdict of signoff and its wall time, here from the CI job of commit edfa718:

```
SIGNOFF OPEN dartpump (not signed off): 4 passed; open: spec; not applicable: lock, lef, rebuilt, goals
signoff wall time: 351 s
```

`SIGNOFF OPEN` means that every failing item is on the pending list, and only `SIGNOFF PASS` is signed off. Until the design is complete, the verdict is `SIGNOFF OPEN`.

## Commands

| Command | Result |
|---|---|
| `dartpump size spec/dartpump.toml` | the sizes in `build/sizing/dartpump.json`, and a report of every corner on stdout |
| `dartpump netlist` | the schematics of the power stage and the phase driver in `build/cells/`, from the sizes |
| `dartpump layout` | the layouts of the power stage and the phase driver in `build/gds/`, from the sizes |
| `dartpump predict --fs F --cfly C --cout C --ron R` | Rout from the averaged model and the exact solver, the corner frequency, losses and efficiency |
| `dartpump predict --sizes S --corner NAME --fs F` | the same for built sizes at a corner of the device table, with the layout's wiring, and the phase driver's current from `data/driver.json` and the ring's estimate in the clock current and the efficiency |
| `dartpump model --cfly C --cout C --ron R` | a plot of Rout against the clock frequency in `build/plots/` |
| `dartpump ratios --caps K` | the conversion ratios reachable with K floating capacitors, against the published table |

`dartpump` alone lists the commands, and `dartpump --version` prints the version. The report of `size` goes to stdout, and the sizes file keeps its figures under `report`. `size` and `ratios` print their progress on stderr. Every command ends a failure with one line on stderr and a non-zero exit, and writes no partial file.

`predict` and `model` take `--topology` (2:1, 3:1 or a TOML netlist), switch resistances or widths with `--ron-um`, gate charge, the gap, the boosted swing and the loss terms. A topology file lists the internal nodes, the flying capacitors and the output capacitor with their terminals, and the switches with the phase in which each conducts. `doc/model.md` describes the analysis, and `tests/cases/topologies/two_to_one.toml` is a complete example. Plots are named after the topology and the values that differ from the defaults.

Values take SPICE suffixes such as `150p` or `50meg`. As in SPICE, `M` and `m` are both milli and mega is `meg`, so `--fs 50M` asks for 50 mHz. At such a clock the output collapses, and `predict` then exits non-zero with one line on stderr (after its JSON object when `--json` is given).

`ratios` ends with a line that says whether the ratios found match the published row. It exits 3 when they differ and 4 when the row cannot be read. It takes at most four capacitors, because four took 236 s and five would take about three hours.

Run the commands with the environment that `make` built: `.venv/bin/dartpump`.

## Sizing a converter of one's own

The tool sizes the 2:1 series-parallel stage alone. A specification such as `spec/dartpump.toml` names the kit, the topology and the locked limits file that gives the corners and the specification's limits, and holds the rest:

| Section | Keys |
|---|---|
| `[supply]` | `nominal_v`, `range_pct`: every corner's supply must lie in this range |
| `[output]` | `target_v`, where the lookups start, and `load_ma` |
| `[clock]` | `frequency_mhz`, the bottom of the trim window, and `trim_top_mhz`, the first code at or above it |
| `[margins]` | the design margin of each row: output, clock current, efficiency, area, output capacitor ratio and boosted swing |
| `[estimates]` | the ring current and the area of what is not drawn yet, and optionally the gap (`gap_ps`) and the load at each boosted gate over its gate capacitance (`boosted_parasitic`) |
| `[search]` | the grid of flying capacitance, SW_GND width and coupling ratio as `[first, last, step]`, the tapers, and `allowed_at_edge` |

A spec that gives `gap_ps` and `boosted_parasitic` is sized with them. One that gives neither, like ours, takes the gap, the swings and the driver's current by part measured on the drawn phase driver at every corner of the device table from `data/driver.json` (`--driver` points at another table).

The output voltage is held at the bottom of the trim window and the clock current at its top. A point that lies on an edge of a search axis ends the run with a non-zero exit, unless `allowed_at_edge` names that axis, because a wider grid could hold a smaller design. `doc/sizing.md` describes the rows, the search and the report.

## Installing with pip

The tool also installs as an ordinary Python package, and its commands then run from any folder:

```
pip install .
```

The wheel carries a copy of each repository file that the commands read at run time:

| Repository file | Read by |
|---|---|
| `data/devices.json` | `size`, `netlist`, `layout`, `predict --sizes` |
| `data/parasitics.json` | `size`, `predict --sizes` |
| `data/driver.json` | `size`, `predict --sizes` |
| `cells/*.spice` | `netlist` |
| `tests/fixtures/published_ratios.txt` | `ratios` |

These files are kept where they are in the repository. The build step in `setup.py` copies them into the wheel under `dartpump/shipped/`, with their repository paths. An editable install (`pip install -e .`, which `make` uses) has no such copy and reads the repository, so an edited table takes effect without a new install. Both cases are handled in `dartpump/resources.py` through `importlib.resources`. `--devices`, `--parasitics` and `--fixture` point a command at another file. A missing file stops the command with one line that names the file and says how the package was installed. `size`, `netlist` and `layout` also read the kit, so `PDK_ROOT` must be set.

setuptools builds under `.setuptools/` instead of `build/`, to keep `build/` for the outputs of `make`. The wheel test (`tests/test_install.py`) builds a wheel from a copy of the checkout, installs it into a fresh environment and runs `size`, `netlist`, `layout` and `ratios --caps 1` in a scratch folder, in about 20 s. It builds without network access, with the setuptools of the test environment. The `test` extra asks for setuptools 70.1 or later, because older releases leave wheel building to the separate `wheel` package.

The dependencies are given as ranges, and pip takes the newest release in each. We ran `make` and the tests with the oldest and the newest releases below. The sizes, the schematic and the layout geometry were identical in every case, so no version is pinned exactly.

| | Python | numpy | gdstk | matplotlib | pytest |
|---|---|---|---|---|---|
| accepted | 3.11 or later | 2.0, below 3 | 0.9.53, below 2 | 3.9, below 4 | 8, below 10 |
| oldest tested | 3.11 | 2.0.0 | 0.9.53 | 3.9.0 | 8.0.0 |
| newest tested | 3.12 and 3.13 | 2.5.5 | 1.0.2 | 3.11.2 | 9.2.0 |
| CI | 3.11 | 2.4.6 | 1.0.2 | 3.11.2 | 9.2.0 |

The numpy floor comes from `np.trapezoid`, new in numpy 2.0, and the gdstk floor from 0.9.53, its first release built for numpy 2 (0.9.50 fails to import with numpy 2). The matplotlib and pytest floors are the oldest releases we tested.

numpy 2.5 is not released for Python 3.11, so CI, which builds with `python3.11`, stays at numpy 2.4. CI gets setuptools 84.2.1, and the wheel test also passed with 70.1.0. A new release within a range reaches CI without a change to the repository, so `.ci/run` prints the versions that pip installed.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice | the tool's own simulations and the benches |
| Magic, Netgen, KLayout | extraction, LVS and DRC, run by `signoff` |
| Python 3.11 or later | the sizing tool, with numpy, gdstk, matplotlib and pytest from PyPI |

The kit is read from `$PDK_ROOT/ihp-sg13g2`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

## Repository

| Path | Contents |
|---|---|
| `dartpump/` | the tool and its command line |
| `dartpump/layout/` | the kit's rules, device primitives and one generator per cell |
| `cells/` | SPICE schematic templates |
| `spec/` | the design margins, estimates and search grid that the tool sizes with, and the name of the locked limits file that gives the corners and limits |
| `data/` | the device table, written by `tools/characterize.py`, the power stage's wiring and plate capacitances, written by `tools/parasitics.py`, and the phase driver's gap, swings and supply charge by part after extraction, written by `tools/driver.py` |
| `benches/` | the ngspice decks and scripts that `signoff` runs on the extracted cells, and the stand-ins of the buffers that drive CLK and EN |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | generators of committed files, and benchmarks |
| `tests/` | tests, with `cases/` for inputs we wrote, `fixtures/` for inputs taken from elsewhere and `faults/` for planted bugs |
| `doc/` | design notes and the design review table |
