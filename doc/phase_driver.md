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

All three benches run the extracted `phase_driver` on the extracted `power_stage`, one ngspice thread each, with KLU as the linear solver and `trtol=1 reltol=2e-4`, so that the truncation error rather than a fixed step holds the edges. Each run starts in phase 2 near its steady state, with VOUT and the boosted nodes set by `.ic`. The post scripts take each switch's threshold from the device table: the gate-source voltage at which it draws 100 nA W/L with 50 mV across, at its own source and bulk, the boosted switches at the average VOUT of the run.

CLK and EN reach the driver through stand-ins of the buffers that will drive them on the chip, drawn from kit devices in `benches/drivers.sp` and fed by the benches' ideal sources. The clock stand-in is a smallest inverter at a fan-out of 3.5, as in a ring stage, followed by a 0.51/1.02 um inverter that drives the extracted CLK pin (10.6 to 10.8 fF) at a fan-out of about 3.5. The EN stand-in is a 0.6/1.2 um inverter followed by a 2.1/4.2 um one, a fan-out of about 4 into the extracted EN pin (49 to 50 fF). They give edges of 60 to 62 ps at ff_cold, 80 to 91 ps at tt and 113 to 127 ps at ss_hot (10 to 90 %). An ideal 30 ps ramp is 2.5 times faster than that at ff_cold, and a ramp of the stand-in's 10 to 90 % time reads the overshoot of CLKB about 22 mV low, because the real edge is steeper in its middle. The clock stand-in is replaced by the ring's own buffer once the ring is drawn. The stand-ins leave out the wire from the ring to the CLK pin, which would slow the edge a little, so they err on the fast side.

| Bench | Run | Prints |
|---|---|---|
| gap | 50 MHz, 1 mA, three periods. Each boosted node starts 300 mV off, G_TOP and its complement above and G_BOT and its complement below, the sense in which a weak clamp pair latches | the least gap at the switch thresholds, the least swing of G_TOP and G_BOT, their off level against VOUT, and the least complement swing, all over the last period |
| rout | 1 mA at 12.5 MHz (12 periods), 50 MHz (14 periods) and 100 MHz (24 periods). VOUT starts at the tool's Rout at tt scaled by (1.2 V / vdd) cubed | Rout as (VIN/2 - VOUT)/1 mA over the last period, the tool's prediction for the built sizes at the run's corner, frequency, measured swing and measured gap, their difference, and the drift of the average output over the last period |
| enoff | a resistor that draws 1 mA at the steady output. EN and the clock stop in the middle of phase 1, and in a second run of phase 2, and start again at 1.3 us when VOUT is long below 50 mV. Every node is written | the greatest gate oxide voltage of every MOS device of both cells, by class, in three windows: running until EN falls, resting until the restart, and the 150 ns of the restart |

The oxide voltage of a device is the greatest of gate to source and gate to drain, and gate to bulk only where the channel is not inverted. The enoff post script reads the devices from the extracted netlist of the run, so that no device is left out, and sorts them into classes by the first net of their channel that is not a rail: the power stage's switches and output capacitor, and the driver's non-overlap logic (with its delay inverters), chains and boosted block (clamps, rest devices and the EN inverter). For the worst device of each class it prints the peak, its nets and time, and the time spent above 1.32 V. The restart window starts 1 ns before the first edge of CLK or EN after the rest, so that it takes in the whole of that edge.

The rout runs are long enough that the start does not set the reading. The output settles by a factor of 0.55, 0.63 and 0.78 a period at 12.5, 50 and 100 MHz at ss_hot, where it is slowest, so the `rout_settled` row bounds the drift of the last period at 0.1 % of VIN/2 - VOUT, which leaves at most 0.35 % of Rout to settle. `tests/test_rout_start.py` runs the bench at ss_hot from starts 20 % under and over the prediction, through `signoff sim`, and asks the readings to agree within 0.5 %.

## Results

The figures are those of the CI job of commit edfa718 on a clean clone with an empty HOME (`CI=true .ci/run`), from `build/signoff/dartpump/spec/` and `report.json`.

