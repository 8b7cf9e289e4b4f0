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

- **Non-overlap.** CLK and its inverse are each gated with EN in a NAND2 and an inverter of 0.45/0.9 um, and go into a cross-coupled pair of NAND2 gates with NMOS and PMOS of 0.3 um at L 0.18 um. Each NAND is fed back from the other side through two inverters of L 0.25 um, whose outputs D1 and D2 are low while phase 1 and phase 2 conduct. With EN low both D1 and D2 stay high, so neither phase conducts.
- **Chains.** Each chain is tapered by 16 back from its load, which the tool takes as the charge of its gate per edge, down to the smallest inverter of 0.3/0.6 um. A smallest inverter goes in front of a first stage that would load D1 or D2 with more than four smallest inverters, and one more where the parity needs it.
- **Boosted gates.** Each coupling capacitor (cap_cmim) has its MIM top plate on the gate and its Metal5 plate on the chain, so that the plate's capacitance to the substrate loads the chain rather than the gate. The clamp pairs are NMOS (2.0 and 0.5 um) for G_TOP and PMOS (2.0 and 0.5 um) in a well on VOUT for G_BOT. No n-diffusion connects to G_BOT or its complement, which go below ground. The complement of each pair is driven through its own capacitor, sized to swing the node by 0.8 of the supply with 10 fF of wiring at the node.
- **Rest state.** Rest switches (NMOS 1.0 and 0.5 um on the top pair, PMOS 2.0 and 1.0 um on the bottom pair) hold all four boosted nodes at VOUT while EN is low, and the complement chains start with a NAND2 of EN. Every coupling capacitor then sits at its rest charge as VOUT runs down, and when EN rises again. The EN inverter that makes ENB sits in the boosted block beside the inverter it drives, because with a long ENB net beside EN, ENB rose to 1.53 V at the EN edge in an enoff run at ff_cold on a build before commit 4f7acb4.

| Sizes from `build/sizing/dartpump.json` | |
|---|---|
| coupling ratio | 14 (SW_TOP 1343 fF, SW_BOT 2137 fF at tt) |
| coupling capacitor sides | G_TOP 29.87 um, G_BOT 37.69 um, complements 6.165 and 6.325 um |
| chain to G_IN | 0.3/0.6, 1.81/3.62 um |
| chain to G_GND | 1.06/2.12 um |
| chain to G_TOP's capacitor | 0.3/0.6, 0.3/0.6, 1.66/3.32 um |
| chain to G_BOT's capacitor | 0.3/0.6, 2.07/4.14 um |
| non-overlap delay | two inverters of 0.3/0.6 um, L 0.25 um, on each side |
| cross-coupled NANDs | 0.3/0.3 um, L 0.18 um, after inverters of 0.45/0.9 um from the EN gates |

The layout has three rows of gates with routing channels between them, and the boosted block to their right with its four capacitors side by side under the clamp and rest devices. Drive lines, tracks and risers are placed so that no net runs beside one that switches the other way at the same edge, because such a pair draws twice the charge of its coupling from VDD. The drive lines of the capacitors run 0.7 um wide at 1.2 um spacing in the order TOPD, BOTD, TOPDB, BOTDB from the capacitors down, and a spare track or riser lies between CLK and CLKB, EN and D1 or D2, each drive line and its complement, G_IN and BOTDB, G_GND and TOPDB, and each NAND output and its delay inverter. The cell measures 10207 um2, and it is clean in DRC, LVS and extraction in `signoff run`.

## Benches

All three benches run the extracted `phase_driver` on the extracted `power_stage`, one ngspice thread each, with KLU as the linear solver and `trtol=1 reltol=2e-4`, so that the truncation error rather than a fixed step holds the edges. Each run starts in phase 2 near its steady state, with VOUT and the boosted nodes set by `.ic`. The post scripts take each switch's threshold from the device table: the gate-source voltage at which it draws 100 nA W/L with 50 mV across, at its own source and bulk, the boosted switches at the average VOUT of the run.

