# ----------------------------------------------------------------------------
# plots.py  datasheet figures from the wake-up run
# ----------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .wakeup_post import COLUMNS  # noqa: E402
from .waves import read_wrdata  # noqa: E402


def wakeup_figure(data, output, label):
    waves = read_wrdata(data, COLUMNS)
    time = waves["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)

    axes[0].plot(time, waves["pd"], label="PD")
    axes[0].plot(time, waves["valid"], label="VALID")
    axes[0].plot(time, waves["enable"], label="enable", linestyle="--")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right", fontsize=8)

    full_scale = (waves["refp_src"] - waves["refn_src"]).mean()
    axes[1].plot(time, (waves["y1p"] - waves["y1n"]) / full_scale)
    axes[1].set_ylabel("y1 / full scale")

    axes[2].plot(time, waves["iavdd"] * 1e3)
    axes[2].set_ylabel("AVDD mA")
    axes[2].set_xlabel("time (us)")

    figure.suptitle(f"Wake-up at x = 0.3, {label}", fontsize=10)
    figure.text(0.01, 0.005, "made by ashdelta/plots.py from the wakeup bench's record", fontsize=6)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m ashdelta.plots WAKEUP.DAT OUTPUT.PNG LABEL")
    wakeup_figure(*sys.argv[1:])
