"""ngspice runs for command benches"""

import contextlib
import fcntl
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# The kit's own ngspice init sets both: HSPICE compatibility for its model cards, and no model check.
# With the check on, a run of the r7_offset deck at ss read +30.3 ps at 0.45 V against +5.2 ps without it.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Every bench process on the machine shares one core a run through these lock files, as make's jobserver
# does, so that benches that start many runs side by side never hold more runs than the machine has cores.
SLOTS = Path(tempfile.gettempdir()) / "yardclock-ngspice-slots"
SLOT_POLL = 0.2

_FAILURE = re.compile(r"timestep too small|singular matrix|no such vector", re.IGNORECASE)
_MEASURE = re.compile(
    r"^\s*([A-Za-z_][\w.]*)\s*=\s*"
    r"([-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf))(?![\w.])",
    re.IGNORECASE)


def header_and_netlist():
    """Return the header and netlist paths that signoff hands to a command bench."""
    paths = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            raise RuntimeError(f"{variable} is not set")
        path = Path(value)
        if not path.is_file():
            raise RuntimeError(f"{variable} names a missing file: {path}")
        paths.append(path.resolve())
    return paths[0], paths[1]


# Runs wait their turn in two levels: the closed loop and the benches that signoff starts ahead of it
# first, then every other bench, the loop bench's own parameter runs among them.
FIRST, NORMAL = 1, 0
_LEVEL = {"process": NORMAL}

# A slot holds its core for the whole run, and signoff runs the deck benches beside the slots, so
# the lower level also yields the processor itself to the closed loop's runs.
NICENESS = {FIRST: 0, NORMAL: 5}


def take_slots_first():
    """Let every later run of this process take a free slot before the runs of other benches."""
    _LEVEL["process"] = FIRST


def _waiting_above(folder, level):
    """True while a run of a higher level waits for a slot; its lock file is held for as long as it waits."""
    for path in folder.glob("wait*-*"):
        try:
            theirs = int(path.name[4:path.name.index("-")])
        except ValueError:
            continue
        if theirs <= level:
            continue
        try:
            handle = open(path, "a")
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        else:
            fcntl.flock(handle, fcntl.LOCK_UN)
            with contextlib.suppress(FileNotFoundError):
                path.unlink()
        finally:
            handle.close()
    return False


