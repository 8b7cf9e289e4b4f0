import json

import pytest

from dartpump import DartpumpError, cli, model, topology

C = 150e-12


def design(**changes):
    values = dict(topology=topology.load("2:1"), fs=50e6,
                  resistance={"SW_IN": 10.0, "SW_TOP": 10.0, "SW_BOT": 10.0, "SW_GND": 10.0},
                  capacitance={"CF": C}, cout=5 * C)
    values.update(changes)
    return model.Design(**values)


def test_corner_frequency_by_hand():
    # R_SSL fs = 1/4 / 150 pF * 750 / 900 = 1.3889e9 Ohm Hz, sum a_r^2 R = 4 * 1/4 * 10 = 10 Ohm.
    # fc = 0.5 * 1.3889e9 / (10 + 1.3889e9 * 100 ps) = 68.49 MHz
    result = model.predict(design(gap=100e-12))
    assert result.factor == pytest.approx(750 / 900)
    assert result.corner == pytest.approx(68.49e6, rel=1e-3)


def test_r_fsl_without_gap_is_p_ron():
    result = model.predict(design())
    assert result.r_fsl == pytest.approx(2 * 10.0)
    assert result.r_ssl == pytest.approx(0.25 / (50e6 * C) * 750 / 900)


def test_gap_shortens_conduction():
    # 200 ps at 50 MHz takes 0.01 of the period from each phase: R_FSL = 10 / 0.49
    result = model.predict(design(gap=200e-12))
    assert result.conduction == pytest.approx(0.49)
    assert result.r_fsl == pytest.approx(4 * 0.25 * 10 / 0.49)


@pytest.mark.parametrize("first, second", [(30.0, 10.0), (10.0, 30.0)])
def test_worst_phase_in_both_orders(first, second):
    phase_one = model.predict(design(resistance={"SW_IN": first, "SW_BOT": second,
                                                 "SW_TOP": 12.0, "SW_GND": 12.0}))
    assert phase_one.worst_phase == 1
    phase_two = model.predict(design(resistance={"SW_TOP": first, "SW_GND": second,
                                                 "SW_IN": 12.0, "SW_BOT": 12.0}))
    assert phase_two.worst_phase == 2


def test_efficiency_by_hand():
    # fs 50 MHz, no gap: R_SSL = 27.778 Ohm, R_FSL = 20 Ohm, Rout = 34.229 Ohm.
    # Vo = 0.6 - 1 mA * 34.229 Ohm = 0.565771 V, Po = 565.77 uW, conduction 34.23 uW.
    # Gate: 100 fC on each plain switch and 0.9 * 100 fC on each boosted one, 380 fC at
    # 50 MHz from 1.2 V = 22.8 uW. Bottom plate: 1.5 pF with CB stepping 0.6 V,
    # 1.5 pF * 0.36 V2 * 50 MHz = 27.0 uW. Clock: 1.2 V * 4 uA + 0.25 * 22.8 uW = 10.5 uW.
    # Efficiency = 565.77 / (565.77 + 34.23 + 22.8 + 27.0 + 10.5) = 85.68 %
    result = model.predict(design(gate_charge={name: 100e-15 for name in
                                               ("SW_IN", "SW_TOP", "SW_BOT", "SW_GND")},
                                  swing=0.9, bottom_plate=0.01, clock_current=4e-6,
                                  chain_overhead=0.25))
    assert result.rout == pytest.approx(34.229, rel=1e-4)
    assert result.losses["gate drive"] == pytest.approx(22.8e-6)
    assert result.losses["bottom plate"] == pytest.approx(27.0e-6)
    assert result.losses["clock"] == pytest.approx(10.5e-6)
    assert result.efficiency == pytest.approx(0.8568, abs=2e-4)
    assert result.bound == pytest.approx(0.565771 / 0.6, rel=1e-4)


def test_shared_capacitance_gives_m():
    three = topology.load("3:1")
    shared = model.share_capacitance(three, 2 * C)
    assert shared == {"CF1": pytest.approx(C), "CF2": pytest.approx(C)}


@pytest.mark.parametrize("changes, message", [
    ({"capacitance": {"CF": -C}}, "capacitance of CF must be positive"),
    ({"fs": 0.0}, "clock frequency must be positive"),
    ({"cout": 0.0}, "output capacitance must be positive"),
    ({"resistance": {"SW_IN": 10.0}}, "no resistance given for switch SW_BOT"),
    ({"resistance": {"SW_IN": 10.0, "SW_TOP": 10.0, "SW_BOT": 10.0, "SW_GND": 10.0, "SW_X": 1.0}},
     "resistance given for SW_X"),
    ({"gap": 10e-9}, "leaves no conduction"),
])
def test_garbled_design_fails(changes, message):
    with pytest.raises(DartpumpError, match=message):
        design(**changes)


# COMMAND LINE

def predict(capsys, *options):
    code = cli.main(["predict", "--cfly", "150p", *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_predict_at_a_milli_suffix_fails(capsys):
    # 50M is 50 mHz in SPICE notation
    code, out, error = predict(capsys, "--fs", "50M", "--cout", "750p", "--ron", "5")
    assert code == 1
    assert out == ""
    assert error.startswith("dartpump: the output collapses at a clock of 50 mHz")
    assert len(error.strip().splitlines()) == 1


def test_predict_collapsed_keeps_its_json(capsys):
    code, out, error = predict(capsys, "--fs", "50M", "--cout", "750p", "--ron", "5", "--json")
    assert code == 1
    assert json.loads(out)["collapsed"] is True
    assert len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("options, collapsed", [
    # exact -1.7 mV, averaged +1.3 mV, then both above zero
    (["--fs", "2.32meg", "--cout", "750p", "--ron", "5"], True),
    (["--fs", "2.33meg", "--cout", "750p", "--ron", "5"], False),
    # averaged -2.1 mV, exact +40 mV, then both above zero
    (["--fs", "3.93meg", "--cout", "100n", "--ron", "214"], True),
    (["--fs", "3.93meg", "--cout", "100n", "--ron", "212"], False),
    (["--fs", "50meg", "--cout", "750p", "--ron", "5"], False),
])
def test_predict_fails_when_either_output_reaches_zero(options, collapsed, capsys):
    code, out, error = predict(capsys, *options, "--json")
    data = json.loads(out)
    assert data["collapsed"] is collapsed
    assert (min(data["vout_exact_v"], data["vout_averaged_v"]) <= 0) is collapsed
    assert code == (1 if collapsed else 0)
    assert ("output collapses" in error) is collapsed
