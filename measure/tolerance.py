# ============================================================================
# tolerance.py        bench figures at their options and tenfold tighter
# ============================================================================

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/column.toml")
WORK = Path("build/tolerance")

# Bench, figure, bound kind and bound, as the specification's rows hold them
FIGURES = {
    "column": [("rebuild_err_pct", "max", 7.0), ("function_faults", "max", 0.0)],
    "swing": [("swing_v", "min", 0.5)],
    "settle": [("settle_err_mv", "max", 1.0)],
    "inl": [("inl_pct", "max", 1.0)],
    "offset": [("offset_mv", "abs", 10.0)],
    "history": [("history_mv", "max", 0.5)],
    "window4": [("window4_faults", "max", 0.0), ("w4_mantissa_mv", "max", 420.0)],
}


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
    """{name: value} from the 'BENCH CORNER: a=1, b=2' line that signoff sim prints."""
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.MULTILINE)
    if not match:
        raise ToleranceError(f"no figures of {bench} at {corner}")
    figures = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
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


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def variant_config(bench, corner, option):
    """A copy of the configuration, with OPTION tightened tenfold where the bench sets it."""
    text = CONFIG.read_text()
    config = tomllib.loads(text)
    entry = next((b for b in config["bench"] if b["name"] == bench), None)
    if entry is None or "deck" not in entry:
        raise ToleranceError(f"bench {bench} has no deck in {CONFIG}")
    tag = f"{option or 'base'}_{bench}_{corner}"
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
    path = WORK / f"tol_{tag}.toml"
    path.write_text(text)
    return path


def _tighten_lines(deck, option):
    lines = deck.splitlines(keepends=True)
    for number, line in enumerate(lines):
        if re.match(r"^\s*\.options?\s", line, re.IGNORECASE) and re.search(rf"(?<![\w.]){option}\s*=", line):
            lines[number] = tighten(line, option)
            return "".join(lines)
    raise ToleranceError(f"option {option} not found in the deck")


def run(bench, corner, option):
    config = variant_config(bench, corner, option)
    start = time.monotonic()
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner],
                            capture_output=True, text=True)
    seconds = time.monotonic() - start
    (config.with_suffix(".out")).write_text(result.stdout + result.stderr)
    return parse_figures(result.stdout, bench, corner), seconds


def setting(bench, option):
    config = tomllib.loads(CONFIG.read_text())
    entry = next(b for b in config["bench"] if b["name"] == bench)
    own = deck_options(Path(entry["deck"]).read_text())
    try:
        return option_value(own, option)
    except ToleranceError:
        return option_value(config["spice"]["options"], option)


def main():
    parser = argparse.ArgumentParser(description="figures at each option and tenfold tighter")
    parser.add_argument("cases", nargs="+", help="BENCH:CORNER:OPTION, e.g. column:tt:reltol")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", default="doc/tolerances.md")
    args = parser.parse_args()

    cases = [tuple(case.split(":")) for case in args.cases]
    for case in cases:
        if len(case) != 3 or case[0] not in FIGURES:
            raise ToleranceError(f"bad case {':'.join(case)}")
    jobs = sorted({(b, c, "") for b, c, _ in cases} | set(cases))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    rows = []
    for bench, corner, option in cases:
        base, base_seconds = results[(bench, corner, "")]
        tight, tight_seconds = results[(bench, corner, option)]
        value = setting(bench, option)
        for figure, kind, bound in FIGURES[bench]:
            if figure not in base or figure not in tight:
                raise ToleranceError(f"{bench} at {corner} printed no {figure}")
            verdict = "agrees" if agrees(base[figure], tight[figure], kind, bound) else "differs"
            rows.append(f"| {bench} | {corner} | {option} {value:g} against {value / 10:g} | {figure} "
                        f"| {base[figure]:g} | {tight[figure]:g} | {margin(tight[figure], kind, bound):g} "
                        f"| {verdict} | {base_seconds:.0f} / {tight_seconds:.0f} |")

    table = Path(args.table)
    old = table.read_text().splitlines() if table.exists() else []
    kept = [line for line in old if line.startswith("| ") and not line.startswith("| Bench")
            and not any(line.startswith(f"| {b} | {c} | {o} ") for b, c, o in cases)]
    header = [
        "# Simulator tolerances",
        "",
        "Generated by `measure/tolerance.py` (`make tolerances`), from `signoff sim` runs of the",
        "schematic netlists outside CI. Each option that a bench keeps is run once at its",
        "setting and once ten times tighter, the rest unchanged. A setting stands where its",
        "figure lies within a tenth of the margin that the tighter run leaves to the limit.",
        "",
        "| Bench | Corner | Option | Figure | At setting | Tighter | Margin | Verdict | Run time (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    table.write_text("\n".join(header + sorted(kept + rows)) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main()
    except ToleranceError as error:
        sys.exit(f"tolerance: {error}")
