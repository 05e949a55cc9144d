import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import cli, model, ngspice

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
EDGES = (2.4, 2.4835)


def sweep(card, corner, vdd, folder):
    # the compiled model over vtune at every code, from the committed card of the corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    ngspice.run(folder, "model_sweep", model.model_deck(card.resolve(), f"resco_{corner}", vdd))
    return model.model_sweeps(folder)


def plot(sweeps, path):
    figure, axes = plt.subplots(1, len(sweeps), figsize=(9, 3.4), dpi=100, sharey=True)
    for axis, (corner, bands) in zip(axes, sweeps.items()):
        for code, (vtune, freq) in bands.items():
            axis.plot(vtune, freq / 1e9, label=f"code {code}")
        for edge in EDGES:
            axis.axhline(edge, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output frequency (GHz)")
    axes[-1].legend(loc="upper left", fontsize=6, ncol=2)
    figure.suptitle("Tuning of the fitted Verilog-A model, one card a corner (model figures)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    def sweeps_and_plot(cards, runs, png):
        cards, runs = Path(cards), Path(runs)
        plot({corner: sweep(cards / f"resco_{corner}.model", corner, vdd, runs / corner)
              for corner, vdd in CORNERS.items()}, png)

    return cli.three_paths(argv, "python3 -m measure.tuning_plot CARD_FOLDER RUN_FOLDER PNG", sweeps_and_plot)


if __name__ == "__main__":
    sys.exit(main())
