import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from figpump import behavioural as b
from figpump import spice
from conftest import require_tool

LONG_DECK = """* stand-in: a table written early, then a long transient
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.control
tran 1n 2u
wrdata early.txt v(b)
tran 1n 20m 19.99m 1n
wrdata late.txt v(b)
echo "done = 1"
.endc
.end
"""
POLLS = 2000            # of 10 ms each
GUARD_S = 120           # a run that has not ended by then fails
INTERRUPTED = "interrupted: ngspice was killed before the end of the run."


@pytest.fixture(autouse=True)
def default_interrupt():
    """Python's own SIGINT handler for each test. A shell without job control starts a background job with SIGINT
    ignored, and Python then keeps it ignored, so these tests would wait for their runs to end."""
    before = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, before)


@pytest.fixture(autouse=True)
def runs(monkeypatch):
    """A fresh registry for each test, so that a stop ends with the test; a process left over is killed."""
    fresh = spice.Runs()
    monkeypatch.setattr(spice, "RUNS", fresh)
    yield fresh
    for process in list(fresh.processes):
        process.kill()
        process.wait()


def fake_ngspice(folder, script):
    """An ngspice on PATH that runs script instead."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    path = bin_folder / "ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return f"{bin_folder}{os.pathsep}{os.environ['PATH']}"


def processes_in(folder):
    """Pids of the processes whose working folder lies in folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            where = Path(os.readlink(entry / "cwd"))
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        if where == folder or folder in where.parents:
            found.append(int(entry.name))
    return found


def wait_for(condition, what):
    for _ in range(POLLS):
        if condition():
            return
        time.sleep(0.01)
    pytest.fail(f"{what} did not happen")


def interrupt_soon(condition):
    """Send SIGINT to this process from another thread once condition holds, and set the event returned; a stop
    if it never holds."""
    sent = threading.Event()

    def send():
        for _ in range(POLLS):
            if condition():
                sent.set()
                os.kill(os.getpid(), signal.SIGINT)
                return
            time.sleep(0.01)
        spice.stop()

    threading.Thread(target=send).start()
    return sent


def figpump_lines(process, until):
    """Lines of stdout up to and including the one for which until holds."""
    lines = []
    while not lines or not until(lines):
        line = process.stdout.readline()
        if not line:
            process.kill()
            _, error = process.communicate()
            pytest.fail(f"figpump ended early: {''.join(lines)}{error}")
        lines.append(line.rstrip("\n"))
    return lines


def ended(process, folder):
    """Its output once it has ended; on a time-out, it and the runs that it left in folder are killed."""
    try:
        return process.communicate(timeout=GUARD_S)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        for pid in processes_in(folder):
            os.kill(pid, signal.SIGKILL)
        pytest.fail(f"figpump did not end within {GUARD_S} s of the interrupt")


# REFUSAL
def test_no_run_starts_after_a_stop(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "touch started"))
    assert spice.stop() == []
    with pytest.raises(spice.Interrupted, match="deck in .*: not started after the interrupt") as caught:
        spice.run("* nothing\n.end\n", tmp_path / "run", "deck")
    assert not isinstance(caught.value, spice.SpiceError)
    assert not (tmp_path / "run" / "started").exists()
    assert not (tmp_path / "run" / "deck.log").exists()


def test_interrupt_while_ngspice_starts_kills_it(tmp_path, monkeypatch):
    # the interrupt comes after the fork and before spice.run has the process
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exec sleep 60"))
    started, popen = [], subprocess.Popen

    def interrupted_popen(*arguments, **options):
        started.append(popen(*arguments, **options))
        os.kill(os.getpid(), signal.SIGINT)
        for _ in range(1000):
            pass
        return started[-1]

    monkeypatch.setattr(spice.subprocess, "Popen", interrupted_popen)
    try:
        with pytest.raises(KeyboardInterrupt):
            spice.run("* nothing\n.end\n", tmp_path / "run", "deck")
        assert started[0].poll() == -signal.SIGKILL
    finally:
        for process in started:
            process.kill()
            process.wait()


# RUN TASKS
def test_run_tasks_stops_its_decks_and_starts_no_other(tmp_path, monkeypatch, runs):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exec sleep 60"))
    found = {("noise", name): b.Task(spice.run, ("* nothing\n.end\n", tmp_path / name, "deck"), 1)
             for name in ("a", "b", "c", "d")}
    lines = []
    sent = interrupt_soon(lambda: len(runs.processes) == 2)
    with pytest.raises(KeyboardInterrupt):
        b.run_tasks(found, jobs=2, progress=lines.append, interval=60)
    assert sent.is_set()
    assert [line for line in lines if line.startswith("  start")] == ["  start noise a (1 cycle)",
                                                                      "  start noise b (1 cycle)"]
    assert sorted(line.split(":")[0] for line in lines if not line.startswith("  start")) == [
        "  interrupted noise a (1 cycle)", "  interrupted noise b (1 cycle)"]
    assert len(spice.stop()) == 2
    assert not runs.processes
    assert not (tmp_path / "c").exists() and not (tmp_path / "d").exists()
    assert processes_in(tmp_path) == []


