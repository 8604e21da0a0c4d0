# ============================================================================
# model_bench.py      model against transistors at one corner
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import model  # noqa: E402
from measure.column import analyse, photocurrents  # noqa: E402
from measure.ngspice import SimulationError, finish_deck, run_deck, start_deck  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from measure.strobe import StrobeError, check, strobe_figures  # noqa: E402

MODEL_RUN = ROOT / "build/model/model_run.vvp"
START_AFTER = 3e-6
PIXEL_MEASURES = [
    "supply_v", "dark_release_v", "lit_release_v", "lit_050_s", "lit_100_s", "lit_150_s", "dark_before_v",
    "dark_after_v", "lit_early_v", "lit_before_v", "lit_after_v", "pd_alone_a_v", "pd_alone_b_v",
    "dark_held_v", "dark_selected_v", "dark_reset_v", "lit_held_v", "lit_selected_v", "lit_reset_v",
    "clip_a_v", "clip_b_v",
]

HISTORY_MEASURES = ["own0_late", "quiet0_late", "own0_later", "quiet0_later",
                    "own1_late", "quiet1_late", "own1_later", "quiet1_later"]

# Threshold bench: release, strobes, and the drops its first pass spans
RELEASE = 4.5e-6
STROBES = np.array([40.5e-6 + 1e-6 * slot for slot in range(8)])
FIRST_DROPS = (0.03, 0.17)
THRESHOLD_PASSES = 3
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def with_kit(text, environment):
    """A bench deck with signoff's header and netlist included after its title."""
    title, _, body = text.partition("\n")
    return (f"{title}\n.include {environment['$SIGNOFF_HEADER']}\n"
            f".include {environment['$SIGNOFF_NETLIST']}\n{body}")


def expand(text, environment, cells, seen=()):
    """The deck with $ROOT named, and the project's includes written out,
    leaving out any file that defines a listed cell."""
    def include(match):
        path = match.group(1)
        for name, value in environment.items():
            path = path.replace(name, value)
        if path in seen:
            raise model.ModelError(f"{path} includes itself")
        body = Path(path).read_text()
        defined = set(name.lower() for name in SUBCKT.findall(body))
        if defined & cells:
            return f"* {path} left out: the listed cells come from the netlist"
        return expand(body, environment, cells, seen + (path,))

    text = INCLUDE.sub(include, text)
    return text.replace("$ROOT", environment["$ROOT"])


def ordered(currents):
    """Photocurrents by pixel number as a list."""
    return [currents[pixel] for pixel in sorted(currents)]


def deck_parameter(text, name):
    """A .param of a deck given once as a number with a unit prefix."""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([pnuf]?)\s*$", text)
    if len(found) != 1:
        raise model.ModelError(f"the deck defines {name} {len(found)} times, not once as a number")
    number, prefix = found[0]
    return float(number) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[prefix]


def with_currents(text, currents):
    """The threshold deck with its eight photocurrents set."""
    for pixel, current in enumerate(currents):
        text, count = re.subn(rf"(?im)^(\.param\s+iph{pixel}\s*=\s*)\S+\s*$",
                              rf"\g<1>{current * 1e12:.6f}p", text)
        if count != 1:
            raise model.ModelError(f"the threshold deck defines iph{pixel} {count} times, not once")
    return text


def threshold(folder, text, shared, strobes):
    """FD at the strobe at which a released pixel's slot marks it, found in
    passes over the charge; returns it, the charge midway across the last
    bracket, and the width over which trials disagreed. Each pass's strobe
    record is added to strobes."""
    trials = []
    charges = np.linspace(FIRST_DROPS[0] * shared, FIRST_DROPS[1] * shared, len(STROBES))
    for number in range(THRESHOLD_PASSES):
        run_deck(folder, f"model_threshold{number + 1}", with_currents(text, charges / (STROBES - RELEASE)))
        strobes.append(read_raw(folder / "threshold_strobe.raw"))
        rows = model.table((folder / "threshold.txt").read_text(), 20)
        trials += list(zip(charges, model.decisions(rows, STROBES), model.fd_at_strobes(rows, STROBES)))
        level, (below, above), width = model.fd_threshold(trials)
        charges = np.linspace(min(below, above), max(below, above), len(STROBES) + 2)[1:-1]
    return level, 0.5 * (below + above), width


