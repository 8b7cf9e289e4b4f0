import os
import shutil
import subprocess
import sys

from dartpump.layout import inspect

from .conftest import ROOT, START, need

FAULTS = ROOT / "tests" / "faults"


def planted_copy(tmp_path, patch):
    """A copy of the tool and its inputs with one fault patch applied."""
    need("patch")
    copy = tmp_path / "copy"
    for folder in ("dartpump", "cells", "data"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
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