CLK and EN reach the driver through stand-ins of the buffers that will drive them on the chip, drawn from kit devices in `benches/drivers.sp` and fed by the benches' ideal sources. The clock stand-in is a smallest inverter at a fan-out of 3.5, as in a ring stage, followed by a 0.51/1.02 um inverter that drives the extracted CLK pin (10.6 to 10.8 fF) at a fan-out of about 3.5. The EN stand-in is a 0.6/1.2 um inverter followed by a 2.1/4.2 um one, a fan-out of about 4 into the extracted EN pin (49 to 50 fF). They give edges of 60 to 62 ps at ff_cold, 80 to 91 ps at tt and 113 to 127 ps at ss_hot (10 to 90 %). An ideal 30 ps ramp is 2.5 times faster than that at ff_cold, and a ramp of the stand-in's 10 to 90 % time reads the overshoot of CLKB about 22 mV low, because the real edge is steeper in its middle. The clock stand-in is replaced by the ring's own buffer once the ring is drawn. The stand-ins leave out the wire from the ring to the CLK pin, which would slow the edge a little, so they err on the fast side.

| Bench | Run | Prints |
|---|---|---|
| gap | 50 MHz, 1 mA, three periods. Each boosted node starts 300 mV off, G_TOP and its complement above and G_BOT and its complement below, the sense in which a weak clamp pair latches. VIN and the clock stand-in have sources of their own, and every node is written | the least gap at the switch thresholds, the least swing of G_TOP and G_BOT, their off level against VOUT, the least complement swing, the driver's current from VDD at 51 MHz against the sizer's price for the built sizes, and the greatest gate oxide voltage of every device of both cells, all over the last period |
| rout | 1 mA at 12.5 MHz (12 periods), 50 MHz (14 periods) and 100 MHz (24 periods). VOUT starts at the tool's Rout at tt scaled by (1.2 V / vdd) cubed. VIN and the clock stand-in have sources of their own | Rout as (VIN/2 - VOUT)/1 mA over the last period, the tool's prediction for the built sizes at the run's corner, frequency, measured swing and measured gap, their difference, the drift of the average output over the last period, and the efficiency of the driver and the stage |
| enoff | a resistor that draws 1 mA at the steady output. EN and the clock stop in the middle of phase 1, and in a second run of phase 2, and start again at 1.3 us when VOUT is long below 50 mV. Every node is written | the greatest gate oxide voltage of every MOS device of both cells, by class, in three windows: running until EN falls, resting until the restart, and the 150 ns of the restart |

The oxide voltage of a device is the greatest of gate to source and gate to drain, and gate to bulk only where the channel is not inverted. The enoff post script reads the devices from the extracted netlist of the run, so that no device is left out, and sorts them into classes by the first net of their channel that is not a rail: the power stage's switches and output capacitor, and the driver's non-overlap logic (with its delay inverters), chains and boosted block (clamps, rest devices and the EN inverter). For the worst device of each class it prints the peak, its nets and time, and the time spent above 1.32 V. The restart window starts 1 ns before the first edge of CLK or EN after the rest, so that it takes in the whole of that edge.

The rout runs are long enough that the start does not set the reading. The output settles by a factor of 0.55, 0.63 and 0.78 a period at 12.5, 50 and 100 MHz at ss_hot, where it is slowest, so the `rout_settled` row bounds the drift of the last period at 0.1 % of VIN/2 - VOUT, which leaves at most 0.35 % of Rout to settle. `tests/test_rout_start.py` runs the bench at ss_hot from starts 20 % under and over the prediction, through `signoff sim`, and asks the readings to agree within 0.5 %.

## Results

The figures are those of a whole `signoff run` on this machine of the working tree committed as 74a2d14, from `build/signoff/dartpump/spec/` and `report.json`.