def run_model(folder, parameters_path, currents):
    """The model's frame at these photocurrents; its read lines."""
    if not MODEL_RUN.exists():
        raise model.ModelError(f"{MODEL_RUN} is not built (make model)")
    arguments = ["vvp", "-n", str(MODEL_RUN), f"+model_params={parameters_path}"]
    arguments += [f"+iph{pixel}={current:.6e}" for pixel, current in sorted(currents.items())]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, check=False)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise model.ModelError(f"the model run failed (see {folder / 'model.log'})")
    return done.stdout


def block_parameters(folder, environment, cells, strobes):
    """The model's parameters from its block benches; writes model.params.
    The threshold passes' strobe records are added to strobes."""
    def bench(name):
        return with_kit(expand((ROOT / "benches" / f"{name}.sp").read_text(), environment, cells), environment)

    text = bench("model_pixel")
    log = run_deck(folder, "model_pixel", text)
    parameters = model.pixel_parameters(model.measures(log, PIXEL_MEASURES), deck_parameter(text, "i_lit"))
    log = run_deck(folder, "model_readout", bench("model_readout"))
    parameters |= model.sample_hold(log)
    points = model.follower_points(model.table((folder / "follower.txt").read_text(), 4),
                                   parameters["vdd"])
    log = run_deck(folder, "history", bench("history"))
    parameters["history_step"], parameters["history_tau"] = model.history_tables(
        model.measures(log, HISTORY_MEASURES))
    text = bench("model_relax")
    run_deck(folder, "model_relax", text)
    parameters["relax"] = model.relax_table(
        model.table((folder / "relax.txt").read_text(), 16), ordered(photocurrents(text)),
        parameters["c_shared"], parameters["c_slope"], RELEASE)
    parameters["th_fd"], parameters["th_charge"], parameters["th_bracket"] = threshold(
        folder, bench("model_threshold"), parameters["c_shared"], strobes)
    (folder / "model.params").write_text(model.parameter_file(parameters, points))
    parameters["follower_gain"] = model.follower_gain(points, parameters["vdd"])
    return parameters


