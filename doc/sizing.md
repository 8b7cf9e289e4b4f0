# Sizing

`dartpump size spec/dartpump.toml` sizes the 2:1 converter against its specification and writes the sizes to `build/sizing/dartpump.json`, from which `make` builds the power stage.

The corners and the specification's limits come from the locked limits file that the specification names (`limits = "../signoff/dartpump.limits.toml"`), so that they are given once. The specification keeps the design margins, the estimates and the search grid.

## Device data

`tools/characterize.py` runs the kit's models in ngspice, one thread for each run, at every corner of the locked limits and of the crossings. It writes `data/devices.json`, which records the SHA-256 of the model files it read. The tool refuses the table when the kit's models no longer match.

| Entry | Bias | Grid |
|---|---|---|
| Ron W of SW_TOP (NMOS, bulk VSS) and SW_BOT (PMOS, bulk on its source) | gate drive over the supply, source voltage | 0.70 to 1.00 in steps of 0.05, 0.400 to 0.650 V in steps of 25 mV |
| Ron W of SW_IN (PMOS, source VIN) and SW_GND (NMOS, source VSS) | full drive | one point |
| gate charge per um from off to on | as for Ron, drain at the source | as for Ron |
| inverter input charge per um and self-loading | sharp input edges | one point |
| crowbar of a four-stage chain | chain tapered by 6, 7 and 8 | one point each |
| output capacitor density, L = 4 um | gate at the output voltage | 0.400 to 0.650 V |
| MIM area and perimeter density | the corner's MIM corner | from the kit's models |
| MIM bottom-plate ratio | Metal5 over Metal1, from Magic's extraction rules | one value |

Ron is taken at 10 mV from drain to source on a device of two 5 um fingers at L = 0.13 um, as the switches are drawn. Between grid points a lookup takes the neighbour with the higher resistance or charge and the lower capacitance. A request off the grid or for a corner that the table lacks is an error.

## Models behind each row

- Output voltage comes from the exact solver at 50 MHz, with each switch's resistance looked up at the output voltage it gives, until that settles to 0.1 mV. Each switch carries the wiring of the drawn cell in series, and each plate of the flying capacitor its extracted capacitance to VSS (see below).
- The boosted swing is `Cc / (Cc + (1 + p) Cg)`. Cc is the coupling ratio times the typical gate capacitance, scaled by the corner's MIM density, and p is the clamp and wiring load at the gate over its capacitance. With the driver table, p at each corner is the load that gives the swing measured on the drawn pair with its drawn coupling ratio, so that the formula reproduces the measurement there. Lookups take the swing as it is, so between grid points the resistance takes its neighbour of lower drive and the charge its neighbour of higher drive.
- The clock current at 51 MHz is `fs Q (1 + (1 + s) / (F - 1)) (1 + c) + I_ring`. Q is the charge of all four gates, with the boosted ones' clamp load and their coupling capacitors' bottom plates, s is the self-loading, F the taper and c the crowbar.
- Efficiency takes the exact output voltage, the conduction loss it implies, the loss in the bottom-plate and top-plate capacitances of the flying capacitor and the supply power of the clock.
- Area is the power stage cell as the generator places it, the drawn phase driver with its coupling capacitors changed to the candidate's, and an estimate for the ring and the top-level wiring. Without the driver table the phase driver is its coupling capacitors alone and the estimate covers the rest of it.
- The swing and the output capacitor need no solver run, so their rows hold at every corner of the device table, the crossings included. The output capacitor is taken at the specification's least output voltage, where its density is lowest, as the generator checks it.
- The halved-capacitance figure takes exactly half the flying capacitance and half the output capacitor, because the fault halves the array that the output capacitor lies under. It is solved at every corner at the top of the trim window, and the report gives the least.

## The drawn phase driver

The sizer reads `data/driver.json`, which `tools/driver.py` writes by running the gap bench on signoff's extraction of the built phase driver and power stage at every corner of the device table (see `doc/phase_driver.md`). It takes the gap of each corner from it and the load at each boosted gate as above. The report names the table and says whether it is of the chosen sizes, and the sizes file records the gap used at each corner. A specification that gives `estimates.gap_ps` and `estimates.boosted_parasitic` is sized with those instead.

## Layout parasitics

The sizer reads `data/parasitics.json`, which `tools/parasitics.py` writes from signoff's extraction of the built power stage (see `doc/power_stage.md`). It holds the wiring in series with each switch at tt and the plate capacitances over the flying capacitance. For a candidate, the wiring of each switch is scaled by the drawn width over the candidate's width, and by the kit's temperature coefficient of the wiring at the corner. The report names the cell that the table was extracted from and says whether it is the chosen one.

