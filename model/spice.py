import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from model.measure import read_wrdata


class SimulationError(Exception):
    """A simulation or its output that cannot be used."""


# Lines that mean a run did not finish, even where ngspice exits 0.
FATAL = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|^error", re.M)


@dataclass
class Run:
    name: str
    log: str
    cpu_s: float


def _write(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path


def _check(name, code, log, path):
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}, see {path.with_suffix('.log')}")
    bad = FATAL.search(log)
    if bad:
        raise SimulationError(f"{name}: {bad.group(0).strip()}, see {path.with_suffix('.log')}")


def _cpu():
    times = os.times()
    return times.children_user + times.children_system


def run(deck, folder, name):
    """Run one deck in batch mode in folder; its log goes beside it as name.log."""
    path = _write(deck, folder, name)
    before = _cpu()
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    cpu = _cpu() - before
    log = proc.stdout + proc.stderr
    path.with_suffix(".log").write_text(log)
    _check(name, proc.returncode, log, path)
    return Run(name, log, cpu)


def run_many(decks, folder, jobs=2):
    """Run (name, deck) pairs, jobs at a time; returns {name: Run} with each run's own CPU time."""
    pending = list(decks)
    active = []
    runs = {}
    while pending or active:
        while pending and len(active) < jobs:
            name, deck = pending.pop(0)
            path = _write(deck, folder, name)
            log = open(path.with_suffix(".log"), "w")
            proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                                    stdout=log, stderr=subprocess.STDOUT)
            active.append((name, path, proc, log))
        name, path, proc, log = active.pop(0)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        text = path.with_suffix(".log").read_text()
        _check(name, proc.returncode, text, path)
        runs[name] = Run(name, text, usage.ru_utime + usage.ru_stime)
    return runs


def table(path):
    """Vectors of a wrdata file; a missing or garbled file is a SimulationError."""
    try:
        return read_wrdata(path)
    except ValueError as error:
        raise SimulationError(str(error)) from None
