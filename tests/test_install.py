import os
import re
import shutil
import subprocess
import sys
import sysconfig
import tarfile
import zipfile
from pathlib import Path

import pytest

from dartpump import DartpumpError, resources

from .conftest import ROOT, START

SHIPPED = ["data/devices.json", "data/parasitics.json", "cells/power_stage.spice",
           "tests/fixtures/published_ratios.txt"]
LEFT_OUT = shutil.ignore_patterns(".git", ".venv", "build", ".setuptools", "*.egg-info", "__pycache__",
                                  ".pytest_cache")
TIMEOUT = 600               # seconds; the size run takes about 10 s


def run(command, cwd, **options):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    return subprocess.run([str(part) for part in command], cwd=cwd, env=environment, capture_output=True,
                          text=True, timeout=TIMEOUT, **options)


def passed(result):
    assert result.returncode == 0, f"{result.args} exited {result.returncode}\n{result.stdout[-2000:]}{result.stderr}"
    return result


@pytest.fixture(scope="module")
def source(tmp_path_factory):
    """A copy of the repository without the outputs of make, so that no build lands in the checkout."""
    copy = tmp_path_factory.mktemp("source") / "dartpump"
    shutil.copytree(ROOT, copy, ignore=LEFT_OUT)
    return copy


@pytest.fixture(scope="module")
def wheel(source):
    dist = source.parent / "dist"
    passed(run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-build-isolation", "--no-cache-dir",
                "--disable-pip-version-check", "-w", dist, "."], source))
    built = sorted(dist.glob("dartpump-*.whl"))
    assert len(built) == 1, f"expected one wheel in {dist}, found {built}"
    return built[0]


@pytest.fixture(scope="module")
def installed(wheel, tmp_path_factory):
    """A fresh environment with the wheel, and numpy, gdstk and matplotlib from the project's environment.

    A venv made with --system-site-packages sees the base interpreter's packages, not those
    of .venv, so a .pth file adds the project's site-packages instead. The .pth is written
    after the install, so that pip never sees the editable install of the checkout.
    """
    environment = tmp_path_factory.mktemp("venv") / "env"
    passed(run([sys.executable, "-m", "venv", "--without-pip", environment], environment.parent))
    python = environment / "bin" / "python"
    pip = [sys.executable, "-m", "pip", "--python", python, "--disable-pip-version-check"]
    passed(run([*pip, "install", "--no-deps", "--no-index", "--no-cache-dir", wheel], environment.parent))

    target = passed(run([python, "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                        environment.parent)).stdout.strip()
    project = {sysconfig.get_paths()[key] for key in ("purelib", "platlib")}
    (Path(target) / "project.pth").write_text("".join(f"{path}\n" for path in sorted(project)))
    passed(run([*pip, "check"], environment.parent))
    return environment / "bin"


# WHEEL AND SOURCE DISTRIBUTION

def test_build_stays_out_of_the_output_folder(source, wheel):
    assert not (source / "build").exists()
    assert (source / ".setuptools" / "lib" / "dartpump").is_dir()


def test_wheel_ships_the_run_time_files(wheel):
    with zipfile.ZipFile(wheel) as archive:
        for name in SHIPPED:
            assert archive.read(f"dartpump/shipped/{name}") == (ROOT / name).read_bytes(), name


def test_source_distribution_holds_the_run_time_files(source, tmp_path):
    script = f"from setuptools import build_meta; print(build_meta.build_sdist({str(tmp_path)!r}))"
    name = passed(run([sys.executable, "-c", script], source)).stdout.split()[-1]
    with tarfile.open(tmp_path / name) as archive:
        members = {member.name.partition("/")[2] for member in archive.getmembers()}
    assert set(SHIPPED) <= members


# COMMANDS OF THE INSTALLED WHEEL

def test_commands_run_from_another_folder(installed, tmp_path):
    for name in ("spec/dartpump.toml", "signoff/dartpump.limits.toml"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)

    lookup = "from dartpump import resources; print(resources.path('data/devices.json'))"
    table = passed(run([installed / "python", "-c", lookup], tmp_path)).stdout.strip()
    assert table.startswith(str(installed.parent)), table

    dartpump = installed / "dartpump"
    passed(run([dartpump, "size", "spec/dartpump.toml"], tmp_path))
    passed(run([dartpump, "netlist"], tmp_path))
    passed(run([dartpump, "layout"], tmp_path))
    ratios = passed(run([dartpump, "ratios", "--caps", "1"], tmp_path))
    assert ratios.stdout.splitlines()[-1] == "published row matches"
    for output in ("sizing/dartpump.json", "cells/power_stage.spice", "gds/power_stage.gds"):
        assert (tmp_path / "build" / output).stat().st_size > 0, output


def test_missing_shipped_file_fails_in_one_line(installed, tmp_path):
    lookup = "from dartpump import resources; print(resources.path('cells/power_stage.spice'))"
    template = passed(run([installed / "python", "-c", lookup], tmp_path)).stdout.strip()
    aside = tmp_path / "power_stage.spice"
    shutil.move(template, aside)
    try:
        result = run([installed / "dartpump", "netlist", "--sizes", START, "--out", "out"], tmp_path)
    finally:
        shutil.move(aside, template)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1
    assert "cells/power_stage.spice is missing from the installed package" in result.stderr
    assert "installed by pip from file:" in result.stderr
    assert not (tmp_path / "out" / "power_stage.spice").exists()


def test_missing_file_of_the_source_tree_names_it(monkeypatch, tmp_path):
    monkeypatch.setattr(resources, "SOURCE", tmp_path)
    message = f"data/devices.json is missing from the source tree at {tmp_path} ("
    with pytest.raises(DartpumpError, match=re.escape(message)):
        resources.path("data/devices.json")