The table holds exactly only for the drawn cell. Two points of nearly equal area can each win with the other's parasitics, so the search keeps the drawn cell, where it meets every row, unless another point saves more than 1 % of the area. With that rule, sizing, drawing and extracting settle after one round. We regenerate the table whenever the sizing moves, and `test_parasitics_table_is_of_the_sized_design` fails until we do.

The widths of the four switches keep the ratio that minimises `R_FSL` for their total gate charge, `W_i` in proportion to `a_i sqrt(rho_i / q_i)` at the typical corner. The grid variable is the width of SW_GND.

## Search

The grid holds the flying capacitance from 80 to 200 pF in steps of 1 pF, the SW_GND width from 20 to 160 um in steps of 5 um, the coupling ratio from 8 to 16 and the tapers 6, 7 and 8. The output capacitor is not a free variable, because it fills the front end under the flying array and costs no area. For each width and coupling ratio, the least flying capacitance that holds the output voltage is found by bisection over its grid, since the output rises with the capacitance. From there up, the first capacitance where every row holds is kept for each taper. The objective is the least area, then the least clock current.

The chosen sizes must lie inside the grid. When they take the first or the last value of an axis, a wider grid may give a smaller design. The report then has a `search edge` line that names the axis and its end, and the sizes file lists the same under `report.edges`. Unless the specification allows that axis, `dartpump size` ends with one line on stderr and status 1 and writes no sizes, so that `make` cannot build from them. The axes that may sit at an edge are listed in `search.allowed_at_edge` of the specification, each with its reason in a comment. Our specification allows only the taper, because the device table holds chains tapered by 6, 7 and 8 and the search picks 8.

| Axis | Key of `[search]` | Value compared with the ends |
|---|---|---|
| flying capacitance | `flying_pf` | the chosen capacitance |
| SW_GND width | `nmos_width_um` | the grid width, before it is split into fingers |
| coupling ratio | `coupling_ratio` | the chosen ratio |
| driver taper | `taper` | the chosen taper |

An infeasible specification ends with one line that names a row, the best value found and where it was evaluated. When some points fail one row alone, the row named is the one that they miss by the least. The output voltage is evaluated at `clock.frequency_mhz`, the bottom of the trim window, and the clock current at `clock.trim_top_mhz`, its top, each at its worst corner with that corner's supply. The efficiency is evaluated at the bottom of the trim window, the output capacitor at the least output voltage and the swing at its worst corner of the device table. A 25 MHz clock left with a trim top of 51 MHz, for example, fails on the clock current, and the message names 51 MHz.

A run that takes more than 5 s prints a line on stderr every 5 s with the coupling ratio reached and the count of points evaluated. The report on stdout is not affected.

## Result

The run below is `dartpump size spec/dartpump.toml` of commit e9f9448, with the tables in `data/devices.json`, `data/parasitics.json` and `data/driver.json`.

