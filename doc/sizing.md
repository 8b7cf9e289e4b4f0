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
| crowbar of a four-stage chain | chain tapered by 6, 7, 8, 10, 12, 16, 20 and 24 | one point each |
| output capacitor density, L = 4 um | gate at the output voltage | 0.400 to 0.650 V |
| MIM area and perimeter density | the corner's MIM corner | from the kit's models |
| MIM bottom-plate ratio | Metal5 over Metal1, from Magic's extraction rules | one value |

Ron is taken at 10 mV from drain to source on a device of two 5 um fingers at L = 0.13 um, as the switches are drawn. Between grid points a lookup takes the neighbour with the higher resistance or charge and the lower capacitance. A request off the grid or for a corner that the table lacks is an error.

## Models behind each row

- Output voltage comes from the exact solver at 50 MHz, with each switch's resistance looked up at the output voltage it gives, until that settles to 0.1 mV. Each switch carries the wiring of the drawn cell in series, and each plate of the flying capacitor its extracted capacitance to VSS (see below).
- The boosted swing is `Cc / (Cc + (1 + p) Cg)`. Cc is the coupling ratio times the typical gate capacitance, scaled by the corner's MIM density, and p is the clamp and wiring load at the gate over its capacitance. With the driver table, p at each corner is the load that gives the swing measured on the drawn pair with its drawn coupling ratio, so that the formula reproduces the measurement there. Lookups take the swing as it is, so between grid points the resistance takes its neighbour of lower drive and the charge its neighbour of higher drive.
- The clock current at 51 MHz is the driver's charge per period measured on the drawn cell, part by part, times the clock, plus the ring estimate. The charge of each of the four chains with the gate it drives is scaled from the drawn sizes to the candidate's by the formula `Q (1 + (1 + s) / (F - 1)) (1 + c)`, where Q is the charge of the switch's gate, the boosted ones with their clamp load and their coupling capacitor's bottom plate, s is the self-loading, F the taper and c the crowbar. The complement branches, the non-overlap logic and the rest devices are taken as measured. Without the driver table the formula alone prices the four gates, which read 25 % low against the cell of commit bed49a9 (see `doc/phase_driver.md`).
- Efficiency takes the exact output voltage, the conduction loss it implies, the loss in the bottom-plate and top-plate capacitances of the flying capacitor, and VDD times the clock current priced as above at the bottom of the trim window.
- Area is the power stage cell as the generator places it, the drawn phase driver with its coupling capacitors changed to the candidate's, and an estimate for the ring and the top-level wiring. Without the driver table the phase driver is its coupling capacitors alone and the estimate covers the rest of it.
- The swing and the output capacitor need no solver run, so their rows hold at every corner of the device table, the crossings included. The output capacitor is taken at the specification's least output voltage, where its density is lowest, as the generator checks it.
- The halved-capacitance figure takes exactly half the flying capacitance and half the output capacitor, because the fault halves the array that the output capacitor lies under. It is solved at every corner at the top of the trim window, and the report gives the least.

## The drawn phase driver

The sizer reads `data/driver.json`, which `tools/driver.py` writes by running the gap bench on signoff's extraction of the built phase driver and power stage at every corner of the device table (see `doc/phase_driver.md`). It takes the gap of each corner from it, the load at each boosted gate as above, and the driver's charge per period by part, which prices the clock current and the driver's share of the efficiency. The report names the table and says whether it is of the chosen sizes, and the sizes file records the gap used at each corner. A specification that gives `estimates.gap_ps` and `estimates.boosted_parasitic` is sized with those instead.

## Layout parasitics

The sizer reads `data/parasitics.json`, which `tools/parasitics.py` writes from signoff's extraction of the built power stage (see `doc/power_stage.md`). It holds the wiring in series with each switch at tt and the plate capacitances over the flying capacitance. For a candidate, the wiring of each switch is scaled by the drawn width over the candidate's width, and by the kit's temperature coefficient of the wiring at the corner. The report names the cell that the table was extracted from and says whether it is the chosen one.

The table holds exactly only for the drawn cell. Two points of nearly equal area can each win with the other's parasitics, so the search keeps the drawn cell, where it meets every row, unless another point saves more than 1 % of the area. With that rule, sizing, drawing and extracting settle after one round. We regenerate the table whenever the sizing moves, and `test_parasitics_table_is_of_the_sized_design` fails until we do.

The widths of the four switches keep the ratio that minimises `R_FSL` for their total gate charge, `W_i` in proportion to `a_i sqrt(rho_i / q_i)` at the typical corner. The grid variable is the width of SW_GND.

## Search