| Row | Limit | tt | ss_hot | ff_cold | Mismatch, worst of 20 |
|---|---|---|---|---|---|
| `gap` (specification), `gap_corners`, `gap_fast` | at least 100 ps | 250.0 ps | 420.2 ps | 152.1 ps | 228.9 ps (tt), 136.5 ps (ff_cold) |
| `swing`, `swing_mismatch` | at least 0.9 | 0.9137 | 0.9096 | 0.9170 | 0.9133 (tt) |
| `off_level`, after a start 300 mV off | at most 50 mV | 0.62 mV | 0.46 mV | 0.69 mV | |
| `complement_swing`, `complement_swing_mismatch` | at least 0.7 | 0.7595 | 0.7488 | 0.7691 | 0.7200 (ss_hot) |
| `driver_budget`, the driver's current at 51 MHz | at most 53 uA | | | 52.35 uA | |
| `driver_model`, measured against the sizer's price | within 2 % | 0.00 % | 0.00 % | 0.00 % | |
| `rout_settled`, drift of the last period | at most 0.1 % | 0.0148 % | 0.0455 % | 0.0122 % | |
| `oxide_running`, `oxide_running_fast`, every device in the last period of the gap run | at most 1.32 V | 1.258 V | 1.193 V | 1.310 V | 1.319 V (ff_cold) |
| `oxide_boosted`, power stage and boosted block until the restart | at most 1.32 V | 1.237 V | 1.175 V | 1.299 V | |
| `oxide`, every device until the restart | at most 1.32 V | 1.324 V | 1.264 V | 1.390 V | pending |
| `restart_block`, every device of the driver after the restart | at most 1.32 V | 1.348 V | 1.278 V | 1.421 V | pending |
| `restart`, every device after the restart | at most 1.32 V | 1.401 V | 1.325 V | 1.499 V | pending (F6) |

The least gap now falls at the start of phase 2, with SW_GND turning on first, on every run. SW_BOT turns off last on 58 of the 63 runs and SW_IN on the other 5 samples. The chains tapered by 16 slow the gate edges, and the slower rise of N1 and N2 shortens the non-overlap, so the gap is 88 to 126 ps shorter than at commit bed49a9.

The driver's current in the gap runs is 48.47, 44.96 and 52.35 uA at tt, ss_hot and ff_cold at 51 MHz, and the mismatch samples of an earlier build at ff_cold read 0.6 to 0.9 % above the nominal run. The `driver_model` row reads zero at the corners because the driver table was written from the same cells, and it fails as soon as the cells change by 2 % without the table.

The worst device of each window in the enoff runs at ff_cold:

| Window | Device | Peak | Above 1.32 V |
|---|---|---|---|
| running | PMOS of the first G_IN inverter, gate D1, as EN falls | 1.364 V | 16 ps |
| resting | the same, D1 still below ground as EN has fallen | 1.390 V | 72 ps |
| restart | NMOS of the first G_IN inverter, gate D1 | 1.421 V | 130 ps |
| restart, power stage | SW_GND, gate to source | 1.499 V | 13.4 ns |

CLKB no longer leaves the rails: its coupling from CLK fell from 2.56 to 0.28 fF. EN still couples into D1 and D2 (3.8 and 3.2 fF), which sets the `oxide` and `restart_block` rows. In the gap runs the worst device is the inverter after ne2, whose gate X2 rises to 1.319 V on one sample at each rise of CLKB, 1 mV under the rule.

Rout at 1 mA, measured as (VIN/2 - VOUT)/1 mA against the tool's prediction at the same corner, frequency, swing and gap:

| Clock | tt measured / predicted | ss_hot | ff_cold | Worst error, limit 25 % |
|---|---|---|---|---|
| 12.5 MHz | 136.9 / 136.5 Ohm | 154.5 / 153.9 Ohm | 123.1 / 122.8 Ohm | 0.41 % (ss_hot) |
| 50 MHz | 48.3 / 47.5 Ohm | 61.5 / 59.8 Ohm | 39.8 / 39.3 Ohm | 2.84 % (ss_hot) |
| 100 MHz | 42.0 / 39.4 Ohm | 59.2 / 53.5 Ohm | 32.0 / 30.4 Ohm | 10.72 % (ss_hot) |

The measured Rout lies above the tool's at every point, and the error grows with frequency, where the slower edges of the chains tapered by 16 take a larger part of each phase. At 100 MHz and ss_hot it doubled from 5.1 % at commit bed49a9. The plot below is that of commit edfa718 and has not been drawn again.

![Measured and predicted Rout against the clock frequency](phase_driver_rout.png)

