import math

import numpy as np
import pytest

from figpump import noise

OSR = 128


def synthetic(count, seed, shaped=3.0):
    """Charge on the virtual ground and output of an integrator: white increments of unit variance, and the
    virtual-ground noise, which enters the output once and leaves it at the next cycle."""
    rng = np.random.default_rng(seed)
    charge = np.cumsum(rng.normal(size=count + 1))
    output = charge + shaped * rng.normal(size=count + 1)
    return charge, output


# ESTIMATORS
def test_charge_increment_gives_the_white_part():
    count = 20000
    charge, _ = synthetic(count, 1)
    assert noise.in_band(charge, 1.0, 1.0, OSR) * OSR == pytest.approx(1.0, rel=3.5 * noise.spread(count))


def test_plain_output_increment_reads_high():
    charge, output = synthetic(20000, 2)
    plain = noise.plain_in_band(output, 1.0, OSR)
    assert plain / noise.in_band(charge, 1.0, 1.0, OSR) == pytest.approx(1 + 2 * 3.0 ** 2, rel=0.1)


def test_output_spectrum_gives_the_white_part():
    charge, output = synthetic(32768, 3)
    figure, bins = noise.spectrum_in_band(output, 1.0, OSR)
    assert bins == 128
    assert figure * OSR == pytest.approx(1.0, rel=3.5 / math.sqrt(bins))


def test_spectrum_spread_is_one_over_root_bins():
    # 64 bins: each periodogram bin of white noise has two degrees of freedom
    spreads = [noise.spectrum_in_band(synthetic(16384, seed, shaped=0.0)[1], 1.0, OSR)[0] * OSR
               for seed in range(40)]
    assert np.std(spreads) == pytest.approx(1 / math.sqrt(64), rel=0.35)


def test_referred_to_the_input_through_ci_and_k():
    charge, _ = synthetic(4000, 4)
    base = noise.in_band(charge, 1.0, 1.0, OSR)
    assert noise.in_band(charge * 2e-13, 2e-13, 0.5, OSR) == pytest.approx(base / 0.25, rel=1e-9)
    assert noise.in_band(charge, 1.0, 1.0, 2 * OSR) == pytest.approx(base / 2, rel=1e-9)


def test_spread_of_a_variance():
    assert noise.spread(200) == pytest.approx(0.1)
    with pytest.raises(noise.NoiseError, match="at least two"):
        noise.spread(1)


@pytest.mark.parametrize("ci, k, osr", [(0.0, 0.5, OSR), (1.0, 0.0, OSR), (1.0, 0.5, 1.0), (-1.0, 0.5, OSR)])
def test_in_band_refuses_a_bad_scale(ci, k, osr):
    with pytest.raises(noise.NoiseError):
        noise.in_band(np.arange(10.0), ci, k, osr)


def test_spectrum_needs_two_bins_in_band():
    with pytest.raises(noise.NoiseError, match="fewer than two bins"):
        noise.spectrum_in_band(np.arange(3 * 2 * OSR, dtype=float), 1.0, OSR)
    assert noise.spectrum_in_band(np.random.default_rng(5).normal(size=3 * 2 * OSR + 2), 1.0, OSR)[1] == 3


# SAMPLES FROM A RUN
def test_per_cycle_picks_one_time_in_each_period():
    times = np.arange(0, 40) * 0.25
    values = np.arange(40.0)
    assert list(noise.per_cycle(times, values, 1.0, 0.25, skip=1)) == [5.0, 9.0, 13.0, 17.0, 21.0, 25.0, 29.0,
                                                                      33.0, 37.0]


def test_per_cycle_starts_in_the_first_period():
    times = np.arange(0, 40) * 0.25
    values = np.arange(40.0)
    picked = list(noise.per_cycle(times, values, 1.0, 0.25))
    assert picked[0] == 1.0
    assert picked == [1.0, 5.0, 9.0, 13.0, 17.0, 21.0, 25.0, 29.0, 33.0, 37.0]


def test_per_cycle_refuses_a_grid_without_the_time():
    times = np.arange(0, 40) * 0.3
    with pytest.raises(noise.NoiseError, match="does not hold"):
        noise.per_cycle(times, times, 1.0, 0.25)


def test_per_cycle_refuses_a_falling_grid():
    with pytest.raises(noise.NoiseError, match="rising"):
        noise.per_cycle(np.array([1.0, 0.5, 0.0]), np.zeros(3), 1.0, 0.25)


def table(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    return path


def test_read_table_by_column_name(tmp_path):
    path = table(tmp_path, " time charge output\n 0 1e-15 0.1\n 1e-7 2e-15 0.2\n")
    columns = noise.read_table(path, "noise_se", tmp_path)
    assert list(columns) == ["time", "charge", "output"]
    assert list(columns["output"]) == [0.1, 0.2]


@pytest.mark.parametrize("text, message", [
    ("", "holds no samples"),
    (" time charge\n", "holds no samples"),
    (" time charge\n 0 1\n 1e-7 x\n", "not numbers"),
    (" time charge\n 0 1\n 1e-7 nan\n", "NaN"),
    (" time charge\n 0 1\n 1e-7\n", "unequal length"),
])
def test_read_table_refuses_a_bad_file(tmp_path, text, message):
    path = table(tmp_path, text)
    with pytest.raises(noise.NoiseError, match=message) as caught:
        noise.read_table(path, "noise_se", tmp_path)
    assert "noise_se" in str(caught.value) and str(tmp_path) in str(caught.value)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(noise.NoiseError, match="wrote no noise.txt"):
        noise.read_table(tmp_path / "noise.txt", "noise_se", tmp_path)
