# ============================================================================
# test_window4.py     window-4 decisions on a synthetic four-pixel run
# ============================================================================

import numpy as np
import pytest

import measure.window4_post as post
from measure.ngspice import SimulationError
from measure.column import ColumnError
from measure.tests.lines import logic_line
from measure.window4 import analyse, figures

VDD = 1.8
US = 1e-6
TIME = np.arange(0.0, 17e-6, 2e-9)
PEDESTAL = 0.010
PULL = 0.035
RELEASE = 2.125
CHECKPOINT = (14.75, 15.25)


def pulses(intervals, low=0.0, high=VDD):
    return logic_line(TIME, intervals, low, high)


def slot(pixel):
    return 10.0 + pixel


def strobe(pixel):
    return slot(pixel) + 0.375


def run(drops, marks, store_taken=None, reset_taken=None):
    """Pixel i falls to drops[i] at its strobe and is marked as marks[i] says."""
    store_taken = store_taken or marks
    reset_taken = reset_taken or marks
    time_us = TIME / US
    count = len(drops)
    vectors = {"time": TIME.copy(), "v(vdda)": np.full_like(TIME, VDD)}
    vectors["v(xcol.rst_n_pix)"] = VDD - pulses([(1.0, 2.25), CHECKPOINT])
    decided = [(slot(p) + 0.5, slot(p) + 0.875) for p in range(count) if marks[p]]
    vectors["v(xcol.dec)"] = pulses([(1.1, 1.6)] + decided)
    vectors["v(xcol.cmp_clk)"] = pulses([(strobe(p), slot(p) + 0.75) for p in range(count)])
    for pixel in range(count):
        common = [(1.25, 1.5), (2.0, RELEASE), (15.0, 15.125)]
        vectors[f"v(xcol.wr{pixel})"] = pulses(common + [(slot(pixel) + 0.625, slot(pixel) + 0.75)])
        held = [(slot(pixel) + 0.75, 15.125)] if store_taken[pixel] else []
        vectors[f"v(xcol.xpix{pixel}.q)"] = pulses([(1.5, 2.0)] + held)

        # Integration from the release, the select's pull, the checkpoint's reset
        # The release level is taken 50 ns after the release
        start = RELEASE + 0.05
        slope = drops[pixel] / ((strobe(pixel) - start) * US)
        fd = VDD + PEDESTAL - slope * np.clip(TIME - start * US, 0.0, None)
        fd[time_us < RELEASE] = VDD
        selected = (time_us > slot(pixel)) & (time_us < slot(pixel) + 0.5)
        fd[selected] -= PULL
        if reset_taken[pixel]:
            fd[time_us > CHECKPOINT[0]] = VDD
            again = time_us > 15.125
            fd[again] = VDD + PEDESTAL - slope * (TIME[again] - 15.125 * US)
        vectors[f"v(xcol.xpix{pixel}.fd)"] = fd
        vectors[f"v(pd{pixel})"] = fd.copy()
    return vectors


def projected(drop, pixel):
    return drop * 80.0 / (strobe(pixel) - RELEASE)


BASE_DROPS = [0.130, 0.100, 0.060, 0.080]
BASE_MARKS = [True, True, False, False]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_clean_run_has_no_fault_and_known_drops():
    report = analyse(run(BASE_DROPS, BASE_MARKS), 0.5e-6)
    assert report["window4_faults"] == 0
    for pixel, drop in enumerate(BASE_DROPS):
        assert report["pixels"][pixel]["drop"] == pytest.approx(drop, abs=1e-4)
        assert report["pixels"][pixel]["strobe"] == pytest.approx(strobe(pixel) * US, abs=2e-9)


def test_drop_leaves_out_the_select_pull():
    report = analyse(run(BASE_DROPS, BASE_MARKS), 0.5e-6)
    assert report["pixels"][0]["select_pull"] == pytest.approx(PULL, abs=2e-4)


def test_threshold_lies_between_least_marked_and_most_unmarked():
    report = analyse(run(BASE_DROPS, BASE_MARKS), 0.5e-6)
    assert report["threshold"] == pytest.approx(0.090, abs=1e-4)
    assert report["inversions"] == 0


