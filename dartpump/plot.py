from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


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

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.png")
    figure.savefig(partial, dpi=120)
    plt.close(figure)
    partial.replace(path)
