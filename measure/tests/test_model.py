# ============================================================================
# test_model.py       model parameters, readout and comparison
# ============================================================================

import numpy as np
import pytest

from measure import model
from measure.model import ModelError

VDD = 1.8
SHARED = 26e-15
SLOPE = -10e-15
LIT = 80e-12


def pixel_values(shared=SHARED, slope=SLOPE, pd_alone=10e-15):
    """Measures of the model_pixel bench for a node of known capacitance."""
    def after(drop):
        return (shared * drop + slope * drop * drop / 2) / LIT + 5e-6
    return {
        "supply_v": VDD, "dark_release_v": VDD + 0.012, "lit_release_v": VDD + 0.010,
        "lit_050_s": after(0.05), "lit_100_s": after(0.10), "lit_150_s": after(0.15),
        "dark_before_v": 1.812, "dark_after_v": 1.850, "lit_early_v": 1.600, "lit_before_v": 1.591,
        "lit_after_v": 1.620, "pd_alone_a_v": 1.3, "pd_alone_b_v": 1.3 - LIT * 4e-6 / pd_alone,
        "dark_held_v": 1.85, "dark_selected_v": 1.78, "dark_reset_v": 1.88,
        "lit_held_v": 1.62, "lit_selected_v": 1.545, "lit_reset_v": 1.88,
        "clip_a_v": -0.49, "clip_b_v": -0.492,
    }


def test_capacitance_fit_known_answer():
    found = model.pixel_parameters(pixel_values(), LIT)
    assert found["c_shared"] == pytest.approx(SHARED, rel=1e-9)
    assert found["c_slope"] == pytest.approx(SLOPE, rel=1e-6)
    assert found["c_fd"] == pytest.approx(SHARED - 10e-15, rel=1e-9)
    assert found["ped_release"] == pytest.approx(0.012)
    assert found["shutter"][0] == (pytest.approx(1.590), pytest.approx(0.030))
    assert found["shutter"][1] == (pytest.approx(1.812), pytest.approx(0.038))
    assert dict(found["kick"])[1.62] == pytest.approx(-0.075)
    assert found["v_clip"] == pytest.approx(-0.492)


def test_capacitance_twice_the_charge():
    doubled = model.pixel_parameters(pixel_values(2 * SHARED, 2 * SLOPE), LIT)
    assert doubled["c_shared"] == pytest.approx(2 * SHARED, rel=1e-9)


def test_pixel_that_never_fell_fails():
    values = pixel_values()
    values["lit_150_s"] = values["lit_050_s"]
    with pytest.raises(ModelError):
        model.pixel_parameters(values, LIT)


def test_photodiode_not_clipped_fails():
    values = pixel_values()
    values["clip_a_v"] = -0.3
    with pytest.raises(ModelError):
        model.pixel_parameters(values, LIT)


def test_drop_inverts_the_charge_and_goes_on_past_the_span():
    for drop in (0.0, 0.05, 0.15, 0.2):
        charge = SHARED * drop + SLOPE * drop * drop / 2
        assert model.shared_drop(charge, SHARED, SLOPE) == pytest.approx(drop, abs=1e-12)
    end = SHARED + SLOPE * model.FIT_SPAN
    charge = SHARED * 0.2 + SLOPE * 0.02 + end * 0.1
    assert model.shared_drop(charge, SHARED, SLOPE) == pytest.approx(0.3, rel=1e-9)
    assert model.shared_drop(1e-15, 1e-14, 0.0) == pytest.approx(0.1)


def test_measures_known_and_missing():
    log = "lit_100_s           =  4.928807e-05\nsupply_v = 1.8 at= 1e-05\nother = 3\n"
    assert model.measures(log, ["lit_100_s", "supply_v"]) == {"lit_100_s": 4.928807e-05, "supply_v": 1.8}
    with pytest.raises(ModelError):
        model.measures(log, ["lit_150_s"])
    with pytest.raises(ModelError):
        model.measures(log + "supply_v = 1.7\n", ["supply_v"])