def print_parameters(parameters):
    print(f"follower_gain = {parameters['follower_gain']:.4f}")
    print(f"c_shared_ff = {1e15 * parameters['c_shared']:.3f}")
    print(f"c_slope_ff_per_v = {1e15 * parameters['c_slope']:.3f}")
    print(f"c_fd_ff = {1e15 * parameters['c_fd']:.3f}")
    print(f"th_fd_drop_mv = {1e3 * (parameters['vdd'] + parameters['ped_release'] - parameters['th_fd']):.2f}")
    print(f"ped_release_mv = {1e3 * parameters['ped_release']:.2f}")
    print(f"ped_fd_reset_mv = {1e3 * parameters['ped_fd_reset']:.2f}")
    for level, step in parameters["shutter"]:
        print(f"shutter_at_{1e3 * level:.0f}mv_mv = {1e3 * step:.2f}")
    print(f"ped_fd_reset_spread_mv = {1e3 * parameters['ped_fd_reset_spread']:.2f}")
    for level, shift in parameters["kick"]:
        print(f"kick_at_{1e3 * level:.0f}mv_mv = {1e3 * shift:.2f}")
    for (level, step), (_, tau) in zip(parameters["history_step"], parameters["history_tau"]):
        print(f"history_at_{1e3 * level:.0f}mv_mv = {1e3 * step:.3f}")
        print(f"history_at_{1e3 * level:.0f}mv_tau_us = {1e6 * tau:.1f}")
    print(f"th_charge_fc = {1e15 * parameters['th_charge']:.4f}")
    print(f"th_undecided_mv = {1e3 * parameters['th_bracket']:.3f}")
    print(f"sh_gain = {parameters['sh_gain']:.5f}")
    print(f"sh_ped_signal_mv = {1e3 * parameters['sh_ped_signal']:.2f}")
    print(f"sh_ped_reset_mv = {1e3 * parameters['sh_ped_reset']:.2f}")
    print(f"sh_residual_mv = {1e3 * parameters['sh_residual']:.3f}")
    print(f"v_clip_v = {parameters['v_clip']:.3f}")


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    environment = {
        "$SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
        "$SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
        "$ROOT": str(ROOT),
    }
    netlist = Path(environment["$SIGNOFF_NETLIST"]).read_text()
    cells = set(name.lower() for name in SUBCKT.findall(netlist))

    if arguments not in ([], ["--parameters"]):
        raise model.ModelError(f"unknown arguments {arguments}")
    column_text = (ROOT / "benches/column.sp").read_text()

    strobes = []
    if arguments:
        try:
            parameters = block_parameters(folder, environment, cells, strobes)
        except model.ModelError:
            print_threshold_strobes(strobes)
            raise
        print_parameters(parameters)
        print_strobes([], strobes)
        return

    # The transistor column starts first and runs beside the block benches,
    # which take a tenth of its time
    column = start_deck(folder, "column", with_kit(expand(column_text, environment, cells), environment))
    try:
        parameters = block_parameters(folder, environment, cells, strobes)

        # The model at the column bench's photocurrents
        currents = photocurrents(column_text)
        reads = model.readout(run_model(folder, folder / "model.params", currents), len(currents))
        model_values = model.rebuilt(reads, currents)
    except model.ModelError:
        # A search that stops still shows the strobes of the passes it ran
        print_threshold_strobes(strobes)
        raise
    finally:
        if column[0].poll() is None and sys.exc_info()[0] is not None:
            column[0].kill()

    # The transistor column's second frame, which the column bench judges;
    # the model runs one frame of its own
    finish_deck(column)
    vectors = read_raw(folder / "column.raw")
    report = analyse(vectors, currents, START_AFTER)
    if report["rebuild_err_pct"] is None:
        raise model.ModelError("the transistor column did not read every pixel of its second frame")
    transistor_values = {pixel: entry["value"] for pixel, entry in report["pixels"].items()
                         if "value" in entry}

    worst, pixel, errors = model.worst_error_pct(model_values, transistor_values)
    print(f"model_err_pct = {worst:.3f}")
    print(f"model_worst_pixel = {pixel}")
    print(f"column_function_faults = {report['function_faults']}")
    print(f"column_rebuild_err_pct = {report['rebuild_err_pct']:.3f}")
    for lit in sorted(errors):
        print(f"pixel{lit}_model_mv = {1e3 * model_values[lit]:.2f}")
        print(f"pixel{lit}_transistor_mv = {1e3 * transistor_values[lit]:.2f}")
        print(f"pixel{lit}_model_exp = {reads[lit][1]}")
        print(f"pixel{lit}_transistor_exp = {report['pixels'][lit]['exp']}")
        print(f"pixel{lit}_model_err_pct = {errors[lit]:.3f}")
    print_parameters(parameters)
    print_strobes([vectors], strobes)


def print_threshold_strobes(threshold):
    """The longest steps across the threshold passes' strobes, if any ran;
    returns the longest rising step, or None."""
    if not threshold:
        return None
    lines, rising = strobe_figures(threshold, "v(cmp_clk)", START_AFTER, prefix="threshold_strobe")
    print("\n".join(lines))
    return rising


def print_strobes(column, threshold):
    """The longest steps across the transistor column's strobes and the
    threshold passes', each held to the strobe's limit."""
    risings = []
    if column:
        lines, rising = strobe_figures(column, "v(xcol.cmp_clk)", START_AFTER, prefix="column_strobe")
        print("\n".join(lines))
        risings.append(rising)
    risings.append(print_threshold_strobes(threshold))
    if None in risings:
        raise StrobeError("the threshold search left no strobe record")
    for rising in risings:
        check(rising)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model.ModelError, SimulationError, StrobeError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
