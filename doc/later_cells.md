# Rules for the cells still to be designed

These rules come from a second review of the plan. The phase driver, the ring oscillator and their benches are not built yet, so each rule is carried here until its cell takes it up. Each case is open in `signoff/pending` under `review:table`.

## Phase driver

- EN goes to the phase driver as well as to the ring. While EN is low, both coupling capacitors of the boosted gates are driven so that G_TOP rests at VOUT and G_BOT at VOUT, and SW_IN is held off.
- A bench switches EN off under 1 mA load at ff_cold and 1.26 V, with the clock stopped in each phase, and checks that no gate oxide of the power stage sees more than the supply while VOUT falls to zero.
- The kit's model gives a switch more gate charge per um with fewer fingers (2.01, 1.78 and 1.58 fC/um for 1, 2 and 16 fingers of SW_TOP at ff_cold), and the extraction splits every switch into single fingers. The device table takes two fingers, so the clock current at sign-off can exceed the tool's by about 13 % of the switch gate charge.
- The complement branch of each clamp pair draws current that the tool does not price (1.15 uA for SW_TOP alone at ff_cold and 51 MHz in `test_boosted_clock_current_against_chain_transient`), and with the complement driven a stage early its node reached only 0.64 of VDD.

## Gap bench

- The gap bench holds the extracted power stage with all four gates connected to the phase driver, and runs it at 1 mA load, at every corner and on every mismatch sample. The gap and the boosted swing are read at the real switch gates.

## Osc bench

- When the bottom code shows no valid oscillation, the bench prints for `osc.fmin_mhz` a frequency far above 50 MHz, so that the row fails. It keeps zero for `osc.fmax_mhz` when the top code does not oscillate.

## Faults not yet entered

The two faults of the specification are not entries of `signoff/dartpump.toml` yet. Each comes with the part that it tests. Until then neither has a pending row, because `signoff` refuses a row that covers nothing.

- `halved_flying_cap` comes with the top level and the conv bench. The sizing report already gives its catch margin (see `doc/sizing.md`).
- `dropped_ring_stage` comes with the ring oscillator and the osc bench.