@contextlib.contextmanager
def machine_slot(count=None, folder=None, level=None):
    """Hold one of count lock files (default: the cores this process may use) for the length of a run.

    A waiting run marks itself with its level (default: the process's), and a run takes a free slot
    only while no run of a higher level waits.
    """
    count = len(os.sched_getaffinity(0)) if count is None else int(count)
    if count < 1:
        raise ValueError(f"{count} slots: at least one is needed")
    level = _LEVEL["process"] if level is None else int(level)
    folder = Path(SLOTS if folder is None else folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Lock the mark before it takes its name, so that no other run can find it unlocked and call it stale
    mark_path = folder / f"wait{level}-{os.getpid()}-{threading.get_ident()}"
    unnamed = folder / f"new-{os.getpid()}-{threading.get_ident()}"
    mark = open(unnamed, "w")
    fcntl.flock(mark, fcntl.LOCK_EX)
    os.replace(unnamed, mark_path)
    try:
        while True:
            if not _waiting_above(folder, level):
                for index in range(count):
                    handle = open(folder / f"slot{index}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    if mark is not None:
                        mark_path.unlink()
                        fcntl.flock(mark, fcntl.LOCK_UN)
                        mark.close()
                        mark = None
                    try:
                        yield index
                    finally:
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(SLOT_POLL)
    finally:
        if mark is not None:
            with contextlib.suppress(FileNotFoundError):
                mark_path.unlink()
            fcntl.flock(mark, fcntl.LOCK_UN)
            mark.close()


def _offending_line(text):
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith("error"):
            return stripped
        if "failed" in stripped.lower() and "meas" in stripped.lower():
            return stripped
        if _FAILURE.search(stripped):
            return stripped
    return None


# CPU time of this process's ngspice runs, printed by each command bench as figures that no row judges
CPU_RECORD = "ngspice_cpu.csv"
_CPU = {"runs": 0, "seconds": 0.0}
_CPU_LOCK = threading.Lock()


def run_counted(command, folder, environment=None):
    """(exit code, stdout, stderr, user s, system s) of one command, its times from the kernel's wait4."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=out, stderr=err, text=True)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return process.returncode, out.read(), err.read(), usage.ru_utime, usage.ru_stime


def count_cpu(folder, name, user, system):
    """Add one run's CPU time to this process's total and to folder's record of runs."""
    if not (math.isfinite(user) and math.isfinite(system) and user >= 0 and system >= 0):
        raise ValueError(f"{name}: CPU times {user} and {system} s are not times")
    with _CPU_LOCK:
        _CPU["runs"] += 1
        _CPU["seconds"] += user + system
        with open(Path(folder) / CPU_RECORD, "a") as record:
            record.write(f"{name},{user:.3f},{system:.3f}\n")


def add_cpu(runs, seconds):
    """Count the ngspice runs of a child bench process, read from its printed figures."""
    if int(runs) != runs or runs < 0 or not (math.isfinite(seconds) and seconds >= 0):
        raise ValueError(f"{runs} runs and {seconds} s are no count of runs and CPU time")
    with _CPU_LOCK:
        _CPU["runs"] += int(runs)
        _CPU["seconds"] += seconds


def cpu_lines(ngspice=True):
    """Figure lines of this process's CPU time: its ngspice runs', and its own with all its children's."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    with _CPU_LOCK:
        lines = [f"ngspice_runs = {_CPU['runs']}", f"ngspice_cpu_s = {_CPU['seconds']:.1f}"] if ngspice else []
    return lines + [f"cpu_s = {total:.1f}"]


def print_cpu(ngspice=True):
    """Print the CPU figures, which no row judges, so that two versions of a bench compare by CPU time."""
    for line in cpu_lines(ngspice):
        print(line, flush=True)


def run(deck, folder, name):
    """Write folder/name.sp, run ngspice in batch mode and return the log path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"

    # Write deck and init file; the init file is replaced whole, as runs in one folder may start together
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        spare.write_text(SPICEINIT)
        os.replace(spare, init)
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
    if log_path.exists():
        log_path.unlink()

    # Run ngspice
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", deck_path.name, "-o", log_path.name]
    niceness = NICENESS[_LEVEL["process"]]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    try:
        with machine_slot():
            returncode, stdout, stderr, user, system = run_counted(command, folder, environment)
    except OSError as error:
        raise RuntimeError(f"{folder}: ngspice could not start: {error}") from error
    count_cpu(folder, name, user, system)

    # Check exit and log
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    offending = _offending_line(log) or _offending_line(stderr) or _offending_line(stdout)
    if returncode != 0:
        detail = offending or (stderr.strip().splitlines() or ["no message"])[-1]
        raise RuntimeError(f"{folder}: ngspice exited with {returncode} on {name}.sp: {detail}")
    if not log_path.is_file():
        raise RuntimeError(f"{folder}: ngspice wrote no log for {name}.sp")
    if offending:
        raise RuntimeError(f"{folder}: {name}.log: {offending}")
    return log_path


def side_by_side(jobs):
    """Results of the (function, arguments) jobs in order, each in a thread of its own.

    Each job runs its own ngspice session, which keeps to one thread and waits for a machine slot.
    """
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def measures(log, required=()):
    """Return every `name = number` figure in a log, raising if a required one is absent."""
    log = Path(log)
    if isinstance(required, str):
        required = [required]
    if not log.is_file():
        raise RuntimeError(f"{log}: no such log")

    # Parse figures
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = _MEASURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise RuntimeError(f"{log}: {match.group(1)} is not a finite number: {line.strip()}")
            found[match.group(1)] = value

    # Check required names
    missing = [name for name in required if name not in found]
    if missing:
        raise RuntimeError(f"{log}: missing measures: {', '.join(missing)}")
    return found


def bench_main(name, main, errors=(RuntimeError, ValueError, KeyError, OSError)):
    """Exit status of a command bench's main, with an expected failure printed as one line."""
    try:
        status = main()
    except errors as error:
        print(f"{name}: failed: {error}", file=sys.stderr, flush=True)
        return 1
    print_cpu()
    return status
