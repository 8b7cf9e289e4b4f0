import re
import subprocess

import pytest

from .conftest import ROOT, need

# ss_hot settles slowest, by about 0.78 of the start error a period at 100 MHz
CORNER = "ss_hot"
STARTS = ("0.8", "1.2")
SPREAD_PCT = 0.5


def test_rout_does_not_depend_on_start(tmp_path, capsys):
    for tool in ("signoff", "ngspice"):
        need(tool)
    for built in ("build/gds/power_stage.gds", "build/gds/phase_driver.gds", "build/cells/phase_driver.spice"):
        if not (ROOT / built).exists():
            pytest.fail(f"{built} is not built; run make first")
    result = subprocess.run(["signoff", "sim", "signoff/dartpump.toml", "rout", "--corner", CORNER,
                             "--at", f"start={','.join(STARTS)}", "-j", "2", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    readings = {}
    for start in STARTS:
        log = tmp_path / "spec" / "rout" / f"{CORNER}_start_{start}" / "post.log"
        assert log.exists(), f"no figures of the start {start}"
        readings[start] = {name: float(value) for name, value in
                           re.findall(r"^rout_(low|mid|high)_ohm = (\S+)$", log.read_text(), re.M)}
        assert set(readings[start]) == {"low", "mid", "high"}, log.read_text()
    for clock in ("low", "mid", "high"):
        low, high = (readings[start][clock] for start in STARTS)
        spread = abs(high - low) / ((high + low) / 2) * 100
        with capsys.disabled():
            print(f"\nRout at {CORNER}, {clock} clock, from starts 20 % under and over: {low:.3f} and "
                  f"{high:.3f} Ohm, {spread:.3f} % apart", end="")
        assert spread <= SPREAD_PCT
