import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def run(bench, folder, capsys):
    code = measure.main([bench, str(folder)])
    out = capsys.readouterr()
    return code, measure.read_values(out.out), out.err


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


# reading

def test_read_values_takes_meas_lines():
    values = measure.read_values("held1               =  1.200000e-01\nno number here\ng = 4.0\n")
    assert values == {"held1": 0.12, "g": 4.0}


def test_garbled_value_is_not_a_number(tmp_path, capsys):
    folder = write_log(tmp_path, "gain_ideal = 8\nvid_v = 0.03\nheld1 = failed\n")
    code, _, err = run("whole", folder, capsys)
    assert code == 1 and "no number for held1" in err


def test_missing_log_fails(tmp_path, capsys):
    code, _, err = run("whole", tmp_path / "none", capsys)
    assert code == 1 and "missing" in err


def test_gap_in_samples_fails():
    with pytest.raises(measure.MeasureError):
        measure.series({"held1": 1.0, "held3": 1.0}, "held")


def test_unknown_bench_is_refused(capsys):
    assert measure.main(["nokit"]) == 2


# function

def test_good_samples_counts_within_16_mv():
    assert measure.good_samples([0.240, 0.255, 0.2561, 0.224, 0.2239], 0.240) == 3


def test_function_log_case(capsys):
    code, values, _ = run("whole", CASES / "whole_typical", capsys)
    assert code == 0 and values["good_samples"] == 3
    assert values["sample6_mv"] == pytest.approx(-239.8)


def test_sign_swap_fails_function():
    assert measure.good_samples([-0.240] * 6, 0.240) == 0


def test_codes_need_an_ideal_per_sample(tmp_path, capsys):
    folder = write_log(tmp_path, "held1 = 0.03\nheld2 = 0.06\nideal1 = 0.03\n")
    code, _, err = run("whole_codes", folder, capsys)
    assert code == 1 and "ideal value" in err


# gain

def test_gain_error_known_answer():
    # 3% low on both signs, offset 5 mV cancels against the zero-input samples
    vid, gain = 0.05, 8
    positive = [0.005 + 0.97 * 0.4] * 2
    negative = [0.005 - 0.97 * 0.4] * 2
    assert measure.gain_error_pct(positive, negative, [0.005] * 2, vid, gain) == pytest.approx(3.0)


def test_gain_error_is_a_magnitude_in_both_orders():
    vid, gain = 0.05, 8
    low_positive = measure.gain_error_pct([0.97 * 0.4], [-0.99 * 0.4], [0.0], vid, gain)
    low_negative = measure.gain_error_pct([0.99 * 0.4], [-0.97 * 0.4], [0.0], vid, gain)
    high = measure.gain_error_pct([1.02 * 0.4], [-1.01 * 0.4], [0.0], vid, gain)
    assert low_positive == pytest.approx(3.0) and low_negative == pytest.approx(3.0) and high == pytest.approx(2.0)


def test_gain_factor_two_and_sign_swap_show():
    vid = 0.05
    assert measure.gain_error_pct([0.2], [-0.2], [0.0], vid, 8) == pytest.approx(50.0)
    assert measure.gain_error_pct([-0.4], [0.4], [0.0], vid, 8) == pytest.approx(200.0)


def test_gain_needs_every_kind_of_sample():
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct([0.4], [], [0.0], 0.05, 8)


# settling

def test_settle_picks_the_worst_step_in_both_orders():
    assert measure.settle_error_pct([0.3992, -0.3996], [0.4, -0.4]) == pytest.approx(0.2)
    assert measure.settle_error_pct([0.3996, -0.3992], [0.4, -0.4]) == pytest.approx(0.2)


def test_settle_error_overshoot_counts():
    assert measure.settle_error_pct([0.4012], [0.4]) == pytest.approx(0.3)


def test_settle_needs_pairs():
    with pytest.raises(measure.MeasureError):
        measure.settle_error_pct([0.4, 0.3], [0.4])


# offset

def test_offset_keeps_its_sign():
    assert measure.offset_mv([0.008, 0.010], 8) == pytest.approx(1.125)
    assert measure.offset_mv([-0.016, -0.016], 8) == pytest.approx(-2.0)


# wake

def test_ready_time_known_answer():
    times = [1.1e-6 + n * 0.5e-6 for n in range(6)]
    held = [0.30, 0.390, 0.3985, 0.4001, 0.3999, 0.4000]
    assert measure.ready_time(times, held, 0.0) == pytest.approx(2.1e-6)


def test_ready_time_late_excursion_counts():
    times = [1.1e-6 + n * 0.5e-6 for n in range(6)]
    held = [0.400, 0.400, 0.395, 0.400, 0.400, 0.400]
    assert measure.ready_time(times, held, 0.1e-6) == pytest.approx(2.6e-6 - 0.1e-6)


