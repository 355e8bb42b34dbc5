"""Reports that name their commit and records, and the behavioural bench's progress lines."""

import hashlib
import subprocess
import threading
from argparse import Namespace

import pytest

from figpump import behavioural as b
from figpump import ota, trace
from conftest import require_tool


def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "PATH": "/usr/bin:/bin"})


@pytest.fixture
def repository(tmp_path):
    require_tool("git")
    git(tmp_path, "init", "-q")
    (tmp_path / "record.toml").write_text("a = 1\n")
    git(tmp_path, "add", "record.toml")
    git(tmp_path, "commit", "-q", "-m", "record")
    return tmp_path


# COMMIT
def test_clean_tree_names_its_commit(repository):
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=repository, capture_output=True,
                          text=True).stdout.strip()
    assert trace.commit(repository) == head


def test_changed_file_is_dirty(repository):
    (repository / "record.toml").write_text("a = 2\n")
    assert trace.commit(repository).endswith(" (dirty)")


def test_new_file_is_dirty(repository):
    (repository / "other.toml").write_text("")
    assert trace.commit(repository).endswith(" (dirty)")


def test_folder_without_git_fails(tmp_path):
    with pytest.raises(trace.TraceError, match=f"{tmp_path} names no commit"):
        trace.commit(tmp_path)


def test_git_missing_fails(monkeypatch, repository):
    monkeypatch.setenv("PATH", "/nowhere")
    with pytest.raises(trace.TraceError, match="git is not on PATH"):
        trace.commit(repository)


# RECORDS
def test_stamp_hashes_each_record(repository):
    stamp = trace.stamp({"record": repository / "record.toml"}, repository)
    digest = hashlib.sha256(b"a = 1\n").hexdigest()
    assert stamp["records"] == {"record": {"path": "record.toml", "sha256": digest}}
    assert trace.text(stamp).splitlines()[1] == f"record record.toml sha256 {digest}"


def test_missing_record_fails(repository):
    with pytest.raises(trace.TraceError, match="absent.toml: No such file"):
        trace.stamp({"record": repository / "absent.toml"}, repository)


def test_record_outside_the_project_keeps_its_path(repository, tmp_path_factory):
    elsewhere = tmp_path_factory.mktemp("elsewhere") / "x.toml"
    elsewhere.write_text("")
    assert trace.stamp({"x": elsewhere}, repository)["records"]["x"]["path"] == str(elsewhere)


