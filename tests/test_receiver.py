import math

import numpy as np
import pytest

from model import receiver

spice_run = receiver.spice_run


def flat_spectrum(density, low=1e5, high=1e11, points=400):
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    frequency = np.union1d(frequency, receiver.BAND_HZ)
    return frequency, np.full(frequency.shape, density)


def spectrum_text(frequency, density):
    return "".join(f" {f:.10e}\t{d:.10e}\n" for f, d in zip(frequency, density))


def bench_output(rise=8e9, fall=-8e9, bias=0.9, gain=6.0, skip=()):
    values = {"crossing_bias_v": bias, "noise_gain": gain, "slope_rise_v_per_s": rise, "slope_fall_v_per_s": fall}
    return "".join(f"{name} = {value}\n" for name, value in values.items() if name not in skip)


def test_flat_spectrum_known_jitter():
    frequency, density = flat_spectrum(1e-9)
    noise = receiver.integrated_noise(frequency, density)
    assert noise == pytest.approx(1e-9 * math.sqrt(1e10 - 1e6), rel=1e-6)
    assert receiver.jitter_fs(noise, 1e9) == pytest.approx(99.9950, rel=1e-4)


def test_noise_outside_band_is_left_out():
    frequency, density = flat_spectrum(1e-9)
    loud = density.copy()
    loud[frequency < receiver.BAND_HZ[0]] = 1e-3
    loud[frequency > receiver.BAND_HZ[1]] = 1e-3
    assert receiver.integrated_noise(frequency, loud) == pytest.approx(receiver.integrated_noise(frequency, density))


def test_jitter_scales_with_noise_and_slope():
    assert receiver.jitter_fs(2e-4, 1e9) == pytest.approx(2 * receiver.jitter_fs(1e-4, 1e9))
    assert receiver.jitter_fs(1e-4, 2e9) == pytest.approx(receiver.jitter_fs(1e-4, 1e9) / 2)
    assert receiver.jitter_fs(1e-4, -1e9) == pytest.approx(receiver.jitter_fs(1e-4, 1e9))


@pytest.mark.parametrize("rise, fall", [(8e9, -4e9), (4e9, -8e9)])
def test_slower_edge_sets_jitter_in_both_orders(rise, fall):
    frequency, density = flat_spectrum(1e-9)
    found = receiver.jitter_from_run(bench_output(rise, fall), spectrum_text(frequency, density), 1.8)
    noise = 1e-9 * math.sqrt(1e10 - 1e6)
    assert found["rj_fs"] == pytest.approx(noise / 4e9 * 1e15, rel=1e-4)


def test_missing_figure_fails():
    frequency, density = flat_spectrum(1e-9)
    with pytest.raises(spice_run.SimulationError):
        receiver.jitter_from_run(bench_output(skip=("slope_fall_v_per_s",)), spectrum_text(frequency, density), 1.8)


def test_nan_figure_fails():
    frequency, density = flat_spectrum(1e-9)
    with pytest.raises(spice_run.SimulationError):
        receiver.jitter_from_run(bench_output(rise=math.nan), spectrum_text(frequency, density), 1.8)


def test_swapped_slope_signs_fail():
    frequency, density = flat_spectrum(1e-9)
    with pytest.raises(receiver.JitterError):
        receiver.jitter_from_run(bench_output(rise=-8e9, fall=8e9), spectrum_text(frequency, density), 1.8)


def test_bias_away_from_crossing_fails():
    frequency, density = flat_spectrum(1e-9)
    with pytest.raises(receiver.JitterError):
        receiver.jitter_from_run(bench_output(bias=1.5), spectrum_text(frequency, density), 1.8)


def test_garbled_spectrum_fails():
    frequency, density = flat_spectrum(1e-9)
    text = spectrum_text(frequency, density).replace("e-09", "e-0x", 1)
    with pytest.raises(receiver.JitterError):
        receiver.jitter_from_run(bench_output(), text, 1.8)


def test_empty_spectrum_fails():
    with pytest.raises(receiver.JitterError):
        receiver.jitter_from_run(bench_output(), "", 1.8)


def test_negative_density_fails():
    frequency, density = flat_spectrum(1e-9)
    density[len(density) // 2] = -1e-9
    with pytest.raises(receiver.JitterError):
        receiver.integrated_noise(frequency, density)


def test_spectrum_short_of_band_fails():
    frequency, density = flat_spectrum(1e-9, high=5e9)
    frequency, density = frequency[frequency <= 5e9], density[frequency <= 5e9]
    with pytest.raises(receiver.JitterError):
        receiver.integrated_noise(frequency, density)


def test_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(receiver, "NOISE_BENCH", tmp_path / "absent.sp")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    with pytest.raises(spice_run.SimulationError):
        receiver.receive_jitter(header, netlist, tmp_path / "run", 1.8)