def test_table_garbled_fails():
    assert model.table("1 2\n3 4\n", 2).tolist() == [[1, 2], [3, 4]]
    for text in ("", "1 2\n3\n", "1 x\n"):
        with pytest.raises(ModelError):
            model.table(text, 2)


def test_follower_points_keep_the_range_and_rise():
    fd = np.linspace(1.0, 1.8, 41)
    rows = np.column_stack([fd, fd, fd, 0.88 * fd - 0.5])
    points = model.follower_points(rows[::-1], VDD)
    assert points[0][0] >= VDD - model.FOLLOWER_SPAN - 0.05 - 1e-12
    assert points[-1] == pytest.approx((1.8, 0.88 * 1.8 - 0.5))
    assert model.follower_gain(points, VDD) == pytest.approx(0.88)
    with pytest.raises(ModelError):
        model.follower_gain(points[-3:], VDD)
    rows[:, 3] = -rows[:, 3]
    with pytest.raises(ModelError):
        model.follower_points(rows, VDD)


def test_sample_hold_gain_and_pedestals():
    lines = [f"sh_point = {d} 1.7 {b} {1.01 * b - 0.004} {1.01 * b - 0.002}" for d, b in
             [(0, 1.1), (0.1, 1.0), (0.2, 0.9), (0.3, 0.8)]]
    found = model.sample_hold("\n".join(lines))
    assert found["sh_gain"] == pytest.approx(1.01)
    assert found["sh_ped_signal"] == pytest.approx(-0.004)
    assert found["sh_ped_reset"] == pytest.approx(-0.002)
    with pytest.raises(ModelError):
        model.sample_hold(lines[0])


def threshold_rows(marked_from):
    """Comparator output high from MARKED_FROM (s), with a supply column."""
    time = np.linspace(0, 50e-6, 5001)
    decision = np.where(time > marked_from, VDD, 0.0)
    return np.column_stack([time, decision, time, np.full_like(time, VDD)])


def test_decisions_follow_the_output():
    strobes = [10e-6, 20e-6, 30e-6, 40e-6]
    assert model.decisions(threshold_rows(25e-6), strobes).tolist() == [False, False, True, True]
    with pytest.raises(ModelError):
        model.decisions(threshold_rows(25e-6), strobes + [49.9e-6])


def test_fd_threshold_in_either_order():
    trials = [(1.0, False, 1.75), (3.0, True, 1.69), (2.0, False, 1.72), (4.0, True, 1.66)]
    level, bracket, width = model.fd_threshold(trials)
    assert level == pytest.approx(1.705) and sorted(bracket) == [2.0, 3.0] and width == 0
    assert model.fd_threshold(trials[::-1])[0] == pytest.approx(1.705)


def test_fd_threshold_takes_a_small_disagreement_and_refuses_a_large_one():
    trials = [(1.0, False, 1.7004), (2.0, True, 1.7002), (3.0, False, 1.7000), (4.0, True, 1.6998)]
    level, _, width = model.fd_threshold(trials)
    assert 1.6998 < level < 1.7004 and width == pytest.approx(0.0002)
    with pytest.raises(ModelError):
        model.fd_threshold([(1.0, True, 1.75), (2.0, False, 1.70)])
    with pytest.raises(ModelError):
        model.fd_threshold([(1.0, False, 1.75), (2.0, False, 1.70)])


def test_fd_at_strobes_carries_the_slope_on():
    time = np.linspace(0, 20e-6, 2001)
    fd = 1.8 - 1e3 * time
    rows = np.zeros((len(time), 20))
    rows[:, 0] = time
    for pixel in range(8):
        rows[:, 4 + 2 * pixel] = time
        rows[:, 5 + 2 * pixel] = fd - 0.001 * pixel
    levels = model.fd_at_strobes(rows, [10e-6 + 1e-6 * p for p in range(8)])
    assert levels[0] == pytest.approx(1.8 - 1e3 * 10e-6, abs=1e-9)
    assert levels[3] == pytest.approx(1.8 - 1e3 * 13e-6 - 0.003, abs=1e-9)


