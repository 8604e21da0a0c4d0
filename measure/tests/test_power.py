# ============================================================================
# test_power.py       power by block on known supply currents
# ============================================================================

import numpy as np
import pytest

from measure.power import PowerError, idle_stretch, power_by_block
from measure.tests.lines import logic_line

US = 1e-6
VDD = 1.8
TIME = np.linspace(0.0, 320 * US, 320001)
RELEASE, END = 10 * US, 310 * US

# Windows (sink and preamplifier), then the readout (sink alone); a
# preamble read before the release and a window after the end lie outside
WINDOWS = [(100, 109), (200, 209), (312, 318)]
SINK_ON = [(2, 4), (100, 109), (200, 209), (260, 293), (312, 318)]
IDLE, SINK, PREAMP, REFERENCE = 50e-9, 1.7e-6, 1.3e-6, 10e-9
# A reset's charge: 400 nA for 1 us, which only the rest holds
PULSE = [(50, 51)]


def run(sink=SINK, preamp=PREAMP):
    supply = (IDLE + logic_line(TIME, SINK_ON, 0.0, sink) + logic_line(TIME, WINDOWS, 0.0, preamp)
              + logic_line(TIME, PULSE, 0.0, 400e-9))
    bias = REFERENCE + logic_line(TIME, WINDOWS, 0.0, 3e-6) + logic_line(TIME, [(260, 293)], 0.0, 1.5e-6)
    return {
        "time": TIME,
        "v(vdda)": np.full_like(TIME, VDD),
        "i(vdda)": -supply,
        "i(vbias)": -bias,
        "v(xcol.en_sink)": logic_line(TIME, SINK_ON, 0.0, VDD),
        "v(xcol.en_amp)": logic_line(TIME, WINDOWS, 0.0, VDD),
    }


def test_known_split():
    split = power_by_block(run(), RELEASE, END)
    blocks = split["blocks"]
    # Over 300 us: sink on 51 us, windows 18 us, readout bias 33 us
    assert blocks["idle"] == pytest.approx(VDD * IDLE, rel=1e-3)
    assert blocks["sink"] == pytest.approx(VDD * SINK * 51 / 300, rel=1e-3)
    assert blocks["preamplifier"] == pytest.approx(VDD * PREAMP * 18 / 300, rel=1e-3)
    assert blocks["bias"] == pytest.approx(VDD * (REFERENCE + 3e-6 * 18 / 300 + 1.5e-6 * 33 / 300), rel=1e-3)
    assert blocks["rest"] == pytest.approx(VDD * 400e-9 / 300, abs=0.1e-9)
    assert split["total"] == pytest.approx(sum(blocks.values()), rel=1e-9)
    assert split["idle_current"] == pytest.approx(IDLE, rel=1e-3)


def test_idle_stretch_lies_between_the_frames_windows():
    first, last = power_by_block(run(), RELEASE, END)["idle_stretch"]
    assert first == pytest.approx(119 * US, abs=2e-9)
    assert last == pytest.approx(190 * US, abs=2e-9)


@pytest.mark.parametrize("windows, expected", [
    ([(0, 1), (50, 51), (60, 61)], (11, 40)),
    ([(0, 1), (10, 11), (60, 61)], (21, 50)),
])
def test_idle_stretch_takes_the_longest_gap_in_either_order(windows, expected):
    stretch = idle_stretch([(s * US, e * US) for s, e in windows])
    assert stretch == pytest.approx((expected[0] * US, expected[1] * US))


def test_sink_and_preamplifier_are_not_swapped():
    base = power_by_block(run(), RELEASE, END)["blocks"]
    doubled = power_by_block(run(sink=2 * SINK), RELEASE, END)["blocks"]
    assert doubled["sink"] == pytest.approx(2 * base["sink"], rel=1e-3)
    assert doubled["preamplifier"] == pytest.approx(base["preamplifier"], rel=1e-3)


def test_missing_vector_fails():
    vectors = run()
    del vectors["v(xcol.en_amp)"]
    with pytest.raises(ValueError, match="en_amp"):
        power_by_block(vectors, RELEASE, END)


def test_frame_without_its_readout_fails():
    with pytest.raises(PowerError, match="no readout"):
        power_by_block(run(), RELEASE, 250 * US)


def test_frame_cut_in_its_readout_fails():
    with pytest.raises(PowerError, match="across the frame's bounds"):
        power_by_block(run(), RELEASE, 280 * US)


def test_one_window_leaves_no_idle_stretch():
    with pytest.raises(PowerError, match="1 windows"):
        power_by_block(run(), 150 * US, END)


def test_frame_outside_the_record_fails():
    with pytest.raises(PowerError, match="not inside the record"):
        power_by_block(run(), RELEASE, 400 * US)


def test_supply_of_the_wrong_sign_fails():
    vectors = run()
    vectors["i(vdda)"] = -vectors["i(vdda)"]
    with pytest.raises(PowerError, match="must draw current"):
        power_by_block(vectors, RELEASE, END)


def test_sink_on_between_the_windows_fails():
    vectors = run()
    vectors["v(xcol.en_sink)"] = logic_line(TIME, SINK_ON + [(150, 151)], 0.0, VDD)
    with pytest.raises(PowerError, match="between the windows"):
        power_by_block(vectors, RELEASE, END)
