# ============================================================================
# tolerance.py        bench figures at their options and tenfold tighter
# ============================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/column.toml")
WORK = Path("build/tolerance")

# Bench, figure, bound kind and bound, as the specification's rows hold them
FIGURES = {
    "column": [("rebuild_err_pct", "max", 7.0), ("function_faults", "max", 0.0), ("power_uw", "max", 11.0)],
    "swing": [("swing_v", "min", 0.5)],
    "settle": [("settle_err_mv", "max", 1.0)],
    "inl": [("inl_pct", "max", 1.0)],
    "offset": [("offset_mv", "max", 10.0)],  # sigma of the samples
    "history": [("history_mv", "max", 0.5)],
    "latch_decide": [("decide_ns", "max", 20.0), ("preamp_cm_v", "min", 0.8)],
    "pixel_leak": [("fd_drift_mv", "abs", 1.0), ("leak_total_pa", "abs", 0.05)],
    "window4": [("window4_faults", "max", 0.0), ("w4_mantissa_mv", "max", 420.0)],
    "model": [("model_err_pct", "max", 2.0)],
    "idle": [("source_settle_ns", "max", 375.0)],  # the release comes 375 ns after the reset
}


# Cells of a table row
COLUMNS = 10

# Time-outs of the tighter runs, against the configuration's
TIGHTER_PATIENCE = 3

# Benches whose row is a statistic over mismatch samples; the rest run nominal
SAMPLED = {"offset"}


class ToleranceError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------
def option_value(options, name):
    match = re.search(rf"(?<![\w.]){name}\s*=\s*([-+0-9.eE]+)", options)
    if not match:
        raise ToleranceError(f"option {name} is not set in '{options}'")
    return float(match.group(1))


def tighten(options, name):
    """The same options with NAME ten times smaller."""
    value = option_value(options, name)
    return re.sub(rf"(?<![\w.]){name}\s*=\s*[-+0-9.eE]+", f"{name}={value / 10:g}", options, count=1)


def deck_options(deck_text):
    """The deck's own .options lines, joined."""
    lines = re.findall(r"^\s*\.options?\s+(.*)$", deck_text, re.MULTILINE | re.IGNORECASE)
    return " ".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def parse_figures(text, bench, corner):
    """{name: value} from the 'BENCH CORNER: a=1, b=2' line that signoff sim prints.

    Over mismatch samples each figure reads 'low..high(sigma S)' and S is taken.
    """
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}( mismatch)?: (.*)$", text, re.MULTILINE)
    if not match:
        raise ToleranceError(f"no figures of {bench} at {corner}")
    items = re.sub(r" and \d+ more$", "", match.group(2).strip())
    figures = {}
    for item in re.split(r", (?=\w+=)", items):
        name, _, value = item.partition("=")
        value = value.strip()
        sigma = re.fullmatch(r"\S+\.\.\S+\(sigma ([-+0-9.eE]+)\)", value)
        if match.group(1) and sigma:
            figures[name.strip()] = float(sigma.group(1))
            continue
        if re.fullmatch(r"\S+\.\.\S+", value):
            figures[name.strip()] = value  # a range over repeated prints
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError as error:
            raise ToleranceError(f"unreadable figure '{item}'") from error
    return figures


def margin(value, kind, bound):
    """Distance from the bound on the passing side; negative where missed."""
    if kind == "max":
        return bound - value
    if kind == "min":
        return value - bound
    if kind == "abs":
        return bound - abs(value)
    raise ToleranceError(f"unknown bound kind {kind}")


def agrees(value, tighter, kind, bound):
    """A setting stands where its figure is within a tenth of the margin of the tighter run's."""
    room = margin(tighter, kind, bound)
    if room < 0:
        return False
    if room == 0:
        return value == tighter
    return abs(value - tighter) <= room / 10


