# ----------------------------------------------------------------------------
# sndr_bench.py  model SNDR with one corner's block parameters
# ----------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import blocks, model, spectrum

TONES = [1e3, 5e3, 13e3]
RECORDS = 32
LENGTH = 2 ** 16
AMPLITUDE = 0.5 * model.REFERENCE     # -6 dBFS
SEED = 1


def tones():
    return [spectrum.coherent_frequency(tone, model.FS, LENGTH) for tone in TONES]


def sndr_by_tone(params, terms, frequencies, seed=SEED, records=RECORDS):
    """Averaged SNDR at each frequency, records lanes each, one run for all."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, records * len(frequencies))
    lanes = np.repeat(frequencies, records)
    bits, _ = model.simulate(params, terms, model.sine(AMPLITUDE, lanes, phases), LENGTH, lanes.size, seed)
    return [spectrum.averaged_sndr_db(bits[i * records:(i + 1) * records], model.FS, frequency, model.BAND,
                                      length=LENGTH)
            for i, frequency in enumerate(frequencies)]


def gain_db(u, y):
    """Small-signal DC gain at the curve's zero crossing."""
    centre = np.argmin(np.abs(y))
    window = slice(max(centre - 5, 0), centre + 6)
    return 20 * np.log10(np.polyfit(u[window], y[window], 1)[0])


def output_range(u, y, floor_db=40.0):
    """Largest differential output, either side, up to which the gain keeps floor_db."""
    slope = np.gradient(y, u)
    keep = slope >= 10 ** (floor_db / 20)
    return min(-y[keep].min(), y[keep].max()) if keep.any() else 0.0


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = blocks.corner_parameters(folder)
    np.savez(folder / "parameters.npz", **figures)
    params = model.Parameters.from_blocks(figures)
    frequencies = tones()

    results = sndr_by_tone(params, model.Terms(), frequencies)
    worst = int(np.argmin(results))
    shares = {}
    for name in model.NAMES:
        alone = sndr_by_tone(params, model.Terms().without(name), [frequencies[worst]])[0]
        shares[name] = alone - results[worst]
    floor = sndr_by_tone(params, model.IDEAL, [frequencies[worst]])[0]

    print("The ota1 noise term is an estimate from .noise of ota1 in its phi2 network, "
          "sampled at the end of phi2.")
    print("Each share is the SNDR gained at the worst tone with that term alone switched off. "
          "It is the difference of two 32-record averages, so it scatters by about 0.2 dB.")
    lines = [("sndr_db", min(results))]
    lines += [(f"sndr_{round(tone / 1e3)}khz_db", value) for tone, value in zip(TONES, results)]
    lines += [("worst_tone_khz", TONES[worst] / 1e3), ("ideal_loop_db", floor)]
    lines += [(f"share_{name}_db", value) for name, value in shares.items()]
    ktc = params.ktc_v2(params.cs1_f)
    lines += [
        ("cs1_pf", params.cs1_f * 1e12), ("cint1_pf", params.cint1_f * 1e12),
        ("cs2_pf", (params.cs2a_f + params.cs2b_f) * 1e12), ("cint2_pf", params.cint2_f * 1e12),
        ("ktc_uv", np.sqrt(ktc) * 1e6), ("ota1_noise_uv", np.sqrt(params.ota1_noise_v2) * 1e6),
        ("ota1_noise_ratio", params.ota1_noise_v2 / ktc),
        ("ota1_gain_db", gain_db(params.ota1_u, params.ota1_y)),
        ("ota2_gain_db", gain_db(params.ota2_u, params.ota2_y)),
        ("ota1_range_v", output_range(params.ota1_u, params.ota1_y)),
        ("ota2_range_v", output_range(params.ota2_u, params.ota2_y)),
        ("slew1_v_per_us", params.slew1_v_per_s * 1e-6), ("tau1_ns", params.tau1_s * 1e9),
        ("slew2_v_per_us", params.slew2_v_per_s * 1e-6), ("tau2_ns", params.tau2_s * 1e9),
        ("comp_offset_mv", params.comp_offset_v * 1e3), ("comp_hyst_mv", params.comp_hyst_v * 1e3),
        ("jitter_ps", params.jitter_s * 1e12), ("model_cpu_s", time.process_time() - started),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    errors = (blocks.BlockError, spectrum.SpectrumError, KeyError, ValueError)
    sys.exit(blocks.run_command(main, "sndr bench", errors))