def test_ready_time_still_drifting_fails():
    # a drift shrinking by 0.85 a frame, still moving 0.16 mV a frame after eight samples: 0.9 mV to come
    held = [0.3884 + 2.8e-3 * 0.85 ** n for n in range(8)]
    times = [1.1e-6 + n * 0.5e-6 for n in range(8)]
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.ready_time(times, held, 0.0)


def test_ready_time_waits_for_a_drift_to_settle():
    # the same drift over 24 samples: 4.5 mV off at the first sample, 3.8 mV at the second
    held = [0.3884 + 4.6e-3 * 0.85 ** n for n in range(24)]
    times = [1.1e-6 + n * 0.5e-6 for n in range(24)]
    assert measure.ready_time(times, held, 0.0) == pytest.approx(1.6e-6)


def test_settling_tail_known_answer_both_signs():
    assert measure.settling_tail([1.0, 0.5, 0.25]) == pytest.approx(-0.25)
    assert measure.settling_tail([0.0, 0.5, 0.75]) == pytest.approx(0.25)
    assert measure.settling_tail([0.0, 0.1, 0.3]) == math.inf
    assert measure.settling_tail([0.2, 0.4, 0.4]) == 0.0
    # steps within the floor are settled whatever their ratio, and a floor does not hide a larger step
    assert measure.settling_tail([0.3943, 0.3943 - 0.3e-6, 0.3943 - 0.6e-6], floor=20e-6) == 0.0
    assert measure.settling_tail([0.3943, 0.3943 - 30e-6, 0.3943 - 60e-6], floor=20e-6) == math.inf
    # ringing: steps of +0.4 then -0.2 leave +0.2/3 to come
    assert measure.settling_tail([0.0, 0.4, 0.2]) == pytest.approx(0.2 / 3)


def test_settled_value_adds_the_remainder_and_refuses_a_drift():
    assert measure.settled_value([0.3900, 0.3896, 0.3894]) == pytest.approx(0.3892)
    assert measure.settled_value([0.3880, 0.3884, 0.3886]) == pytest.approx(0.3888)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_value([0.3900, 0.3890, 0.3885])


def test_ready_time_judges_against_the_settled_value():
    # 3.9 mV off the last sample but 4.1 mV off the settled value, which lies 0.2 mV beyond it
    held = [0.3933, 0.3900, 0.3896, 0.3894]
    times = [1.1e-6 + n * 0.5e-6 for n in range(4)]
    assert measure.ready_time(times, held, 0.0) == pytest.approx(1.6e-6)


def test_ready_time_unsettled_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.ready_time([1e-6, 2e-6, 3e-6, 4e-6], [0.1, 0.2, 0.3, 0.4], 0.0)


# power

def test_pd_current_is_a_magnitude(tmp_path, capsys):
    folder = write_log(tmp_path, "idd_avg = -1.25e-06\n")
    code, values, _ = run("pd", folder, capsys)
    assert code == 0 and values["idd_ua"] == pytest.approx(1.25)


def test_power_adds_ibias(tmp_path, capsys):
    folder = write_log(tmp_path, "p_supply = -2.0e-04\np_ibias = 5.0e-06\n")
    code, values, _ = run("power", folder, capsys)
    assert code == 0 and values["p_uw"] == pytest.approx(205.0)


# noise

def test_cds_noise_one_pole_known_answer():
    # one pole at fc: integral of 4 sin^2(pi f T) / (1 + (f/fc)^2) is pi fc (1 - exp(-2 pi fc T))
    density, corner, interval = 20e-9, 50e6, 260e-9
    frequencies = [10 ** (3 + n / 2000) for n in range(0, 14001)]
    densities = [density / math.sqrt(1 + (f / corner) ** 2) for f in frequencies]
    expected = density * math.sqrt(math.pi * corner * (1 - math.exp(-2 * math.pi * corner * interval)))
    assert measure.cds_noise(frequencies, densities, interval) == pytest.approx(expected, rel=0.01)


def test_cds_noise_removes_flicker_below_the_sampling_rate():
    frequencies = [10 ** (n / 100) for n in range(0, 301)]
    densities = [1e-6] * len(frequencies)
    assert measure.cds_noise(frequencies, densities, 260e-9) < 1e-6


def test_ktc_doubled_known_answer():
    value = measure.ktc_doubled(27.0, 3.72e-12, 3.2e-12)
    assert value == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 * 3.72e-12) / 3.2e-12)
    assert 50e-6 < value < 60e-6


NOISE_LOG = "gain_ideal = 8\ncds_interval = 2.6e-7\nc_total = 3.7e-12\nc_input = 3.2e-12\n"


