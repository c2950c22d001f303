# ------------------------------------------------------------------------------
# bench.py  command bench: model against the transistors
# ------------------------------------------------------------------------------
import os
import sys

from . import law, noise
from .blocks import Corner, fit, transistors
from .fits_bench import report


def agreement_pct(amplitude, model_value, transistor_value):
    """Model less transistors, in % of A."""
    if not amplitude > 0:
        raise ValueError("amplitude must be positive")
    return 100 * (model_value - transistor_value) / amplitude


def main():
    corner = Corner()
    frequency = float(os.environ["SIGNOFF_FREQ"])

    # whole detector first, for the pin amplitude
    measured = transistors(corner)
    amplitude = measured["amp_pin"]
    print(f"amp_pin_mv = {1e3 * amplitude:.3f}")
    print(f"transistor_error_pct = {measured['error_pct']:.4f}")

    fits, extra = fit(corner, amplitude, frequency)
    report(fits, extra, amplitude)
    value = float(law.detected(amplitude, fits))
    print(f"model_mv = {1e3 * value:.3f}")
    print(f"transistor_mv = {1e3 * measured['out_avg']:.3f}")
    print(f"agreement_pct = {agreement_pct(amplitude, value, measured['out_avg']):.4f}")

    # noise estimate from .noise, not a periodic analysis
    estimate = noise.estimate(corner, extra["gate_level"])
    print(f"noise_total_uv = {estimate['noise_total_uv']:.2f}")
    for frequency_hz, density in zip(noise.SPOTS, estimate["noise_density_nv"]):
        print(f"noise_density_{frequency_hz:.0e}_nv = {density:.2f}".replace("+0", ""))
    print(f"noise_resistors = {estimate['noise_resistors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