| Row | Limit | tt | ss_hot | ff_cold | Mismatch, worst of 20 |
|---|---|---|---|---|---|
| `gap` (specification), `gap_corners`, `gap_fast` | at least 100 ps | 355.2 ps | 546.4 ps | 240.1 ps | 328.3 ps (tt), 221.7 ps (ff_cold) |
| `swing`, `swing_mismatch` | at least 0.9 | 0.9149 | 0.9105 | 0.9182 | 0.9140 (tt) |
| `off_level`, after a start 300 mV off | at most 50 mV | 1.31 mV | 1.68 mV | 1.03 mV | |
| `complement_swing` | at least 0.7 | 0.7432 | 0.7326 | 0.7546 | |
| `rout_settled`, drift of the last period | at most 0.1 % | 0.0088 % | 0.0101 % | 0.0053 % | |
| `oxide_boosted`, power stage and boosted block until the restart | at most 1.32 V | 1.235 V | 1.176 V | 1.298 V | |
| `oxide`, every device until the restart | at most 1.32 V | 1.356 V | 1.285 V | 1.410 V | pending |
| `restart_block`, every device of the driver after the restart | at most 1.32 V | 1.416 V | 1.352 V | 1.467 V | pending |
| `restart`, every device after the restart | at most 1.32 V | 1.416 V | 1.352 V | 1.503 V | pending (F6) |

The least gap falls at the start of phase 1, with SW_IN turning on first, at every corner and on every sample. SW_GND turns off last at the three corners and on 18 of the 20 samples at tt and at ff_cold. On samples 10 and 11 SW_TOP turns off last, at both corners. A run of the gap deck at ff_cold with mismatch seed 79 and the settings above put SW_TOP last as well, 6.0 ps after SW_GND. At the start of phase 2 SW_IN turns off last and SW_GND turns on first at the three corners.

The worst device of each class in the enoff runs, with its time above 1.32 V in the window:

| Window and class | tt | ss_hot | ff_cold |
|---|---|---|---|
| running, non-overlap logic (CLKB on the NMOS of the CLKB NAND) | 1.356 V, 136 ps | 1.285 V | 1.410 V, 179 ps |
| running and EN falling, chains (D1 on the first G_IN inverter) | 1.343 V, 56 ps | 1.282 V | 1.409 V, 89 ps |
| running, switches (SW_GND, gate to drain) | 1.234 V | 1.176 V | 1.295 V |
| running and resting, boosted block | 1.235 V | 1.174 V | 1.298 V |
| restart, non-overlap logic (CLKB) | 1.416 V, 287 ps | 1.352 V, 40 ps | 1.467 V, 364 ps |
| restart, chains (D1) | 1.368 V, 106 ps | 1.296 V | 1.441 V, 147 ps |
| restart, switches (SW_GND, gate to drain) | 1.405 V, 3.5 ns | 1.326 V, 0.4 ns | 1.503 V, 9.1 ns |
| restart, boosted block | 1.236 V | 1.174 V | 1.297 V |

The output capacitor stays at VOUT, under 0.59 V. Nothing exceeds the supply while the driver rests.

Rout at 1 mA, measured as (VIN/2 - VOUT)/1 mA against the tool's prediction at the same corner, frequency, swing and gap:

| Clock | tt measured / predicted | ss_hot | ff_cold | Worst error, limit 25 % |
|---|---|---|---|---|
| 12.5 MHz | 161.2 / 160.6 Ohm | 181.2 / 181.8 Ohm | 145.4 / 145.0 Ohm | 0.33 % (tt) |
| 50 MHz | 49.6 / 49.4 Ohm | 60.4 / 59.8 Ohm | 42.5 / 42.3 Ohm | 1.00 % (ss_hot) |
| 100 MHz | 37.8 / 36.8 Ohm | 51.5 / 49.0 Ohm | 29.6 / 29.1 Ohm | 5.07 % (ss_hot) |

![Measured and predicted Rout against the clock frequency](phase_driver_rout.png)

The lines are the tool's prediction along the frequency with the swing and gap measured at 50 MHz, the dots the measured Rout, and the crosses the prediction with each run's own swing and gap, which the rows compare. The plot was drawn by `tools/rout_plot.py` from the same CI job. The measured Rout lies above the tool's at every point but one, by 0.2 to 5.1 %, and the error grows with frequency, where the edges take a larger part of each phase. At 12.5 MHz and ss_hot it lies 0.3 % below. The drift of the average output over the last period was at most 0.018 mV (ss_hot, 12.5 MHz), 0.010 % of that Rout.

