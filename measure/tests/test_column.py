# ============================================================================
# test_column.py      column analysis on a synthetic two-pixel frame
# ============================================================================

import numpy as np
import pytest

from measure.column import ColumnError, analyse, figures, photocurrents
from measure.tests.lines import logic_line

VDD = 1.8
US = 1e-6
TIME = np.arange(0.0, 30e-6, 2e-9)
CURRENTS = {0: 100e-12, 1: 0.0}
SLOPE = 20e-3 / US


def pulses(intervals, low=0.0, high=VDD):
    return logic_line(TIME, intervals, low, high)


def shifted(vectors, name, start_us, end_us, step):
    """vectors with name moved by step over [start_us, end_us]."""
    time_us = TIME / US
    inside = (time_us > start_us) & (time_us < end_us)
    vectors[name] = vectors[name] + step * inside
    return vectors


def frame(slot_write_taken=True, readout_exp=1, slope=SLOPE, drift=0.0):
    vectors = {"time": TIME.copy(), "v(vdda)": np.full_like(TIME, VDD)}
    vectors["v(xcol.rst_n_pix)"] = VDD - pulses([(2.0, 3.25), (11.75, 12.25), (20.25, 29.0)])
    vectors["v(xcol.sh_n)"] = pulses([(20.0, 29.5)])
    vectors["v(xcol.dec)"] = pulses([(1.9, 2.5), (10.5, 10.875), (20.1, 20.75)])
    common = [(2.0, 2.25), (3.0, 3.125), (12.0, 12.125), (20.25, 20.5)]
    vectors["v(xcol.wr0)"] = pulses(common + [(10.625, 10.75)])
    vectors["v(xcol.wr1)"] = pulses(common + [(11.625, 11.75)])
    marked = [(10.75, 12.125)] if slot_write_taken else []
    vectors["v(xcol.xpix0.q)"] = pulses([(2.25, 3.125)] + marked + [(20.5, 29.9)])
    vectors["v(xcol.xpix1.q)"] = pulses([(2.25, 3.125), (20.5, 29.9)])

    # Pixel 0 falls, is reset at the checkpoint if marked, and falls again
    time_us = TIME / US
    pd0 = np.full_like(TIME, VDD)
    falling = (time_us > 3.125) & (time_us < 11.75)
    pd0[falling] = VDD - slope * (TIME[falling] - 3.125 * US)
    if slot_write_taken:
        after = time_us >= 12.125
        pd0[after] = VDD - slope * (TIME[after] - 12.125 * US)
    else:
        after = time_us >= 11.75
        pd0[after] = VDD - slope * (TIME[after] - 3.125 * US)
    fd0 = pd0.copy()
    fd0[time_us > 20.0] = np.interp(20.0 * US, TIME, pd0)
    fd0 += drift * np.clip(time_us - 20.0, 0, None)
    pd0[time_us > 20.25] = VDD
    vectors["v(pd0)"] = pd0
    vectors["v(xcol.xpix0.fd)"] = fd0
    vectors["v(pd1)"] = np.full_like(TIME, VDD)
    vectors["v(xcol.xpix1.fd)"] = np.full_like(TIME, VDD - 0.004)

    # Readout: pixel 0 over [23.5, 24], pixel 1 over [27.5, 28] us
    vectors["v(valid)"] = pulses([(23.5, 24.0), (27.5, 28.0)])
    vectors["v(pix0)"] = pulses([(27.0, 28.2)])
    vectors["v(pix1)"] = pulses([])
    vectors["v(pix2)"] = pulses([])
    vectors["v(exp0)"] = pulses([(23.0, 24.2)] if readout_exp & 1 else [])
    vectors["v(exp1)"] = pulses([(23.0, 24.2)] if readout_exp & 2 else [])
    vectors["v(exp2)"] = pulses([])
    swing0 = VDD - np.interp(20.0 * US, TIME, pd0)
    vectors["v(vr)"] = np.full_like(TIME, 0.85)
    vectors["v(vs)"] = 0.85 - 0.8 * swing0 * ((time_us > 22.0) & (time_us < 25.5)) - 0.002
    vectors["i(vdda)"] = np.full_like(TIME, -1.0e-6)
    vectors["vbias#branch"] = np.full_like(TIME, -0.5e-6)
    return vectors


