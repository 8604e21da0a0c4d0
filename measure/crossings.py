# ============================================================================
# crossings.py        table of block benches at the range crossings
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

GENERATOR = "measure/crossings.py"

# Block that each bench's rows stand for
BLOCKS = {
    "pixel_dc": "sink",
    "pixel_leak": "pixel",
    "settle": "sink and sample-and-hold",
    "swing": "pixel, sink and sample-and-hold",
    "latch_decide": "comparator",
    "history": "pixel and sink",
}

ROW = re.compile(r"^row (\S+), (.+?) on the (\S+): (\S+)(?: (\S+))? \((.+)\) at (\S+)$")
UNMEASURED = re.compile(r"^row (\S+), not measured: (.+)$")


class CrossingError(ValueError):
    pass


def load_config(path, root=Path(".")):
    """Corners declared in the file itself, and the spec rows, benches and drawn
    cells of the file and its includes."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    config = {"corners": data.get("corner", []),
              "specs": list(data.get("spec", [])),
              "benches": {bench["name"]: bench.get("deck", "") for bench in data.get("bench", [])},
              "drawn": [cell["name"] for cell in data.get("cell", []) if "layout" in cell]}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(root / name, root)
        config["specs"] += inner["specs"]
        config["benches"].update(inner["benches"])
        config["drawn"] += inner["drawn"]
    return config


def instantiates(deck_text, cell):
    """True when a SPICE deck has an instance of the cell, continuation lines joined."""
    text = re.sub(r"\n\+", " ", deck_text)
    return any(line.split()[-1] == cell for line in text.splitlines()
               if line[:1] in "xX" and len(line.split()) > 2)


def row_lines(text):
    """{row name: figure} from the 'row NAME, STATE on the NETLIST: ...' lines of signoff sim."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line.strip())
        unmeasured = UNMEASURED.match(line.strip())
        if unmeasured:
            rows[unmeasured.group(1)] = {"state": "not measured", "reason": unmeasured.group(2)}
            continue
        if not match:
            raise CrossingError(f"unreadable row line: {line!r}")
        name, state, netlist, value, unit, limit, corner = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise CrossingError(f"row {name} has no number: {value!r}") from error
        rows[name] = {"state": state, "netlist": netlist, "value": number,
                      "unit": unit or "", "limit": limit, "corner": corner}
    return rows


def expected_rows(specs, bench, corner):
    """Spec rows whose figure the bench prints and that hold at the corner."""
    return [spec for spec in specs
            if spec["figure"].split(".")[0] == bench
            and corner in spec.get("corners", [corner])]


def results(specs, runs, benches, corners):
    """One entry a row and corner; a run or figure that is missing is a failure."""
    entries = []
    for bench in benches:
        for corner in corners:
            log = Path(runs) / f"{bench}.{corner}.log"
            found = row_lines(log.read_text()) if log.is_file() else {}
            wanted = expected_rows(specs, bench, corner)
            if not wanted:
                raise CrossingError(f"no row reads a figure of bench {bench}")
            for spec in wanted:
                row = found.get(spec["name"])
                entry = {"bench": bench, "corner": corner, "name": spec["name"],
                         "about": spec.get("about", spec["name"])}
                if row is None or row.get("corner", corner) != corner:
                    entry.update(failed=True, text="no figure" if log.is_file() else "not run",
                                 limit="", netlist="")
                elif "value" not in row:
                    entry.update(failed=True, text=row["state"], state=row["state"], limit="",
                                 netlist="", reason=row["reason"])
                else:
                    unit = f" {row['unit']}" if row["unit"] else ""
                    entry.update(failed=not row["state"].startswith("met"),
                                 text=f"{row['value']:.4g}{unit}", state=row["state"],
                                 limit=f"{row['limit']}{unit}", netlist=row["netlist"])
                entries.append(entry)
    return entries


