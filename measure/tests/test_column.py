# ============================================================================
# test_column.py      column analysis on synthetic one- and two-frame runs
# ============================================================================

import numpy as np
import pytest

from measure.column import ColumnError, analyse, figures, photocurrents
from measure.tests.lines import logic_line

VDD = 1.8
US = 1e-6
TIME = np.arange(0.0, 60e-6, 2e-9)
SLOPE = 20e-3 / US
SLOPE2 = 5e-3 / US
# Pixel 2 rebuilds exactly in a frame at these slopes: pixel 0 swings
# SLOPE * 7.875 us at EXP 1, pixel 2 SLOPE2 * 16.875 us at EXP 0
CURRENTS = {0: 100e-12, 1: 0.0, 2: 100e-12 * (SLOPE2 * 16.875) / (2 * SLOPE * 7.875)}
# The second frame's first cycle, and where the two records are joined
SECOND = 28.0
JOIN = 28.75


def pulses(intervals, low=0.0, high=VDD):
    return logic_line(TIME, intervals, low, high)


def shifted(vectors, name, start_us, end_us, step):
    """vectors with name moved by step over [start_us, end_us]."""
    time_us = TIME / US
    inside = (time_us > start_us) & (time_us < end_us)
    vectors[name] = vectors[name] + step * inside
    return vectors


def frame(slot_write_taken=True, readout_exp=1, slope=SLOPE, drift=0.0, slope2=SLOPE2, supply=1.0e-6,
          origin=0.0, follows=False, cleared=True):
    """One frame whose first cycle is at origin (us). A frame that follows
    another starts inside that one's reset pulse, with its shutter closed
    and its stores set."""
    def moved(intervals):
        return [(start + origin, end + origin) for start, end in intervals]

    earlier = 0.001 - origin             # from the record's start, in the frame's time
    vectors = {"time": TIME.copy(), "v(vdda)": np.full_like(TIME, VDD)}
    opening = (earlier if follows else 2.0, 3.25)
    vectors["v(xcol.rst_n_pix)"] = VDD - pulses(moved([opening, (11.75, 12.25), (20.25, 29.0)]))
    vectors["v(xcol.sh_n)"] = pulses(moved(([(earlier, 1.75)] if follows else []) + [(20.0, 29.5)]))
    vectors["v(xcol.dec)"] = pulses(moved([(1.9, 2.5), (10.5, 10.875), (20.1, 20.75)]))
    common = [(2.0, 2.25)] + ([(3.0, 3.125)] if cleared else []) + [(12.0, 12.125), (20.25, 20.5)]
    vectors["v(xcol.wr0)"] = pulses(moved(common + [(10.625, 10.75)]))
    vectors["v(xcol.wr1)"] = pulses(moved(common + [(11.625, 11.75)]))
    vectors["v(xcol.wr2)"] = pulses(moved(common))
    set_at_start = (earlier if follows else 2.25, 3.125)
    marked = [(10.75, 12.125)] if slot_write_taken else []
    vectors["v(xcol.xpix0.q)"] = pulses(moved([set_at_start] + marked + [(20.5, 29.9)]))
    vectors["v(xcol.xpix1.q)"] = pulses(moved([set_at_start, (20.5, 29.9)]))
    vectors["v(xcol.xpix2.q)"] = pulses(moved([set_at_start, (20.5, 29.9)]))

    # Pixel 0 falls, is reset at the checkpoint if marked, and falls again;
    # pixel 2 falls from the release to the transfer
    time_us = TIME / US - origin
    pd0 = np.full_like(TIME, VDD)
    falling = (time_us > 3.125) & (time_us < 11.75)
    pd0[falling] = VDD - slope * (time_us[falling] - 3.125) * US
    if slot_write_taken:
        after = time_us >= 12.125
        pd0[after] = VDD - slope * (time_us[after] - 12.125) * US
    else:
        after = time_us >= 11.75
        pd0[after] = VDD - slope * (time_us[after] - 3.125) * US
    fd0 = pd0.copy()
    held0 = VDD - (slope * 7.875 * US if slot_write_taken else slope * 16.875 * US)
    fd0[time_us > 20.0] = held0
    fd0 += drift * np.clip(time_us - 20.0, 0, None)
    pd0[time_us > 20.25] = VDD
    pd2 = np.where(time_us > 3.125, VDD - slope2 * np.clip(time_us - 3.125, 0, 16.875) * US, VDD)
    vectors["v(pd0)"] = pd0
    vectors["v(xcol.xpix0.fd)"] = fd0
    vectors["v(pd1)"] = np.full_like(TIME, VDD)
    vectors["v(xcol.xpix1.fd)"] = np.full_like(TIME, VDD - 0.004)
    vectors["v(pd2)"] = np.where(time_us > 20.25, VDD, pd2)
    vectors["v(xcol.xpix2.fd)"] = pd2

    # Readout: pixel 0 over [23.5, 24], pixel 2 over [25.5, 26], pixel 1
    # over [27.5, 28] us
    vectors["v(valid)"] = pulses(moved([(23.5, 24.0), (25.5, 26.0), (27.5, 28.0)]))
    vectors["v(pix0)"] = pulses(moved([(27.0, 28.2)]))
    vectors["v(pix1)"] = pulses(moved([(25.0, 26.2)]))
    vectors["v(pix2)"] = pulses([])
    vectors["v(exp0)"] = pulses(moved([(23.0, 24.2)] if readout_exp & 1 else []))
    vectors["v(exp1)"] = pulses(moved([(23.0, 24.2)] if readout_exp & 2 else []))
    vectors["v(exp2)"] = pulses([])
    swing0 = VDD - held0
    swing2 = slope2 * 16.875 * US
    holding0 = (time_us > 22.0) & (time_us < 25.0)
    holding2 = (time_us > 25.0) & (time_us < 26.5)
    vectors["v(vr)"] = np.full_like(TIME, 0.85)
    vectors["v(vs)"] = 0.85 - 0.8 * swing0 * holding0 - 0.8 * swing2 * holding2 - 0.002
    vectors["i(vdda)"] = np.full_like(TIME, -supply)
    vectors["vbias#branch"] = np.full_like(TIME, -0.5e-6)
    return vectors