```
dartpump size spec/dartpump.toml: 2478 points evaluated

flying capacitor   114 pF in 14 units of 73.625 um
SW_IN              123.24 um in 26 fingers of 4.74 um
SW_TOP             78.24 um in 16 fingers of 4.89 um
SW_GND             64.96 um in 14 fingers of 4.64 um
SW_BOT             134.68 um in 28 fingers of 4.81 um
coupling ratio     14, SW_TOP 1590 fF, SW_BOT 2525 fF
driver taper       8
area               107614 um2, limit 136364 um2 with margin
  power stage 93836, phase driver 9778 (the drawn cell), other 4000 (estimate) um2
search edge        driver taper 8 at the upper end of search.taper, 6 to 8, allowed by search.allowed_at_edge

At the bottom of the trim window; clock current at its top. Powers in uW, currents in uA.
corner         Rout    R_SSL    R_FSL  factor      f_c    cond    gate  bottom     top   clock     eff   bound   I_clk    Vout
tt            48.38    38.49    29.31   0.878     65.0    48.4    43.8    17.3     2.9    14.5    81.3    91.9    49.5  0.5506
ss_hot        59.22    42.90    40.83   0.880     52.4    59.2    37.6    14.1     2.3    13.0    80.2    89.6    45.2  0.5102
ff_cold       41.06    34.88    21.66   0.875     79.5    41.1    51.1    21.0     3.5    16.3    81.6    93.5    54.5  0.5877

output voltage, exact: 0.5102 V at ss_hot, floor 0.510 V with margin
clock current: 54.5 uA at ff_cold and 51 MHz, ceiling 57 uA with margin
efficiency, exact output: 80.1 % at ss_hot, floor 73 % with margin
boosted swing: 0.902 of VDD at ff_cold_bcs, floor 0.9; output capacitor 6.02 times C at ss_hot_wcs and 0.5 V, floor 5
  both at every corner of the device table: tt, ss_hot, ff_cold, ss_cold, ff_hot_low, ss_hot_wcs, ff_cold_bcs
halved flying capacitor, 57 pF with the output capacitor halved too, at 51 MHz: least 0.4740 V at ss_hot, caught by 26.0 mV
chain in          0.54/1.08, 4.28/8.56 from D1, NMOS/PMOS in um
chain bot         0.64/1.28, 5.12/10.24 from D1, NMOS/PMOS in um
chain botb        NAND2 0.35/0.7 with EN from D1, NMOS/PMOS in um
chain gnd         0.3/0.6, 0.31/0.62, 2.5/5 from D2, NMOS/PMOS in um
chain top         0.3/0.6, 0.48/0.96, 3.86/7.72 from D2, NMOS/PMOS in um
chain topb        NAND2 0.3/0.6 with EN, 0.3/0.6 from D2, NMOS/PMOS in um
coupling capacitors top 32.505 um, bot 40.97 um, topb 5.72 um, botb 6.68 um square; non-overlap delay 2 inverters of L 0.25 um a side
layout parasitics at tt: wiring SW_IN 0.39, SW_TOP 0.86, SW_BOT 0.65, SW_GND 0.96 Ohm, plates 0.84 % (bottom) and 0.14 % (top) of C
drawn cell of the parasitics table: 114 pF in 14 units, the chosen sizes
gap and gate load  data/driver.json, the drawn phase_driver on the drawn power_stage after extraction, of these sizes
gap               tt 352 ps, ss_hot 548 ps, ff_cold 217 ps
SW_TOP gate load   0.281 (ff_cold_bcs) to 0.331 (ss_hot_wcs) of its gate, from the swing measured at each corner of the table
SW_BOT gate load   0.026 (ff_cold_bcs) to 0.106 (ss_hot_wcs) of its gate, from the swing measured at each corner of the table
```

- The least area comes from 114 pF of flying capacitance, against the first estimate of 150 pF. The switches are about 8 % wider than before the layout's wiring was priced, in the ratio that the lookup gives.
- The output voltage at ss_hot sits at its floor with margin, which binds the design. The clock current at ff_cold keeps 2.5 uA beyond its margin.
- The swing binds the coupling ratio at ff_cold_bcs, a crossing of the fast process with low MIM. With the load at the gates measured on the drawn driver, a ratio of 13 gave 0.895 there and a ratio of 14 gives 0.902.
- The gap of the drawn driver (217 to 548 ps) is longer than the 250 ps estimate at tt and ss_hot. At ss_hot it cost about 1 mV of output at 50 MHz, which the margin did not leave, and the flying capacitance rose from 111 to 114 pF.
- At 50 MHz every corner runs below its corner frequency, so `R_SSL` is the larger part of Rout.
- The halved flying capacitor gives 0.474 V at ss_hot and 51 MHz, so the fault would be caught by 26 mV.
- The estimates left in `[estimates]` of the specification (4 uA for the ring and its bias and 4000 um2 for the ring and the top-level wiring) stand for the blocks that are not designed yet.

## Checks of the reported figures

Each figure of the report is held at one point against a hand sum or a second simulation, and each planted fault under `tests/faults/` that breaks one of them fails its test in `test_sizing_fault_is_caught`.

| Figure | Check | Planted faults it catches |
|---|---|---|
| output voltage | the schematic of the sized design in ngspice at the tool's swings, within 2 mV (`test_sized_design_on_schematic_at_the_tools_swing`, 0.04 mV apart), and the stage bench on the extracted cell | |
| clock current | a hand sum at ff_cold and 51 MHz within 1 %, and SW_TOP through its coupling capacitor in ngspice | doubled ring current, doubled coupling bottom plate |
| efficiency | a hand sum of the output power and every loss at ss_hot within 1e-3 | doubled conduction loss |
| halved flying capacitor | a halved design built by hand, solved exactly at each corner, with a caught and a missed case | halved at the full capacitance, catch flipped |
| worst corner of each row | the report of a point made by hand with unequal figures at each corner, in both orders | least clock current, output capacitor of the wrong corner |
| swing | a hand formula at every corner of the device table | |
| area | the bounding box of the drawn cell, and the sum of its stated parts | |

## Run time

`python3 tools/benchmark_size.py` of commit ad274e9 measured 10.9 s for `dartpump size spec/dartpump.toml` and 12.3 s for one ngspice transient of the power stage schematic (2 us at 50 MHz, one thread), a ratio of 0.89, on this machine.