The efficiency of the driver and the power stage, read by the rout bench over the last period at 50 MHz, is 80.27 % at tt, 78.60 % at ss_hot and 80.95 % at ff_cold. The sizer gives 80.8 % at tt for the built sizes with the ring's 4 uA, and 81.4 % without it, so the measurement lies 1.1 points below the sizer's figure for the same blocks. Of that, the Rout measured 1.7 % above the prediction at 50 MHz accounts for about 0.1 point. We have not broken the rest down. The averaged model leaves out, for one, the charge that flows while the switches cross at their slower edges.

The three faults of the phase driver were each caught by their row in a run of the faults check on the same cells:

| Fault | Row | Figure with the fault |
|---|---|---|
| `no_nonoverlap_delay`: the NANDs no longer wait for the other phase | `gap` | -390.1 to -344.9 ps on the 20 tt samples |
| `coupling_one_gate`: each coupling capacitor cut to one gate capacitance | `swing` | 0.447 to 0.480 |
| `no_en_rest`: EN taken out of the phase logic, the complement chains and the rest switches | `oxide_boosted` | 1.493 to 1.662 V |

The `no_en_rest` fault is held by `oxide_boosted` rather than `oxide`, because `oxide` fails today for another cause.

## Supply current

The gap bench feeds VIN of the power stage and the clock stand-in from their own sources, so that VDD carries the driver alone. The charge that VDD gives over the last period, times 51 MHz, is the driver's current at the top of the trim window, because the charge per period does not depend on the clock. On the cells of commit bed49a9 at ff_cold the third period read 66.26 uA at 50 MHz against 66.60 uA settled after 16 periods, 0.5 % low, and at tt 0.2 % low.

`tools/driver.py` breaks the charge down by part in the same run that gives the gap and the swings. It puts a zero-volt source in series with every MOS terminal on VDD in the extracted netlist, and gives each device to the part of the first net of its channel that is not a rail. What the rail draws through its own wiring capacitance is the total less the parts, and it stays within 0.13 fC a period of zero, under 1e-4 of the total. The run uses the default sparse solver, because KLU stalls on the sources at the PMOS bulks, and it gives the gap and the swings of the plain netlist with KLU within 0.01 ps and 1e-5.

Current at ff_cold and 51 MHz in uA:

| Part | Formula, sizing of bed49a9 | Measured, cells of bed49a9 | Wiring of bed49a9, estimate | Measured, cells now | Sizer now |
|---|---|---|---|---|---|
| Chain to G_IN, with SW_IN's gate | 13.76 | 13.35 | 1.83 | 10.28 | 10.3 |
| Chain to G_GND, with SW_GND's gate | 8.08 | 9.83 | 1.73 | 6.89 | 6.9 |
| Chain into G_TOP's capacitor, with the plate, G_TOP and SW_TOP's gate | 12.38 | 13.09 | 3.47 | 10.59 | 10.6 |
| Chain into G_BOT's capacitor, with the plate, G_BOT and SW_BOT's gate | 16.25 | 17.72 | 4.92 | 12.52 | 12.5 |
| Complement of G_TOP, chain and capacitor | 0 | 2.71 | 1.89 | 2.52 | 2.5 |
| Complement of G_BOT, chain and capacitor | 0 | 3.64 | 2.39 | 2.55 | 2.6 |
| Non-overlap logic and delay | 0 | 7.25 | 4.05 | 7.00 | 7.0 |
| Rest devices and EN inverter | 0 | 0.00 | 0 | 0.00 | 0 |
| Total | 50.48 | 67.59 | 20.28 | 52.35 | 52.3 |

The formula is the sizer's of commit bed49a9: the table's gate charge of each switch, the boosted ones with their clamp load and bottom plate, times the chain factor of taper 8. The wiring estimate is the extracted wiring capacitance of the part's own nets, in the driver and at the gates in the power stage, times VDD and 51 MHz. It leaves out that a pair of nets switching in opposite senses at the same edge draws twice its coupling, which made BOTD and BOTDB (9.6 fF side by side) cost about 2.3 uA. The sizer's column is its price for the drawn sizes, which reproduces the measurement by construction (see `doc/sizing.md`).

The formula left out the non-overlap logic and delay, the complement branches and the wiring of the driver's own nets. The logic and the complements were 13.6 uA of the 17.1 uA it was short, and the four chains with their wiring drew the other 3.5 uA above its figures. Its chains came out within 3 % (G_IN) to 22 % (G_GND) of the measurement, because the extracted switches take less gate charge per um than the table's two fingers of 5 um, while their wiring and the drain swing coupled into the held gates add to it.

