"""Writes the synthetic loop parameters of the logic bench to tests/cases/logic_*.json."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from bowriq.model import Filter, Parameters, Pump, Ring  # noqa: E402

VDD = 0.7
F_REF = 400e6
BANDS = 16

# Each band tunes by 20% from tap 0 to tap 15, and the next band starts at its middle.
SPAN = 0.2
STEP = np.sqrt(1 + SPAN)

# broken banks
GAP_STEP = 1.25
DROOP = {8: 0.88 / STEP}

# The tables run a little past the taps so that the model interpolates between points.
VTUNE = np.linspace(0.15, 0.55, 9)


def tap_volts(tap):
    return (2 + 3 * tap / 15) / 7 * VDD


def bank(tap0_band0, step=STEP, scale=None):
    return {"tap0_band0": tap0_band0, "step": step, "scale": scale or {}}


def ring(tap0_band0, step, scale):
    """Ring whose band 0 runs at tap0_band0 at tap 0, with a mildly sublinear tuning curve.
    Each band starts step times above the one before, times its own factor in scale, if any."""
    low, high = tap_volts(0), tap_volts(15)
    x = (VTUNE - low) / (high - low)
    shape = 1 + SPAN * (x + 0.15 * x * (1 - x))
    bands = {}
    for band in range(BANDS):
        bands[band] = (VTUNE.copy(), tap0_band0 * step**band * scale.get(band, 1.0) * shape)
    return Ring(bands)


def anchored(band, tap, frequency, step=STEP):
    """Band 0's tap 0 frequency that puts band at tap on frequency."""
    x = tap / 15
    return frequency / (step**band * (1 + SPAN * (x + 0.15 * x * (1 - x))))


def parameters(tap0_band0, step, scale):
    # 1 uA a unit, close to the unit for which the reset value of K was chosen
    pump = Pump(code=16, up=24e-6, dn=24e-6, zero_charge=0.0, reset_pulse=40e-12, base=8)
    loop_filter = Filter.from_netlist(str(ROOT / "spice" / "lf.sp"), 1.0, 1.0)
    return Parameters(vdd=VDD, ring=ring(tap0_band0, step, scale), pump=pump, filter=loop_filter, latency=80e-12,
                      f_ref=F_REF)


CASES = {
    # range extremes: band 15 at tap 15 reaches 3% past 7.2 GHz, band 0 at tap 0 3% under 4.8 GHz
    "slow": bank(anchored(15, 15, 7.2e9 * 1.03)),
    "fast": bank(anchored(0, 0, 4.8e9 * 0.97)),
    # end bands reached by only 1%
    "end_high": bank(anchored(15, 15, 7.2e9 * 1.01)),
    "end_low": bank(anchored(0, 0, 4.8e9 * 0.99)),
    # band 8 at mid tap a little under 6.4 GHz
    "typical": bank(anchored(8, 7, 6.3e9)),
    # 6.4 GHz just under band 8's top, so band 9 at mid tap is 2% fast
    "band_edge": bank(anchored(9, 7, 6.4e9 * 1.02)),
    # band search that cannot succeed at N = 18 and at N = 12
    "short_high": bank(anchored(15, 15, 7.0e9)),
    "short_low": bank(anchored(0, 0, 5.0e9)),
    # 6.4 GHz halfway between band 8's top and band 9's bottom
    "gap": bank(anchored(9, 0, 6.4e9 * 2 * GAP_STEP / (1 + SPAN + GAP_STEP), GAP_STEP), GAP_STEP),
    # band 7 on 6.4 GHz at mid tap, band 8 12% below it
    "droop": bank(anchored(7, 7, 6.4e9), scale=DROOP),
}


def main():
    folder = ROOT / "tests" / "cases"
    for name, case in CASES.items():
        parameters(**case).save(str(folder / f"logic_{name}.json"))
        print(f"logic_{name}.json: band 0 at tap 0 {case['tap0_band0'] / 1e9:.4f} GHz")


if __name__ == "__main__":
    main()