def test_clean_frame_has_no_faults():
    report = analyse(frame(), CURRENTS, 1e-6)
    assert report["function_faults"] == 0, report["faults"]
    assert report["pixels"][0]["exp"] == 1
    assert report["pixels"][0]["resets_seen"] == 1
    assert report["pixels"][1]["exp"] == 0
    assert report["release0"] == pytest.approx(3.125 * US, abs=3e-9)
    assert report["transfer"] == pytest.approx(20.0 * US, abs=3e-9)
    assert report["pixels"][0]["fd_swing"] == pytest.approx(SLOPE * 7.8045 * US, rel=1e-3)
    assert report["pixels"][1]["pedestal"] == pytest.approx(-0.004, abs=1e-6)
    assert report["pixels"][0]["man"] == pytest.approx(0.8 * SLOPE * 7.875 * US + 0.002, rel=1e-3)


def test_power_has_the_right_size_and_sign():
    report = analyse(frame(), CURRENTS, 1e-6)
    assert report["power_uw"] == pytest.approx(VDD * 1.5, rel=1e-3)


def test_lost_write_is_a_store_fault():
    report = analyse(frame(slot_write_taken=False), CURRENTS, 1e-6)
    assert report["faults"]["store"] == 1
    assert report["faults"]["exponent"] == 1
    # 136.5 mV below release when its slot started, and left unmarked
    assert report["faults"]["unmarked"] == 1


def test_dim_pixel_left_unmarked_is_no_fault():
    report = analyse(frame(slot_write_taken=False, slope=0.9 * SLOPE), CURRENTS, 1e-6)
    assert report["faults"]["unmarked"] == 0


def test_wrong_exponent_is_a_fault():
    report = analyse(frame(readout_exp=2), CURRENTS, 1e-6)
    assert report["faults"]["exponent"] == 1
    assert report["function_faults"] == 1


def test_mantissa_over_limit_is_a_fault():
    report = analyse(frame(slope=3 * SLOPE), CURRENTS, 1e-6)
    assert report["faults"]["mantissa"] == 1


def test_unmarked_pixel_pushed_by_the_pulse_is_a_fault():
    vectors = shifted(frame(), "v(pd1)", 12.0, 20.0, -0.008)
    assert analyse(vectors, CURRENTS, 1e-6)["faults"]["release"] == 1


def test_select_recovery_before_the_pulse_is_not_a_fault():
    vectors = shifted(frame(), "v(pd1)", 10.75, 11.75, -0.03)
    assert analyse(vectors, CURRENTS, 1e-6)["faults"]["release"] == 0


def test_dec_sagging_under_a_write_that_lands_is_no_fault():
    vectors = frame()
    time_us = TIME / US
    sag = (time_us > 20.26) & (time_us < 20.45)
    vectors["v(xcol.dec)"] = np.where(sag, 0.45, vectors["v(xcol.dec)"])
    assert analyse(vectors, CURRENTS, 1e-6)["faults"]["store"] == 0


def test_reset_started_early_by_leakage_is_still_seen():
    vectors = frame()
    time_us = TIME / US
    early = (time_us > 11.0) & (time_us < 11.75)
    vectors["v(pd0)"] = np.where(early, VDD - 0.01, vectors["v(pd0)"])
    report = analyse(vectors, CURRENTS, 1e-6)
    assert report["pixels"][0]["resets_seen"] == 1
    assert report["faults"]["exponent"] == 0


def test_drooping_hold_is_a_readout_fault():
    vectors = frame()
    time_us = TIME / US
    vectors["v(vs)"] = vectors["v(vs)"] - 0.01 * np.clip(time_us - 23.0, 0, None)
    report = analyse(vectors, CURRENTS, 1e-6)
    assert report["faults"]["readout"] >= 1


def test_missing_vector_fails():
    vectors = frame()
    del vectors["v(valid)"]
    with pytest.raises(ColumnError):
        analyse(vectors, CURRENTS, 1e-6)


def test_figures_print_name_equals_number():
    lines = figures(analyse(frame(), CURRENTS, 1e-6))
    assert lines[0] == "function_faults = 0"
    assert all(" = " in line for line in lines)


def test_photocurrents_from_a_deck():
    deck = "xpd0 PD0 0 photodiode iph=50p\nxpd1 PD1 0 photodiode iph=0\nxpd2 PD2 0 photodiode iph=1.5625p\n"
    assert photocurrents(deck) == {0: pytest.approx(50e-12), 1: 0.0, 2: pytest.approx(1.5625e-12)}
    with pytest.raises(ColumnError):
        photocurrents("xpd0 PD0 0 photodiode iph=5p\n")
    with pytest.raises(ColumnError):
        photocurrents("* nothing here\n")
