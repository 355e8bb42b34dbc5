"""Running an ngspice deck in batch mode and reading the figures it prints."""

import contextlib
import math
import re
import shutil
import signal
import subprocess
import threading
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# a value ngspice could not read is only warned about, and the element is then simulated with what was left
ERROR = re.compile(r"^\s*((error|fatal)\b|warning, can't find model|unknown (subckt|model|device))", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class Interrupted(KeyboardInterrupt):
    """A run killed or refused after an interrupt. It is a KeyboardInterrupt, so that no handler of a failed
    deck takes it for one."""


# RUNNING DECKS
class Runs:
    """The ngspice processes running, and the runs that an interrupt has killed."""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = {}      # Popen: where
        self.stopped = []        # where, for each run killed
        self.interrupted = False


RUNS = Runs()


def stop():
    """Kill every running deck and refuse every later one; where each run killed so far ran."""
    with RUNS.lock:
        RUNS.interrupted = True
        for process in RUNS.processes:
            process.kill()
        return list(RUNS.stopped)


@contextlib.contextmanager
def unless_stopped(what):
    """Hold off a stop while the body runs, and raise Interrupted where one came first."""
    with RUNS.lock:
        if RUNS.interrupted:
            raise Interrupted(f"{what}: not started after the interrupt")
        yield


def _start(command, folder, where):
    """Start ngspice in a session of its own, so that a terminal's Ctrl-C reaches only figpump, and register it.

    An interrupt in the main thread is held back until the process is registered and then returned as True. One
    that came in between would leave an ngspice that nothing kills.
    """
    held = []
    hold = (threading.current_thread() is threading.main_thread()
            and signal.getsignal(signal.SIGINT) is signal.default_int_handler)
    if hold:
        signal.signal(signal.SIGINT, lambda number, frame: held.append(number))
    try:
        with unless_stopped(where):
            process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                       text=True, start_new_session=True)
            RUNS.processes[process] = where
    finally:
        if hold:
            signal.signal(signal.SIGINT, signal.default_int_handler)
    return process, bool(held)


def _files(folder):
    return {path: (status.st_ino, status.st_size, status.st_mtime_ns)
            for path in folder.iterdir() if path.is_file() and not path.is_symlink()
            for status in [path.stat()]}


def _discard(folder, before, log, output, where):
    """Remove every file that the killed run wrote, so that none is read later as a finished figure."""
    for path, status in _files(folder).items():
        if before.get(path) != status:
            path.unlink()
    log.write_text(f"interrupted: ngspice was killed before the end of the run. Its figures are not finished, and "
                   f"the files it wrote are removed.\n{output}")
    with RUNS.lock:
        RUNS.stopped.append(where)


def kit_models(corner="tt"):
    """The .lib line of the kit's combined model file, which loads several times faster than libs.tech/ngspice."""
    try:
        library = kit.folder() / "libs.tech/combined/sky130.lib.spice"
    except kit.KitError as error:
        raise SpiceError(str(error)) from None
    if not library.is_file():
        raise SpiceError(f"no model library at {library}")
    return f".lib {library} {corner}"


def parse_figures(text, deck="deck"):
    """Every 'name = number' line; a name printed twice keeps both values."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"{deck}: {name} = {word!r} is not a number") from None
        if math.isnan(value) or math.isinf(value):
            raise SpiceError(f"{deck}: {name} is {word}")
        figures.setdefault(name, []).append(value)
    return figures


def run(deck_text, folder, name="deck", expect=()):
    """Run one deck in its own folder and return its figures; any error or a missing figure raises."""
    folder = Path(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError(f"{name} in {folder}: ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    log = folder / f"{name}.log"
    where = f"{name} in {folder}"
    before = _files(folder)
    process, held = _start([ngspice, "-b", deck.name], folder, where)
    try:
        try:
            if held:
                raise KeyboardInterrupt
            stdout, stderr = process.communicate()
        except KeyboardInterrupt:
            stop()
            stdout, stderr = process.communicate()
            if process.returncode == -signal.SIGKILL:
                _discard(folder, before, log, stdout + stderr, where)
            else:
                log.write_text(stdout + stderr)
            raise
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        with RUNS.lock:
            del RUNS.processes[process]
    if process.returncode == -signal.SIGKILL and RUNS.interrupted:
        _discard(folder, before, log, stdout + stderr, where)
        raise Interrupted(f"{where}: ngspice was killed by an interrupt")
    log.write_text(stdout + stderr)
    errors = [line.strip() for line in (stdout + stderr).splitlines() if ERROR.match(line)]
    if process.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {process.returncode}"
        raise SpiceError(f"{where}: ngspice failed ({detail})")
    figures = parse_figures(stdout, where)
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing)}")
    return figures