def test_mantissa_scales_the_drop_to_the_transfer():
    report = analyse(run(BASE_DROPS, BASE_MARKS), 0.5e-6)
    assert report["mantissa"] == pytest.approx(projected(0.080, 3), rel=1e-3)
    printed = dict(line.split(" = ") for line in figures(report))
    assert float(printed["w4_mantissa_mv"]) == pytest.approx(1e3 * projected(0.080, 3), rel=1e-3)
    assert float(printed["w4_pixel0_drop_mv"]) == pytest.approx(130.0, abs=0.1)
    assert float(printed["w4_threshold_mv"]) == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("drops", [[0.130, 0.100, 0.060, 0.080], [0.130, 0.100, 0.080, 0.060]])
def test_worst_unmarked_mantissa_in_either_order(drops):
    report = analyse(run(drops, BASE_MARKS), 0.5e-6)
    worst = max(projected(drops[2], 2), projected(drops[3], 3))
    assert report["mantissa"] == pytest.approx(worst, rel=1e-3)


def test_a_marked_pixel_below_an_unmarked_one_is_an_inversion():
    report = analyse(run([0.130, 0.070, 0.090, 0.060], BASE_MARKS), 0.5e-6)
    assert report["inversions"] == 1


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------
def test_placed_pixel_left_unmarked_is_a_fault():
    report = analyse(run(BASE_DROPS, [False, True, False, False]), 0.5e-6)
    assert report["faults"]["unmarked"] == 1
    assert report["mantissa"] == pytest.approx(projected(0.130, 0), rel=1e-3)


def test_placed_pixel_just_short_of_130_mv_still_counts():
    report = analyse(run([0.1297, 0.100, 0.060, 0.080], [False, True, False, False]), 0.5e-6)
    assert report["faults"]["unmarked"] == 1


def test_other_pixel_past_130_mv_left_unmarked_is_a_fault():
    report = analyse(run([0.130, 0.100, 0.140, 0.080], BASE_MARKS), 0.5e-6)
    assert report["faults"]["unmarked"] == 1
    report = analyse(run([0.130, 0.100, 0.120, 0.080], BASE_MARKS), 0.5e-6)
    assert report["faults"]["unmarked"] == 0


def test_store_that_misses_its_write_is_a_fault():
    report = analyse(run(BASE_DROPS, BASE_MARKS, store_taken=[True, False, False, False]), 0.5e-6)
    assert report["faults"]["store"] >= 1
    assert report["window4_faults"] >= 1


def test_marked_pixel_not_reset_is_a_fault():
    report = analyse(run(BASE_DROPS, BASE_MARKS, reset_taken=[True, False, False, False]), 0.5e-6)
    assert report["faults"]["release"] == 1
    assert report["faults"]["reset"] == 1


def test_unmarked_pixel_reset_is_a_fault():
    report = analyse(run(BASE_DROPS, BASE_MARKS, reset_taken=[True, True, True, False]), 0.5e-6)
    assert report["faults"]["release"] == 1
    assert report["faults"]["reset"] == 1


def test_pixel_without_a_slot_is_a_fault():
    vectors = run(BASE_DROPS, BASE_MARKS)
    vectors["v(xcol.wr2)"] = pulses([(1.25, 1.5), (2.0, RELEASE), (15.0, 15.125)])
    report = analyse(vectors, 0.5e-6)
    assert report["faults"]["slot"] == 1
    assert 2 not in report["pixels"]


# ----------------------------------------------------------------------------
# Inputs that can't be judged
# ----------------------------------------------------------------------------
def test_missing_vector_fails():
    vectors = run(BASE_DROPS, BASE_MARKS)
    del vectors["v(xcol.cmp_clk)"]
    with pytest.raises(ColumnError):
        analyse(vectors, 0.5e-6)


def test_run_cut_before_checkpoint_fails():
    vectors = run(BASE_DROPS, BASE_MARKS)
    keep = TIME < 14.0 * US
    with pytest.raises(ColumnError):
        analyse({name: value[keep] for name, value in vectors.items()}, 0.5e-6)


def test_every_pixel_marked_gives_no_mantissa():
    report = analyse(run([0.130, 0.100, 0.120, 0.110], [True] * 4), 0.5e-6)
    with pytest.raises(ColumnError):
        figures(report)