The grid holds the flying capacitance from 80 to 200 pF in steps of 1 pF, the SW_GND width from 20 to 160 um in steps of 5 um, the coupling ratio from 8 to 16 and the tapers 6, 7, 8, 10, 12 and 16. The output capacitor is not a free variable, because it fills the front end under the flying array and costs no area. For each width and coupling ratio, the least flying capacitance that holds the output voltage is found by bisection over its grid, since the output rises with the capacitance. From there up, the first capacitance where every row holds is kept for each taper. The objective is the least area, then the least clock current.

The chosen sizes must lie inside the grid. When they take the first or the last value of an axis, a wider grid may give a smaller design. The report then has a `search edge` line that names the axis and its end, and the sizes file lists the same under `report.edges`. Unless the specification allows that axis, `dartpump size` ends with one line on stderr and status 1 and writes no sizes, so that `make` cannot build from them. The axes that may sit at an edge are listed in `search.allowed_at_edge` of the specification, each with its reason in a comment. Our specification allows only the taper, because the search picks the longest taper it is given, and tapers above 16 left the complement swing and the gap thin on the drawn cell (see `doc/phase_driver.md`).

| Axis | Key of `[search]` | Value compared with the ends |
|---|---|---|
| flying capacitance | `flying_pf` | the chosen capacitance |
| SW_GND width | `nmos_width_um` | the grid width, before it is split into fingers |
| coupling ratio | `coupling_ratio` | the chosen ratio |
| driver taper | `taper` | the chosen taper |

An infeasible specification ends with one line that names a row, the best value found and where it was evaluated. When some points fail one row alone, the row named is the one that they miss by the least. The output voltage is evaluated at `clock.frequency_mhz`, the bottom of the trim window, and the clock current at `clock.trim_top_mhz`, its top, each at its worst corner with that corner's supply. The efficiency is evaluated at the bottom of the trim window, the output capacitor at the least output voltage and the swing at its worst corner of the device table. A 25 MHz clock left with a trim top of 51 MHz, for example, fails on the clock current, and the message names 51 MHz.

A run that takes more than 5 s prints a line on stderr every 5 s with the coupling ratio reached and the count of points evaluated. The report on stdout is not affected.

## Result

The run below is `dartpump size spec/dartpump.toml` of commit 74a2d14, with the tables in `data/devices.json`, `data/parasitics.json` and `data/driver.json` as committed with it.

```
dartpump size spec/dartpump.toml: 3330 points evaluated

flying capacitor   137 pF in 17 units of 73.245 um
SW_IN              104.28 um in 22 fingers of 4.74 um
SW_TOP             66.08 um in 14 fingers of 4.72 um
SW_GND             54.96 um in 12 fingers of 4.58 um
SW_BOT             114 um in 24 fingers of 4.75 um
coupling ratio     14, SW_TOP 1343 fF, SW_BOT 2137 fF
driver taper       16
area               125666 um2, limit 136364 um2 with margin
  power stage 111460, phase driver 10207 (the drawn cell), other 4000 (estimate) um2
search edge        driver taper 16 at the upper end of search.taper, 6 to 16, allowed by search.allowed_at_edge

At the bottom of the trim window; clock current at its top. Powers in uW, currents in uA.
gate is the four chains with the gates they drive, measured and scaled to these sizes, clock the ring and the rest of the driver.
corner         Rout    R_SSL    R_FSL  factor      f_c    cond    gate  bottom     top   clock     eff   bound   I_clk    Vout
tt            46.85    32.08    34.15   0.879     47.1    46.9    43.7    20.2     2.7    18.1    80.8    92.2    52.5  0.5525
ss_hot        59.40    35.75    47.43   0.882     38.1    59.4    38.3    16.4     2.2    16.5    79.4    89.6    49.0  0.5102
ff_cold       38.56    29.08    25.33   0.876     57.3    38.6    49.8    24.5     3.3    20.0    81.3    93.9    56.3  0.5907

output voltage, exact: 0.5102 V at ss_hot, floor 0.510 V with margin
clock current: 56.3 uA at ff_cold and 51 MHz, ceiling 57 uA with margin
efficiency, exact output: 79.3 % at ss_hot, floor 73 % with margin
boosted swing: 0.901 of VDD at ff_cold_bcs, floor 0.9; output capacitor 6.11 times C at ss_hot_wcs and 0.5 V, floor 5
  both at every corner of the device table: tt, ss_hot, ff_cold, ss_cold, ff_hot_low, ss_hot_wcs, ff_cold_bcs
clock current by part at 51 MHz in uA, with the driver measured at 50 MHz in data/driver.json and its chains scaled to these sizes, and the ring estimate
corner        total      in     gnd     top     bot    topb    botb   logic    rest coupled    ring  largest
tt             52.5     9.4     6.3     9.7    11.6     2.4     2.4     6.6     0.0     0.0     4.0  bot, 22 %
ss_hot         49.0     8.7     5.8     9.0    10.8     2.2     2.3     6.2     0.0     0.0     4.0  bot, 22 %
ff_cold        56.3    10.3     6.9    10.6    12.5     2.5     2.6     7.0     0.0     0.0     4.0  bot, 22 %
ss_cold        48.9     8.7     5.8     9.0    10.8     2.2     2.2     6.1    -0.0     0.0     4.0  bot, 22 %
ff_hot_low     52.0     9.3     6.3     9.6    11.6     2.3     2.4     6.5     0.0    -0.0     4.0  bot, 22 %
ss_hot_wcs     48.8     8.7     5.8     9.1    10.5     2.2     2.3     6.2     0.0     0.0     4.0  bot, 21 %
ff_cold_bcs    56.2    10.3     6.9    10.5    12.6     2.5     2.5     7.0     0.0    -0.0     4.0  bot, 22 %
  greatest 56.3 uA at ff_cold; the row is held at the corners of the specification
halved flying capacitor, 68.5 pF with the output capacitor halved too, at 51 MHz: least 0.4843 V at ss_hot, caught by 15.7 mV
chain in          0.3/0.6, 1.81/3.62 from D1, NMOS/PMOS in um
chain bot         0.3/0.6, 2.07/4.14 from D1, NMOS/PMOS in um
chain botb        NAND2 0.3/0.6 with EN from D1, NMOS/PMOS in um
chain gnd         1.06/2.12 from D2, NMOS/PMOS in um
chain top         0.3/0.6, 0.3/0.6, 1.66/3.32 from D2, NMOS/PMOS in um
chain topb        NAND2 0.3/0.6 with EN, 0.3/0.6 from D2, NMOS/PMOS in um
coupling capacitors top 29.87 um, bot 37.69 um, topb 6.165 um, botb 6.325 um square; non-overlap delay 2 inverters of L 0.25 um a side
layout parasitics at tt: wiring SW_IN 0.45, SW_TOP 0.92, SW_BOT 0.69, SW_GND 1.06 Ohm, plates 0.82 % (bottom) and 0.11 % (top) of C
drawn cell of the parasitics table: 137 pF in 17 units, the chosen sizes
gap and gate load  data/driver.json, the drawn phase_driver on the drawn power_stage after extraction, of these sizes
gap               tt 250 ps, ss_hot 420 ps, ff_cold 152 ps
SW_TOP gate load   0.289 (ff_cold_bcs) to 0.337 (ss_hot_wcs) of its gate, from the swing measured at each corner of the table
SW_BOT gate load   -0.023 (ff_cold) to 0.046 (ss_hot_wcs) of its gate, from the swing measured at each corner of the table
```

