# Power stage

The power stage is the 2:1 series-parallel stage of the converter. In phase 1 the flying capacitor sits in series with the output between VIN and VSS, and in phase 2 it sits in parallel with the output. Its sizes come from `build/sizing/dartpump.json`, which `dartpump size spec/dartpump.toml` writes (see `doc/sizing.md`).

## Ports

| Port | Direction | Metal | Description |
|---|---|---|---|
| VIN | supply | Metal4 | power input, source and well of SW_IN |
| VOUT | output | Metal4 | converter output, gate of the output capacitor |
| VSS | ground | Metal3 | ground, substrate and the output capacitor's channel |
| G_IN | input | Metal2 | gate of SW_IN, VSS to VDD |
| G_TOP | input | Metal2 | gate of SW_TOP, VOUT to VOUT + VDD |
| G_BOT | input | Metal2 | gate of SW_BOT, VOUT - VDD to VOUT |
| G_GND | input | Metal2 | gate of SW_GND, VSS to VDD |

Every pin sits on the lower edge of the cell. CT is labelled on TopMetal1 and CB on Metal5 for probes.

## Devices

The sizes below are those of the sizing run recorded in `doc/sizing.md`.

| Device | Kind | Size | Connects |
|---|---|---|---|
| SW_IN | sg13_lv_pmos, bulk VIN | 24 fingers of 4.74 um, L 0.13 um | VIN to CT |
| SW_TOP | sg13_lv_nmos, bulk VSS | 16 fingers of 4.51 um, L 0.13 um | CT to VOUT |
| SW_BOT | sg13_lv_pmos, bulk VOUT | 26 fingers of 4.78 um, L 0.13 um | CB to VOUT |
| SW_GND | sg13_lv_nmos, bulk VSS | 12 fingers of 5 um, L 0.13 um | CB to VSS |
| XCF1 to XCF14 | cap_cmim | 72.32 um square each, 110.0 pF in all | CT (top plate) to CB |
| XCOUT | sg13_lv_nmos as a capacitor | 1296 fingers of 11.165 um, L 4 um | VOUT (gate) to VSS |

## Layout

- The MIM units form an array about twice as wide as high, five columns by three rows for 14 units with one place left empty, on one Metal5 plate (CB) under one TopMetal1 plate (CT).
- The output capacitor fills the front end under the array. Its rows are NMOS gates of 4 um length, two mirrored rows to a shared poly bar, with a substrate tap between each pair of rows. Seven Metal1 spines alternate between VSS and VOUT, and the middle one carries VOUT down to the switches.
- Under the array only the front end and Metal1 are drawn. Metal2 to Metal4 stay out from under the bottom plates, because Metal4 there would couple to the bottom plate several times more than Metal1 does.
- The switches sit in a strip below the array, SW_IN and SW_TOP to the left of the VOUT spine and SW_BOT and SW_GND to its right. The CT side rises through a Metal5 island and TopVia1 to the TopMetal1 plate, and the Metal5 plate comes down over the CB side.
- Each PMOS switch has its own NWell with a tap on its bulk net. The NMOS switches are tied by the substrate rail along the lower edge.

## Figures

| Figure | Value | Made by |
|---|---|---|
| area | 88062 um2 (367.60 um by 239.56 um) | `signoff run signoff/dartpump.toml` in the CI job of commit 706b146 |
| wiring capacitance | 8.30 pF | the same run, extraction with wire resistance |
| flying capacitance | 110.0 pF at typical MIM | `dartpump size spec/dartpump.toml`, the kit's area and perimeter terms |
| output capacitor over flying capacitor | 5.90 at ff_cold, the least of the three corners | the same sizing run, at each corner's output voltage |

The generator checks the output capacitor against the lowest density of the device table at 0.50 V. `test_output_capacitor_by_simulation` holds that planned capacitance against an ngspice run of the schematic's XCOUT at ss_hot, for the test case `tests/cases/power_stage_sizes.toml`.