def two_frames(first=None, second=None):
    """Two frames back to back, joined after the first one's readout."""
    one = frame(**(first or {}))
    two = frame(origin=SECOND, follows=True, **(second or {}))
    keep = TIME < JOIN * US
    return {name: np.where(keep, one[name], two[name]) for name in one}


def cut(vectors, until_us):
    keep = TIME < until_us * US
    return {name: value[keep] for name, value in vectors.items()}


# ----------------------------------------------------------------------------
# One frame
# ----------------------------------------------------------------------------
def test_clean_frame_has_no_faults():
    report = analyse(frame(), CURRENTS, 1e-6, frames=1)
    assert report["function_faults"] == 0, report["faults"]
    assert report["pixels"][0]["exp"] == 1
    assert report["pixels"][0]["resets_seen"] == 1
    assert report["pixels"][1]["exp"] == 0
    assert report["release0"] == pytest.approx(3.125 * US, abs=3e-9)
    assert report["transfer"] == pytest.approx(20.0 * US, abs=3e-9)
    assert report["pixels"][0]["fd_swing"] == pytest.approx(SLOPE * 7.8045 * US, rel=1e-3)
    assert report["pixels"][2]["exp"] == 0
    assert report["pixels"][1]["pedestal"] == pytest.approx(-0.004, abs=1e-6)
    assert report["pixels"][0]["man"] == pytest.approx(0.8 * SLOPE * 7.875 * US + 0.002, rel=1e-3)


def test_power_has_the_right_size_and_sign():
    report = analyse(frame(), CURRENTS, 1e-6, frames=1)
    assert report["power_uw"] == pytest.approx(VDD * 1.5, rel=1e-3)


def test_lost_write_is_a_store_fault():
    report = analyse(frame(slot_write_taken=False), CURRENTS, 1e-6, frames=1)
    assert report["faults"]["store"] == 1
    assert report["faults"]["exponent"] == 1
    # 136.5 mV below release when its slot started, and left unmarked
    assert report["faults"]["unmarked"] == 1


def test_dim_pixel_left_unmarked_is_no_fault():
    report = analyse(frame(slot_write_taken=False, slope=0.9 * SLOPE), CURRENTS, 1e-6, frames=1)
    assert report["faults"]["unmarked"] == 0


