# Phase driver

The phase driver turns the clock into two non-overlapping phases and drives the four switch gates of `power_stage`. SW_IN and SW_GND are driven from the rails by tapered chains. SW_TOP and SW_BOT are driven through coupling capacitors from chains of their own, and a cross-coupled clamp pair referred to VOUT sets the far side of each capacitor, so that G_TOP swings from VOUT up and G_BOT from VOUT down by about 0.91 of the supply. While EN is low the driver rests: SW_IN is held off and every boosted node is held at VOUT.

The cell is drawn by `dartpump/layout/phase_driver.py` and `dartpump/layout/boost.py` from the driver section of the sizes file, beside the schematic template `cells/phase_driver.spice`. `make` writes both into `build/`.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock from the ring, high in phase 1 |
| EN | input | enable, active high |
| VDD | supply | supply of the logic and the chains |
| VSS | supply | ground |
| VOUT | supply | the converter's output, reference of the clamp pairs and the rest switches |
| G_IN | output | gate of SW_IN, low in phase 1 |
| G_TOP | output | gate of SW_TOP, VOUT + 0.91 VDD in phase 2 and VOUT in phase 1 |
| G_BOT | output | gate of SW_BOT, VOUT - 0.91 VDD in phase 1 and VOUT in phase 2 |
| G_GND | output | gate of SW_GND, high in phase 2 |

## Circuit

- **Non-overlap.** CLK and its inverse are each gated with EN in a NAND2 and go into a cross-coupled pair of NAND2 gates. Each NAND is fed back from the other side through two inverters of L 0.25 um, whose outputs D1 and D2 are low while phase 1 and phase 2 conduct. With EN low both D1 and D2 stay high, so neither phase conducts.
- **Chains.** Each chain is tapered by 8 back from its load, which the tool takes as the charge of its gate per edge, down to the smallest inverter of 0.3/0.6 um. A stage of the smallest inverter is added where the parity needs it.
- **Boosted gates.** Each coupling capacitor (cap_cmim) has its MIM top plate on the gate and its Metal5 plate on the chain, so that the plate's capacitance to the substrate loads the chain rather than the gate. The clamp pairs are NMOS (2.0 and 0.5 um) for G_TOP and PMOS (4.0 and 1.0 um) in a well on VOUT for G_BOT. No n-diffusion connects to G_BOT or its complement, which go below ground. The complement of each pair is driven through its own capacitor, sized to swing the node by 0.8 of the supply.
- **Rest state.** Rest switches (NMOS 1.0 and 0.5 um on the top pair, PMOS 2.0 and 1.0 um on the bottom pair) hold all four boosted nodes at VOUT while EN is low, and the complement chains start with a NAND2 of EN. Every coupling capacitor then sits at its rest charge as VOUT runs down, and when EN rises again. The EN inverter that makes ENB sits in the boosted block beside the inverter it drives, because with a long ENB net beside EN, ENB rose to 1.53 V at the EN edge in an enoff run at ff_cold on a build before commit 4f7acb4.

| Sizes from `build/sizing/dartpump.json` | |
|---|---|
| coupling ratio | 14 (SW_TOP 1590 fF, SW_BOT 2525 fF at tt) |
| coupling capacitor sides | G_TOP 32.505 um, G_BOT 40.97 um, complements 5.72 and 6.68 um |
| chain to G_IN | 0.54/1.08, 4.28/8.56 um |
| chain to G_GND | 0.3/0.6, 0.31/0.62, 2.5/5 um |
| chain to G_TOP's capacitor | 0.3/0.6, 0.48/0.96, 3.86/7.72 um |
| chain to G_BOT's capacitor | 0.64/1.28, 5.12/10.24 um |
| non-overlap delay | two inverters of 0.3/0.6 um, L 0.25 um, on each side |

The layout has three rows of gates with routing channels between them, and the boosted block to their right with its four capacitors side by side under the clamp and rest devices. The cell measures 9778 um2, and it is clean in DRC, LVS and extraction, in the CI job of commit e7b30a4.

## Benches

