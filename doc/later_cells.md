# Rules for the cells still to be designed

These rules come from the reviews of the plan. The ring oscillator, the top level and their benches are not built yet, so each rule is carried here until its cell takes it up. Each case is open in `signoff/pending` under `review:table`. The phase driver took up its own rules (EN rest state, the EN-off bench, the gap bench on the extracted power stage), and `doc/phase_driver.md` describes them as built.

## Clock current at the top level

- The kit's model gives a switch more gate charge per um with fewer fingers (2.01, 1.78 and 1.58 fC/um for 1, 2 and 16 fingers of SW_TOP at ff_cold), and the extraction splits every switch into single fingers. The device table takes two fingers, so the clock current at sign-off can exceed the tool's by about 13 % of the switch gate charge.
- The complement branch of each clamp pair draws current that the tool does not price (1.15 uA for SW_TOP alone at ff_cold and 51 MHz in `test_boosted_clock_current_against_chain_transient`), and with the complement driven a stage early its node reached only 0.64 of VDD.
- In the sizing report of commit e9f9448 the drawn phase driver puts a load of 0.28 to 0.33 of the gate capacitance beside SW_TOP's gate and 0.03 to 0.11 beside SW_BOT's, against the estimate of 0.15 for both. The tool now prices this load from `data/driver.json`.

## Start-up

- The conv bench starts with EN low, so that the rest state sets every coupling capacitor before the first boosted edge (review F5).
- Every start from VOUT at zero overstresses SW_GND and SW_BOT through the inrush, with up to 1.52 V across the oxide of SW_GND at ff_cold in the CI job of commit e7b30a4 (review F6). A soft start is needed before the top level can meet the oxide rule at start-up.

## Osc bench

- When the bottom code shows no valid oscillation, the bench prints for `osc.fmin_mhz` a frequency far above 50 MHz, so that the row fails. It keeps zero for `osc.fmax_mhz` when the top code does not oscillate.

## Faults not yet entered

The two faults of the specification are not entries of `signoff/dartpump.toml` yet. Each comes with the part that it tests. Until then neither has a pending row, because `signoff` refuses a row that covers nothing.

- `halved_flying_cap` comes with the top level and the conv bench. The sizing report already gives its catch margin (see `doc/sizing.md`).
- `dropped_ring_stage` comes with the ring oscillator and the osc bench.