# CLEAN-UP OF A KILLED RUN
def long_run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "keep.inc").write_text("* an input written before the run\n")
    (folder / "early.txt").write_text("a table of an earlier run\n")
    return folder


def assert_cleaned(folder):
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "deck.log", "deck.sp", "keep.inc"]
    assert (folder / "deck.log").read_text().startswith(INTERRUPTED)
    assert processes_in(folder) == []


@pytest.mark.ngspice
def test_killed_run_keeps_no_file_it_wrote(tmp_path):
    require_tool("ngspice")
    folder = long_run_folder(tmp_path)
    before = (folder / "early.txt").stat().st_mtime_ns
    errors = []

    def deck():
        try:
            spice.run(LONG_DECK, folder, "deck", ["done"])
        except BaseException as error:
            errors.append(error)

    worker = threading.Thread(target=deck)
    worker.start()
    wait_for(lambda: (folder / "early.txt").stat().st_mtime_ns != before, "the early table")
    spice.stop()
    worker.join(GUARD_S)
    assert not worker.is_alive()
    assert len(errors) == 1 and isinstance(errors[0], spice.Interrupted), errors
    assert "killed by an interrupt" in str(errors[0])
    assert spice.stop() == [f"deck in {folder}"]
    assert_cleaned(folder)


@pytest.mark.ngspice
def test_interrupt_in_the_main_thread_kills_its_run(tmp_path):
    require_tool("ngspice")
    folder = long_run_folder(tmp_path)
    before = (folder / "early.txt").stat().st_mtime_ns
    sent = interrupt_soon(lambda: (folder / "early.txt").stat().st_mtime_ns != before)
    with pytest.raises(KeyboardInterrupt):
        spice.run(LONG_DECK, folder, "deck", ["done"])
    assert sent.is_set()
    assert spice.stop() == [f"deck in {folder}"]
    assert_cleaned(folder)


# COMMANDS
@pytest.mark.ngspice
def test_interrupted_bench_stops_its_decks(root, tmp_path):
    require_tool("ngspice")
    folder = tmp_path / "bench"
    process = subprocess.Popen([sys.executable, "-m", "figpump", "bench", "behavioural", "--folder", str(folder),
                                "--jobs", "2"], cwd=root, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    started = figpump_lines(process, lambda lines: sum(line.startswith("  start") for line in lines) == 2)
    wait_for(lambda: len(processes_in(folder)) == 2, "two ngspice runs")
    os.kill(process.pid, signal.SIGINT)
    out, error = ended(process, folder)

    assert process.returncode == 130, error
    assert "Traceback" not in error
    assert error.splitlines()[-1:] == ["figpump: interrupted, 2 ngspice runs stopped and none started after it"]
    after = out.splitlines()
    assert not any(line.startswith("  start") for line in after)
    for deck in [line.removeprefix("  start ") for line in started if line.startswith("  start")]:
        assert sum(line.startswith(f"  interrupted {deck}: ") for line in after) == 1, after
        assert not any(line.startswith(f"  end   {deck}") for line in after)
    assert processes_in(folder) == []

    # two folders, each with its inputs and a log that says interrupted
    decks = sorted(folder.iterdir())
    assert len(decks) == 2
    for deck in decks:
        logs = list(deck.glob("*.log"))
        assert len(logs) == 1 and logs[0].read_text().startswith(INTERRUPTED)
        assert sorted(path.name for path in deck.iterdir()) == sorted(
            [".spiceinit", "integrators.lib", "values.inc", logs[0].name, f"{logs[0].stem}.sp"])


@pytest.mark.ngspice
def test_interrupted_model_design_stops_its_deck(root, tmp_path, pdk_root):
    require_tool("ngspice")
    folder = tmp_path / "design"
    process = subprocess.Popen([sys.executable, "-m", "figpump", "model", "design", "--runs", str(folder)], cwd=root,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    wait_for(lambda: processes_in(folder), "an ngspice run in the design's folder")
    os.kill(process.pid, signal.SIGINT)
    _, error = ended(process, folder)

    assert process.returncode == 130, error
    assert "Traceback" not in error
    assert error.splitlines()[-1:] == ["figpump: interrupted, 1 ngspice run stopped and none started after it"]
    assert processes_in(folder) == []
    logs = list(folder.glob("*.log"))
    assert len(logs) == 1 and logs[0].read_text().startswith(INTERRUPTED)


def test_a_deck_folder_keeps_no_table_of_an_earlier_run(tmp_path):
    """A table left by an earlier, killed or finished run is gone before the deck runs again."""
    folder = tmp_path / "noise"
    folder.mkdir()
    (folder / "noise.txt").write_text("0 1 2\n")
    with pytest.raises(spice.SpiceError):
        # a deck that ngspice refuses, so that nothing is written again
        b.run_deck("noise_se", b.load_cases()["paper_cp"], b.Run(), folder,
                             text="* refused\n.control\nquit 1\n.endc\n")
    assert not (folder / "noise.txt").exists()
