import numpy as np
import pytest

from waveform import MeasureError, crossing, integral, load, logic_level, peak, value_at, worst

VDD = 1.8


def ramp(start, stop, rise=True):
    time = np.linspace(0, 4e-9, 401)
    values = np.clip((time - start) / (stop - start), 0, 1) * VDD
    return time, values if rise else VDD - values


def test_rising_crossing_time():
    time, values = ramp(1e-9, 2e-9)
    assert crossing(time, values, VDD / 2, "rise") == pytest.approx(1.5e-9, abs=1e-12)


def test_crossing_direction_is_kept():
    time, values = ramp(1e-9, 2e-9, rise=False)
    assert crossing(time, values, VDD / 2, "rise") is None
    assert crossing(time, values, VDD / 2, "fall") == pytest.approx(1.5e-9, abs=1e-12)


def test_crossing_window():
    time, values = ramp(1e-9, 2e-9)
    assert crossing(time, values, VDD / 2, "rise", after=1.6e-9) is None
    assert crossing(time, values, VDD / 2, "rise", before=1.4e-9) is None


def test_quarter_level_crossing():
    time, values = ramp(1e-9, 3e-9)
    assert crossing(time, values, VDD / 4, "rise") == pytest.approx(1.5e-9, abs=1e-12)


def test_value_at_and_peak():
    time, values = ramp(1e-9, 2e-9)
    assert value_at(time, values, 1.25e-9) == pytest.approx(VDD / 4, rel=1e-6)
    assert peak(time, values, 0, 1.505e-9) == pytest.approx(VDD / 2, rel=2e-2)
    with pytest.raises(MeasureError):
        value_at(time, values, 5e-9)


def test_logic_levels():
    assert logic_level(0.1, VDD) == 0
    assert logic_level(1.7, VDD) == 1
    assert logic_level(0.9, VDD) is None


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_in_any_order(values):
    assert worst(values, "min") == 1.0
    assert worst(values, "max") == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([None], "min")


def test_load_reads_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a) v(b)\n0 0 1.8\n1e-9 1.8 0\n")
    waves = load(path)
    assert waves["v(b)"][0] == 1.8 and waves["v(a)"][1] == 1.8


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    "time v(a)\n0 0\n1e-9 garbled\n",
    "v(a) time\n0 0\n1 1\n",
    "time v(a) v(b)\n0 0\n1e-9 1\n",
    "time v(a)\n1e-9 0\n0 1\n",
    "time v(a)\n",
])
def test_load_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load(path)


def test_integral_of_a_constant_current():
    time = np.linspace(0, 20e-9, 2001)
    current = np.full_like(time, 1e-3)
    assert integral(time, current, 2e-9, 10e-9) == pytest.approx(8e-12, rel=1e-9)


def test_integral_keeps_the_sign_and_the_window():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where(time < 10e-9, -2e-3, 1e-3)
    assert integral(time, current, 5e-9, 15e-9) == pytest.approx(-5e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        integral(time, current, 15e-9, 25e-9)