# COMMANDS
def test_behavioural_command_prints_the_trace_before_and_above_its_table(root, monkeypatch, capsys):
    figure = b.Figure("known", 1.0, 1.0, 0.01, "hand")
    monkeypatch.setattr(b, "bench", lambda cases, folder, jobs, progress: [figure])
    arguments = Namespace(values=str(b.VALUES), folder="build/unused", jobs=1)
    assert b.run(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    commit = f"commit {trace.commit()}"
    values = f"values behavioural/values.toml sha256 {hashlib.sha256(b.VALUES.read_bytes()).hexdigest()}"
    assert lines[:2] == [commit, values]
    assert lines[2].startswith("limits signoff/cp_integrator.limits.toml sha256 ")
    table = lines.index(commit, 1)
    assert lines[table + 1] == values
    assert lines[table + 3].startswith("Behavioural bench:")


@pytest.mark.parametrize("jobs", [0, b.cores() + 1])
def test_behavioural_jobs_outside_the_cores_fail(jobs):
    arguments = Namespace(values=str(b.VALUES), folder="build/unused", jobs=jobs)
    with pytest.raises(b.BenchError, match=f"--jobs {jobs}: from 1 to the"):
        b.run(arguments)


def test_ota_refuses_a_schematic_of_another_record(root, tmp_path):
    (tmp_path / "cp_ota.spice").write_text((root / "cells/cp_ota.spice").read_text() + "* one line more\n")
    arguments = Namespace(record=str(root / "sizing/cp_integrator.toml"), cells=str(tmp_path),
                          limits=str(root / ota.LIMITS), runs="unused", corners=["tt"])
    with pytest.raises(ota.OtaError, match="cp_ota.spice is not the schematic of .*sizing/cp_integrator.toml; "
                                           r"write it with \.venv/bin/figpump netlist .*sizing/cp_integrator.toml "
                                           r"--cells cells, then run \.venv/bin/figpump ota tt --record "):
        ota.run(arguments, root)


@pytest.mark.ngspice
def test_ota_table_names_commit_and_records(root, tmp_path, capsys):
    require_tool("ngspice")
    arguments = Namespace(record="sizing/cp_integrator.toml", cells="cells", limits=ota.LIMITS,
                          runs=str(tmp_path), corners=["tt"])
    ota.run(arguments, root)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"commit {trace.commit()}"
    assert [line.split()[0:3] for line in lines[1:4]] == [
        ["sizing", "record", "sizing/cp_integrator.toml"], ["limits", "signoff/cp_integrator.limits.toml", "sha256"],
        ["schematic", "cells/cp_ota.spice", "sha256"]]
    assert lines[5].startswith("cp_ota at tt")


# PROGRESS
def test_suite_counts_its_decks_and_cycles(tmp_path):
    found = b.tasks(b.load_cases(), tmp_path)
    assert len(found) == 14
    assert found[("long", "design_cp")].cycles == b.LONG_CYCLES + 3
    assert found[("noise", "paper_cp")].cycles == b.NOISE_CYCLES + 3
    assert found[("coef", "design_cp")].cycles == 1
    assert b.deck_name(("long", "design_cp"), found[("long", "design_cp")]) == "long design_cp (32771 cycles)"
    assert b.deck_name(("coef", "design_cp"), found[("coef", "design_cp")]) == "coef design_cp (1 cycle)"


def test_progress_interval_is_within_fifteen_seconds():
    assert 0 < b.PROGRESS_INTERVAL <= 15


def test_running_decks_are_named_while_they_run():
    # each deck waits until a running line has named it, so the test ends only once the lines came
    lines, named = [], {key: threading.Event() for key in (("long", "a"), ("coef", "b"))}

    def progress(line):
        lines.append(line)
        for key, event in named.items():
            if line.startswith("  running:") and f"{key[0]} {key[1]} (" in line:
                event.set()

    def deck(key):
        assert named[key].wait(60), f"no running line named {key}"
        return key[1]

    found = {key: b.Task(deck, (key,), cycles) for key, cycles in ((("long", "a"), 7), (("coef", "b"), 1))}
    results = b.run_tasks(found, jobs=2, progress=progress, interval=0.01)
    assert results == {("long", "a"): "a", ("coef", "b"): "b"}
    assert "  start long a (7 cycles)" in lines and "  start coef b (1 cycle)" in lines
    running = [line for line in lines if line.startswith("  running:")]
    assert any("long a (7 cycles) " in line and " s" in line for line in running)
    assert sorted(line.split(":")[0] for line in lines if line.startswith("  end")) == [
        "  end   coef b (1 cycle)", "  end   long a (7 cycles)"]


def test_failing_deck_stops_the_suite_with_its_error():
    def deck():
        raise b.BenchError("deck broke")

    with pytest.raises(b.BenchError, match="deck broke"):
        b.run_tasks({("coef", "x"): b.Task(deck, (), 1)}, jobs=1, interval=0.01)


def test_bench_says_how_many_decks_will_run(monkeypatch, tmp_path):
    lines = []
    monkeypatch.setattr(b, "run_tasks", lambda found, jobs, progress: {})
    monkeypatch.setattr(b, "figures_from", lambda cases, results: [])
    b.bench(b.load_cases(), tmp_path, jobs=2, progress=lines.append)
    assert lines == ["14 decks to run, 2 at a time"]
