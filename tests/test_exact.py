import functools

import numpy as np
import pytest

from dartpump import cli, exact, model, spice, topology

from .conftest import CASES, need

C = 150e-12
RESISTANCE = {"SW_IN": 10.0, "SW_TOP": 10.0, "SW_BOT": 10.0, "SW_GND": 10.0}
SIZES = CASES / "stage_sizes.json"
FREQUENCIES = [12.5e6, 50e6, 100e6]


def design(fs=50e6, ratio=5.0, gap=0.0, resistance=None):
    return model.Design(topology=topology.load("2:1"), fs=fs, resistance=resistance or RESISTANCE,
                        capacitance={"CF": C}, cout=ratio * C, gap=gap)


def test_expm_against_closed_forms():
    rotation = np.array([[0.0, -2.0], [2.0, 0.0]])
    assert exact.expm(rotation) == pytest.approx(
        np.array([[np.cos(2), -np.sin(2)], [np.sin(2), np.cos(2)]]), abs=1e-12)
    stiff = np.diag([-1e6, -1.0, 3.0])
    assert exact.expm(stiff) == pytest.approx(np.diag([0.0, np.exp(-1.0), np.exp(3.0)]), rel=1e-10)


@pytest.mark.parametrize("ratio", [1.0, 5.0, 20.0])
def test_output_factor_against_exact(ratio):
    # slow switching limit: low clock, small switches, where Rout is R_SSL alone
    slow = design(fs=100e3, ratio=ratio, resistance={name: 1.0 for name in RESISTANCE})
    measured = exact.solve(slow).rout / (0.25 / (100e3 * C))
    assert measured == pytest.approx(ratio / (ratio + 1), rel=0.03)
    assert model.predict(slow).factor == pytest.approx(ratio / (ratio + 1))


@pytest.mark.parametrize("ratio, gap", [(5.0, 0.0), (5.0, 100e-12), (1000.0, 0.0)])
def test_averaged_against_exact_away_from_corner(ratio, gap, capsys):
    corner = model.predict(design(ratio=ratio, gap=gap)).corner
    for scale in (0.1, 10):
        point = design(fs=corner * scale, ratio=ratio, gap=gap)
        averaged, solved = model.predict(point).rout, exact.solve(point).rout
        with capsys.disabled():
            print(f"\nCo = {ratio:g} C, gap {gap * 1e12:g} ps, {scale:g} times the corner: "
                  f"averaged {100 * (averaged - solved) / solved:+.2f} %")
        assert averaged == pytest.approx(solved, rel=0.03)


@pytest.mark.parametrize("ratio, corner_mhz, averaged_ohm, exact_ohm, difference_pct", [
    (5.0, 69.44, 28.284, 28.490, -0.72),
    (1000.0, 83.25, 28.284, 26.272, 7.66),
])
def test_averaged_against_exact_at_corner(ratio, corner_mhz, averaged_ohm, exact_ohm, difference_pct, capsys):
    # the figures of the model note, to the digits it gives
    corner = model.predict(design(ratio=ratio)).corner
    point = design(fs=corner, ratio=ratio)
    averaged, solved = model.predict(point).rout, exact.solve(point).rout
    difference = 100 * (averaged - solved) / solved
    with capsys.disabled():
        print(f"\nCo = {ratio:g} C, at the corner {corner / 1e6:.2f} MHz: averaged {averaged:.3f} Ohm, "
              f"exact {solved:.3f} Ohm, {difference:+.2f} %")
    assert round(corner / 1e6, 2) == corner_mhz
    assert round(averaged, 3) == averaged_ohm
    assert round(solved, 3) == exact_ohm
    assert round(difference, 2) == difference_pct


DECK = """* 2:1 switched RC network with ideal switches
Vin vin 0 1.2
Vp1 p1 0 pulse(0 1 0 {edge} {edge} {width} {period})
Vp2 p2 0 pulse(0 1 {second} {edge} {edge} {width} {period})
S1 vin ct p1 0 sw
S2 ct vout p2 0 sw
S3 cb vout p1 0 sw
S4 cb 0 p2 0 sw
.model sw sw(vt=0.5 vh=0 ron=10 roff=1e12)
Cf ct cb 150p ic=0.6
Co vout 0 750p ic=0.55
Ct ct 0 {top}
Cb cb 0 {bottom}
Iload vout 0 1m
.tran 10p {stop} uic
.control
run
meas tran vavg avg v(vout) from={start} to={stop}
meas tran vmax max v(vout) from={start} to={stop}
meas tran vmin min v(vout) from={start} to={stop}
let vpp = vmax - vmin
print vavg vpp
.endc
.end
"""


