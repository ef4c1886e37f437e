import numpy as np
import pytest

from dolmen import measure
from dolmen.measure import MeasurementError
from dolmen.spice import SimulationError, read_columns, read_table

WINDOW = 100e-9


def two_tones(wanted=0.05, third=0.003, offset=0.01, step=10e-12):
    time = np.arange(0, 200e-9 + step / 2, step)
    values = (offset + wanted * np.sin(2 * np.pi * 20e6 * time + 0.3)
              + third * np.cos(2 * np.pi * 30e6 * time - 1.1))
    return time, values


def test_tone_amplitude_of_each_bin():
    time, values = two_tones()
    assert measure.tone(time, values, 20e6, 100e-9, WINDOW) == pytest.approx(0.05, rel=1e-3)
    assert measure.tone(time, values, 30e6, 100e-9, WINDOW) == pytest.approx(0.003, rel=1e-3)


def test_tone_ignores_offset_and_neighbour():
    time, values = two_tones(wanted=0.0, third=0.0, offset=0.5)
    assert measure.tone(time, values, 20e6, 100e-9, WINDOW) < 1e-6


def test_tone_rejects_a_frequency_off_the_bins():
    time, values = two_tones()
    with pytest.raises(MeasurementError):
        measure.tone(time, values, 25e6, 100e-9, WINDOW)


def test_tone_rejects_a_window_outside_the_record():
    time, values = two_tones()
    with pytest.raises(MeasurementError):
        measure.tone(time, values, 20e6, 150e-9, WINDOW)


def test_tone_rejects_nan():
    time, values = two_tones()
    values[500] = np.nan
    with pytest.raises(MeasurementError):
        measure.tone(time, values, 20e6, 100e-9, WINDOW)


def test_rf_tone_on_a_fine_grid():
    step = 2e-12
    time = np.arange(0, 101e-9, step)
    values = 0.002 * np.sin(2 * np.pi * 1.02e9 * time) + 0.004 * np.sin(2 * np.pi * 3.03e9 * time)
    assert measure.tone(time, values, 1.02e9, 0, WINDOW, points=20000) == pytest.approx(0.002, rel=2e-3)
    assert measure.tone(time, values, 3.03e9, 0, WINDOW, points=20000) == pytest.approx(0.004, rel=5e-3)


def test_hrr3_refers_the_third_to_the_wanted_if():
    # 0.1 V wanted, 0.005 V third, equal inputs: 26.02 dB before referral;
    # the TIA is 2 dB lower at 30 MHz, so the third is 2 dB larger at 20 MHz
    tia_wanted, tia_third = 1.0, 10 ** (-2 / 20)
    hrr3 = measure.hrr3_db(0.1, 0.005, 1e-3, 1e-3, tia_wanted, tia_third)
    assert hrr3 == pytest.approx(20 * np.log10(20) - 2, abs=1e-9)


def test_hrr3_sign_and_scale():
    assert measure.hrr3_db(0.1, 0.01, 1, 1, 1, 1) == pytest.approx(20, abs=1e-9)
    assert measure.hrr3_db(0.01, 0.1, 1, 1, 1, 1) == pytest.approx(-20, abs=1e-9)
    assert measure.hrr3_db(0.1, 0.01, 1, 2, 1, 1) == pytest.approx(20 + 6.0206, abs=1e-3)


def test_conversion_gain():
    assert measure.conversion_gain_db(0.02, 0.002) == pytest.approx(20, abs=1e-9)
    with pytest.raises(MeasurementError):
        measure.conversion_gain_db(0.0, 0.002)


def test_average_power():
    time = np.linspace(0, 200e-9, 2001)
    current = 10e-3 + 1e-3 * np.sin(2 * np.pi * 20e6 * time)
    assert measure.average_power_mw(time, current, 1.2, 100e-9, 200e-9) == pytest.approx(12.0, rel=1e-4)


def test_code_from_bits():
    vdd = 1.2
    assert measure.code_from_bits([vdd, 0, 0, 0, 0, vdd], vdd) == 33
    assert measure.code_from_bits([0, 0, 0, 0, 0, vdd], vdd) == 32
    assert measure.code_from_bits([vdd, vdd, vdd, vdd, vdd, 0], vdd) == 31
    with pytest.raises(MeasurementError):
        measure.code_from_bits([vdd, 0.6, 0, 0, 0, 0], vdd)
    with pytest.raises(MeasurementError):
        measure.code_from_bits([vdd, 0, 0], vdd)


def test_least_and_worst_in_both_orders():
    assert measure.least([3.0, 1.0, 2.0]) == 1
    assert measure.least([1.0, 3.0, 2.0]) == 0
    assert measure.worst([2.5, 3.1], "max") == 3.1
    assert measure.worst([3.1, 2.5], "max") == 3.1
    assert measure.worst([2.5, 3.1], "min") == 2.5
    assert measure.worst([3.1, 2.5], "min") == 2.5
    with pytest.raises(MeasurementError):
        measure.worst([], "max")
    with pytest.raises(MeasurementError):
        measure.worst([1.0], "typical")


def test_read_table(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    x, y = read_table(path, 2)
    assert list(x) == [0, 1e-9]
    assert y[1, 1] == 4


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 0 nan\n", "0 1 0 two\n"])
def test_read_table_rejects_garbled_data(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_table(path, 2)


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", 2)


def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    time, column = read_columns(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(column["b"]) == [2, 4]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1 2\n", "time v(a) v(b)\n0 1 2\n", "time v(a) v(b)\n0 1 x\n1 2 3\n"])
def test_read_columns_rejects_garbled_data(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_columns(path, ["a", "b"])


def test_first_rise_finds_the_first_crossing_only():
    time = np.arange(10) * 1e-9
    wave = np.array([0, 0, 0.2, 0.9, 1.0, 0.1, 0.0, 1.0, 1.0, 1.0])
    assert measure.first_rise(time, wave, 0.5) == pytest.approx(3e-9)
    assert measure.first_rise(time, wave, 0.15) == pytest.approx(2e-9)


def test_first_rise_of_a_wave_that_stays_low_fails():
    time = np.arange(10) * 1e-9
    with pytest.raises(MeasurementError):
        measure.first_rise(time, np.zeros(10), 0.5)
    with pytest.raises(MeasurementError):
        measure.first_rise(time, np.zeros(9), 0.5)
    with pytest.raises(MeasurementError):
        measure.first_rise(time, np.full(10, np.nan), 0.5)