## Cutting the current

We cut the current in steps on the extracted cells, each measured at ff_cold with the breakdown above, and then re-sized the converter with the measured price. Each step kept the gap, the swings and the off levels within their rows.

| Step | ff_cold (uA) | tt (uA) | Gap at ff_cold (ps) | Least complement swing at ss_hot |
|---|---|---|---|---|
| Cells of commit bed49a9 | 67.59 | 62.58 | 240.1 | 0.733 |
| Drive lines, tracks and risers of opposite edges kept apart | 64.48 | 59.63 | 237.8 | 0.730 |
| Both clamp pairs halved | 63.61 | 58.76 | 236.6 | 0.746 |
| Chains tapered by 16 | 59.17 | 54.62 | 207.6 | 0.732 |
| EN gated in the delay by a NAND2, four gates fewer, not kept | 58.08 | 53.56 | 213.8 | 0.732 |
| Chains tapered by 24, not kept | 56.03 | 51.56 | 168.7 | 0.716 |
| Clamp pair of G_TOP at its old size again | 58.40 | 53.85 | 213.8 | 0.731 |
| Re-sized with the measured price, 139 pF | 51.36 | 47.50 | 185.7 | 0.719 |
| EN back at the clock inputs, CLKB joined to the gate beside it, drive lines 0.7 um | 52.20 | 48.31 | 171.8 | 0.720 |
| Re-sized again, 137 pF | 52.20 | 48.32 | 171.8 | 0.720 |
| Complement capacitors sized for 10 fF at their nodes | 52.33 | 48.45 | 171.9 | 0.749 |
| Cross-coupled NANDs of 0.3/0.3 um at L 0.18 um, gated inverters of 0.45/0.9 um, the cell as built | 52.35 | 48.47 | 152.0 | 0.749 |

- With both pairs halved the G_TOP pair restored its node slowly at ss_cold: the off level after the start 300 mV off was 10.4 mV against 0.9 mV, and the swing read 0.951 because the node was still moving. The pair of G_TOP went back to 2.0 and 0.5 um, and only the pair of G_BOT stays halved.
- A taper of 24 saved another 2 uA but took the complement swing to 0.716 at ss_hot and the gap to 169 ps at ff_cold, so the search stops at 16.
- Gating EN in the last delay stage saved 1.1 uA, but the enoff run at ff_cold then took D1 to -0.25 V as EN fell in phase 1, 1.506 V across the chains' PMOS against 1.41 V before, because the NAND's own pull-down turned off just as EN's edge coupled into D1. EN went back to the clock inputs, and the logic row was placed again so that CLKB runs straight into the NAND beside it and no riser of CLK runs along CLKB or D1. That cut the coupling from CLK into CLKB from 2.49 to 0.28 fF.
- The re-sizing steps are the sizer's own (see `doc/sizing.md`). With the measured price it moved to 139 pF and then 137 pF with switches 15 % narrower, within the area margin, and each cell drawn at new sizes drew within 0.5 % of the price that the sizer had given it from the cell before.
- In steady running DL1_0 rose above VDD at each rise of N1 through the Miller charge of the first delay inverter (1.338 V at ff_cold), and X2 at each rise of CLKB. The cross-coupled NANDs now pull up through PMOS of 0.3 um at L 0.18 um, which slows the rise of N1 and N2, and the inverters after the EN gates are 0.45/0.9 um, which loads X1 and X2. That took the `oxide_running` rows under 1.32 V at the cost of 0.02 uA and 20 ps of gap at ff_cold. Two attempts before it were not kept: a last delay inverter of twice the size held DL1_0 at 1.326 V but cut the gap to 117 ps on a mismatch sample, and a first delay inverter of L 0.13 um cut it to 89 ps.
- With the NMOS clamp pair restored, a run of 20 mismatch samples at ss_hot still read a complement swing of 0.693. Both complement capacitors are now sized for 10 fF of wiring at their nodes instead of 8 fF (6.165 and 6.325 um against 5.72 and 5.89 um), which lifted the samples to 0.717 and more for 0.13 uA, and the `complement_swing_mismatch` row holds them.