- The output voltage at ss_hot sits at its floor with margin and binds the design, as before. The clock current at ff_cold keeps 0.7 uA beyond its margin.
- Against the sizing of commit bed49a9 the flying capacitance rose from 114 to 137 pF and the switches became 15 % narrower, because the measured price of the gates made narrow switches worth their capacitor. The area rose from 107614 to 125666 um2, inside its margin.
- The swing binds the coupling ratio at ff_cold_bcs, where a ratio of 14 gives 0.902.
- The gap of the drawn driver (152 to 420 ps) is shorter than at commit bed49a9, because the chains tapered by 16 slow the gate edges and the cross-coupled NANDs rise more slowly.
- The halved flying capacitor gives 0.484 V at ss_hot and 51 MHz, so the fault would be caught by 15.7 mV.
- The estimates left in `[estimates]` of the specification (4 uA for the ring and its bias and 4000 um2 for the ring and the top-level wiring) stand for the blocks that are not designed yet.

## Sizing rounds of the clock-current cut

Each round sized the converter, drew both cells, extracted them with `signoff extract` and wrote the parasitics table and the driver table again. The clock current is the sizer's, with 4 uA for the ring, and the measured driver current is that of the gap bench's run in `tools/driver.py` on the cells drawn in the round, at ff_cold and 51 MHz.

| Round | Flying C (pF) | SW_IN, SW_TOP, SW_BOT, SW_GND (um) | Area (um2) | Vout at ss_hot (V) | Clock current, sizer (uA) | Driver measured + 4 uA (uA) |
|---|---|---|---|---|---|---|
| Commit bed49a9 | 114 | 123.24, 78.24, 134.68, 64.96 | 107614 | 0.5102 | 54.5 (formula) | 71.6 |
| 0: the same sizes, driver redrawn (taper 16, lines apart, G_BOT clamps halved, EN in the delay) | 114 | as above | 107614 | | | 62.4 |
| 1: sized with the table of round 0 | 139 | 104.28, 66.08, 114, 54.96 | 126599 | 0.5100 | 55.1 | 55.4 |
| 2: EN back at the clock inputs, logic row placed again so that CLKB joins its gate, drive lines 0.7 um | 139 | as above | 126579 | 0.5103 | 55.4 | 56.2 |
| 3: sized with the table of round 2 | 137 | as above | 125584 | 0.5101 | 56.2 | 56.2 |
| 4: sized with the table of round 3 | 137 | as above | 125584 | 0.5101 | 56.2 | 56.2 |
| 5: complement capacitors sized for 10 fF at their nodes (design review C4) | 137 | as above | 125651 | 0.5101 | 56.2 | 56.3 |
| 6: sized with the table of round 5, chains 0.01 um wider | 137 | as above | 125651 | 0.5101 | 56.3 | 56.3 |
| 7: sized with the table of round 6 | 137 | as above | 125651 | 0.5101 | 56.3 | 56.3 |
| 8: cross-coupled NANDs and gated inverters resized against the running oxide | 137 | as above | 125666 | 0.5102 | 56.3 | 56.3 |

