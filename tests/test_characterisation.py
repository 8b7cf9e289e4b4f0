import json
import math

import pytest

from dartpump import cli, parasitics, sizes, spice
from dartpump.devices import Devices
from dartpump.driver import DriverTable
from dartpump.layout import power_stage
from dartpump.sizing import Sizer
from dartpump.spec import load

from .conftest import ROOT, need, spec_with_estimates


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
    sizer = Sizer(specification, devices, parasitics.load(), DriverTable())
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


def test_boosted_clock_current_against_chain_transient(tmp_path):
    # SW_TOP of the sized design at ff_cold and 51 MHz, driven through its coupling capacitor with
    # the clamp pair on G_TOP, against the tool's charge of SW_TOP times its chain factor (no ring)
    need("ngspice")
    assert cli.main(["size", str(ROOT / "spec" / "dartpump.toml"), "--out", str(tmp_path)]) == 0
    sized = tmp_path / "dartpump.json"
    data = json.loads(sized.read_text())
    switch = power_stage.plan(sizes.load(sized)).switches["SW_TOP"]
    devices = Devices()
    # the clamp pair alone loads G_TOP here, as the estimate of the spec had it, without the wiring
    (tmp_path / "spec").mkdir()
    sizer = Sizer(load(spec_with_estimates(tmp_path / "spec")), devices, parasitics.load())
    corner, fs = "ff_cold", sizer.fs_top
    ratio, taper = data["driver"]["coupling_ratio"], data["driver"]["taper"]
    vout = data["report"]["corners"][corner]["vout_exact_v"]
    vdd = devices.supply(corner)
    charge = sizer.gate_charges(corner, {"SW_TOP": switch}, ratio, vout)["SW_TOP"]
    model = fs * charge * sizer.chain_factor(corner, taper)
    swing = sizer.swing(corner, "SW_TOP", ratio)

    # coupling capacitor at its typical size, scaled by 1.1 in the cap_wcs section
    side = power_stage.unit_side(data["driver"]["coupling_ff"]["SW_TOP"] * 1e-15, sizer.typical_density)
    # cap_cmim has no bottom plate, so the driven plate gets the Cox term of the kit's cap_rfcmim
    # model of the same side (feed 2 um wide), a second source beside the tool's Metal5 ratio
    bottom = (0.48922 + 0.0965145 * 2 * side + 0.00610947 * side ** 2 + 0.017 * 2 * 5) * 1e-15

    # four stages, the front ones held at the narrowest NMOS of the models
    last = charge / (taper * devices.chain(corner, taper)[0] * 3)
    stages = [max(0.15, last / taper ** i) for i in range(3, -1, -1)]

    period = 1 / fs
    lines = ["* chain driving SW_TOP through its coupling capacitor", ".lib cornerMOSlv.lib mos_ff",
             ".lib cornerCAP.lib cap_wcs", ".temp -40",
             f"Vdd vdd 0 {vdd}", f"Vcomplement vcomplement 0 {vdd}", f"Vout vout 0 {vout}",
             f"Vtop top0 0 pulse(0 {vdd} 0 40p 40p {period / 2 - 40e-12} {period})"]
    lines += chain("top", "Vcouple {gate} drive 0", stages, "vdd", "vout")
    lines += [f"Xcouple g_top drive cap_cmim w={side}u l={side}u", f"Cbottom drive 0 {bottom}",
              "Vgate g_top gate 0",
              f"Xswitch vout gate vout 0 sg13_lv_nmos w={switch.width}u l={switch.length}u ng={switch.fingers}",
              "Xclamp g_top g_topb vout 0 sg13_lv_nmos w=2u l=0.13u ng=1",
              "Xclampb g_topb g_top vout 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
              "Xcouple_b g_topb complement cap_cmim w=5.1u l=5.1u"]
    # The complement inverter takes the third stage's input, which is in phase with the chain's
    # output, and has a supply of its own so that the chain's current holds only what the tool prices.
    lines += ["Xcomplement_n complement top2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
              "Xcomplement_p complement top2 vcomplement vcomplement sg13_lv_pmos w=1u l=0.13u ng=1"]
    lines += [f".tran 2p {4 * period}", ".control", "run",
              f"meas tran iavg avg i(Vdd) from={2 * period} to={4 * period}",
              f"meas tran icomplement avg i(Vcomplement) from={2 * period} to={4 * period}",
              f"meas tran qgate integ i(Vgate) from={3 * period} to={3.5 * period}",
              f"meas tran qcouple integ i(Vcouple) from={3 * period} to={3.5 * period}",
              f"meas tran high find v(g_top) at={3.5 * period - 100e-12}",
              f"meas tran low find v(g_top) at={4 * period - 100e-12}",
              ".endc", ".end"]
    values = spice.run("\n".join(lines))
    measured = abs(values["iavg"])
    measured_swing = (values["high"] - values["low"]) / vdd

    # the tool's figure with the table's gate charge of SW_TOP replaced by the one at its gate
    table = devices.gate_charge_um(corner, "SW_TOP", swing, sizer.clamp(vout)) * switch.width
    gate = abs(values["qgate"])
    corrected = model * (1 - (table - gate) * (1 + sizer.parasitic(corner, "SW_TOP")) / charge)
    print(f"SW_TOP at {corner}: {measured * 1e6:.2f} uA measured, {model * 1e6:.2f} uA from the tool, "
          f"{corrected * 1e6:.2f} uA with the measured gate charge")
    print(f"gate charge {gate * 1e15:.1f} fC, table {table * 1e15:.1f} fC; "
          f"clamp load {abs(values['qcouple']) / gate - 1:.3f}; swing {measured_swing:.3f}, tool {swing:.3f}; "
          f"complement branch {abs(values['icomplement']) * 1e6:.2f} uA")

    assert abs(measured_swing - swing) <= 0.03

    # The table's gate charge is taken on two fingers, at the grid swing at or above k. The kit's
    # model gives a switch of many fingers up to 13 % less charge per um, and one grid step above a
    # swing of 0.9 is 7 %, so the measurement may fall 18 % below the tool's figure. It may stand up
    # to 4 % above it, because the RF MIM model's bottom plate exceeds the tool's by about 20 % and
    # the complement inverter's input loads the chain.
    assert 0.82 * model <= measured <= 1.04 * model

    # With the measured gate charge in place of the table's, the clamp load estimate, the bottom
    # plate, the crowbar (0.9 % in all, characterised with an inverter load) and the complement
    # inverter's input remain, and they stay within 4 %. A doubled bottom-plate term puts the two
    # figures 6 % apart.
    assert math.isclose(measured, corrected, rel_tol=0.04), (measured, corrected)
