# Averaged model and exact solver

The tool predicts Rout of a two-phase converter in two ways. The averaged model gives the figures that the specification asks for, and the exact solver is the second calculation that checks it.

## Topology analysis

A topology is a netlist of flying capacitors, one output capacitor and switches, each switch with the phase in which it conducts. The library holds the 2:1 series-parallel stage of the power stage and a 3:1 series-parallel stage, and a TOML file can describe any other (see `tests/cases/topologies/two_to_one.toml`).

- Charge flow solves charge conservation at every internal node in each phase, for unit output charge per period, in exact fractions. It gives the charge multiplier `a_c` of each flying capacitor and `a_r` of each switch, then `m = (sum |a_c|)^2` and `p = 2 sum a_r^2`.
- The ideal phase voltages come from the same netlist, with every closed switch a short and each capacitor a fixed voltage. They give the ratio M, and the step of each bottom plate for the bottom-plate loss.
- A topology is refused when a switch names an undefined node, when a phase shorts two terminals, when a capacitor is shorted or floats in a phase, and when a capacitor or switch carries no charge.

| Topology | M | m | p |
|---|---|---|---|
| 2:1 series-parallel | 1/2 | 1/4 | 2 |
| 3:1 series-parallel | 1/3 | 4/9 | 14/9 |

## Averaged model

- `R_SSL = sum(a_c^2 / C_c) / fs`, which is `m / (fs C)` when each capacitor is sized in proportion to its charge.
- `R_SSL` is multiplied by `Co / (Co + C)` over the flying capacitors that switches join to VOUT in both phases.
- `R_FSL = sum(a_r^2 R_i / D)`, where D is one half less the gap times fs.
- `Rout = sqrt(R_SSL^2 + R_FSL^2)`, and the corner frequency is where the two limits are equal.
- The losses are conduction `Io^2 Rout`, gate drive `fs VDD sum(Q_g)` with the boosted gates' charge scaled by the swing, bottom plate `fs sum(Cbp dV^2)` and top plate `fs sum(Ctp dV^2)` with each plate's own step, and clock, which is the ring and bias current plus the chain overhead on the gate drive. Efficiency is reported beside the bound `Vo / (M Vin)`.

## Exact solver

The exact solver finds the periodic steady state of the switched RC network. Each switch is a resistor in its phase, and the dead time is a third state with every switch open. The states are the capacitor voltages. Each interval is an affine system, which the solver steps with a matrix exponential, so no time step is involved. The average output voltage is the exact integral over the period, and the ripple is read from 64 points in each interval. A plate capacitance to VSS, which the sizer takes from the drawn cell, is a further state reached through 1 Ohm, because a capacitor straight from each plate to VSS would close a loop of capacitors with the flying one in the dead time.

We checked it against an ngspice transient of the same network with ideal switches at 50 MHz and 200 ps of gap (`test_exact_against_ngspice`), also with plate capacitances of 2 and 7.5 pF in both orders. The average output agrees within 0.2 mV and the ripple within 5 %.

## Agreement

The output-capacitor factor holds against the exact solver in the slow-switching limit to better than 0.1 % for Co of 1, 5 and 20 times C (`test_output_factor_against_exact`). At a tenth and at ten times the corner frequency the two models agree within 3 % (`test_averaged_against_exact_away_from_corner`). The largest difference it printed was -2.51 %, at a tenth of the corner with Co of 5 C and 100 ps of gap, where the averaged model reads low.

At the corner frequency `test_averaged_against_exact_at_corner` printed the following, for the 2:1 stage with 150 pF and four switches of 10 Ohm.

| Output capacitor | Corner | Averaged | Exact | Difference |
|---|---|---|---|---|
| 5 C | 69.44 MHz | 28.284 Ohm | 28.490 Ohm | -0.72 % |
| 1000 C | 83.25 MHz | 28.284 Ohm | 26.272 Ohm | +7.66 % |

With a very large output capacitor the square-root form overstates Rout near the corner by close to 8 %. With Co of 5 C, the charge sharing with the output capacitor raises the exact Rout near the corner, and the two nearly meet.

## Plots

`dartpump model` writes its plot into the `--out` folder, under a name made of the topology name and of every value given that differs from its default (`rout_2to1_cfly150p_cout750p_ron5.png` for `--cfly 150p --cout 750p --ron 5`). In the topology name each run of characters other than letters and digits becomes one underscore, so that a name such as `../../x` or `1/2 custom` stays in the folder. A topology name with no letter or digit is refused. A name longer than 150 characters is cut and ends in a digest of the whole. A second run with the same values replaces the plot and says so.

## Run time

`python3 tools/benchmark_model.py` printed 288 ms for one whole `dartpump predict`, Python start included, and 1.23 ms for one exact-solver point, on this machine.
