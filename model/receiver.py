"""Random jitter of the DQ receive path, from a .noise run at a crossing and the slope of that crossing."""

import math
import os
from pathlib import Path

import numpy as np

from sim import spice_run

ROOT = Path(__file__).resolve().parents[1]
NOISE_BENCH = ROOT / "benches" / "receive_noise.sp"
SPECTRUM_FILE = "receive_noise_spectrum.txt"
FIGURES = ("crossing_bias_v", "noise_gain", "slope_rise_v_per_s", "slope_fall_v_per_s")

# Below 1 MHz the noise moves the threshold for many bursts at once and is carried as offset.
BAND_HZ = (1e6, 1e10)

# the bias must sit near mid-supply, or the run found no crossing of the first stage
BIAS_WINDOW_V = 0.1


class JitterError(ValueError):
    pass


def read_spectrum(text):
    """Frequency (Hz) and noise density (V/sqrt(Hz)) from ngspice's wrdata columns."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise JitterError(f"garbled spectrum line: {line.strip()!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise JitterError(f"garbled spectrum line: {line.strip()!r}") from None
    if len(rows) < 2:
        raise JitterError("spectrum has fewer than two points")
    spectrum = np.array(rows)
    return spectrum[:, 0], spectrum[:, 1]


def integrated_noise(frequency, density, band=BAND_HZ):
    """RMS voltage of a density integrated over the band, trapezoids in linear frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise JitterError("frequency and density must be vectors of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise JitterError("spectrum is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise JitterError("spectrum frequencies do not rise")
    # A device that reads negative noise would lower the total, so it stops the figure.
    if np.any(density < 0):
        raise JitterError("spectrum has a negative density")
    low, high = band
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise JitterError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {low:g} to {high:g} Hz")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    power = density[inside] ** 2
    return math.sqrt(float(np.trapezoid(power, frequency[inside])))


def jitter_fs(noise_v, slope_v_per_s):
    """Time noise (fs rms) of a crossing with noise_v rms on a slope of slope_v_per_s."""
    if not (math.isfinite(noise_v) and noise_v >= 0):
        raise JitterError(f"noise {noise_v!r} is not a finite rms value")
    if not math.isfinite(slope_v_per_s) or slope_v_per_s == 0:
        raise JitterError(f"slope {slope_v_per_s!r} is zero or not finite")
    return noise_v / abs(slope_v_per_s) * 1e15


def jitter_from_run(output, spectrum_text, vdd):
    """rj_fs from the bench's printed figures and its spectrum file. The slower edge sets it."""
    figures = spice_run.require(spice_run.parse_figures(output), FIGURES, "receive_noise")
    if abs(figures["crossing_bias_v"] - vdd / 2) > BIAS_WINDOW_V:
        raise JitterError(f"crossing bias {figures['crossing_bias_v']:.4f} V is not near vdd/2 = {vdd / 2:.4f} V")
    if figures["noise_gain"] <= 1:
        raise JitterError(f"first-stage gain {figures['noise_gain']:g} leaves the receiver unbiased")
    if figures["slope_rise_v_per_s"] <= 0 or figures["slope_fall_v_per_s"] >= 0:
        raise JitterError("crossing slopes have the wrong sign")
    frequency, density = read_spectrum(spectrum_text)
    noise = integrated_noise(frequency, density)
    slope = min(abs(figures["slope_rise_v_per_s"]), abs(figures["slope_fall_v_per_s"]))
    return {"rj_fs": jitter_fs(noise, slope)}


def receive_jitter(header, netlist, run_dir, vdd):
    """Random jitter (fs rms) of pad, rx_sbd and the sampler's input at one corner."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spectrum = run_dir / SPECTRUM_FILE
    spectrum.unlink(missing_ok=True)
    deck = spice_run.write_wrapper(run_dir / "receive_noise.sp", "receive_noise at the corner",
                                   header, netlist, NOISE_BENCH)
    output = spice_run.run_ngspice(deck, run_dir)
    if not spectrum.is_file():
        raise JitterError(f"receive_noise wrote no spectrum ({spectrum})")
    return jitter_from_run(output, spectrum.read_text(), vdd)


def main():
    header, netlist, run_dir = spice_run.environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise JitterError("SIGNOFF_VDD is not set")
    for name, value in receive_jitter(header, netlist, run_dir / "receive_noise", vdd).items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