def verdict_of(value, tighter, kind, bound):
    if margin(value, kind, bound) < 0 and margin(tighter, kind, bound) < 0:
        return "row missed at both"
    return "agrees" if agrees(value, tighter, kind, bound) else "differs"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def variant_config(bench, corner, option):
    """A copy of the configuration, with OPTION tightened tenfold where the bench sets it."""
    text = CONFIG.read_text()
    config = tomllib.loads(text)
    entry = next((b for b in config["bench"] if b["name"] == bench), None)
    if entry is None:
        raise ToleranceError(f"there is no bench {bench} in {CONFIG}")
    tag = f"{option or 'base'}_{bench}_{corner}"
    path = WORK / f"tol_{tag}.toml"
    if option:
        # A tenfold tighter run may take several times as long
        text = f"patience = {TIGHTER_PATIENCE}\n" + text
    if "deck" not in entry:
        # A command bench's decks take the configuration's options alone
        if option:
            options = config["spice"]["options"]
            text = text.replace(f'"{options}"', f'"{tighten(options, option)}"')
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path
    folder = WORK / tag
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(entry["deck"]).read_text()
    if option:
        if re.search(rf"(?<![\w.]){option}\s*=", deck_options(deck)):
            deck = _tighten_lines(deck, option)
        else:
            options = config["spice"]["options"]
            text = text.replace(f'"{options}"', f'"{tighten(options, option)}"')
    copy = folder / Path(entry["deck"]).name
    copy.write_text(deck)
    text = text.replace(f'"{entry["deck"]}"', f'"{copy}"')
    path.write_text(text)
    return path


def _tighten_lines(deck, option):
    lines = deck.splitlines(keepends=True)
    for number, line in enumerate(lines):
        if re.match(r"^\s*\.options?\s", line, re.IGNORECASE) and re.search(rf"(?<![\w.]){option}\s*=", line):
            lines[number] = tighten(line, option)
            return "".join(lines)
    raise ToleranceError(f"option {option} not found in the deck")


def logged_figures(text):
    """{name: value} from the 'name = number' lines of a run's logs."""
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def run_folder(config, bench, corner):
    return Path("build/signoff") / f"{config.stem}.sim.{bench}" / "spec" / bench / corner


def ngspice_seconds(config, bench, corner):
    """ngspice's own elapsed time for the run, where one run made the figures."""
    log = run_folder(config, bench, corner) / "run.log"
    match = re.search(r"Total elapsed time \(seconds\) = ([0-9.]+)", log.read_text()) if log.exists() else None
    return float(match.group(1)) if match else None


def run(bench, corner, option, reuse=False):
    """A run's figures, its ngspice time and the commit it ran on."""
    config = variant_config(bench, corner, option)
    output = config.with_suffix(".out")
    if not (reuse and output.exists()):
        commit = source_commit()
        samples = [] if bench in SAMPLED else ["--samples", "0"]
        result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, *samples],
                                capture_output=True, text=True)
        output.write_text(f"commit = {commit}\n" + result.stdout + result.stderr)
    text = output.read_text()
    commit = run_commit(text, output)
    figures = parse_figures(text, bench, corner)
    # signoff sim cuts a long line short; the run's own logs hold the rest
    for log in ("run.log", "post.log"):
        path = run_folder(config, bench, corner) / log
        if path.exists():
            for name, value in logged_figures(path.read_text()).items():
                figures.setdefault(name, value)
    return figures, ngspice_seconds(config, bench, corner), commit


def run_commit(text, output):
    """The commit that a run's output names on its first line."""
    match = re.match(r"commit = (\S.*)\n", text)
    if not match:
        raise ToleranceError(f"{output} names no commit")
    return match.group(1).strip()


def setting(bench, option):
    config = tomllib.loads(CONFIG.read_text())
    entry = next(b for b in config["bench"] if b["name"] == bench)
    if "deck" not in entry:
        return option_value(config["spice"]["options"], option)
    own = deck_options(Path(entry["deck"]).read_text())
    try:
        return option_value(own, option)
    except ToleranceError:
        return option_value(config["spice"]["options"], option)