@pytest.mark.parametrize("top, bottom", [(1e-18, 1e-18), (2e-12, 7.5e-12), (7.5e-12, 2e-12)])
def test_exact_against_ngspice(top, bottom):
    need("ngspice")
    # Each switch turns at the middle of a 20 ps edge, so the top of the pulse is one
    # edge shorter than the time the switch conducts. The plate capacitances are several
    # times the drawn cell's, so that their share of the output voltage is a few mV.
    fs, gap, edge = 50e6, 200e-12, 20e-12
    period = 1 / fs
    width = period / 2 - gap - edge
    deck = DECK.format(edge=edge, second=period / 2, width=width, period=period,
                       start=100 * period, stop=110 * period, top=top, bottom=bottom)
    values = spice.run(deck)
    point = design(fs=fs, gap=gap)
    point.plates = {"CT": top, "CB": bottom}
    solution = exact.solve(point)
    assert solution.vout == pytest.approx(values["vavg"], abs=0.2e-3)
    assert solution.ripple == pytest.approx(values["vpp"], rel=0.05)
    # the bottom plate takes charge from the output and the top plate brings it some
    if bottom > 1e-15:
        assert abs(exact.solve(design(fs=fs, gap=gap)).vout - solution.vout) > 1e-3


SIZED_DECK = """* 2:1 switched RC network with an ideal switch model for each switch
Vin vin 0 {vin}
Vp1 p1 0 pulse(1 0 {off} {edge} {edge} {low} {period})
Vp2 p2 0 pulse(0 1 {on} {edge} {edge} {high} {period})
S1 vin ct p1 0 sw_in
S2 ct vout p2 0 sw_top
S3 cb vout p1 0 sw_bot
S4 cb 0 p2 0 sw_gnd
.model sw_in sw(vt=0.5 vh=0 ron={SW_IN} roff=1e12)
.model sw_top sw(vt=0.5 vh=0 ron={SW_TOP} roff=1e12)
.model sw_bot sw(vt=0.5 vh=0 ron={SW_BOT} roff=1e12)
.model sw_gnd sw(vt=0.5 vh=0 ron={SW_GND} roff=1e12)
Cf ct cb {flying} ic={flying_ic}
Co vout 0 {output} ic={output_ic}
Ct ct 0 {top} ic={top_ic}
Cb cb 0 {bottom} ic={bottom_ic}
Iload vout 0 1m
.tran {step} {stop} uic
.control
run
meas tran vfirst avg v(vout) from=0 to={period}
meas tran vavg avg v(vout) from={period} to={stop}
print vfirst vavg
.endc
.end
"""


@functools.lru_cache(maxsize=None)
def sized(fs):
    """Design and exact solution of the sizes case at tt, as dartpump predict makes them."""
    arguments = cli.parser().parse_args(["predict", "--sizes", str(SIZES), "--corner", "tt", "--fs", f"{fs:g}",
                                         "--gap", "250p", "--iout", "1m"])
    return cli.sized_prediction(arguments)


def periodic_start(design):
    """Capacitor voltages of the solver's periodic steady state as phase 1 begins."""
    conducting = model.conduction_fraction(design) / design.fs
    steps = []
    for phase, duration in [(1, conducting), (0, design.gap), (2, conducting), (0, design.gap)]:
        matrix, offset, capacitors = exact.interval_system(design, phase)
        steps.append(exact.expm(exact.block_matrix(matrix, offset) * duration))
    whole = np.linalg.multi_dot(steps[::-1])
    count = len(capacitors)
    start = np.linalg.solve(np.eye(count) - whole[:count, :count], whole[:count, count])
    return {capacitor.name: float(value) for capacitor, value in zip(capacitors, start)}


@pytest.mark.parametrize("fs", FREQUENCIES)
def test_sized_rout_against_ngspice(fs, capsys):
    need("ngspice")
    design, solution = sized(fs)
    start = periodic_start(design)

    # Phase 1 conducts from t = 0 as in the solver, so the deck starts in the solver's
    # steady state. Each switch turns at the middle of a 20 ps edge. Two periods are
    # enough: the first shows that the start holds and the second is measured.
    period, gap, edge = 1 / fs, design.gap, 20e-12
    deck = SIZED_DECK.format(
        vin=design.vin, period=period, edge=edge, off=period / 2 - gap - edge / 2, low=period / 2 + gap - edge,
        on=period / 2 - edge / 2, high=period / 2 - gap - edge, flying=design.capacitance["CF"],
        output=design.cout, top=design.plates["CT"], bottom=design.plates["CB"], flying_ic=start["CF"],
        output_ic=start["CO"], top_ic=start["CB plate"] + start["CF"], bottom_ic=start["CB plate"],
        step=edge / 10, stop=2 * period, **design.resistance)
    values = spice.run(deck)
    measured = (design.vin / 2 - values["vavg"]) / design.iout
    with capsys.disabled():
        print(f"\nsized stage at {fs / 1e6:g} MHz: Rout ngspice {measured:.4f} Ohm, exact {solution.rout:.4f} Ohm, "
              f"{100 * (measured - solution.rout) / solution.rout:+.4f} %")

    # The two agree to 0.002 %. One resistance doubled moves Rout by 0.8 % or more, and
    # two resistances swapped by 0.15 % or more at 100 MHz, so the bound is 0.1 %.
    assert values["vfirst"] == pytest.approx(values["vavg"], abs=10e-6)
    assert measured == pytest.approx(solution.rout, rel=1e-3)

    # Rout falls as the clock rises
    for other in FREQUENCIES:
        if other < fs:
            assert sized(other)[1].rout > 1.1 * measured
        if other > fs:
            assert measured > 1.1 * sized(other)[1].rout
