import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import DartpumpError
from .kit import kit_root

# "name = value", as print writes it, or with the window that meas adds after it
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9][-+0-9.eE]*)(?:\s+\S.*)?$")


def run(deck, kit="ihp-sg13g2", timeout=600, folder=None):
    """Run one ngspice deck in batch mode on one thread and return the values it prints.

    The run works in a temporary folder, or in folder, which then keeps the files it writes.
    """
    if shutil.which("ngspice") is None:
        raise DartpumpError("ngspice is not on the PATH")
    root = kit_root(kit)
    with tempfile.TemporaryDirectory(prefix="dartpump-") as scratch:
        work = Path(folder or scratch)
        work.mkdir(parents=True, exist_ok=True)
        init = (root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        (work / ".spiceinit").write_text(init + "\nset num_threads=1\n")
        (work / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK=kit, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise DartpumpError(f"ngspice did not finish within {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error|fatal", output, re.M | re.I):
        tail = " | ".join(line for line in output.splitlines()[-5:] if line.strip())
        raise DartpumpError(f"ngspice failed: {tail}")
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