def test_relax_table_against_a_known_drift():
    release = 4.5e-6
    time = np.linspace(0, 700e-6, 70001)
    after = np.clip(time - release, 0, None)
    currents = [0.0, 2e-12]
    drift = 0.002 * np.log1p(after / 1e-6)
    rows = np.column_stack([time, VDD + drift, time,
                            VDD + drift - np.array([model.shared_drop(2e-12 * a, SHARED, SLOPE) for a in after])])
    _, times, shifts = model.relax_table(rows, currents, SHARED, SLOPE, release)
    expected = 0.002 * (np.log1p(np.array(times) / 1e-6) - np.log1p(0.5))
    assert shifts[0] == pytest.approx(expected, abs=2e-6)
    assert shifts[1] == pytest.approx(expected, abs=2e-6)
    with pytest.raises(ModelError):
        model.relax_table(rows[:1000], currents, SHARED, SLOPE, release)
    with pytest.raises(ModelError):
        model.relax_table(rows, currents[::-1], SHARED, SLOPE, release)


def test_history_step_and_fade():
    values = {"quiet0_late": 1.81, "own0_late": 1.81 - 0.002 * np.exp(-0.5),
              "quiet0_later": 1.81, "own0_later": 1.81 - 0.002 * np.exp(-1.0),
              "quiet1_late": 1.67, "own1_late": 1.67 - 0.004,
              "quiet1_later": 1.67, "own1_later": 1.67 - 0.005}
    steps, taus = model.history_tables(values)
    assert steps[1] == pytest.approx((1.81, 0.002))
    assert taus[1] == pytest.approx((1.81, 40e-6))
    assert steps[0] == (1.67, pytest.approx(0.004)) and taus[0][1] == model.NO_FADE
    values["quiet1_late"] = 1.80
    with pytest.raises(ModelError):
        model.history_tables(values)


def test_readout_rebuild_and_worst_in_either_order():
    text = "\n".join(f"read pixel={p} exp={e} vs={1.0 - m} vr=1.0 fd_held=1.8"
                     for p, (m, e) in enumerate([(0.07, 0), (0.17, 1), (0.12, 0)]))
    reads = model.readout(text, 3)
    assert reads[1] == (pytest.approx(0.17), 1)
    values = model.rebuilt(reads, {0: 0.0, 1: 2e-12, 2: 1e-12})
    assert values == {1: pytest.approx(0.2), 2: pytest.approx(0.05)}
    worst, pixel, _ = model.worst_error_pct({1: 0.21, 2: 0.05}, {1: 0.2, 2: 0.049})
    assert (pixel, worst) == (1, pytest.approx(5.0))
    worst, pixel, _ = model.worst_error_pct({1: 0.2, 2: 0.05}, {1: 0.19, 2: 0.045})
    assert (pixel, worst) == (2, pytest.approx(100 * 0.005 / 0.045))
    with pytest.raises(ModelError):
        model.readout(text, 4)
    with pytest.raises(ModelError):
        model.readout(text + "\nread pixel=1 exp=0 vs=0.9 vr=1.0", 3)
    with pytest.raises(ModelError):
        model.rebuilt(reads, {0: 1e-12, 1: 2e-12, 2: 1e-12})


def test_parameter_file_lines():
    parameters = {name: 1.0 for name in ["vdd", "c_shared", "c_slope", "c_fd", "v_clip", "ped_release",
                                          "ped_fd_reset", "th_fd", "sh_gain", "sh_ped_signal",
                                          "sh_ped_reset"]}
    parameters |= {"kick": [(1.8, -0.07), (1.6, -0.075)], "shutter": [(1.6, 0.03), (1.8, 0.04)],
                   "history_step": [(1.6, 0.003)], "history_tau": [(1.6, 7e-5)],
                   "relax": ([0.0], [1e-6], [[0.001]])}
    text = model.parameter_file(parameters, [(1.2, 0.5), (1.8, 1.0)])
    assert "kick 1.600000000e+00 -7.500000000e-02\nkick 1.800000000e+00" in text
    assert "relax 0.000000e+00 1.000000e-06 1.000000000e-03" in text
    del parameters["th_fd"]
    with pytest.raises(KeyError):
        model.parameter_file(parameters, [(1.2, 0.5)])
