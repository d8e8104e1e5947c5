"""Write provisional loop-model parameter sets for the logic bench from the README's block figures.

Run from the project's root: python3 tests/cases/provisional_model.py
The blocks bench replaces these sets with its own characterisation.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from eldring import model  # noqa: E402

ALPHA_TARGET = 0.13
RESISTOR = 4e3
DRIFT_PER_KELVIN = 3e-4

# README figures per corner: band 15 at code 0 and band 0 at code 255 (Hz), DAC span near the target
# band (fraction), DAC full scale (A), pump current at codes 0 and 7 (A), BBPD decision point (s),
# corner temperature (degrees C)
FIGURES = {
    "tt": (1.93e9, 7.38e9, 0.244, 275e-6, (13.1e-6, 28.7e-6), -0.56e-12, 25.0),
    "ss": (1.32e9, 5.44e9, 0.205, 265e-6, (12.6e-6, 24.9e-6), 1.45e-12, 100.0),
    "ff": (2.93e9, 9.52e9, 0.247, 280e-6, (13.8e-6, 31.4e-6), -1.57e-12, 0.0),
}

SOURCE = ("provisional, made by tests/cases/provisional_model.py from the README's block figures "
          "(band 15 at code 0, band 0 at code 255, DAC span near the target band, DAC full scale, "
          "pump current at codes 0 and 7, BBPD decision point), with 1/f linear in band, frequency "
          "linear in code, the transconductor set for alpha 0.13 at pump code 4 near 4 GHz, "
          "0.03% per kelvin of drift and the budget noise of eldring.model")


def parameters(corner):
    lowest, highest, span, full_scale, (pump_low, pump_high), offset, temperature = FIGURES[corner]
    codes = np.arange(model.CODES)
    shape = 1 - span / 2 + span * codes / (model.CODES - 1)
    slowest = lowest / shape[0]
    fastest = highest / shape[-1]
    inverse = np.linspace(1 / fastest, 1 / slowest, model.BANDS)
    table = np.outer(1 / inverse, shape)

    ratio = (pump_high / pump_low) ** (1 / 7)
    pump = pump_low * ratio ** np.arange(model.PUMP_CODES)
    dac = full_scale * codes / (model.CODES - 1)
    gm = ALPHA_TARGET * full_scale / (span * pump[4] * RESISTOR)
    return model.Parameters(
        corner=corner, table=table, dac_current=dac, vtoi_gm=gm, pump_current=pump, resistor=RESISTOR,
        bbpd_offset=offset, noise=model.budget_noise(ALPHA_TARGET), drift_per_kelvin=DRIFT_PER_KELVIN,
        temperature=temperature, generated_by=SOURCE)


def main():
    for corner in FIGURES:
        parameters(corner).to_json(Path(__file__).resolve().parent / f"model_{corner}.json")


if __name__ == "__main__":
    main()