All three benches run the extracted `phase_driver` on the extracted `power_stage`, one ngspice thread each, with KLU as the linear solver. Each run starts in phase 2 near its steady state, with VOUT and the boosted nodes set by `.ic`. The post scripts take each switch's threshold from the device table: the gate-source voltage at which it draws 100 nA W/L with 50 mV across, at its own source and bulk, the boosted switches at the average VOUT of the run.

| Bench | Run | Prints |
|---|---|---|
| gap | 50 MHz, 1 mA, three periods. Each boosted node starts 300 mV off, G_TOP and its complement above and G_BOT and its complement below, the sense in which a weak clamp pair latches | the least gap at the switch thresholds, the least swing of G_TOP and G_BOT, their off level against VOUT, and the least complement swing, all over the last period |
| rout | 1 mA at 12.5 MHz (five periods), 50 MHz (five periods) and 100 MHz (ten periods). VOUT starts at the tool's Rout at tt scaled by (1.2 V / vdd) cubed | Rout as (VIN/2 - VOUT)/1 mA over the last two periods, the tool's prediction for the built sizes at the run's corner, frequency, measured swing and measured gap, their difference, and the drift over the last period |
| enoff | a resistor that draws 1 mA at the steady output. EN and the clock stop in the middle of phase 1, and in a second run of phase 2, and start again at 1.3 us when VOUT is long below 50 mV | the greatest gate oxide voltage of the power stage and the boosted block while VOUT runs down, the same over the 150 ns after the restart, and that of the boosted block alone after the restart |

The oxide voltage of a device is the greatest of gate to source and gate to drain, and gate to bulk only where the channel is not inverted.

## Results

The figures are those of the CI job of commit e7b30a4 on a clean clone with an empty HOME (`CI=true .ci/run`), from `build/signoff/dartpump/spec/` and `report.json`.

| Row | Limit | tt | ss_hot | ff_cold | Mismatch, worst of 20 |
|---|---|---|---|---|---|
| `gap` (specification), `gap_corners`, `gap_fast` | at least 100 ps | 352.0 ps | 549.3 ps | 216.6 ps | 327.3 ps (tt), 205.5 ps (ff_cold) |
| `swing`, `swing_mismatch` | at least 0.9 | 0.9152 | 0.9104 | 0.9170 | 0.9140 (tt) |
| `off_level`, after a start 300 mV off | at most 50 mV | 1.35 mV | 1.68 mV | 1.02 mV | |
| `complement_swing` | at least 0.7 | 0.7357 | 0.7325 | 0.7460 | |
| `oxide`, while VOUT runs down | at most 1.32 V | 1.214 V | 1.188 V | 1.300 V | |
| `restart_block`, 150 ns after EN rises | at most 1.32 V | 1.246 V | 1.191 V | 1.297 V | |
| `restart`, the same over every device | at most 1.32 V | 1.440 V | 1.348 V | 1.523 V | pending (F6) |

In every run the least gap falls at the start of phase 1, from SW_GND turning off to SW_IN turning on. The oxide peak while VOUT runs down is on the bottom rest inverter's PMOS as EN falls, and after the restart on the power stage's SW_BOT and SW_GND.

Rout at 1 mA, measured as (VIN/2 - VOUT)/1 mA against the tool's prediction at the same corner, frequency, swing and gap:

| Clock | tt measured / predicted | ss_hot | ff_cold | Worst error, limit 25 % |
|---|---|---|---|---|
| 12.5 MHz | 161.8 / 160.6 Ohm | 182.8 / 181.7 Ohm | 145.1 / 144.9 Ohm | 0.72 % (tt) |
| 50 MHz | 50.4 / 49.4 Ohm | 61.1 / 59.8 Ohm | 43.0 / 42.3 Ohm | 2.17 % (ss_hot) |
| 100 MHz | 38.2 / 36.8 Ohm | 51.2 / 49.0 Ohm | 30.0 / 29.0 Ohm | 4.53 % (ss_hot) |

![Measured and predicted Rout against the clock frequency](phase_driver_rout.png)

