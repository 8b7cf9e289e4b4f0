import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dartpump import spice  # noqa: E402

# Ideal gate drives at 50 MHz with 250 ps of gap. The output voltage of the sized design is held
# against the tool in test_sized_design_on_schematic_at_the_tools_swing, and this is timing alone.
TRANSIENT = """* power stage at 50 MHz and 1 mA
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include {netlist}
Vin vin 0 1.2
Vgin g_in 0 pulse(1.2 0 250p 50p 50p 9.7n 20n)
Vgbot g_bot 0 pulse(0.55 -0.65 250p 50p 50p 9.7n 20n)
Vgtop g_top 0 pulse(0.55 1.65 10.25n 50p 50p 9.7n 20n)
Vggnd g_gnd 0 pulse(0 1.2 10.25n 50p 50p 9.7n 20n)
Iload vout 0 1m
Xdut vin vout 0 g_in g_top g_bot g_gnd power_stage
.tran 10p 2u
.control
run
.endc
.end
"""


def main():
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder)
        start = time.perf_counter()
        subprocess.run([sys.executable, "-m", "dartpump", "size", "spec/dartpump.toml", "--out", str(out)],
                       cwd=ROOT, check=True, capture_output=True)
        sizing = time.perf_counter() - start
        subprocess.run([sys.executable, "-m", "dartpump", "netlist", "--sizes", str(out / "dartpump.json"),
                        "--out", str(out)], cwd=ROOT, check=True)
        start = time.perf_counter()
        spice.run(TRANSIENT.format(netlist=out / "power_stage.spice"))
        transient = time.perf_counter() - start

    print(f"dartpump size spec/dartpump.toml: {sizing:.1f} s")
    print(f"ngspice, power stage schematic, 2 us at 50 MHz on one thread: {transient:.1f} s")
    print(f"ratio of sizing to one transient: {sizing / transient:.2f}")


if __name__ == "__main__":
    main()
