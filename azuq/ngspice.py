# =============================================================================
# ngspice.py: batch ngspice runs with log and end-time checks
# =============================================================================

import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from azuq.measure import read_wrdata

OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"


def cpu_seconds():
    """User and system CPU of this process and its finished ngspice runs."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

# ngspice often exits 0 after an error, so the log decides
ERROR_LINE  = re.compile(r"\bError\b|\berror:"
                         r"|(?i:simulation interrupted|doAnalyses:|timestep too small)")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*"
                         r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED_LINE = re.compile(r"^\s*(?:\.?meas\s+\w+\s+(\S+)\b.*\bfailed!"
                         r"|([A-Za-z_][\w.]*)\s*=\s*failed\b)", re.IGNORECASE)
TAIL_LINES  = 30


class NgspiceError(RuntimeError):
    """An ngspice run that failed, stopped early or lost a measure."""


@dataclass
class Run:
    log: str
    figures: dict = field(default_factory=dict)
    waves: dict = field(default_factory=dict)


def parse_figures(log):
    """Figures printed as 'name = number', the last value of each name."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def failed_measures(log):
    """Names of measures that ngspice reported as failed."""
    names = set()
    for line in log.splitlines():
        match = FAILED_LINE.match(line)
        if match:
            names.add((match.group(1) or match.group(2)).lower())
    return names


def _tail(log):
    return "\n".join(log.splitlines()[-TAIL_LINES:])


def run(deck, folder, wrdata=None, stop_time=None, measures=(), timeout=None):
    """Run deck with ngspice -b inside folder and check that it completed.

    wrdata names the file that the deck writes with wrdata (wr_singlescale and
    wr_vecnames set), whose last time point must reach stop_time. Every name in
    measures must be printed as a figure.
    """
    if (wrdata is None) != (stop_time is None):
        raise ValueError("wrdata and stop_time go together")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(deck).resolve()

    # run folder setup
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")

    # A stale file from an earlier run would pass the end-time check, so
    # the data file is removed first.
    data = folder / wrdata if wrdata else None
    if data is not None and data.exists():
        data.unlink()

    # simulation
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, timeout=timeout,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"{deck.name}: no result after {timeout} s") from error
    log = result.stdout
    (folder / (deck.stem + ".log")).write_text(log)

    # exit status
    if result.returncode != 0:
        raise NgspiceError(f"{deck.name}: ngspice exit {result.returncode}\n{_tail(log)}")

    # A failed measure also prints an error line, and is named first because it
    # says more.
    figures = parse_figures(log)
    failed = failed_measures(log)
    for name in measures:
        if name.lower() in failed:
            raise NgspiceError(f"{deck.name}: measure {name} failed\n{_tail(log)}")
        if name.lower() not in figures:
            raise NgspiceError(f"{deck.name}: measure {name} missing\n{_tail(log)}")

    # error lines
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise NgspiceError(f"{deck.name}: {errors[0].strip()}\n{_tail(log)}")

    # end time
    waves = {}
    if data is not None:
        if not data.exists():
            raise NgspiceError(f"{deck.name}: {wrdata} was not written\n{_tail(log)}")
        waves = read_wrdata(data)
        end = waves["time"][-1]
        if end < stop_time * (1 - 1e-6):
            raise NgspiceError(f"{deck.name}: transient ended at {end:.6e} s, "
                               f"stop time {stop_time:.6e} s\n{_tail(log)}")

    return Run(log=log, figures=figures, waves=waves)