def corner_table(corners):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {passives}, cap {corner['cap']}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | "
                     f"{corner['temp']} | {passives} |")
    return lines


def result_table(entries, corners):
    names = [corner["name"] for corner in corners]
    lines = ["| Block | Row | Limit | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    seen = []
    for entry in entries:
        if (entry["bench"], entry["name"]) not in seen:
            seen.append((entry["bench"], entry["name"]))
    for bench, name in seen:
        row = [entry for entry in entries if entry["bench"] == bench and entry["name"] == name]
        limit = next((entry["limit"] for entry in row if entry["limit"]), "")
        cells = []
        for corner in names:
            entry = next((entry for entry in row if entry["corner"] == corner), None)
            if entry is None:
                cells.append("not run")
            else:
                state = entry.get("state", "")
                text = f"{entry['text']}, {state}" if state and state != entry["text"] else entry["text"]
                cells.append(f"**{text}**" if entry["failed"] else text)
        lines.append(f"| {BLOCKS.get(bench, bench)} | {row[0]['about']} ({name}) | {limit} | "
                     + " | ".join(cells) + " |")
    return lines


def drawn_note(config, benches, root=Path(".")):
    """Sentence naming the benches that simulate a drawn cell's extraction."""
    decks = {}
    for bench in benches:
        if config["benches"].get(bench):
            try:
                decks[bench] = (root / config["benches"][bench]).read_text()
            except OSError as error:
                raise CrossingError(f"cannot read the deck of bench {bench}: {error}") from error
    notes = []
    for cell in config["drawn"]:
        users = [bench for bench in decks if instantiates(decks[bench], cell)]
        if users:
            if len(users) == 1:
                notes.append(f"The {users[0]} bench simulates the extraction of the drawn {cell}.")
            else:
                names = f"{', '.join(users[:-1])} and {users[-1]}"
                notes.append(f"The {names} benches simulate the extraction of the drawn {cell}.")
    return " ".join(notes)


def document(config, entries, corners, note=""):
    netlists = sorted({entry["netlist"] for entry in entries if entry["netlist"]})
    failures = [entry for entry in entries if entry["failed"]]
    lines = [f"Generated by `make crossings` with {GENERATOR} from {config}; do not edit by hand.",
             "",
             "# nukta-column: block benches at the range crossings",
             "",
             "## 1. Corners",
             "",
             "Each block's shortest benches were run once at the corners below, which cross",
             "process, supply, temperature and passives where the sign-off corners do not.",
             "",
             *corner_table(corners),
             "",
             "## 2. Results",
             "",
             f"The table gives each row at each crossing, judged by `signoff sim` against its limit.",
             f"signoff marks every figure's netlist as {' or '.join(netlists) or 'none'}, and a row not met is in bold.",
             *([note] if note else []),
             "",
             *result_table(entries, corners),
             "",
             "## 3. Rows not met",
             ""]
    if failures:
        lines.append("The rows below failed at a crossing.")
        lines.append("")
        for entry in failures:
            detail = f" ({entry['limit']})" if entry["limit"] else ""
            if "reason" in entry:
                detail = f": {entry['reason']}"
            lines.append(f"- {entry['name']} at {entry['corner']}: {entry['text']}{detail}")
    else:
        lines.append("Every row was met at every crossing.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of block benches at the crossings")
    parser.add_argument("config")
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("--benches", nargs="+", required=True)
    arguments = parser.parse_args(argv)

    config = load_config(arguments.config)
    corners = config["corners"]
    if not corners:
        raise CrossingError(f"{arguments.config} declares no corner")
    entries = results(config["specs"], arguments.runs, arguments.benches,
                      [corner["name"] for corner in corners])
    note = drawn_note(config, arguments.benches)
    Path(arguments.output).write_text(document(arguments.config, entries, corners, note))
    failed = sum(entry["failed"] for entry in entries)
    print(f"crossings: {len(entries) - failed} of {len(entries)} rows met; table in {arguments.output}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
