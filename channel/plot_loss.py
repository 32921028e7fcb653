import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import sparams  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"
SWEEP = (500, 10e6, 5e9)
COLOURS = {"short": "tab:blue", "long": "tab:red"}


def main():
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    with tempfile.TemporaryDirectory() as workdir:
        for name, colour in COLOURS.items():
            frequency, transfer = sparams.sdd21(name, [SWEEP, (1, 1e9, 1e9)], Path(workdir) / name)
            loss = sparams.db(transfer)
            axes.plot(frequency[:-1] / 1e9, loss[:-1], color=colour, label=f"channel_{name}")
            axes.plot(1.0, loss[-1], "o", color=colour)
            axes.annotate(f"{loss[-1]:.2f} dB", (1.0, loss[-1]), textcoords="offset points",
                          xytext=(8, 4), color=colour)

    axes.set_xlim(0, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB)")
    axes.set_title("Differential insertion loss, 100 ohm ports, pads included")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    figure.text(0.5, 0.01, "ngspice AC of channel/short.spice and channel/long.spice (channel/plot_loss.py)",
                ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
