import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dartpump import exact, model, topology  # noqa: E402

PREDICT = [sys.executable, "-m", "dartpump", "predict", "--fs", "50meg", "--cfly", "150p",
           "--cout", "750p", "--ron", "10", "--gap", "150p", "--swing", "0.9"]
REPEATS = 20


def main():
    start = time.perf_counter()
    subprocess.run(PREDICT, cwd=ROOT, check=True, capture_output=True)
    command = time.perf_counter() - start

    design = model.Design(topology=topology.load("2:1"), fs=50e6,
                          resistance={"SW_IN": 10.0, "SW_TOP": 10.0, "SW_BOT": 10.0, "SW_GND": 10.0},
                          capacitance={"CF": 150e-12}, cout=750e-12, gap=150e-12)
    start = time.perf_counter()
    for _ in range(REPEATS):
        exact.solve(design)
    point = (time.perf_counter() - start) / REPEATS

    print(f"dartpump predict, whole command: {command * 1e3:.0f} ms")
    print(f"exact solver, one point (mean of {REPEATS}): {point * 1e3:.2f} ms")


if __name__ == "__main__":
    main()
