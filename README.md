# dartpump

dartpump sizes fully integrated switched-capacitor step-down converters on IHP SG13G2 with the 1.2 V devices. Its first design is a 2:1 series-parallel converter from 1.2 V to about 0.55 V at 1 mA, with its clock. The tool writes SPICE schematics from the templates in `cells/` and draws every layout itself with gdstk.

## Set-up

On a fresh machine these two commands do all the set-up:

```
make
make check
```

`make` builds a Python environment in `.venv`, sizes the converter into `build/sizing/dartpump.json`, then writes every schematic into `build/cells/` and every layout into `build/gds/`. `make check` runs the tests, then `signoff run signoff/dartpump.toml` on the whole design, and prints `signoff/pending`.

## Commands

| Command | Result |
|---|---|
| `dartpump size spec/dartpump.toml` | the sizes in `build/sizing/dartpump.json`, and a report of every corner |
| `dartpump netlist` | the power stage schematic in `build/cells/`, from the sizes |
| `dartpump layout` | the power stage layout in `build/gds/`, from the sizes |
| `dartpump predict --fs F --cfly C --cout C --ron R` | Rout from the averaged model and the exact solver, the corner frequency, losses and efficiency |
| `dartpump model --cfly C --cout C --ron R` | a plot of Rout against the clock frequency in `build/plots/` |
| `dartpump ratios --caps K` | the conversion ratios reachable with K floating capacitors, against the published table |

`predict` and `model` take `--topology` (2:1, 3:1 or a TOML netlist), switch resistances or widths with `--ron-um`, gate charge, the gap, the boosted swing and the loss terms. Values take SPICE suffixes such as `150p` or `50meg`. As in SPICE, `M` and `m` are both milli and mega is `meg`, so `--fs 50M` asks for 50 mHz. At such a clock the output collapses, and `predict` then exits non-zero with one line on stderr (after its JSON object when `--json` is given). Run with the environment that `make` built: `.venv/bin/dartpump`.

`ratios` ends with a line that says whether the ratios found match the published row. It exits 3 when they differ and 4 when the row cannot be read.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice | the tool's own simulations and the benches |
| Magic, Netgen, KLayout | extraction, LVS and DRC, run by `signoff` |
| Python 3.11 | the sizing tool, with numpy, gdstk, matplotlib and pytest from PyPI |

The kit is read from `$PDK_ROOT/ihp-sg13g2`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason.

## Layout

| Path | Contents |
|---|---|
| `dartpump/` | the tool and its command line |
| `dartpump/layout/` | the kit's rules, device primitives and one generator per cell |
| `cells/` | SPICE schematic templates |
| `spec/` | the design margins, estimates and search grid that the tool sizes with, and the name of the locked limits file that gives the corners and limits |
| `data/` | the device table, written by `tools/characterize.py`, and the power stage's wiring and plate capacitances, written by `tools/parasitics.py` |
| `benches/` | the ngspice decks and scripts that `signoff` runs on the extracted cells |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | generators of committed files, and benchmarks |
| `tests/` | tests, with `cases/` for inputs we wrote, `fixtures/` for inputs taken from elsewhere and `faults/` for planted bugs |
| `doc/` | design notes and the design review table |
