# ============================================================================
# model.py            model parameters from block benches, and its readout
# ============================================================================

import re

import numpy as np

from measure.rebuild import rebuild


class ModelError(ValueError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)", re.MULTILINE)
SH_POINT = re.compile(rf"^sh_point = ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", re.MULTILINE)
READ = re.compile(rf"^read pixel=(\d+) exp=(\d+) vs=({NUMBER}) vr=({NUMBER})", re.MULTILINE)

# FD kept in the follower table: the column's range below vdd
FOLLOWER_SPAN = 0.6
# Drop below the release over which the capacitance's fit holds (the model's)
FIT_SPAN = 0.2


def measures(log_text, names):
    """The named 'name = number' lines of an ngspice log; each must appear once."""
    found = {}
    for name, value in MEASURE.findall(log_text):
        if name in names:
            if name in found:
                raise ModelError(f"{name} is printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the log lacks {', '.join(missing)}")
    return found


def table(text, columns):
    """Rows of a wrdata file as an array, each row the given number of columns."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ModelError("the table is empty")
    if any(len(row) != columns for row in rows):
        raise ModelError(f"every row of the table must have {columns} columns")
    try:
        return np.array(rows, dtype=float)
    except ValueError as error:
        raise ModelError(f"the table holds a word that is not a number: {error}") from None


def pixel_parameters(values, current):
    """Pedestals, capacitances, select kick and clip from the model_pixel bench.

    The lit pixel's charge at drops d of 50, 100 and 150 mV below its level
    0.5 us after the release fits Q = c_shared d + c_slope d^2 / 2.
    """
    vdd = values["supply_v"]
    drops = np.array([0.05, 0.10, 0.15])
    times = np.array([values["lit_050_s"], values["lit_100_s"], values["lit_150_s"]]) - 5e-6
    if current <= 0 or np.any(times <= 0) or np.any(np.diff(times) <= 0):
        raise ModelError("the lit pixel did not fall 50, 100 and 150 mV in turn after its release")
    (shared, slope), *_ = np.linalg.lstsq(np.column_stack([drops, drops ** 2 / 2]), current * times, rcond=None)
    if shared <= 0:
        raise ModelError(f"PD and FD came out at {shared:.3g} F")
    lit_slope = (values["lit_before_v"] - values["lit_early_v"]) / 0.9e-6
    lit_at_edge = values["lit_before_v"] + lit_slope * 0.1e-6
    pd_slope = (values["pd_alone_a_v"] - values["pd_alone_b_v"]) / 4e-6
    if pd_slope <= 0:
        raise ModelError("PD did not fall with the shutter closed")
    pd_alone = current / pd_slope
    if not 0 < pd_alone < shared:
        raise ModelError(f"PD alone ({pd_alone:.3g} F) must lie below PD with FD ({shared:.3g} F)")
    clip = values["clip_b_v"]
    if abs(values["clip_a_v"] - clip) > 5e-3 or clip > -0.1:
        raise ModelError(f"the photodiode had not clipped by the bench's end ({clip:.3f} V)")
    if values["lit_held_v"] >= values["dark_held_v"] or lit_at_edge >= values["dark_before_v"]:
        raise ModelError("the lit pixel held no signal below the dark one")
    return {
        "vdd": vdd,
        "c_shared": float(shared),
        "c_slope": float(slope),
        "c_fd": float(shared) - pd_alone,
        "v_clip": clip,
        "ped_release": values["dark_release_v"] - vdd,
        "ped_fd_reset": 0.5 * (values["dark_reset_v"] + values["lit_reset_v"]) - vdd,
        "shutter": [(lit_at_edge, values["lit_after_v"] - lit_at_edge),
                    (values["dark_before_v"], values["dark_after_v"] - values["dark_before_v"])],
        "kick": [(values["lit_held_v"], values["lit_selected_v"] - values["lit_held_v"]),
                 (values["dark_held_v"], values["dark_selected_v"] - values["dark_held_v"])],
        "ped_fd_reset_spread": values["dark_reset_v"] - values["lit_reset_v"],
    }


def follower_points(rows, vdd):
    """(FD, BUS) pairs rising in FD over the column's range below vdd."""
    fd, bus = rows[:, 1], rows[:, 3]
    order = np.argsort(fd)
    fd, bus = fd[order], bus[order]
    keep = fd >= vdd - FOLLOWER_SPAN - 0.05
    if np.count_nonzero(keep) < 5:
        raise ModelError("the follower sweep holds fewer than five points in range")
    if np.any(np.diff(fd[keep]) <= 0) or np.any(np.diff(bus[keep]) <= 0):
        raise ModelError("the follower's BUS must rise with FD")
    return list(zip(fd[keep], bus[keep]))


