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


# FAULTS OF THE BENCH SCRIPTS
# Each patch must make the named test fail in a copy. The copy reaches the tool through the
# project's environment, which then imports the copy's package, and an unpatched copy must pass
# every named test, so that a broken copy cannot pass for a caught fault.

BENCH_FAULTS = [
    ("rout_two_periods", "tests/test_driver_benches.py::test_rout_figures"),
    ("rout_window_at_start", "tests/test_driver_benches.py::test_rout_figures"),
    ("enoff_restart_short", "tests/test_driver_benches.py::test_enoff_figures"),
    ("enoff_half_length", "tests/test_driver_benches.py::test_enoff_refused"),
    ("gap_window_start_open", "tests/test_measure_driver.py::test_edge_at_window_start"),
]
BENCH_FOLDERS = ("dartpump", "benches", "cells", "data", "spec", "signoff", "tests")


def bench_copy(tmp_path, patch=None):
    if patch:
        copy = planted_copy(tmp_path, f"{patch}.patch", BENCH_FOLDERS)
    else:
        copy = tmp_path / "copy"
        for folder in BENCH_FOLDERS:
            shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__", "faults"))
    (copy / ".venv").symlink_to(ROOT / ".venv")
    return copy


def run_tests(copy, tests):
    environment = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests], cwd=copy,
                          env=environment, capture_output=True, text=True, timeout=600)


def test_bench_fault_tests_pass_unpatched(tmp_path):
    result = run_tests(bench_copy(tmp_path), sorted({test for _, test in BENCH_FAULTS}))
    assert result.returncode == 0, result.stdout[-2000:]


@pytest.mark.parametrize("patch, test", BENCH_FAULTS)
def test_bench_fault_is_caught(tmp_path, patch, test):
    result = run_tests(bench_copy(tmp_path, patch), [test])
    assert result.returncode == 1, result.stdout[-2000:]
    assert re.search(rf"^FAILED {re.escape(test)}\b", result.stdout, re.M)
