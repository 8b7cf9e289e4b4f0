import hashlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import DartpumpError  # noqa: E402
from .files import publish  # noqa: E402

TOPOLOGY_UNSAFE = re.compile(r"[^A-Za-z0-9]+")
VALUE_UNSAFE = re.compile(r"[^A-Za-z0-9.+-]+")
LONGEST = 150           # characters of a file name before its tail is replaced by a digest


def file_name(topology, values):
    """Name of a plot from the topology's name and the (option, text) pairs that differ from their defaults."""
    name = TOPOLOGY_UNSAFE.sub("_", topology.replace(":", "to")).strip("_")
    if not name:
        raise DartpumpError(f"the topology name {topology!r} has no letter or digit to name its plot")
    parts = [f"rout_{name}"] + [option + VALUE_UNSAFE.sub("_", text).strip("_") for option, text in values]
    stem = "_".join(parts)
    if len(stem) > LONGEST:
        stem = f"{stem[:LONGEST - 17]}_{hashlib.sha256(stem.encode()).hexdigest()[:16]}"
    return f"{stem}.png"


def rout_plot(path, name, curve, averaged, points, solved, corner):
    """Rout against clock frequency: averaged model, its two asymptotes and exact points."""
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.loglog(curve, [p.rout for p in averaged], color="black", label="averaged model")
    axes.loglog(curve, [p.r_ssl for p in averaged], "--", color="tab:blue", label="R_SSL")
    axes.loglog(curve, [p.r_fsl for p in averaged], "--", color="tab:red", label="R_FSL")
    axes.loglog(points, solved, "o", color="tab:green", label="exact solver")
    axes.axvline(corner, color="grey", linewidth=0.8)
    axes.set_xlabel("clock frequency (Hz)")
    axes.set_ylabel("Rout (Ohm)")
    axes.set_title(f"{name} converter, corner at {corner / 1e6:.1f} MHz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()

    try:
        publish(path, lambda partial: figure.savefig(partial, dpi=120, format="png"))
    finally:
        plt.close(figure)