def follower_gain(points, vdd, low=0.3, high=0.1):
    """BUS over FD between vdd - low and vdd - high, from the follower table."""
    fd = np.array([point[0] for point in points])
    bus = np.array([point[1] for point in points])
    if fd[0] > vdd - low or fd[-1] < vdd - high:
        raise ModelError("the follower table does not span the gain's range")
    return float((np.interp(vdd - high, fd, bus) - np.interp(vdd - low, fd, bus)) / (low - high))


def sample_hold(log_text):
    """Gain and the two pedestals of the sample-and-hold from its sh_point lines."""
    points = np.array(SH_POINT.findall(log_text), dtype=float)
    if len(points) < 3:
        raise ModelError("fewer than three sample-and-hold points")
    bus, signal, reset = points[:, 2], points[:, 3], points[:, 4]
    gain, offset = np.polyfit(bus, signal, 1)
    reset_offset = float(np.mean(reset - gain * bus))
    residual = max(np.max(np.abs(signal - gain * bus - offset)),
                   np.max(np.abs(reset - gain * bus - reset_offset)))
    return {"sh_gain": float(gain), "sh_ped_signal": float(offset),
            "sh_ped_reset": reset_offset, "sh_residual": float(residual)}


# Drift of FD after a release, sampled at these times after it (s); a
# current's row holds its last value once it has dropped RELAX_SPAN
RELAX_TIMES = [0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 40e-6, 80e-6, 160e-6, 320e-6, 640e-6]
RELAX_SPAN = 0.45


def relax_table(rows, currents, shared, slope, release):
    """FD less its integration, against time after the release, for each current.

    FD is taken against the dark pixel's level RELAX_TIMES[0] after the
    release, less each pixel's own drop from its charge.
    """
    time = rows[:, 0]
    if time[-1] < release + RELAX_TIMES[-1]:
        raise ModelError("the drift run ended before its last sample")
    if currents[0] != 0 or sorted(currents) != list(currents):
        raise ModelError("the drift run's currents must rise from a dark pixel")
    reference = np.interp(release + RELAX_TIMES[0], time, rows[:, 1])
    table = []
    for pixel, current in enumerate(currents):
        fd = rows[:, 1 + 2 * pixel]
        shifts = []
        for after in RELAX_TIMES:
            drop = shared_drop(current * after, shared, slope)
            if drop > RELAX_SPAN and shifts:
                shifts.append(shifts[-1])
            else:
                shifts.append(float(np.interp(release + after, time, fd) - (reference - drop)))
        table.append(shifts)
    return list(currents), list(RELAX_TIMES), table


def decisions(rows, strobes, settle=0.2e-6):
    """The comparator's output after each strobe, as 0 or 1."""
    time, decision, supply = rows[:, 0], rows[:, 1], rows[:, 3]
    if time[-1] < strobes[-1] + settle:
        raise ModelError("the threshold run ended before its last decision")
    return np.interp(np.asarray(strobes) + settle, time, decision) > 0.5 * float(supply[-1])


def fd_at_strobes(rows, strobes, select_ahead=0.5e-6, before=10e-9):
    """Each pixel's FD at its strobe, from its level just ahead of its select
    carried on at its slope over the microsecond before (the select's own
    step on FD is left out, as the model has it)."""
    time = rows[:, 0]
    levels = []
    for pixel, strobe in enumerate(strobes):
        fd = rows[:, 5 + 2 * pixel]
        ahead = strobe - select_ahead - before
        level = np.interp(ahead, time, fd)
        slope = (level - np.interp(ahead - 1e-6, time, fd)) / 1e-6
        levels.append(float(level + slope * (select_ahead + before)))
    return levels


# A comparator may mark either way within this much of its threshold
UNDECIDED = 1e-3