The lines are the tool's prediction along the frequency with the swing and gap measured at 50 MHz, the dots the measured Rout, and the crosses the prediction with each run's own swing and gap, which the rows compare. The plot was drawn by `tools/rout_plot.py` from the same CI job. The measured Rout lies above the tool's at every point, by 0.1 to 4.5 %, and the error grows with frequency, where the edges take a larger part of each phase. The drift of the average output over the last period was at most 0.91 mV (ss_hot, 12.5 MHz), which at an output time constant of about 1.7 periods leaves about 1.2 mV to settle, 0.6 % of that Rout.

The three faults of the phase driver were each caught by their row in the same job:

| Fault | Row | Figure with the fault |
|---|---|---|
| `no_nonoverlap_delay`: the NANDs no longer wait for the other phase | `gap` | -308.4 to -255.1 ps on the 20 tt samples |
| `coupling_one_gate`: each coupling capacitor cut to one gate capacitance | `swing` | 0.142 to 0.467 |
| `no_en_rest`: EN taken out of the phase logic, the complement chains and the rest switches | `oxide` | 1.467 to 1.647 V |

With the coupling cut to one gate capacitance, SW_BOT no longer reaches its threshold at tt and ss_hot, so the gap bench prints no gap there and its gap rows fail for want of a figure.

## Checks of the figures

- **Rout.** `test_sized_rout_against_ngspice` holds the exact solver against an ngspice run of the 2:1 stage with ideal switches at the sized resistances, per switch, at 12.5, 50 and 100 MHz. They must agree within 0.1 % of Rout. The rout bench's prediction comes from the same solver through `dartpump predict --sizes`.
- **Gap, swing and oxide.** The measurements are held against hand-built waveforms with a known gap, swing, off level and peak, with unequal values in both orders (`tests/test_measure_driver.py`, `tests/test_driver_benches.py`). A gate that never crosses its threshold leaves no gap, and the gap rows then fail for want of a figure.
- **Solver and step.** We tried both on one tt mismatch sample of the gap bench, on a build of this cell before commit 4f7acb4 with four delay inverters a side, six periods long. KLU and the default sparse solver gave the same gap and swings to the printed digits (560.04 ps, 0.9038 and 0.9238), and KLU took half the time. With a maximum step of 20 ps, 50 ps, 100 ps, 200 ps and 1 ns the gap read 553.4, 556.5, 560.0, 546.0 and 494.9 ps. The benches use 100 ps, 200 ps at 12.5 MHz, and 2 ns in the enoff run down, where nothing switches. With a B-source on the clock, KLU slowed a run by more than 40 times, so the enoff clock is a stopped PWL plus a pulse that starts at the restart.

## In the sizing tool

`tools/driver.py` extracts both built cells with `signoff extract`, runs the gap bench on them at every corner of the device table and writes `data/driver.json`: the gap, the swings, the off levels and the complement swings at each corner, the area of the cell and the sizes it was drawn from. The sizer takes the gap of each corner from it, and the load at each boosted gate as the one that gives the measured swing with the drawn coupling ratio. In the table committed at e7b30a4 the drawn pair gives a swing of 0.902 at the ff_cold_bcs crossing. In the sizing report of commit e9f9448 (`doc/sizing.md`) the load beside SW_TOP's gate is 0.28 to 0.33 of its gate capacitance and beside SW_BOT's 0.03 to 0.11, against the estimate of 0.15 that the spec carried before. With these figures the sizer moved from 111 pF and a coupling ratio of 13 (the run of commit 2a14a23) to 114 pF and 14, and the report says that both tables are of the chosen sizes.

## Open items

- **Start-up inrush.** In the CI job of commit e7b30a4, after a restart from VOUT at zero the power stage's own inrush puts 1.52 V across SW_GND's oxide at ff_cold, 1.44 V at tt and 1.35 V at ss_hot (SW_BOT), against 1.32 V. The `restart` row stands in `signoff/pending` until a soft start is designed (design review F6).
- **Crossings.** The swing at ff_cold_bcs and the 300 mV recovery at ss_cold are run by `tools/driver.py` (0.902, and an off level of 1.5 mV, in the table committed at e7b30a4) but not yet by `signoff`.
