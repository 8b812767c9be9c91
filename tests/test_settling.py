import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from deltae import settling  # noqa: E402
from deltae.settling import SettlingError  # noqa: E402

PERIOD = settling.PERIOD


def sampled(function, stop, step=2e-12):
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    return time, function(time)


def test_period_means_take_out_the_carrier():
    stop = 20 * PERIOD
    time, wave = sampled(lambda t: 0.9 + 0.05 * t / stop + 0.6 * np.sin(2 * math.pi * 2.44e9 * t), stop)
    centres, means = settling.period_means(time, wave, stop)
    assert len(means) == 20
    assert means == pytest.approx(0.9 + 0.05 * centres / stop, abs=1e-6)


def test_period_power_of_a_known_sine():
    stop = 10 * PERIOD
    # 0.5 V peak into 50 ohm is 2.5 mW; its 2nd harmonic does not count
    time, wave = sampled(lambda t: 0.5 * np.cos(2 * math.pi * 2.44e9 * t + 0.3)
                         + 0.2 * np.sin(4 * math.pi * 2.44e9 * t), stop)
    _, powers = settling.period_power_mw(time, wave, stop)
    assert powers == pytest.approx(2.5, rel=1e-3)
    _, halved = settling.period_power_mw(time, wave / math.sqrt(2), stop)
    assert halved == pytest.approx(1.25, rel=1e-3)


@pytest.mark.parametrize("tau, step", [(12e-9, -0.06), (40e-9, 0.02)])
def test_time_constant_of_a_known_exponential(tau, step):
    times = np.arange(200) * PERIOD + PERIOD / 2
    values = 1.0 + step * np.exp(-(times - times[times >= 15e-9][0]) / tau)
    fitted, final, fitted_step = settling.fit_time_constant(times, values)
    assert fitted == pytest.approx(tau, rel=0.01)
    assert final == pytest.approx(1.0, abs=1e-5)
    assert fitted_step == pytest.approx(step, rel=0.01)


def test_a_flat_wave_has_no_time_constant():
    # a straight ramp is an exponential of endless time constant
    times = np.arange(200) * PERIOD
    with pytest.raises(SettlingError, match="edge of its grid"):
        settling.fit_time_constant(times, 1 + times / 1e-6)
    with pytest.raises(SettlingError, match="fewer than ten"):
        settling.fit_time_constant(times[:40], np.ones(40))


def test_turn_on_time_is_the_last_period_outside_the_band():
    times = np.arange(100) * PERIOD + PERIOD / 2
    powers = np.full(100, 2.0)
    powers[:30] = 1.0
    powers[41] = 2.0 * 10 ** (0.11 / 10)
    assert settling.turn_on_time(times, powers, 2.0) == pytest.approx(42 * PERIOD)
    # the same excursion below the band counts as well
    powers[41] = 2.0 * 10 ** (-0.11 / 10)
    assert settling.turn_on_time(times, powers, 2.0) == pytest.approx(42 * PERIOD)
    powers[41] = 2.0 * 10 ** (0.09 / 10)
    assert settling.turn_on_time(times, powers, 2.0) == pytest.approx(30 * PERIOD)
    powers[-1] = 1.0
    assert settling.turn_on_time(times, powers, 2.0) is None


def test_a_short_run_and_a_missing_file_fail(tmp_path):
    time, wave = sampled(lambda t: np.sin(2 * math.pi * 2.44e9 * t), 5 * PERIOD)
    with pytest.raises(SettlingError, match="short of 10 periods"):
        settling.period_means(time, wave, 10 * PERIOD)
    with pytest.raises(SettlingError, match="wrote no"):
        settling.read_columns(tmp_path / "none.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-12 x\n")
    with pytest.raises(SettlingError, match="garbled.txt"):
        settling.read_columns(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n1e-12 2\n")
    with pytest.raises(SettlingError, match="3 columns"):
        settling.read_columns(short, 2)
