# ============================================================================
# ngspice.py          one batch run of a deck, and its log's errors
# ============================================================================

import re
import subprocess

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"Timestep too small|Unable to open|interrupted due to error|"
                   r"time is behind vtime|event is in the past|measure .* failed|"
                   r"could not find a valid modelname", re.MULTILINE)


class SimulationError(ValueError):
    pass


def refuse_log(log, exit_code=0):
    """Fail on any error that ngspice or the logic's co-simulation wrote in the log."""
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if found or exit_code != 0:
        raise SimulationError(f"ngspice failed in {log}: " + (found.group(0) if found else f"exit {exit_code}"))
    return text


def start_deck(folder, name, text):
    """Write NAME.sp in the folder and start it in batch; returns the run."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
    return process, log


def finish_deck(run):
    """Wait for a started run and return its log; any error fails it."""
    process, log = run
    return refuse_log(log, process.wait())


def run_deck(folder, name, text):
    """Write NAME.sp in the folder, run it in batch, and return its log."""
    return finish_deck(start_deck(folder, name, text))
