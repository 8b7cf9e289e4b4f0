import math

import pytest

from dartpump import parasitics, spice
from dartpump.devices import Devices
from dartpump.sizing import Sizer
from dartpump.spec import load

from .conftest import ROOT, need


def test_on_resistance_against_square_law():
    # Deep triode: Ron W = L / (mu_eff Cox (Vgs - Vt)).
    # Cox = 3.9 * 8.854e-12 F/m / 2.2404 nm (toxo of the NMOS model card) = 15.41 fF/um2.
    # mu_eff from the universal curve for electrons, 638 / (1 + (E_eff / 7e5 V/cm)^1.69) cm2/Vs,
    # with E_eff = (Vgs + Vt) / (6 tox). Vt comes from the same device at the same bias.
    need("ngspice")
    deck = "\n".join([
        "* threshold of SW_GND at full drive",
        ".lib cornerMOSlv.lib mos_tt",
        "Vg g 0 1.2", "Vd d 0 0.01",
        "Xm d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2",
        ".control", "op", "let vth = @n.xm.nsg13_lv_nmos[vth]", "print vth", ".endc", ".end",
    ])
    vt = spice.run(deck)["vth"]
    tox = 2.2404e-9
    cox = 3.9 * 8.854e-12 / tox
    field = (1.2 + vt) / (6 * tox * 100)
    mobility = 638 / (1 + (field / 7e5) ** 1.69) * 1e-4
    hand = 0.13e-6 / (mobility * cox * (1.2 - vt)) * 1e6
    table = Devices().ron_um("tt", "SW_GND")
    assert 0.3 < vt < 0.6
    assert table == pytest.approx(hand, rel=0.3)


def chain(name, load, sizes, supply, source_of_load):
    """A tapered inverter chain, largest stage last, driving one switch gate."""
    lines = []
    for i, size in enumerate(sizes):
        node_in, node_out = f"{name}{i}", f"{name}{i + 1}" if i < len(sizes) - 1 else f"{name}g"
        fingers = max(1, round(size))
        lines.append(f"Xn{name}{i} {node_out} {node_in} 0 0 sg13_lv_nmos w={size:.4f}u l=0.13u ng={fingers}")
        lines.append(f"Xp{name}{i} {node_out} {node_in} vdd vdd sg13_lv_pmos w={2 * size:.4f}u l=0.13u ng={fingers}")
    lines.append(load.format(gate=f"{name}g", source=source_of_load))
    return lines


def test_clock_current_against_chain_transient():
    # The tool's model at ff_cold and 51 MHz, for the two plain switch gates, each driven by a
    # chain tapered by 8, against ngspice driving the real gates through real chains.
    need("ngspice")
    specification = load(ROOT / "spec" / "dartpump.toml")
    devices = Devices()
    sizer = Sizer(specification, devices, parasitics.load())
    corner, taper, fs = "ff_cold", 8, 51e6
    vdd = devices.supply(corner)
    widths = {"SW_GND": 60.0, "SW_IN": 120.0}
    q_in, _, _ = devices.chain(corner, taper)
    gates = {name: devices.gate_charge_um(corner, name) * width for name, width in widths.items()}
    model = fs * sum(gates.values()) * sizer.chain_factor(corner, taper)

    loads = {"SW_GND": "Xload{gate} 0 {gate} 0 0 sg13_lv_nmos w=60u l=0.13u ng=12",
             "SW_IN": "Xload{gate} {source} {gate} {source} {source} sg13_lv_pmos w=120u l=0.13u ng=24"}
    lines = ["* chains driving the plain switch gates", ".lib cornerMOSlv.lib mos_ff", ".temp -40",
             f"Vdd vdd 0 {vdd}", f"Vin vin 0 {vdd}"]
    period = 1 / fs
    for name, charge in gates.items():
        sizes = []
        # stages down to the narrowest NMOS of the models, as the phase logic ends in small gates
        size = charge / (taper * q_in * 3)
        while size >= 0.15:
            sizes.insert(0, size)
            size /= taper
        prefix = name.lower().replace("_", "")
        lines.append(f"V{prefix} {prefix}0 0 pulse(0 {vdd} 0 40p 40p {period / 2 - 40e-12} {period})")
        lines += chain(prefix, loads[name], sizes, "vdd", "vin")
    lines += [f".tran 2p {6 * period}", ".control", "run",
              f"meas tran iavg avg i(Vdd) from={2 * period} to={6 * period}", ".endc", ".end"]
    measured = abs(spice.run("\n".join(lines))["iavg"])
    assert math.isclose(measured, model, rel_tol=0.15), (measured, model)
