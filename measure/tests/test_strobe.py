# ============================================================================
# test_strobe.py      time steps across strobe edges on known records
# ============================================================================

import numpy as np
import pytest

from measure.strobe import LONGEST_STEP, StrobeError, check, longest_step, steps_across, strobe_figures

VDD = 1.8


def clock_record(rise_steps, fall_steps, fine=10e-12):
    """A strobe record: fine steps, except that the rise or fall through the
    midpoint of each pulse is crossed in the step given for it."""
    time, clock = [0.0], [0.0]

    def add(step, value):
        time.append(time[-1] + step)
        clock.append(value)

    for rise, fall in zip(rise_steps, fall_steps):
        add(1e-6, 0.0)
        add(fine, 0.2)
        add(rise, 1.6)
        add(fine, VDD)
        add(0.25e-6, VDD)
        add(fine, 1.6)
        add(fall, 0.2)
        add(fine, 0.0)
    return np.array(time), np.array(clock)


def test_known_steps_are_read_on_their_own_edge():
    time, clock = clock_record([30e-12, 84e-12, 40e-12], [127e-12, 20e-12, 20e-12])
    assert steps_across(time, clock, VDD / 2, "rise", 0.0) == pytest.approx([30e-12, 84e-12, 40e-12])
    assert longest_step(time, clock, VDD, 0.0, "rise") == (pytest.approx(84e-12), 3)
    assert longest_step(time, clock, VDD, 0.0, "fall")[0] == pytest.approx(127e-12)


def test_worst_is_taken_in_either_order():
    for rises in ([20e-12, 150e-12], [150e-12, 20e-12]):
        time, clock = clock_record(rises, [20e-12, 20e-12])
        assert longest_step(time, clock, VDD, 0.0)[0] == pytest.approx(150e-12)


def test_crossings_before_the_instant_are_left_out():
    # The supply ramp's slow crossing comes first and is not a strobe
    time, clock = clock_record([22.5e-9, 50e-12], [20e-12, 20e-12])
    after = time[8] + 1e-9
    assert longest_step(time, clock, VDD, after) == (pytest.approx(50e-12), 1)


def test_a_slow_strobe_fails_and_a_fine_one_passes():
    time, clock = clock_record([40e-12, 600e-12], [20e-12, 20e-12])
    lines, rising = strobe_figures([{"time": time, "v(xcol.cmp_clk)": clock,
                                     "v(vdda)": np.full_like(time, VDD)}], "v(xcol.cmp_clk)", 0.0)
    assert "strobe_rise_step_ps = 600.0" in lines
    assert "strobe_rises = 2" in lines
    with pytest.raises(StrobeError):
        check(rising)
    check(LONGEST_STEP)
    check(0.5 * LONGEST_STEP)


def test_records_add_up():
    first = clock_record([40e-12], [20e-12])
    second = clock_record([70e-12, 10e-12], [90e-12, 20e-12])
    records = [{"time": t, "clk": c, "v(vdda)": np.full_like(t, VDD)} for t, c in (first, second)]
    lines, rising = strobe_figures(records, "clk", 0.0, prefix="w4_strobe")
    assert rising == pytest.approx(70e-12)
    assert lines == ["w4_strobe_rise_step_ps = 70.0", "w4_strobe_fall_step_ps = 90.0", "w4_strobe_rises = 3"]


def test_missing_or_garbled_records_fail():
    time, clock = clock_record([40e-12], [20e-12])
    with pytest.raises(StrobeError):
        longest_step(time, np.zeros_like(time), VDD, 0.0)            # never strobes
    with pytest.raises(StrobeError):
        longest_step(time, clock, VDD, time[-1])                     # none after the instant
    with pytest.raises(StrobeError):
        longest_step(time[::-1], clock, VDD, 0.0)                    # time runs back
    with pytest.raises(StrobeError):
        longest_step(time, clock[:-1], VDD, 0.0)                     # lengths differ
    garbled = clock.copy()
    garbled[3] = np.nan
    with pytest.raises(StrobeError):
        longest_step(time, garbled, VDD, 0.0)
    with pytest.raises(StrobeError):
        longest_step(time, clock, 0.0, 0.0)
    with pytest.raises(StrobeError):
        strobe_figures([{"time": time, "v(vdda)": clock}], "v(xcol.cmp_clk)", 0.0)
    with pytest.raises(StrobeError):
        strobe_figures([], "v(xcol.cmp_clk)", 0.0)
    with pytest.raises(StrobeError):
        steps_across(time, clock, VDD / 2, "up", 0.0)