def test_wrong_exponent_is_a_fault():
    report = analyse(frame(readout_exp=2), CURRENTS, 1e-6, frames=1)
    assert report["faults"]["exponent"] == 1
    assert report["function_faults"] == 1


def test_mantissa_over_limit_is_a_fault():
    report = analyse(frame(slope=3 * SLOPE), CURRENTS, 1e-6, frames=1)
    assert report["faults"]["mantissa"] == 1


def test_unmarked_pixel_pushed_by_the_pulse_is_a_fault():
    vectors = shifted(frame(), "v(pd1)", 12.0, 20.0, -0.008)
    assert analyse(vectors, CURRENTS, 1e-6, frames=1)["faults"]["release"] == 1


def test_select_recovery_before_the_pulse_is_not_a_fault():
    vectors = shifted(frame(), "v(pd1)", 10.75, 11.75, -0.03)
    assert analyse(vectors, CURRENTS, 1e-6, frames=1)["faults"]["release"] == 0


def test_dec_sagging_under_a_write_that_lands_is_no_fault():
    vectors = frame()
    time_us = TIME / US
    sag = (time_us > 20.26) & (time_us < 20.45)
    vectors["v(xcol.dec)"] = np.where(sag, 0.45, vectors["v(xcol.dec)"])
    assert analyse(vectors, CURRENTS, 1e-6, frames=1)["faults"]["store"] == 0


def test_reset_started_early_by_leakage_is_still_seen():
    vectors = frame()
    time_us = TIME / US
    early = (time_us > 11.0) & (time_us < 11.75)
    vectors["v(pd0)"] = np.where(early, VDD - 0.01, vectors["v(pd0)"])
    report = analyse(vectors, CURRENTS, 1e-6, frames=1)
    assert report["pixels"][0]["resets_seen"] == 1
    assert report["faults"]["exponent"] == 0


def test_drooping_hold_is_a_readout_fault():
    vectors = frame()
    time_us = TIME / US
    vectors["v(vs)"] = vectors["v(vs)"] - 0.01 * np.clip(time_us - 23.0, 0, None)
    report = analyse(vectors, CURRENTS, 1e-6, frames=1)
    assert report["faults"]["readout"] >= 1


def test_missing_vector_fails():
    vectors = frame()
    del vectors["v(valid)"]
    with pytest.raises(ColumnError):
        analyse(vectors, CURRENTS, 1e-6, frames=1)


def test_figures_print_name_equals_number():
    lines = figures(analyse(frame(), CURRENTS, 1e-6, frames=1))
    assert lines[0] == "function_faults = 0"
    assert all(" = " in line for line in lines)


# ----------------------------------------------------------------------------
# Two frames, the second judged
# ----------------------------------------------------------------------------
# Pixel 2 at 1.1 times its slope against pixel 0 leaves ratios 1 and 1.1,
# whose best gain 2.1 / 2.21 misses the first by 4.977 %
SECOND_ERROR_PCT = 100.0 * (1.0 - 2.1 / 2.21)


