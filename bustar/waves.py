"""Waveform reading and edge timing."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bustar import simcache


class MeasurementError(RuntimeError):
    """A waveform or log that cannot give the figure asked for."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times at which value crosses level on rising or falling edges, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_frequency(edges, start=0.0, stop=np.inf):
    """Mean frequency from the edges inside a window, first to last edge."""
    edges = np.asarray(edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasurementError(f"only {len(inside)} edges between {start:g} s and {stop:g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def spiceinit(folder):
    """Write the start-up file that loads the FinFET models into a run folder."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise MeasurementError(f"{osdi}: no device model")
    Path(folder, ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n")


def run_ngspice(deck, timeout=3600):
    """Run one deck in its own folder and return its log; any error or cut-off run raises.

    The run's CPU time is charged to the part that the calling thread names (charged_to).
    """
    deck = Path(deck).resolve()
    spiceinit(deck.parent)
    with simcache.claimed(deck) as entry:
        if entry is not None and entry.ready:
            simcache.restore(entry, deck)
            print(f"{deck.name}: the same deck over the same files ran earlier in this run, in {entry.origin}; "
                  "its outputs are copied", file=sys.stderr, flush=True)
            output = deck.with_suffix(".log").read_text(errors="replace")
            check_log(output, deck.name)
            return output
        before = simcache.snapshot(deck.parent)
        output = _run(deck, timeout)
        if entry is not None:
            simcache.store(entry, deck, before)
        return output


def _run(deck, timeout):
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, preexec_fn=_yielding if _yields() else None)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    charge(usage.ru_utime + usage.ru_stime)
    output = log.read_text(errors="replace")
    if expired.is_set():
        raise MeasurementError(f"{deck.name}: ngspice ran past {timeout} s")
    check_log(output, deck.name, process.returncode)
    return output


# CPU of the simulator runs, by bench part

WORKERS = 6
_part = threading.local()
_part_minutes = {}
_part_lock = threading.Lock()


class charged_to:
    """Charge the CPU time of the simulator runs that this thread starts to a named part."""

    def __init__(self, part):
        self.part = part

    def __enter__(self):
        self.previous = getattr(_part, "name", None)
        _part.name = self.part

    def __exit__(self, *exc):
        _part.name = self.previous


class tally:
    """Count the CPU minutes of the simulator runs that this thread, and the workers it starts, finish inside."""

    def __enter__(self):
        self.minutes = 0.0
        self.outer = getattr(_part, "tallies", ())
        _part.tallies = self.outer + (self,)
        return self

    def __exit__(self, *exc):
        _part.tallies = self.outer


def charge(seconds):
    """Add a finished run's CPU seconds to the calling thread's part, if it names one, and to its tallies."""
    name = getattr(_part, "name", None)
    with _part_lock:
        if name is not None:
            _part_minutes[name] = _part_minutes.get(name, 0.0) + seconds / 60
        for counter in getattr(_part, "tallies", ()):
            counter.minutes += seconds / 60


def part_minutes():
    """CPU minutes charged to each part so far."""
    with _part_lock:
        return dict(_part_minutes)


def free_workers(limit=WORKERS, loadavg=Path("/proc/loadavg")):
    """Workers to start now: one, plus a core for each that no runnable process holds, at most limit.

    A sign-off run keeps a bench on every core, and extra workers there would only slow the longest
    runs, so they are taken only where cores stand idle, as in the planted faults and the run's tail.
    The count of runnable processes includes the caller, whose place its first worker takes.
    """
    try:
        running = int(Path(loadavg).read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 1
    cores = len(os.sched_getaffinity(0))
    return max(1, min(limit, cores - running + 1))


# A worker's runs after the first item yield to the bench runs beside them, so that on a busy machine
# the longest single runs of a sign-off keep their core and the extra workers take what is left
YIELD_NICE = 5


def _yields():
    return getattr(_part, "yields", False)


def _yielding():
    os.nice(YIELD_NICE)


def side_by_side(function, items, part=None, workers=None):
    """function(item) for every item on worker threads, results in order; the first error raises.

    workers defaults to free_workers(). Each worker charges its runs to part, or to the part of the
    thread that called.
    """
    part = part if part is not None else getattr(_part, "name", None)
    tallies = getattr(_part, "tallies", ())
    workers = free_workers() if workers is None else workers

    def work(numbered):
        index, item = numbered
        _part.yields = index > 0
        _part.tallies = tallies
        try:
            with charged_to(part):
                return function(item)
        finally:
            _part.yields = False
            _part.tallies = ()

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(work, enumerate(items)))


def rung_name(step):
    """A file name part for one rung of a retry: 5p, 2.5p_trap, 1p."""
    parts = step if isinstance(step, (tuple, list)) else (step,)
    words = [f"{part * 1e12:g}p" if isinstance(part, float) else str(part) for part in parts]
    return re.sub(r"[^\w.+-]", "", "_".join(words))


def keep_stalled(path, step):
    """Copy a stalled deck and its log beside them, named for the rung, before the next rung writes over them."""
    kept = []
    for source in (path, path.with_suffix(".log")):
        target = source.with_name(f"{path.stem}_stalled_{rung_name(step)}{source.suffix}")
        target.write_bytes(source.read_bytes())
        kept.append(target)
    return kept


def run_with_retry(build, steps):
    """Run the deck that build(step) writes, once more at the next step whenever the solver stalls.

    The deck and log of each stalled rung are kept under the rung's own name.
    """
    for step in steps:
        path = build(step)
        print(f"running {path.name}, step up to {step}", file=sys.stderr)
        try:
            return run_ngspice(path)
        except MeasurementError:
            # Any other failure stands
            log = path.with_suffix(".log")
            if step == steps[-1] or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            _, kept = keep_stalled(path, step)
            print(f"{path.name}: time step too small at {step}, running again at {steps[steps.index(step) + 1]}; "
                  f"the stalled log is kept as {kept.name}", file=sys.stderr)
    raise MeasurementError("no step to run")


def check_log(text, name="run", returncode=0):
    """Raise where an ngspice log shows an error or an unfinished analysis."""
    if returncode != 0:
        raise MeasurementError(f"{name}: ngspice exit code {returncode}")
    # A singular-matrix warning inside a gmin or source step that then converges is not a failure
    bad = re.search(r"^.*(\berror\b|aborted|timestep too small).*$", text, re.I | re.M)
    if bad:
        raise MeasurementError(f"{name}: {bad.group(0).strip()}")
    if "BUSTAR_DONE" not in text:
        raise MeasurementError(f"{name}: the deck did not reach its end marker")


def bench_environment(name):
    """The run folder, header, cell netlist and supply that signoff gives a command bench."""
    try:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except KeyError as missing:
        raise MeasurementError(f"{name}: {missing.args[0]} is not set") from None


def lean_run():
    """Whether signoff asks for a lean run (parameter lean = 1 in a row's 'at').

    A lean run makes only what the rows that ask for it read: a bench that knows it prints fewer figures,
    and every row that it judges is made as in a whole run. Unset or 0 is a whole run; any other value fails.
    """
    value = os.environ.get("SIGNOFF_LEAN", "0").strip()
    try:
        number = float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_LEAN is '{value}', not 0 or 1") from None
    if number not in (0.0, 1.0):
        raise MeasurementError(f"SIGNOFF_LEAN is '{value}', not 0 or 1")
    return number == 1.0


def cpu_minutes():
    """CPU minutes of the simulator runs this process has waited for."""
    times = os.times()
    return (times.children_user + times.children_system) / 60
