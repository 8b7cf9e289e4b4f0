import os
import re
import shutil
import subprocess
import sys

import pytest

from dartpump.layout import inspect

from .conftest import ROOT, START, need

FAULTS = ROOT / "tests" / "faults"


def planted_copy(tmp_path, patch, folders=("dartpump", "cells", "data")):
    """A copy of the tool and its inputs with one fault patch applied."""
    need("patch")
    copy = tmp_path / "copy"
    for folder in folders:
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__", "faults"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    return copy


def build_layout(copy):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "dartpump", "layout", "--sizes", str(START), "--out", "out"],
                   cwd=copy, env=environment, check=True)
    return copy / "out" / "power_stage.gds"


def test_metal3_under_array_is_caught(tmp_path):
    copy = planted_copy(tmp_path, "metal3_under_array.patch")
    found = inspect.shapes_under(build_layout(copy))
    assert {metal for metal, _, _ in found} == {"Metal3"}
    assert sum(area for _, _, area in found) > 1000


# FAULTS OF THE SIZING TOOL
# Each patch must make the named test of the report fail in a copy, and nothing else is asked of it.

@pytest.mark.parametrize("patch, test", [
    ("doubled_conduction_loss", "test_efficiency_against_hand_sum"),
    ("doubled_ring_current", "test_clock_current_against_hand_sum"),
    ("doubled_coupling_bottom_plate", "test_clock_current_against_hand_sum"),
    ("halved_at_full_capacitance", "test_halved_output_against_exact_solver"),
    ("halved_catch_flipped", "test_halved_catch_of_the_hand_point"),
    ("halved_catch_flipped", "test_halved_miss_of_a_large_flying_capacitor"),
    ("least_clock_current", "test_report_takes_each_figure_from_its_corner"),
    ("output_ratio_of_swing_corner", "test_report_takes_each_figure_from_its_corner"),
])
def test_sizing_fault_is_caught(tmp_path, patch, test):
    copy = planted_copy(tmp_path, f"{patch}.patch", ("dartpump", "cells", "data", "spec", "signoff", "tests"))
    environment = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             f"tests/test_report.py::{test}"], cwd=copy, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 1, result.stdout[-2000:]
    assert re.search(rf"^FAILED tests/test_report.py::{test}\b", result.stdout, re.M)
