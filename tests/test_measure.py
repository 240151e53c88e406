import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from kowsar_measure import (  # noqa: E402
    MeasureError, average_power, code_distance, code_failures, compare_study, hold_cycles,
    ideal_code, landing_conversion,
    mean_code_error, read_printed, read_study, read_table, read_usage, recovery_failures,
    rising_edges, sample_codes, zero_error_pct)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8


def conversion_record(codes, period=500e-9, step=1e-9):
    """done pulses 40 ns wide every period, code bits valid from each done edge."""
    time, done = [], []
    bits = [[] for _ in range(8)]
    count = int(len(codes) * period / step) + 1
    for index in range(count):
        now = index * step
        slot = int(now // period)
        offset = now - slot * period
        time.append(now)
        high = 400e-9 <= offset < 440e-9 and slot < len(codes)
        done.append(VDD if high else 0.0)
        current = codes[slot] if offset >= 400e-9 and slot < len(codes) else (codes[slot - 1] if slot else 0)
        for weight in range(8):
            bits[weight].append(VDD if current >> weight & 1 else 0.0)
    return time, done, bits


def test_codes_read_at_each_done():
    codes = [5, 200, 128, 1, 254]
    time, done, bits = conversion_record(codes)
    assert sample_codes(time, done, bits, VDD, 20e-9) == codes


def test_falling_edges_are_not_done_edges():
    time = [0, 1, 2, 3, 4, 5]
    assert rising_edges(time, [0, 1, 1, 0, 0, 1], 0.5) == pytest.approx([0.5, 4.5])
    assert rising_edges(time, [1, 0, 0, 1, 1, 0], 0.5) == pytest.approx([2.5])


def test_unresolved_bit_fails():
    time, done, bits = conversion_record([7])
    bits[1] = [0.5 * VDD] * len(time)
    with pytest.raises(MeasureError):
        sample_codes(time, done, bits, VDD, 20e-9)


def test_mean_skips_warmup_and_keeps_sign():
    codes = [0, 255] + [12, 13] * 8
    mean, error = mean_code_error(codes, -0.45)
    assert mean == pytest.approx(12.5)
    assert error == pytest.approx(-0.3)
    mean, error = mean_code_error([255, 0] + [244, 243] * 8, 0.45)
    assert error == pytest.approx(0.3)


def test_ideal_code_ends():
    assert ideal_code(-0.45) == pytest.approx(12.8)
    assert ideal_code(0.0) == 128
    assert ideal_code(0.45) == pytest.approx(243.2)


def test_too_few_codes_fail():
    with pytest.raises(MeasureError):
        mean_code_error([128] * 17, 0.0)


def test_power_from_energy():
    time = [i * 1e-9 for i in range(1001)]
    energy = [1e-3 * t if t < 500e-9 else 0.5e-9 + 3e-3 * (t - 500e-9) for t in time]
    assert average_power(time, energy, 100e-9, 400e-9) == pytest.approx(1e-3)
    assert average_power(time, energy, 600e-9, 900e-9) == pytest.approx(3e-3)
    assert average_power(time, energy, 400e-9, 600e-9) == pytest.approx(2e-3)


def test_power_window_must_be_ordered_and_inside():
    time, energy = [0.0, 1.0], [0.0, 1.0]
    with pytest.raises(MeasureError):
        average_power(time, energy, 0.8, 0.2)
    with pytest.raises(MeasureError):
        average_power(time, energy, 0.0, 2.0)


def test_table_reads_known_file():
    table = read_table(CASES / "wrdata_good.txt", ["v(done)", "energy"])
    assert table["v(done)"] == [0.0, 1.8, 0.0]
    assert table["energy"][2] == pytest.approx(3e-12)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_empty.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["v(done)", "energy"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "wrdata_good.txt", ["v(code7)"])


def test_recovery_counts_each_miss():
    levels = [0.0, 0.5, 0.5, 0.0, 0.0, -0.5, 0.0]
    assert recovery_failures([128, 255, 255, 129, 127, 0, 126], levels, 3) == 0
    # stuck at 255 after the input returns, then a missed end code
    assert recovery_failures([128, 255, 255, 255, 255, 3, 126], levels, 3) == 3
    # a recovery that undershoots counts the same as one that overshoots
    assert recovery_failures([128, 255, 255, 124, 132, 0, 128], levels, 3) == 2


def test_recovery_ignores_codes_before_the_first_overrange():
    levels = [0.0, 0.0, 0.5, 0.0]
    assert recovery_failures([90, 160, 255, 128], levels, 3) == 0


def test_recovery_needs_every_code_and_an_overrange():
    with pytest.raises(MeasureError):
        recovery_failures([128, 255], [0.0, 0.5, 0.0], 3)
    with pytest.raises(MeasureError):
        recovery_failures([128, 128], [0.0, 0.0], 3)


def test_code_failures_count_both_sides():
    # ideal 243.2 at +0.45, tolerance 2
    assert code_failures([243, 244, 242], 0.45, 2, 3) == 0
    assert code_failures([246, 240, 243], 0.45, 2, 3) == 2
    assert code_failures([240, 246, 243], 0.45, 2, 3) == 2
    # at -0.45 the ideal is 12.8, so 243 is far off
    assert code_failures([243, 13, 12], -0.45, 2, 3) == 1


def test_code_distance_is_the_worst_code_on_either_side():
    # ideal 243.2 at +0.45: 241 is 2.2 below, 245 is 1.8 above
    assert code_distance([243, 241, 245], 0.45) == pytest.approx(2.2)
    assert code_distance([245, 241, 243], 0.45) == pytest.approx(2.2)
    assert code_distance([128, 130, 127], 0.0) == pytest.approx(2.0)
    assert code_distance([0, 128], 0.0) == pytest.approx(128.0)


def test_code_distance_needs_a_code():
    with pytest.raises(MeasureError):
        code_distance([], 0.0)


def test_hold_read_from_the_rtl(tmp_path):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module m #(\n  parameter int HOLD_CYCLES = 36\n) ();\nendmodule\n")
    assert hold_cycles(rtl) == 36
    assert hold_cycles(pathlib.Path(__file__).resolve().parent.parent / "rtl/kowsar_ctrl.sv") >= 20


@pytest.mark.parametrize("text", [
    "module m ();\nendmodule\n",
    "parameter int HOLD_CYCLES = 24\nparameter int HOLD_CYCLES = 36\n",
    "parameter int HOLD_CYCLES = many\n",
])
def test_bad_hold_fails(tmp_path, text):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text(text)
    with pytest.raises(MeasureError):
        hold_cycles(rtl)


def test_code_failures_need_every_code():
    with pytest.raises(MeasureError):
        code_failures([243, 243], 0.45, 2, 3)


def test_landing_counts_from_one():
    # 131 is the last code within 3 of 128, 132 the first outside
    assert landing_conversion([0, 255, 132, 124, 131, 128], 0.0, 3, 6) == 5
    assert landing_conversion([128, 0, 0], 0.0, 3, 3) == 1
    # at -0.25 the ideal is 64, so a flipped sign would take 192 first
    assert landing_conversion([192, 70, 66, 64], -0.25, 3, 4) == 3


def test_landing_looks_at_count_codes_only():
    assert landing_conversion([255] * 8 + [128], 0.0, 3, 8) == 9
    assert landing_conversion([0, 255, 140, 116, 200, 60, 255, 0], 0.0, 3, 8) == 9


def test_landing_needs_every_code():
    with pytest.raises(MeasureError):
        landing_conversion([128] * 7, 0.0, 3, 8)
    with pytest.raises(MeasureError):
        landing_conversion([], 0.0, 3, 8)


IMPULSE = ["res_zero", "top_zero", "res_pulse", "top_pulse"]


def test_printed_values_read_from_a_run_log():
    values = read_printed(CASES / "impulse_good.log", IMPULSE)
    assert values["res_zero"] == pytest.approx(-4.839183e-05)
    assert values["top_pulse"] == pytest.approx(1.809019e-02)


@pytest.mark.parametrize("name", ["impulse_missing.log", "impulse_nan.log", "impulse_garbled.log"])
def test_bad_run_logs_fail(name):
    with pytest.raises(MeasureError):
        read_printed(CASES / name, IMPULSE)


def test_zero_is_the_slope_between_the_readings():
    values = {"res_zero": 0.002, "top_zero": 0.003, "res_pulse": 0.022, "top_pulse": 0.0218}
    measured, error = zero_error_pct(values, 0.94)
    assert measured == pytest.approx(0.94)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_zero_error_is_a_magnitude_on_both_sides():
    low = {"res_zero": 0.0, "top_zero": 0.0, "res_pulse": 0.02, "top_pulse": 0.014}
    high = {"res_zero": 0.0, "top_zero": 0.0, "res_pulse": 0.02, "top_pulse": 0.026}
    assert zero_error_pct(low, 1.0)[1] == pytest.approx(30.0)
    assert zero_error_pct(high, 1.0)[1] == pytest.approx(30.0)
    # a zero of 0.70 against 0.941 is a 26% error, never a negative one
    small = {"res_zero": 0.0, "top_zero": 0.0, "res_pulse": 0.02, "top_pulse": 0.014}
    assert zero_error_pct(small, 0.941)[1] == pytest.approx(25.61, abs=0.01)


def test_zero_needs_a_residue_step():
    flat = {"res_zero": 0.001, "top_zero": 0.001, "res_pulse": 0.0012, "top_pulse": 0.0011}
    with pytest.raises(MeasureError):
        zero_error_pct(flat, 0.94)


def test_usage_read_from_a_run_log():
    assert read_usage(CASES / "usage_good.log") == (18178, 399.25)


@pytest.mark.parametrize("name", ["usage_missing.log", "usage_garbled.log", "no_such.log"])
def test_bad_usage_logs_fail(name):
    with pytest.raises((MeasureError, OSError)):
        read_usage(CASES / name)


def test_study_read_from_a_run_log():
    run = read_study(CASES / "study_good.log")
    assert run["codes"] == [243, 244, 243, 243]
    assert run["residue_lsb"] == [0.1, -0.2, 0.3, -0.4]
    assert run["common_mode_mv"][1] == 915.0
    assert run["transient_timepoints"] == 31196
    assert run["processor_s"] == 612.3


@pytest.mark.parametrize("name", ["study_garbled.log", "study_missing.log", "study_short.log"])
def test_bad_study_logs_fail(name):
    with pytest.raises(MeasureError):
        read_study(CASES / name)


def study(codes, residues, common):
    return {"codes": codes, "residue_lsb": residues, "common_mode_mv": common}


def test_study_compare_known_answer():
    reference = study([10, 11, 12], [0.10, 0.20, 0.30], [930.0, 915.0, 915.0])
    trial = study([10, 11, 12], [0.12, 0.15, 0.31], [931.5, 915.3, 914.9])
    result = compare_study(reference, trial, 1)
    assert result["first_differing_code"] is None
    assert result["residue_lsb"] == pytest.approx(0.05)
    assert result["residue_conversion"] == 1
    assert result["common_mode_mv"] == pytest.approx(0.3)
    assert result["common_mode_conversion"] == 1
    assert result["first_common_mode_mv"] == pytest.approx(1.5)


def test_study_compare_is_a_magnitude_in_both_orders():
    low = study([10, 11, 12], [0.0, 0.0, 0.0], [915.0, 915.0, 915.0])
    high = study([10, 11, 12], [0.03, 0.01, 0.02], [915.0, 915.2, 915.6])
    for reference, trial in ((low, high), (high, low)):
        result = compare_study(reference, trial, 0)
        assert result["residue_lsb"] == pytest.approx(0.03)
        assert result["residue_conversion"] == 0
        assert result["common_mode_mv"] == pytest.approx(0.6)
        assert result["common_mode_conversion"] == 2


def test_study_residues_stop_at_the_first_differing_code():
    reference = study([10, 11, 12, 13], [0.0, 0.01, 0.5, 0.0], [915.0] * 4)
    trial = study([10, 11, 13, 13], [0.0, 0.02, -0.5, 0.9], [915.0] * 4)
    result = compare_study(reference, trial, 0)
    assert result["first_differing_code"] == 2
    assert result["residue_lsb"] == pytest.approx(0.01)
    assert result["residue_conversion"] == 1


def test_study_compare_needs_equal_runs():
    reference = study([10, 11], [0.0, 0.0], [915.0, 915.0])
    with pytest.raises(MeasureError):
        compare_study(reference, study([10], [0.0], [915.0]), 0)
    with pytest.raises(MeasureError):
        compare_study(reference, reference, 2)
