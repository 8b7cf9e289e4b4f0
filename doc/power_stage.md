# Power stage

The power stage is the 2:1 series-parallel stage of the converter. In phase 1 the flying capacitor sits in series with the output between VIN and VSS, and in phase 2 it sits in parallel with the output. Its sizes come from `build/sizing/dartpump.json`, which `dartpump size spec/dartpump.toml` writes (see the sizing note).

## Ports

| Port | Direction | Metal | Description |
|---|---|---|---|
| VIN | supply | Metal4 | power input, source and well of SW_IN |
| VOUT | output | Metal4 | converter output, gate of the output capacitor |
| VSS | ground | Metal4 | ground, substrate and the output capacitor's channel |
| G_IN | input | Metal2 | gate of SW_IN, VSS to VDD |
| G_TOP | input | Metal2 | gate of SW_TOP, VOUT to VOUT + VDD |
| G_BOT | input | Metal2 | gate of SW_BOT, VOUT - VDD to VOUT |
| G_GND | input | Metal2 | gate of SW_GND, VSS to VDD |

Every pin sits on the lower edge of the cell. CT is labelled on TopMetal1 and CB on Metal5 for probes.

## Devices

The sizes below are those of the sizing run of commit 74a2d14, the Result of the sizing note.

| Device | Kind | Size | Connects |
|---|---|---|---|
| SW_IN | sg13_lv_pmos, bulk VIN | 22 fingers of 4.74 um, L 0.13 um | VIN to CT |
| SW_TOP | sg13_lv_nmos, bulk VSS | 14 fingers of 4.72 um, L 0.13 um | CT to VOUT |
| SW_BOT | sg13_lv_pmos, bulk VOUT | 24 fingers of 4.75 um, L 0.13 um | CB to VOUT |
| SW_GND | sg13_lv_nmos, bulk VSS | 12 fingers of 4.58 um, L 0.13 um | CB to VSS |
| XCF1 to XCF17 | cap_cmim | 73.245 um square each, 137.0 pF in all | CT (top plate) to CB |
| XCOUT | sg13_lv_nmos as a capacitor | 98 fingers of 220.855 um, L 4 um | VOUT (gate) to VSS |

## Layout

- The MIM units form an array about twice as wide as high, six columns by three rows for 17 units with one place left empty, on one Metal5 plate (CB) under one TopMetal1 plate (CT).
- The output capacitor fills the front end under the array. Its gate fingers run the whole height of the array, so that the extraction gives 98 devices. Fourteen groups of seven fingers lie between fifteen substrate tap columns, which keeps every part of the N+ Activ within the 20 um of rule LU.b. A poly bar joins the gates of a group at each end, and a Metal1 spine over every gate contacts both bars, so that each gate is fed from both ends.
- The S/D strips of the output capacitor come down on Metal1 to a VSS bus on Metal2 to Metal4 just below the array, and the spines pass under it to a VOUT bar on Metal1 to Metal4 below that. Under the array only the front end and Metal1 are drawn, because Metal4 there would couple to the bottom plate several times more than Metal1 does.
- The switches sit in a strip below the two buses, SW_IN and SW_TOP to the left of the VOUT pin strap and SW_BOT and SW_GND to its right. Each switch has two contact columns and two Via1 columns in every S/D region, and its two Metal2 buses reach past the Activ, so that the via stacks above them have room.
- SW_TOP and SW_BOT come up into the VOUT bar, and a Metal3 and Metal4 bridge joins them to the VOUT strap in the middle. SW_GND comes up on Metal3 and Metal4 across the VOUT bar into the VSS bus, and the VSS pin strap beside it ties both to the substrate rail.
- The CT side of SW_IN and SW_TOP rises through a Metal5 island and TopVia1 to the TopMetal1 plate, and the Metal5 plate comes down over the CB side of SW_BOT and SW_GND.
- Each PMOS switch has its own NWell with a tap on its bulk net, below SW_IN and above SW_BOT.
- Every junction between two metals rests on two vias at least, which `test_every_junction_has_two_vias` holds on the drawn cell.

## Wiring

`tools/parasitics.py` runs signoff's extraction of the built cell and writes `data/parasitics.json`, which the sizer and `dartpump predict` read. For each switch it finds the resistance from the pin through every finger to the MIM units of the plate, with each finger a resistor of its on-resistance at tt and each unit taking an equal share of the current, and takes off the switch alone. The rest is the wiring in series with the switch. The sizer scales it by the drawn width over the width of a candidate and by the kit's temperature coefficient of the wiring, 3.53e-3 per K, at each corner.

| Switch | Switch at tt | Wiring | Wiring over switch |
|---|---|---|---|
| SW_IN | 19.44 Ohm | 0.455 Ohm | 2.3 % |
| SW_TOP | 12.64 Ohm | 0.917 Ohm | 7.3 % |
| SW_BOT | 20.00 Ohm | 0.695 Ohm | 3.5 % |
| SW_GND | 11.39 Ohm | 1.057 Ohm | 9.3 % |

The table is `data/parasitics.json` as committed with 74a2d14, from the extraction of the cell as built. Every switch stays under the 10 % of the architecture, SW_GND by the least. Its wiring is reduced by hand from the drawn geometry and the extraction rules in `test_sw_gnd_wiring_of_committed_table_against_hand_reduction`, which counts the cuts and squares on the path and gives 1.035 to 1.133 Ohm. The terms are 0.209 Ohm of contacts, 0.359 Ohm of Via1, 0.027 Ohm of Metal1 strips, 0.128 Ohm of via stacks on the two buses and 0.31 to 0.41 Ohm of Metal3 to Metal5 out to the pin and the plate.

