import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import kowsar_logic_power as logic  # noqa: E402
from kowsar_measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 0.5e-9
PERIOD = logic.PERIOD


def running_table(done_pulses=3):
    """A controller that converts CODES.

    It draws 2 uW before its first done edge, 30 uW up to the second, 10 uW up
    to the third and 50 uW after, so two conversions from the first done edge
    average 20 uW and any other window misses.
    """
    count = int(logic.conversion_start(logic.CONVERSIONS) / STEP) + 1
    table = {name: [] for name in ["time"] + logic.NAMES}
    energy = 0.0
    for index in range(count):
        now = index * STEP
        if index:
            edges = sum(now > logic.done_time(pulse) for pulse in range(3))
            energy += [2e-6, 30e-6, 10e-6, 50e-6][edges] * STEP
        table["time"].append(now)
        table["energy"].append(energy)

        conversion = int((now - logic.conversion_start(0)) // (12 * PERIOD))
        offset = now - logic.conversion_start(0) - conversion * 12 * PERIOD
        valid = 0 <= conversion < done_pulses
        table["v(done)"].append(VDD if valid and 11 * PERIOD < offset < 12 * PERIOD else 0.0)

        code = 0
        if conversion >= 0 and offset > 11 * PERIOD:
            code = logic.CODES[min(conversion, len(logic.CODES) - 1)]
        elif conversion >= 1:
            code = logic.CODES[min(conversion - 1, len(logic.CODES) - 1)]
        for bit in range(8):
            table[f"v(code{bit})"].append(VDD if code >> bit & 1 else 0.0)
            trial = (9 - bit) * PERIOD
            high = conversion >= 0 and trial < offset < 11 * PERIOD
            table[f"v(dac{bit})"].append(VDD if high else 0.0)
    return table


def quiet_table(power=10e-6):
    count = int(logic.conversion_start(logic.CONVERSIONS) / STEP) + 1
    time = [index * STEP for index in range(count)]
    table = {"time": time, "energy": [power * now for now in time]}
    for name in logic.NAMES[:-1]:
        table[name] = [0.0] * count
    return table


def write_table(path, table):
    names = list(table)
    rows = [" ".join(names)]
    rows += [" ".join(f"{table[name][index]:.9e}" for name in names)
             for index in range(len(table["time"]))]
    path.write_text("\n".join(rows) + "\n")


def test_power_over_two_conversions():
    power = logic.window_power(running_table(), VDD, "run")
    assert power == pytest.approx(20e-6, rel=1e-3)


def test_window_is_24_periods_from_first_done():
    table = running_table()
    time = table["time"]
    start, stop = logic.done_time(0), logic.done_time(2)
    assert stop - start == pytest.approx(24 * PERIOD)
    assert (start, stop) == (logic.done_time(0), logic.done_time(logic.WINDOW_CONVERSIONS))
    assert time[-1] > stop + PERIOD / 4


def test_power_down_window():
    assert logic.window_power(quiet_table(), VDD, "down") == pytest.approx(10e-6, rel=1e-6)


def test_no_done_pulse_fails():
    with pytest.raises(MeasureError):
        logic.window_power(running_table(done_pulses=0), VDD, "run")


def test_two_done_pulses_fail():
    with pytest.raises(MeasureError):
        logic.window_power(running_table(done_pulses=2), VDD, "run")


def test_quiet_controller_fails_when_running():
    with pytest.raises(MeasureError):
        logic.window_power(quiet_table(), VDD, "run")


def test_stuck_dac_bit_fails():
    table = running_table()
    table["v(dac3)"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError):
        logic.window_power(table, VDD, "run")


def test_wrong_code_fails():
    table = running_table()
    table["v(code0)"] = [VDD] * len(table["time"])
    with pytest.raises(MeasureError):
        logic.window_power(table, VDD, "run")


def test_done_with_pd_high_fails():
    with pytest.raises(MeasureError):
        logic.window_power(running_table(), VDD, "down")


def test_decisions_spell_codes():
    text = logic.decision_source(VDD)
    values = [float(field) for field in text[len("pwl("):-1].split()]
    points = list(zip(values[::2], values[1::2]))

    def level(at):
        return [value for moment, value in points if moment <= at][-1]

    for index, code in enumerate(logic.CODES):
        read = 0
        for trial in range(8):
            sampled = logic.conversion_start(index) + (3 + trial) * PERIOD
            # dec is the inverter's output
            read = read << 1 | (level(sampled) < VDD / 2)
        assert read == code


def test_table_round_trip(tmp_path):
    path = tmp_path / "logic_run.txt"
    write_table(path, running_table())
    assert logic.read_result(path, VDD, "run") == pytest.approx(20e-6, rel=1e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic.read_result(tmp_path / "logic_run.txt", VDD, "run")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "logic_run.txt"
    write_table(path, running_table())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        logic.read_result(path, VDD, "run")


def test_missing_column_fails(tmp_path):
    table = running_table()
    del table["energy"]
    path = tmp_path / "logic_run.txt"
    write_table(path, table)
    with pytest.raises(MeasureError):
        logic.read_result(path, VDD, "run")


def test_truncated_table_fails(tmp_path):
    table = {name: values[:len(values) // 2] for name, values in running_table().items()}
    path = tmp_path / "logic_run.txt"
    write_table(path, table)
    with pytest.raises(MeasureError):
        logic.read_result(path, VDD, "run")
