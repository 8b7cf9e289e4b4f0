import shutil
from pathlib import Path

import numpy as np
import pytest

from dartpump import cli

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
START = CASES / "power_stage_sizes.toml"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Schematic and layout of the power stage from the sizes of the test case."""
    folder = tmp_path_factory.mktemp("built")
    assert cli.main(["netlist", "--sizes", str(START), "--out", str(folder)]) == 0
    assert cli.main(["layout", "--sizes", str(START), "--out", str(folder)]) == 0
    return folder / "power_stage.spice", folder / "power_stage.gds"


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on the PATH")


def spec_with_estimates(folder, gap_ps=250, boosted_parasitic=0.15):
    """The project's spec with the driver's estimates given, as it was before the driver was drawn."""
    text = (ROOT / "spec" / "dartpump.toml").read_text().replace('"../signoff/', f'"{ROOT}/signoff/')
    text = text.replace("[estimates]\n", f"[estimates]\ngap_ps = {gap_ps}\nboosted_parasitic = {boosted_parasitic}\n")
    path = Path(folder) / "dartpump.toml"
    path.write_text(text)
    return path


def write_raw(path, time, vectors, flags="real"):
    """A binary raw file as ngspice writes it, with time first and each vector a node voltage."""
    names = ["time"] + [f"v({name})" for name in vectors]
    header = ["Title: * hand-built", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([time] + [vectors[name] for name in vectors]).astype("<f8")
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())