## Output capacitor

| Figure | Value |
|---|---|
| gate area | 86575 um2 in 98 devices (the generator's plan for the sizes of 74a2d14) |
| capacitance over flying capacitance | 6.11 at ss_hot_wcs and 0.50 V, the least of the seven corners of the device table (sizing report) |
| resistance from the VOUT pin to a gate | 0.536 to 1.742 Ohm, 1.115 Ohm on average (parasitics table) |
| distributed gate resistance of all fingers | 0.33 Ohm |
| distributed channel resistance of all fingers | 0.20 Ohm at ss_hot and 0.510 V, 0.11 Ohm at tt and 0.553 V |

The gate figure takes 7 Ohm per square of silicided poly (the sheet resistance of the kit's rsil model) over a finger of 220.855 um by 4 um fed from both ends, which is a twelfth of its end-to-end resistance. The channel figure takes the on-resistance of a 10 um by 4 um device at the corner's output voltage in the sizing report and 10 mV, from one ngspice operating point per corner run for this note at commit a0790a7, 13.23 kOhm and 7.04 kOhm per square, fed from both S/D sides. Together they come to about half the average wiring to a gate, which is not small against it. Halving the finger height would bring the gate part to 0.08 Ohm but double the devices. Neither resistance is in the extraction, so the benches do not see it.

## Plate capacitances

The extraction in the parasitics table gives 1.124 pF from CB to the other nets and 0.152 pF from CT, 0.82 % and 0.11 % of the flying capacitance. The tool takes both from the table. It prices the loss of each, and the exact solver holds each as a capacitor to VSS at its plate, so that their charge moves the output voltage as it does in the cell. The bottom plate takes charge from the output, and the top plate, charged to VIN in phase 1, brings some back.

## Stage bench

The stage bench (`benches/stage.py` with the deck `benches/stage.sp`) drives the four gates of the extracted cell from ideal sources at the tool's swing of each boosted gate and the corner's gap from the sizes file (250, 420 and 152 ps at tt, ss_hot and ff_cold in the sizing run of 74a2d14), with a 1 mA load. It starts from the tool's predicted output, runs 10 periods at 50 MHz and measures the last two. The prediction is `dartpump predict --sizes build/sizing/dartpump.json --corner NAME` for the same swings and gap. The figures below come from the CI run of commit a0790a7.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| average output, measured | 0.55257 V | 0.51038 V | 0.59061 V |
| average output, tool | 0.55252 V | 0.51022 V | 0.59072 V |
| Rout, measured | 47.43 Ohm | 59.62 Ohm | 39.39 Ohm |
| Rout, tool | 47.48 Ohm | 59.78 Ohm | 39.28 Ohm |
| ripple at the VOUT pin, measured | 4.66 mV | 3.81 mV | 5.74 mV |
| ripple, tool | 3.52 mV | 3.27 mV | 3.54 mV |
| drift over the last period | 0.065 mV | 0.098 mV | 0.045 mV |

Three rows of our own in `signoff/dartpump.toml` hold the bench: the output within 2 mV of the tool's prediction, a ripple under 50 mV and a drift under 0.5 mV. No row holds the tool's ripple, which reads 0.5 to 2.2 mV under the pin's; we have not broken that down. The extracted wiring carries no temperature coefficient in the simulation, while the tool scales it. Without that scaling the tool gives 0.42 mV more output at ss_hot (`dartpump predict` at commit a0790a7 with the wiring factor held at 1), so there it reads low against the bench for that reason alone.

## Against the first layout

The first layout, an earlier cell of other sizes, was measured with the same ideal drive. Its figures are those of the repair's report; those of the cell as built come from the CI run of commit a0790a7 and the parasitics table.

| Figure | First layout | Cell as built |
|---|---|---|
| output at ss_hot, 50 MHz | 0.5035 V, 6.6 mV under the tool | 0.5104 V, 0.16 mV over the tool |
| ripple at the VOUT pin, tt | 74 mV | 4.7 mV |
| wiring of SW_GND | 9.3 Ohm of ground return alone | 1.06 Ohm in all |
| devices in the extraction | 1296 for the output capacitor, 1388 in all | 98 for the output capacitor, 187 in all |
| one core per microsecond of simulated time, tt, stage deck | 185 s | 25 s |

Both times are of the stage deck with its 500 ps print step on one core; the deck of the cell as built took 4.9 s for its 200 ns, run again from that CI run's folder with `ngspice -b`. The repair's report gave 370 s for the first layout with a finer print step. Signoff's pex check extracted both cells with wire resistance in 70 s in that run.

## Figures

| Figure | Value | Made by |
|---|---|---|
| area | 111460 um2 (446.67 um by 249.535 um) | the CI run of commit a0790a7, and the sizing report |
| flying capacitance | 137.0 pF at typical MIM | `dartpump size spec/dartpump.toml` of commit 74a2d14, the kit's area and perimeter terms |

The generator checks the output capacitor against the lowest density of the device table at the output floor that the sizes file gives (`output.minimum_v`, 0.50 V). `test_output_capacitor_by_simulation` holds that planned capacitance against an ngspice run of the schematic's XCOUT at ss_hot, for the test case `tests/cases/power_stage_sizes.toml`.