def test_two_frames_are_found_and_judged_apart():
    report = analyse(two_frames(second={"slope2": 1.1 * SLOPE2, "supply": 2.0e-6}), CURRENTS, 1e-6)
    first, second = report["frames"]
    assert first["release0"] == pytest.approx(3.125 * US, abs=3e-9)
    assert second["release0"] == pytest.approx((SECOND + 3.125) * US, abs=3e-9)
    assert second["transfer"] == pytest.approx((SECOND + 20.0) * US, abs=3e-9)
    assert len(first["checkpoints"]) == len(second["checkpoints"]) == 1
    assert report["function_faults"] == 0, report["faults"]
    assert first["rebuild_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert report["rebuild_err_pct"] == pytest.approx(SECOND_ERROR_PCT, rel=1e-3)
    assert report["pixels"][2]["man"] == pytest.approx(0.8 * 1.1 * SLOPE2 * 16.875 * US + 0.002, rel=1e-3)
    assert first["pixels"][2]["man"] == pytest.approx(0.8 * SLOPE2 * 16.875 * US + 0.002, rel=1e-3)


def test_power_comes_from_the_second_frame():
    report = analyse(two_frames(second={"supply": 2.0e-6}), CURRENTS, 1e-6)
    assert report["power_uw"] == pytest.approx(VDD * 2.5, rel=1e-3)
    assert report["frames"][0]["power_uw"] == pytest.approx(VDD * 1.5, rel=1e-3)
    report = analyse(two_frames(first={"supply": 2.0e-6}), CURRENTS, 1e-6)
    assert report["power_uw"] == pytest.approx(VDD * 1.5, rel=1e-3)


@pytest.mark.parametrize("faulty", [0, 1])
def test_faults_of_either_frame_count(faulty):
    settings = [{}, {}]
    settings[faulty] = {"slot_write_taken": False}
    report = analyse(two_frames(*settings), CURRENTS, 1e-6)
    counts = [sum(frame["faults"].values()) for frame in report["frames"]]
    assert counts[faulty] == 3 and counts[1 - faulty] == 0
    assert report["function_faults"] == 3
    assert report["faults"]["store"] == report["faults"]["exponent"] == report["faults"]["unmarked"] == 1


def test_figures_name_the_first_frame_apart():
    report = analyse(two_frames(second={"slope2": 1.1 * SLOPE2, "supply": 2.0e-6}), CURRENTS, 1e-6)
    printed = dict(line.split(" = ") for line in figures(report))
    assert float(printed["rebuild_err_pct"]) == pytest.approx(SECOND_ERROR_PCT, abs=1e-3)
    assert float(printed["rebuild1_err_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["power_uw"]) == pytest.approx(VDD * 2.5, rel=1e-3)
    assert float(printed["power1_uw"]) == pytest.approx(VDD * 1.5, rel=1e-3)
    assert float(printed["pixel2_man_mv"]) > float(printed["frame1_pixel2_man_mv"]) + 6.0
    assert float(printed["frame2_release_us"]) == pytest.approx(SECOND + 3.125, abs=3e-3)
    assert printed["frame1_function_faults"] == printed["frame2_function_faults"] == "0"
    assert "frame2_pixel0_exp" not in printed and printed["frame1_pixel0_exp"] == "1"


def test_second_frame_missing_fails():
    with pytest.raises(ColumnError, match="frame 2"):
        analyse(frame(), CURRENTS, 1e-6)
    with pytest.raises(ColumnError, match="frame 2's release"):
        analyse(cut(two_frames(), SECOND + 3.0), CURRENTS, 1e-6)


def test_second_frame_cut_before_its_transfer_fails():
    with pytest.raises(ColumnError, match="frame 2's shutter"):
        analyse(cut(two_frames(), SECOND + 19.0), CURRENTS, 1e-6)


def test_second_frame_cut_in_its_readout_has_no_rebuild():
    report = analyse(cut(two_frames(), SECOND + 25.0), CURRENTS, 1e-6)
    assert report["rebuild_err_pct"] is None
    assert report["faults"]["readout"] >= 1
    assert not any(line.startswith("rebuild_err_pct") for line in figures(report))


def test_frame_start_without_its_clear_fails():
    # The store set inside the same reset pulse is no clear: DEC is high
    with pytest.raises(ColumnError, match="frame start"):
        analyse(two_frames(first={"cleared": False}), CURRENTS, 1e-6)
    with pytest.raises(ColumnError, match="frame 2's start"):
        analyse(two_frames(second={"cleared": False}), CURRENTS, 1e-6)


def test_garbled_line_fails():
    vectors = two_frames()
    vectors["v(xcol.sh_n)"] = np.zeros_like(TIME)
    with pytest.raises(ColumnError):
        analyse(vectors, CURRENTS, 1e-6)


def test_photocurrents_from_a_deck():
    deck = "xpd0 PD0 0 photodiode iph=50p\nxpd1 PD1 0 photodiode iph=0\nxpd2 PD2 0 photodiode iph=1.5625p\n"
    assert photocurrents(deck) == {0: pytest.approx(50e-12), 1: 0.0, 2: pytest.approx(1.5625e-12)}
    with pytest.raises(ColumnError):
        photocurrents("xpd0 PD0 0 photodiode iph=5p\n")
    with pytest.raises(ColumnError):
        photocurrents("* nothing here\n")
