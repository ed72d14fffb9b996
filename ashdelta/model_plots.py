# ----------------------------------------------------------------------------
# model_plots.py  datasheet figures from the behavioural model
# ----------------------------------------------------------------------------
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import model, spectrum  # noqa: E402
from .sndr_bench import LENGTH  # noqa: E402

LEVELS_DBFS = np.arange(-80.0, 1.0, 4.0)
RECORDS = 8
SEED = 7


def load(path):
    with np.load(path) as data:
        return model.Parameters.from_blocks({key: data[key][()] if data[key].ndim == 0 else data[key]
                                             for key in data.files})


def level_sweep(params, frequency):
    """Averaged SNDR at each input level, RECORDS lanes a level, one run."""
    phases = np.random.default_rng(SEED).uniform(0, 2 * np.pi, RECORDS * LEVELS_DBFS.size)
    amplitudes = np.repeat(model.REFERENCE * 10 ** (LEVELS_DBFS / 20), RECORDS)
    frequencies = np.full(amplitudes.size, frequency)

    def source(index, offset):
        return amplitudes[:, None] * model.sine(1.0, frequencies, phases)(index, offset)
    bits, _ = model.simulate(params, model.Terms(), source, LENGTH, amplitudes.size, SEED)
    return [spectrum.averaged_sndr_db(bits[i * RECORDS:(i + 1) * RECORDS], model.FS, frequency,
                                      model.BAND, length=LENGTH)
            for i in range(LEVELS_DBFS.size)]


def output_spectrum(params, frequency):
    phases = np.random.default_rng(SEED).uniform(0, 2 * np.pi, RECORDS)
    source = model.sine(0.5 * model.REFERENCE, [frequency] * RECORDS, phases)
    bits, _ = model.simulate(params, model.Terms(), source, LENGTH, RECORDS, SEED)
    power = np.mean([spectrum.power_spectrum(record) for record in bits], axis=0)
    return np.arange(power.size) * model.FS / LENGTH, power


def main(parameters, level_png, spectrum_png, label):
    params = load(parameters)
    frequency = spectrum.coherent_frequency(5e3, model.FS, LENGTH)

    sndr = level_sweep(params, frequency)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(LEVELS_DBFS, sndr, marker="o", markersize=3)
    axes.axhline(68.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS, full scale 1.6 V differential)")
    axes.set_ylabel("SNDR in 40 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    figure.suptitle(f"SNDR against input level, 5 kHz, {label}", fontsize=10)
    figure.text(0.01, 0.005, f"model, {RECORDS} averaged records of 2^16 a level, ashdelta/model_plots.py",
                fontsize=6)
    figure.tight_layout()
    figure.savefig(level_png, dpi=80)

    hertz, power = output_spectrum(params, frequency)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    # power relative to a full-scale sine, A^2/2 with A = 1
    axes.semilogx(hertz[1:], 10 * np.log10(power[1:] / 0.5), linewidth=0.6)
    axes.axvline(model.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(100, model.FS / 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS a bin)")
    axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Output spectrum, -6 dBFS at 5 kHz, {label}", fontsize=10)
    figure.text(0.01, 0.005, f"model, Blackman window, {RECORDS} averaged records of 2^16, "
                "ashdelta/model_plots.py", fontsize=6)
    figure.tight_layout()
    figure.savefig(spectrum_png, dpi=80)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 -m ashdelta.model_plots PARAMETERS.NPZ LEVEL.PNG SPECTRUM.PNG LABEL")
    sys.exit(main(*sys.argv[1:]))
