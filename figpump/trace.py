"""The commit and the input files that a printed report came from."""

import hashlib
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TraceError(RuntimeError):
    pass


def commit(root=ROOT):
    """The commit of the work tree, with ' (dirty)' when a file differs from it or is new and not ignored."""
    git = shutil.which("git")
    if git is None:
        raise TraceError("git is not on PATH, so the report cannot name its commit")

    def ask(*words):
        result = subprocess.run([git, *words], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            detail = result.stderr.strip().splitlines()[-1:] or [f"exit {result.returncode}"]
            raise TraceError(f"{root} names no commit (git {words[0]}: {detail[0]})")
        return result.stdout

    head = ask("rev-parse", "--short=12", "HEAD").strip()
    return f"{head} (dirty)" if ask("status", "--porcelain").strip() else head


def digest(path):
    path = Path(path)
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror or error}") from None


def shown(path, root=ROOT):
    """A path inside the project relative to it, any other as given."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return str(path)


def stamp(records, root=ROOT):
    """The commit and each record's path and sha256, records given as {role: path}."""
    return {"commit": commit(root),
            "records": {role: {"path": shown(path, root), "sha256": digest(path)} for role, path in records.items()}}


def text(trace):
    lines = [f"commit {trace['commit']}"]
    lines += [f"{role} {entry['path']} sha256 {entry['sha256']}" for role, entry in trace["records"].items()]
    return "\n".join(lines)