# Tracked files that no run reads
DOCUMENTS = re.compile(r"^(doc/|README\.md$)")


def source_commit():
    """The commit the runs were made on, and whether tracked files that a run
    may read differed from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ToleranceError(f"git could not name the commit: {error}") from error
    if not head:
        raise ToleranceError("git named no commit")
    changed = [line[3:] for line in status.splitlines() if line.strip()]
    if any(not DOCUMENTS.match(path) for path in changed):
        return f"{head} with uncommitted changes"
    return head


def _power(value):
    return re.sub(r"e([-+])0*(\d)", r"e\1\2", f"{value:.0e}")


def _seconds(value):
    return "-" if value is None else f"{value:.0f}"


def main():
    parser = argparse.ArgumentParser(description="figures at each option and tenfold tighter")
    parser.add_argument("cases", nargs="+", help="BENCH:CORNER:OPTION, e.g. column:tt:reltol")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", default="doc/tolerances.md")
    parser.add_argument("--reuse", action="store_true", help="read runs already made in build/tolerance")
    args = parser.parse_args()

    cases = [tuple(case.split(":")) for case in args.cases]
    for case in cases:
        if len(case) != 3 or case[0] not in FIGURES:
            raise ToleranceError(f"bad case {':'.join(case)}")
    jobs = sorted({(b, c, "") for b, c, _ in cases} | set(cases))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job, reuse=args.reuse), jobs)))

    rows = []
    for bench, corner, option in cases:
        base, base_seconds, base_commit = results[(bench, corner, "")]
        tight, tight_seconds, tight_commit = results[(bench, corner, option)]
        commit = base_commit if base_commit == tight_commit else f"{base_commit} / {tight_commit}"
        value = setting(bench, option)
        for figure, kind, bound in FIGURES[bench]:
            if not all(isinstance(result.get(figure), float) for result in (base, tight)):
                raise ToleranceError(f"{bench} at {corner} printed no single {figure}")
            verdict = verdict_of(base[figure], tight[figure], kind, bound)
            rows.append(f"| {bench} | {corner} | {option} {_power(value)} against {_power(value / 10)} | {figure} "
                        f"| {base[figure]:g} | {tight[figure]:g} | {margin(tight[figure], kind, bound):g} "
                        f"| {verdict} | {_seconds(base_seconds)} / {_seconds(tight_seconds)} | {commit} |")

    table = Path(args.table)
    old = table.read_text().splitlines() if table.exists() else []
    kept = [line for line in old if line.startswith("| ") and not line.startswith("| Bench")
            and not any(line.startswith(f"| {b} | {c} | {o} ") for b, c, o in cases)]
    for line in kept:
        if line.count(" | ") != COLUMNS - 1:
            raise ToleranceError(f"a kept row of {table} has no commit: {line}")
    header = [
        "# Simulator tolerances",
        "",
        "Generated by `measure/tolerance.py` (`make tolerances`), from `signoff sim` runs outside",
        "CI of the netlists that signoff simulates: the drawn core extracted wherever a bench",
        "instantiates it, every other block schematic. Each option that a bench keeps is run once at its",
        "setting and once ten times tighter, the rest unchanged. A setting stands where its",
        "figure lies within a tenth of the margin that the tighter run leaves to the limit.",
        "A row missed at both settings has no margin, and only the two figures are given.",
        "Each row names the commit whose design and benches it ran; a row marked as an earlier",
        "design was not rerun on a later one.",
        "",
        "| Bench | Corner | Option | Figure | At setting | Tighter | Margin left | Verdict | ngspice time (s) | Commit |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    table.write_text("\n".join(header + sorted(kept + rows)) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main()
    except ToleranceError as error:
        sys.exit(f"tolerance: {error}")