## Oxide above 1.32 V

Every device of the driver that exceeds 1.32 V with the stand-ins falls in one of a few groups, and each overshoot but the restart inrush comes from coupling between wires of the driver's layout. We found the cause of each with runs of the extracted netlist at ff_cold in which one coupling capacitance at a time was moved to VSS on both sides, so that each net kept its load. These runs were made on the cells of commit 0af3ba6 with the stand-ins, whose figures agree with the CI job above within 5 mV.

| Event | Node that moves | Peak at ff_cold | Coupling | With the coupling moved to VSS |
|---|---|---|---|---|
| every rising CLK edge | CLKB above VDD | 1.416 V | CLK to CLKB, 2.56 fF | 1.278 V |
| EN falling and rising | D1 and D2 outside the rails | 1.410 V and 1.441 V | EN to D1, 4.81 fF, and EN to D2, 3.58 fF | D1 from -0.029 to 1.265 V |
| EN falling in phase 1 | BOTDB above VDD | 1.367 V | BOTD to BOTDB, 9.55 fF | 1.282 V |
| every N1 or N2 rise | DL1_0 and DL2_0 above VDD | 1.345 V | N1 to DL1_0 and N2 to DL2_0, 0.43 fF, and the Miller charge of the L 0.25 um delay inverter | 1.316 V |
| restart from VOUT at zero | CB below ground | 1.503 V | none, the stage's own inrush (F6) | unchanged |

D1 and D2 are held by the weak delay inverters, so the EN edge moves them far. A slower EN would need 0.32 to 0.64 ns from 10 to 90 % before D1 and D2 stayed under 1.32 V, and the CLK inverter three times wider only brought CLKB down to 1.359 V. With all seven couplings moved no device of the driver exceeded 1.316 V at ff_cold. The ground and supply pieces play no part: VSS stayed within 7 mV of ground at the EN edge. The redraw of the clock-current cut set CLK and CLKB, BOTD and BOTDB, and EN and D1 or D2 apart on their tracks, and joined CLKB straight into its gate. CLKB and BOTDB now stay within the rails, while EN still couples 3.8 and 3.2 fF into D1 and D2 through the gates and risers beside them, so the `oxide` and `restart_block` rows stand in `signoff/pending` with their new figures (see Results).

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

`tools/driver.py` extracts both built cells with `signoff extract`, runs the gap bench on them at every corner of the device table and writes `data/driver.json`: the gap, the swings, the off levels, the complement swings and the driver's charge per period by part at each corner, the area of the cell and the sizes it was drawn from. The sizer takes the gap of each corner from it, and the load at each boosted gate as the one that gives the measured swing with the drawn coupling ratio. In the table committed at e7b30a4 the drawn pair gives a swing of 0.902 at the ff_cold_bcs crossing. In the sizing report of commit e9f9448 (`doc/sizing.md`) the load beside SW_TOP's gate is 0.28 to 0.33 of its gate capacitance and beside SW_BOT's 0.03 to 0.11, against the estimate of 0.15 that the spec carried before. With these figures the sizer moved from 111 pF and a coupling ratio of 13 (the run of commit 2a14a23) to 114 pF and 14, and the report says that both tables are of the chosen sizes.

## Open items

- **Start-up inrush.** After a restart from VOUT at zero the power stage's own inrush puts 1.499 V across SW_GND's oxide at ff_cold, 1.401 V at tt and 1.325 V at ss_hot, against 1.32 V. The `restart` row stands in `signoff/pending` until a soft start is designed (design review F6).
- **Coupling in the driver's layout.** The `oxide` and `restart_block` rows stand in `signoff/pending` with the figures of the Results, because EN still couples into D1 and D2. Magic spreads each coupling evenly over the resistor pieces of the two nets, so the extraction does not say where it sits. We suspect the gated NAND of each complement chain, whose D1 or D2 input lies beside its EN input, but have not confirmed it.
- **Crossings.** The swing at ff_cold_bcs and the 300 mV recovery at ss_cold are run by `tools/driver.py` (0.903, and the off levels, in the table made again in this step) but not yet by `signoff`.