The three faults of the phase driver were each caught by their row in the same job:

| Fault | Row | Figure with the fault |
|---|---|---|
| `no_nonoverlap_delay`: the NANDs no longer wait for the other phase | `gap` | -311.8 to -263.6 ps on the 20 tt samples |
| `coupling_one_gate`: each coupling capacitor cut to one gate capacitance | `swing` | 0.138 to 0.455 |
| `no_en_rest`: EN taken out of the phase logic, the complement chains and the rest switches | `oxide_boosted` | 1.507 to 1.680 V |

With the coupling cut to one gate capacitance, SW_BOT no longer reaches its threshold at tt and ss_hot, so the gap bench prints no gap there and its gap rows fail for want of a figure. The `no_en_rest` fault is held by `oxide_boosted` rather than `oxide`, because `oxide` fails today for another cause.

## Oxide above 1.32 V

Every device of the driver that exceeds 1.32 V with the stand-ins falls in one of a few groups, and each overshoot but the restart inrush comes from coupling between wires of the driver's layout. We found the cause of each with runs of the extracted netlist at ff_cold in which one coupling capacitance at a time was moved to VSS on both sides, so that each net kept its load. These runs were made on the cells of commit 0af3ba6 with the stand-ins, whose figures agree with the CI job above within 5 mV.

| Event | Node that moves | Peak at ff_cold | Coupling | With the coupling moved to VSS |
|---|---|---|---|---|
| every rising CLK edge | CLKB above VDD | 1.416 V | CLK to CLKB, 2.56 fF | 1.278 V |
| EN falling and rising | D1 and D2 outside the rails | 1.410 V and 1.441 V | EN to D1, 4.81 fF, and EN to D2, 3.58 fF | D1 from -0.029 to 1.265 V |
| EN falling in phase 1 | BOTDB above VDD | 1.367 V | BOTD to BOTDB, 9.55 fF | 1.282 V |
| every N1 or N2 rise | DL1_0 and DL2_0 above VDD | 1.345 V | N1 to DL1_0 and N2 to DL2_0, 0.43 fF, and the Miller charge of the L 0.25 um delay inverter | 1.316 V |
| restart from VOUT at zero | CB below ground | 1.503 V | none, the stage's own inrush (F6) | unchanged |

D1 and D2 are held by the weak delay inverters, so the EN edge moves them far. A slower EN would need 0.32 to 0.64 ns from 10 to 90 % before D1 and D2 stayed under 1.32 V, and the CLK inverter three times wider only brought CLKB down to 1.359 V. With all seven couplings moved no device of the driver exceeded 1.316 V at ff_cold. The ground and supply pieces play no part: VSS stayed within 7 mV of ground at the EN edge. The fix is in the layout, by setting these wire pairs apart or shielding them with VSS, and it is made when the driver is redrawn to cut its clock current. Until then the `oxide` and `restart_block` rows stand in `signoff/pending` with their figures.

## Checks of the figures

- **Rout.** `test_sized_rout_against_ngspice` holds the exact solver against an ngspice run of the 2:1 stage with ideal switches at the sized resistances, per switch, at 12.5, 50 and 100 MHz. They must agree within 0.1 % of Rout. The rout bench's prediction comes from the same solver through `dartpump predict --sizes`.
- **Gap, swing, oxide and Rout.** The measurements and the post scripts are held against hand-built waveforms and raw files with a known gap, swing, off level, Rout, drift, peak and time above the rule, with unequal values in both orders (`tests/test_measure_driver.py`, `tests/test_driver_benches.py`, `tests/test_oxide.py`). A gate that never crosses its threshold leaves no gap, and the gap rows then fail for want of a figure. Five mutations of these scripts are kept in `tests/faults/` and each fails a test.
- **Oxide against a second simulation.** At ff_cold the enoff bench's restart peak, 1.5026 V on SW_GND, is within 0.2 mV of a run with reltol=5e-5 and a 50 ps maximum step (1.5024 V). On the old deck with its ideal 30 ps clock, a separate scan of every device by another script read the same inrush at 1.502 V with the default tolerances and a step near 10 ps at the edges, while a run with the default tolerances and a uniform 12.5 ps step read 1.514 V. We have not found the cause of that 12 mV, and the bench's figure is the one that holds as reltol is tightened. The overshoot peaks of CLKB read 5.7 mV higher in the tighter run.
- **Solver and step.** KLU and the default sparse solver gave the same gap and swings to the printed digits on a build before commit 4f7acb4, and KLU took half the time. The step studies below were run at ff_cold, where the edges are fastest, on the cells of commit 0af3ba6.