Round 8 drew the sizes of round 7 with the new logic, and sizing again with its table gave the same sizes, so the loop had settled. The measured driver current at ff_cold, 52.35 uA, and the ring's 4 uA hold the specification's clock-current row with its margin (57 uA), and the area holds its margin under 150000 um2. At each sizing round the sizer's price for the cells it was about to draw came within 0.5 % of what they then drew. The steps inside round 0 are in `doc/phase_driver.md`.

## The trade

![Least area against the clock current at ff_cold](sizing_trade.png)

`tools/trade_plot.py` ran the sizer's search with the clock-current ceiling swept from 45 to 75 uA in steps of 2 uA, everything else as the specification, and wrote the plot and `doc/sizing_trade.csv` (16 searches in 29 s, six side by side). Below 56.35 uA no point holds every row, since narrower switches then need more flying capacitance than the area allows. The front falls steeply from 56.35 to 60.0 uA (125666 to 107484 um2) and is nearly flat beyond, because the output voltage at ss_hot then binds the area and the switch grid moves in steps of 5 um. The chosen point is the least area under the specification's ceiling of 57 uA.

## Efficiency against measurement

The rout bench's 50 MHz run at tt, which has settled, reads the efficiency as VOUT times 1 mA over the power from VIN and VDD over its last period. The clock stand-in has a source of its own, so the measurement holds the driver and the power stage, and the sizer's figure holds the ring's 4 uA as well.

| At 50 MHz, 1 mA | tt | ss_hot | ff_cold |
|---|---|---|---|
| Measured, driver and power stage | 80.27 % | 78.60 % | 80.95 % |
| Sizer, with the ring's 4 uA | 80.8 % | 79.4 % | 81.3 % |

The figures are those of the whole `signoff run` named in `doc/phase_driver.md`. Without the ring the sizer gives 81.4 % at tt, so the measurement lies 1.1 points below the sizer for the same blocks. Before the cut a settled run of the cells of commit 0af3ba6 gave 78.8 % against the sizer's 81.3 %, 2.5 points apart, most of it the driver's current that the formula left out. The Rout of the extracted pair lies 1.7 % above the prediction at 50 MHz and tt, which accounts for about 0.1 point. We have not broken the rest down. The averaged model leaves out, for one, the charge that flows while the switches cross at their slower edges.

## Checks of the reported figures

Each figure of the report is held at one point against a hand sum or a second simulation, and each planted fault under `tests/faults/` that breaks one of them fails its test in `test_sizing_fault_is_caught`.

| Figure | Check | Planted faults it catches |
|---|---|---|
| output voltage | the schematic of the sized design in ngspice at the tool's swings, within 2 mV (`test_sized_design_on_schematic_at_the_tools_swing`, 0.04 mV apart), and the stage bench on the extracted cell | |
| clock current | the sum of the driver table's parts times 51 MHz within 0.1 % at the drawn sizes, the gap bench's measured driver current within 2 % at three corners (`driver_model`), and without the driver table a hand sum at ff_cold and 51 MHz within 1 % and SW_TOP through its coupling capacitor in ngspice | doubled ring current, doubled coupling bottom plate |
| efficiency | a hand sum of the output power and every loss at ss_hot within 1e-3 | doubled conduction loss |
| halved flying capacitor | a halved design built by hand, solved exactly at each corner, with a caught and a missed case | halved at the full capacitance, catch flipped |
| worst corner of each row | the report of a point made by hand with unequal figures at each corner, in both orders | least clock current, output capacitor of the wrong corner |
| swing | a hand formula at every corner of the device table | |
| area | the bounding box of the drawn cell, and the sum of its stated parts | |

## Run time

`python3 tools/benchmark_size.py` of commit ad274e9 measured 10.9 s for `dartpump size spec/dartpump.toml` and 12.3 s for one ngspice transient of the power stage schematic (2 us at 50 MHz, one thread), a ratio of 0.89, on this machine.
