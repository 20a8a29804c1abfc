# ----------------------------------------------------------------------------
# spice.py    ngspice batch runs, one folder and thread each
# ----------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from opahold import kit

RUN_DECK   = "run.sp"
RUN_LOG    = "run.log"
LOG_TAIL   = 20
SEED       = 1

FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small"
                     r"|.*\bmeasure\b.*\bfailed\b)", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Run:
    folder:  Path
    log:     str
    figures: dict


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"the figure {name} reads '{text}', which is no number") from None
        if not math.isfinite(value):
            raise SpiceError(f"the figure {name} is {text}")
        found[name] = value
    return found


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.match(line)]


def tail(log):
    return "\n".join(log.splitlines()[-LOG_TAIL:])


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def prepare(folder, variables=None):
    """The run folder with the kit's .spiceinit, and the environment of a run in it."""
    variables = dict(os.environ if variables is None else variables)
    if not variables.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set")
    if shutil.which("ngspice", path=variables.get("PATH")) is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        variables.update(kit.prepare_run(folder, root=variables["PDK_ROOT"]))
    except kit.KitError as error:
        raise SpiceError(str(error)) from None

    # A deck may leave out num_threads, and ngspice would then take every
    # core, so the copy of the kit's init sets one thread for the run.
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    return variables


def seeded(text, seed):
    title, _, body = text.partition("\n")
    if seed is None or re.search(r"^\s*\.options?\b.*\bseed\s*=", body, re.IGNORECASE | re.MULTILINE):
        return text
    return f"{title}\n.option seed={seed}\n{body}"


def run(deck, folder, variables=None, seed=SEED, need_figures=True):
    """Runs deck text in folder; a failed run raises with the tail of its log.

    A deck run under signoff takes seed=None, since signoff's header sets the
    seed of each mismatch sample.
    """
    if not deck.partition("\n")[0].strip():
        raise SpiceError("the deck has no title line")
    variables = prepare(folder, variables)
    folder = Path(folder)
    (folder / RUN_DECK).write_text(seeded(deck, seed))

    result = subprocess.run(["ngspice", "-b", RUN_DECK], cwd=folder, env=variables,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / RUN_LOG).write_text(log)

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}:\n{tail(log)}")
    errors = failures(log)
    if errors:
        raise SpiceError(f"ngspice reported '{errors[0]}' in {folder}:\n{tail(log)}")
    found = figures(result.stdout)
    if need_figures and not found:
        raise SpiceError(f"ngspice printed no figure in {folder}:\n{tail(log)}")
    return Run(folder, log, found)


# ----------------------------------------------------------------------------
# Many runs
# ----------------------------------------------------------------------------

def workers():
    return max(1, len(os.sched_getaffinity(0)))


def _run_job(job):
    deck, folder, seed = job
    return run(deck, folder, seed=seed)


def run_many(decks, folder, seed=SEED, count=None):
    """Runs each deck in a folder of its own under folder, in parallel; results in order."""
    folder = Path(folder)
    jobs = [(deck, folder / f"run{index:04d}", seed) for index, deck in enumerate(decks)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=count or workers()) as pool:
        return list(pool.map(_run_job, jobs))
