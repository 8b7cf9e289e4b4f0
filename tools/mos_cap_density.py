import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dartpump import DartpumpError, spice  # noqa: E402

CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40)}

DECK = """* mos capacitor density
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
Vg g 0 dc {bias} ac 1
Xc 0 g 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}
.control
ac lin 1 1meg 1meg
let c = -imag(i(Vg)) / (2 * pi * 1e6)
let density = c / ({width} * {length})
print density
.endc
.end
"""


def density(corner, bias=0.55, length=4.0, finger_width=10.0, fingers=40):
    """Gate capacitance in F/um2 at a gate bias in V, with source, drain and bulk grounded.

    The device has many fingers, as the output capacitor has, because a single finger
    reads about 1 % higher.
    """
    if corner not in CORNERS:
        raise DartpumpError(f"unknown corner {corner}")
    process, temp = CORNERS[corner]
    width = finger_width * fingers
    values = spice.run(DECK.format(process=process, temp=temp, bias=bias, length=length,
                                   width=width, fingers=fingers))
    if "density" not in values:
        raise DartpumpError("ngspice printed no density")
    return values["density"]


def main():
    parser = argparse.ArgumentParser(
        description="gate capacitance density of the output capacitor's MOS device at each corner")
    parser.add_argument("--bias", type=float, default=0.55)
    parser.add_argument("--length", type=float, default=4.0)
    arguments = parser.parse_args()
    for corner in CORNERS:
        print(f"{corner} = {density(corner, arguments.bias, arguments.length):.4e}")


if __name__ == "__main__":
    main()