def fd_threshold(trials):
    """FD at which the comparator marks, from (charge, marked, fd) trials.

    The step that misclassifies the fewest trials, midway between the two
    levels on either side of it; trials may disagree within UNDECIDED of it.
    Returns the level, the (charge below, charge above) bracket and the width
    of the disagreement.
    """
    ordered = sorted(trials, key=lambda trial: -trial[2])
    if not any(marked for _, marked, _ in ordered) or all(marked for _, marked, _ in ordered):
        raise ModelError("the trials do not bracket the threshold")
    best = None
    for cut in range(1, len(ordered)):
        wrong = (sum(1 for _, marked, _ in ordered[:cut] if marked) +
                 sum(1 for _, marked, _ in ordered[cut:] if not marked))
        if best is None or wrong < best[0]:
            best = (wrong, [cut])
        elif wrong == best[0]:
            best[1].append(cut)
    cut = best[1][len(best[1]) // 2]
    above, below = ordered[cut - 1], ordered[cut]
    level = 0.5 * (above[2] + below[2])
    marked_levels = [fd for _, marked, fd in ordered if marked]
    unmarked_levels = [fd for _, marked, fd in ordered if not marked]
    width = max(0.0, max(marked_levels) - min(unmarked_levels))
    if width > UNDECIDED:
        raise ModelError(f"the comparator marked {1e3 * width:.2f} mV above a level it left unmarked")
    return level, (above[0], below[0]), width


# A read history that grows between its two samples has no fade to fit
NO_FADE = 1.0


def history_tables(values, later=20e-6):
    """History step and time constant of a window's read against FD level.

    From the history bench: FD of a read pixel against its undisturbed twin,
    20 us and 40 us after the read, dark and mid-range. A step s fading as
    exp(-t/tau) leaves h20 and h40, so tau = 20 us / ln(h20/h40) and
    s = h20^2 / h40.
    """
    steps, taus = [], []
    for level_name, own, quiet in (("quiet0_late", "own0", "quiet0"), ("quiet1_late", "own1", "quiet1")):
        first = values[f"{quiet}_late"] - values[f"{own}_late"]
        second = values[f"{quiet}_later"] - values[f"{own}_later"]
        level = values[level_name]
        if first <= 0:
            step, tau = 0.0, NO_FADE
        elif second <= 0 or second >= first:
            step, tau = first, NO_FADE
        else:
            tau = later / np.log(first / second)
            step = first * first / second
        steps.append((level, step))
        taus.append((level, tau))
    if abs(steps[0][0] - steps[1][0]) < 0.02:
        raise ModelError("the history bench's two levels lie within 20 mV")
    return sorted(steps), sorted(taus)


def shared_drop(charge, shared, slope):
    """Drop of PD and FD for a charge, from Q = shared d + slope d^2 / 2 up to
    FIT_SPAN and on at the span's end capacitance, as the model has it."""
    span_charge = shared * FIT_SPAN + slope * FIT_SPAN ** 2 / 2
    if charge > span_charge:
        return FIT_SPAN + (charge - span_charge) / (shared + slope * FIT_SPAN)
    if slope == 0:
        return charge / shared
    return (np.sqrt(shared * shared + 2.0 * slope * charge) - shared) / slope


def parameter_file(parameters, points):
    """The model's parameter file: 'name value' lines, then the follower points."""
    names = ["vdd", "c_shared", "c_slope", "c_fd", "v_clip", "ped_release", "ped_fd_reset",
             "th_fd", "sh_gain", "sh_ped_signal", "sh_ped_reset"]
    lines = [f"{name} {parameters[name]:.9e}" for name in names]
    lines += [f"follower {fd:.9e} {bus:.9e}" for fd, bus in points]
    lines += [f"kick {fd:.9e} {shift:.9e}" for fd, shift in sorted(parameters["kick"])]
    lines += [f"shutter {fd:.9e} {step:.9e}" for fd, step in sorted(parameters["shutter"])]
    currents, times, shifts = parameters["relax"]
    lines += [f"relax {current:.6e} {after:.6e} {shifts[i][j]:.9e}"
              for i, current in enumerate(currents) for j, after in enumerate(times)]
    lines += [f"history_step {fd:.9e} {step:.9e}" for fd, step in parameters["history_step"]]
    lines += [f"history_tau {fd:.9e} {tau:.9e}" for fd, tau in parameters["history_tau"]]
    return "\n".join(lines) + "\n"


def readout(text, pixels=8):
    """{pixel: (mantissa, exponent)} from the model's read lines, each pixel once."""
    found = {}
    for pixel, exponent, signal, reset in READ.findall(text):
        pixel = int(pixel)
        if pixel in found:
            raise ModelError(f"pixel {pixel} was read twice")
        found[pixel] = (float(reset) - float(signal), int(exponent))
    if sorted(found) != list(range(pixels)):
        raise ModelError(f"the model read pixels {sorted(found)}, not 0 to {pixels - 1}")
    return found


def rebuilt(reads, currents):
    """{pixel: (Man - Man_dark) * 2^EXP} for every lit pixel, the dark one the reference."""
    dark = [pixel for pixel, current in currents.items() if current == 0]
    if len(dark) != 1:
        raise ModelError("exactly one pixel must be dark")
    lit = sorted(pixel for pixel in currents if pixel != dark[0])
    values = rebuild([reads[p][0] for p in lit], [reads[p][1] for p in lit], reads[dark[0]][0])
    return dict(zip(lit, (float(value) for value in values)))


def worst_error_pct(model_values, transistor_values):
    """Largest |model - transistors| / transistors in percent, and its pixel."""
    if sorted(model_values) != sorted(transistor_values) or not model_values:
        raise ModelError("the model and the transistors must rebuild the same pixels")
    errors = {}
    for pixel, reference in transistor_values.items():
        if reference <= 0:
            raise ModelError(f"pixel {pixel}'s transistor value is not positive")
        errors[pixel] = 100.0 * abs(model_values[pixel] - reference) / reference
    worst = max(errors, key=errors.get)
    return errors[worst], worst, errors