def test_noise_known_answer(tmp_path, capsys, monkeypatch):
    # white 160 nV/rtHz at the output up to 100 MHz: CDS doubles it, so 160n * sqrt(2e8) / 8 at the input
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    folder = write_log(tmp_path, NOISE_LOG)
    rows = [f"{10 ** (3 + n / 1000)} {160e-9}" for n in range(5001)]
    (folder / "noise.txt").write_text("frequency onoise_spectrum\n" + "\n".join(rows) + "\n")
    code, values, err = run("noise", folder, capsys)
    assert code == 0, err
    assert values["vn_circuit_uvrms"] == pytest.approx(1e6 * 160e-9 * math.sqrt(2e8) / 8, rel=0.02)
    ktc = measure.ktc_doubled(27, 3.7e-12, 3.2e-12)
    assert values["vn_uvrms"] == pytest.approx(1e6 * math.hypot(160e-9 * math.sqrt(2e8) / 8, ktc), rel=0.02)


def test_noise_needs_the_temperature(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    folder = write_log(tmp_path, NOISE_LOG)
    (folder / "noise.txt").write_text("1e3 1e-8\n1e4 1e-8\n")
    code, _, err = run("noise", folder, capsys)
    assert code == 1 and "SIGNOFF_TEMP" in err


def test_noise_file_missing_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    folder = write_log(tmp_path, NOISE_LOG)
    code, _, err = run("noise", folder, capsys)
    assert code == 1 and "noise.txt is missing" in err


def test_noise_garbled_row_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise\n1e3 2e-8\n1e4 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "noise.txt", 2)


# loop gain

def two_pole(a0, p1, p2, frequencies):
    return [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in frequencies]


def test_phase_margin_two_pole_known_answer():
    frequencies = [10 ** (2 + n / 200) for n in range(0, 1601)]
    a0, p1, p2 = 1e4, 1e4, 100e6
    loop = two_pole(a0, p1, p2, frequencies)
    # crossing where a0 / (|1 + j f/p1| |1 + j f/p2|) = 1
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if a0 / abs((1 + 1j * middle / p1) * (1 + 1j * middle / p2)) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2))
    assert measure.phase_margin(frequencies, loop) == pytest.approx(expected, abs=0.2)
    assert measure.crossing(frequencies, loop)[0] == pytest.approx(low, rel=0.01)


def test_phase_margin_sees_a_right_half_plane_sign():
    frequencies = [10 ** (2 + n / 200) for n in range(0, 1601)]
    loop = [-value for value in two_pole(1e4, 1e4, 100e6, frequencies)]
    assert measure.phase_margin(frequencies, loop) < 0


def test_middlebrook_known_answer():
    # driver of gain -100 with 1 kOhm output resistance into a 10 kOhm load: T = 100 * 10/11
    gain, share = 100.0, 1e3 / 10e3
    tv = gain + share
    ti = (gain + 1) / share
    assert measure.middlebrook(tv, ti) == pytest.approx(gain / (1 + share))
    assert measure.middlebrook(ti, tv) == pytest.approx(gain / (1 + share))


def test_worst_margin_in_both_orders():
    assert measure.worst([40.0, 70.0]) == 40.0 and measure.worst([70.0, 40.0]) == 40.0


def test_stab_case_files(capsys):
    code, values, err = run("stab", CASES / "stab_two_pole", capsys)
    assert code == 0, err
    assert values["pm_dm_deg"] == pytest.approx(min(values["pm_dm_reset_deg"], values["pm_dm_amp_deg"]))
    assert values["pm_dm_reset_deg"] > values["pm_dm_amp_deg"]
    assert values["fc_dm_reset_mhz"] > values["fc_dm_amp_mhz"] > 0


def test_loop_never_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([1e3, 1e4, 1e5], [10 + 0j, 9 + 0j, 8 + 0j])


# start-up

def test_settling_time_known_answer():
    times = [n * 10e-9 for n in range(101)]
    currents = [10e-6 * (1 - math.exp(-max(0.0, t - 100e-9) / 50e-9)) for t in times]
    # exp(-t/50 ns) < 5% after 150 ns, first sample inside at 260 ns
    assert measure.settling_time(times, currents, 100e-9) == pytest.approx(150e-9, abs=10e-9)


def test_startup_picks_the_slowest_branch_in_both_orders(tmp_path, capsys):
    times = [n * 10e-9 for n in range(101)]
    fast = [5e-6 * (1 - math.exp(-t / 20e-9)) for t in times]
    slow = [2.5e-6 * (1 - math.exp(-t / 60e-9)) for t in times]
    for order in ((fast, slow), (slow, fast)):
        folder = write_log(tmp_path / str(len(order[0])) / str(id(order)), "t_release = 0\nbranches = 2\n")
        (folder / "branches.txt").write_text("".join(f"{t} {a} {b}\n" for t, a, b in zip(times, *order)))
        code, values, err = run("bias_start", folder, capsys)
        assert code == 0, err
        assert values["t_ready_ns"] == pytest.approx(60 * math.log(20), abs=10)


def test_startup_dead_branch_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling_time([0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 0.0)