| Gap deck, ideal 30 ps clock, default tolerances | Phase 1 | Phase 2 | One core |
|---|---|---|---|
| maximum step 100 ps | 216.60 ps | 331.93 ps | 6.3 s |
| 50 ps | 238.09 ps | 317.25 ps | 8.2 s |
| 20 ps | 239.33 ps | 311.50 ps | 13.9 s |
| 10 ps | 239.25 ps | 310.78 ps | 26.1 s |
| 5 ps | 239.21 ps | 310.64 ps | 66.7 s |
| 2.5 ps | 239.22 ps | 310.62 ps | 103.7 s |

The error of the plain step lay in the waveform, not in the interpolation of the crossings: the 2.5 ps waveform sampled at the 100 ps run's points read 238.59 and 299.48 ps. With `trtol=1 reltol=2e-4` the simulator places its points at the edges, and a halved maximum step moved the gaps by at most 0.4 ps at the three corners. On the bench as it now stands, with the clock stand-in, the gaps at ff_cold read 240.08 and 310.97 ps at a 200 ps maximum step, 240.07 and 311.06 ps at 100 ps, and 239.22 and 310.63 ps at a 5 ps step with the default tolerances.

| Enoff deck at ff_cold with `trtol=1 reltol=2e-4` | Restart peak | Restart, driver | Until the restart | Both runs, one core |
|---|---|---|---|---|
| maximum step 2 ns | 1.5026 V | 1.4671 V | 1.4098 V | 48 s |
| 1 ns | 1.5026 V | 1.4671 V | 1.4098 V | 58 s |
| 100 ps | 1.5026 V | 1.4691 V | 1.4118 V | 145 s |

With the default tolerances the 2 ns step read the restart peak 8 mV high, left an internal node of a NAND stack at 1.42 V for whole periods, and missed a peak at the EN edge by 37 mV. The rout bench at 100 MHz and tt read 37.826 Ohm with these settings against 37.825 Ohm at a plain 20 ps step, and 38.02 Ohm at the old plain 100 ps step. At 12.5 MHz a maximum step of 400 ps read within 0.005 % of 200 ps.

## In the sizing tool

`tools/driver.py` extracts both built cells with `signoff extract`, runs the gap bench on them at every corner of the device table and writes `data/driver.json`: the gap, the swings, the off levels and the complement swings at each corner, the area of the cell and the sizes it was drawn from. The sizer takes the gap of each corner from it, and the load at each boosted gate as the one that gives the measured swing with the drawn coupling ratio. In the table committed at e7b30a4 the drawn pair gives a swing of 0.902 at the ff_cold_bcs crossing. In the sizing report of commit e9f9448 (`doc/sizing.md`) the load beside SW_TOP's gate is 0.28 to 0.33 of its gate capacitance and beside SW_BOT's 0.03 to 0.11, against the estimate of 0.15 that the spec carried before. With these figures the sizer moved from 111 pF and a coupling ratio of 13 (the run of commit 2a14a23) to 114 pF and 14, and the report says that both tables are of the chosen sizes.

## Open items

- **Start-up inrush.** In the CI job of commit edfa718, after a restart from VOUT at zero the power stage's own inrush puts 1.503 V across SW_GND's oxide at ff_cold, 1.405 V at tt and 1.326 V at ss_hot, against 1.32 V. The `restart` row stands in `signoff/pending` until a soft start is designed (design review F6).
- **Coupling in the driver's layout.** The `oxide` and `restart_block` rows stand in `signoff/pending` with the figures above until the driver is redrawn.
- **Crossings.** The swing at ff_cold_bcs and the 300 mV recovery at ss_cold are run by `tools/driver.py` (0.903, and the off levels, in the table made again in this step) but not yet by `signoff`.
