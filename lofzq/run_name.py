"""The name a plot gives its run: bench, corner and commit, never a folder."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

COMMIT = re.compile(r"[0-9a-f]{7,40}\+?")
WORD = re.compile(r"[\w.+=-]+")


class RunNameError(ValueError):
    """A run's bench, corner or commit is missing or not a plain name."""


def tree_commit(root=ROOT):
    """HEAD's short hash, with '+' when a tracked file differs from it."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if done.returncode:
            raise RunNameError(f"git {' '.join(args)} in {root}: {done.stderr.strip() or 'failed'}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return head + ("+" if changed else "")


def commit_or_tree(given, root=ROOT):
    """The commit given on the command line, checked, or else the tree's own."""
    if given is None:
        return tree_commit(root)
    if not COMMIT.fullmatch(given):
        raise RunNameError(f"commit {given!r}: give a short hash, with '+' for a tree with changes")
    return given


def bench_corner(path):
    """(bench, corner) from a signoff run's folder or a file under it: OUT/spec/BENCH/CORNER/..."""
    parts = Path(os.path.abspath(path)).parts
    if "spec" not in parts:
        raise RunNameError(f"{path}: not under a signoff run's spec/BENCH/CORNER")
    where = len(parts) - 1 - parts[::-1].index("spec")
    if where + 2 >= len(parts):
        raise RunNameError(f"{path}: no bench and corner after spec/")
    return parts[where + 1], parts[where + 2]


def run_name(bench, corner, commit):
    """'bench lane, corner tt, commit 3af6c1d'."""
    for what, value in (("bench", bench), ("corner", corner)):
        if not value or not WORD.fullmatch(str(value)):
            raise RunNameError(f"the run's {what} {value!r} is not a plain name")
    if not commit or not COMMIT.fullmatch(str(commit)):
        raise RunNameError(f"the run's commit {commit!r} is not a short hash")
    return f"bench {bench}, corner {corner}, commit {commit}"


def folder_run_name(path, commit):
    """run_name() of the run that a folder under OUT/spec/BENCH/CORNER belongs to."""
    return run_name(*bench_corner(path), commit)