# ----------------------------------------------------------------------------
# Placing pixel 0 at 130 mV
# ----------------------------------------------------------------------------
DECK = """* run
.param t_stop   = 47.5u
.param c_pixel  = 25.76f
.param strobe0  = 32.375u
.param drop0    = 130m
.control
run
write window4.raw
.endc
.end
"""


def test_deck_parameters_are_read_with_their_unit():
    assert post.parameter(DECK, "c_pixel", "f") == pytest.approx(25.76e-15)
    assert post.parameter(DECK, "t_stop", "u") == pytest.approx(47.5e-6)


@pytest.mark.parametrize("deck", [DECK.replace(".param c_pixel  = 25.76f\n", ""),
                                  DECK.replace("25.76f", "25.76f\n.param c_pixel = 20f"),
                                  DECK.replace("25.76f", "{2*c_unit}")])
def test_missing_or_garbled_parameter_fails(deck):
    with pytest.raises(ColumnError):
        post.parameter(deck, "c_pixel", "f")


def test_rerun_deck_sets_capacitance_and_its_own_record():
    text = post.with_capacitance(DECK, 24.5e-15, "window4_pass2.raw")
    assert post.parameter(text, "c_pixel", "f") == pytest.approx(24.5e-15)
    assert "write window4_pass2.raw" in text and "write window4.raw" not in text
    with pytest.raises(ColumnError):
        post.with_capacitance(DECK.replace("write window4.raw\n", ""), 24.5e-15, "x.raw")


@pytest.mark.parametrize("line", ["Error: time reversal (1.4e-06->1.3e-06) in Icarus Shim VPI!",
                                  "Instance: a.xcol.acosim   Message: XSPICE time is behind vtime:",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06"])
def test_log_with_a_simulation_error_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: window4\n{line}\nNo. of Data Rows : 100\n")
    with pytest.raises(SimulationError):
        post.refuse_log(log)


def test_clean_log_passes_unless_ngspice_exited_badly(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: window4\nNo. of Data Rows : 100\nTotal elapsed time (seconds) = 70.1\n")
    post.refuse_log(log)
    with pytest.raises(SimulationError):
        post.refuse_log(log, 1)
    with pytest.raises(FileNotFoundError):
        post.refuse_log(tmp_path / "missing.log")


def fake_passes(monkeypatch, drop_of):
    """Passes whose placed drop is drop_of(c_pixel); returns the c_pixel of each pass."""
    asked = []

    def simulate(folder, name, deck_text, t_stop):
        asked.append(post.parameter(deck_text, "c_pixel", "f"))
        return asked[-1]

    monkeypatch.setattr(post, "simulate", simulate)
    monkeypatch.setattr(post, "analyse", lambda farads, *rest: {"pixels": {0: {"drop": drop_of(farads)}}})
    return asked


def test_placing_corrects_a_drop_with_an_offset(monkeypatch):
    # drop = 0.13 at 22 fF, plus 4 mV that the capacitance does not scale
    asked = fake_passes(monkeypatch, lambda farads: 0.126 * farads / 22e-15 + 0.004)
    records = ["first"]
    report, farads, passes = post.place(None, DECK, {"pixels": {0: {"drop": 0.126 * 25.76 / 22 + 0.004}}},
                                        47.5e-6, records)
    assert report["pixels"][0]["drop"] == pytest.approx(0.130, abs=post.PLACED_BAND)
    assert farads == pytest.approx(22e-15, rel=1e-3)
    assert passes == len(asked) + 1 <= post.MOST_PASSES
    # every pass's record is kept for the strobe check
    assert records == ["first"] + asked


def test_placing_needs_no_rerun_when_the_first_pass_is_in_band(monkeypatch):
    asked = fake_passes(monkeypatch, lambda farads: 0.0)
    records = []
    _, farads, passes = post.place(None, DECK, {"pixels": {0: {"drop": 0.1302}}}, 47.5e-6, records)
    assert passes == 1 and not asked and not records and farads == pytest.approx(25.76e-15)


def test_placing_that_never_reaches_130_mv_fails(monkeypatch):
    fake_passes(monkeypatch, lambda farads: 0.100 + 1e-3 * (farads > 30e-15))
    with pytest.raises(ColumnError):
        post.place(None, DECK, {"pixels": {0: {"drop": 0.100}}}, 47.5e-6, [])
