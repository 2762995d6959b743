"""The run a plot names: bench, corner and commit in every plot script's title, never a folder."""

import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import plot_channel  # noqa: E402
import plot_eye  # noqa: E402
import plot_model_eye  # noqa: E402
import plot_ssn  # noqa: E402
import plot_training  # noqa: E402
import plot_zq  # noqa: E402
from lofzq.run_name import RunNameError, bench_corner, commit_or_tree, run_name, tree_commit  # noqa: E402

COMMIT = "3af6c1d+"
OUT = "/home/runner/lofzq/build/signoff"


def named(text, bench, corner, commit=COMMIT):
    assert "/" not in text, text
    assert f"bench {bench}, corner {corner}, commit {commit}" in text, text


# ---- the helper ----

@pytest.mark.parametrize("path, expected", [
    (f"{OUT}/make-lane-tt/spec/lane/tt/lane_eye", ("lane", "tt")),
    ("build/ssn/ss_hot/spec/blocks/ss_hot/ssn", ("blocks", "ss_hot")),
    ("build/signoff/make-zq-240/spec/zq/tt", ("zq", "tt")),
    ("build/spec/x/spec/blocks/tt/wrmodel", ("blocks", "tt")),
])
def test_bench_and_corner_from_a_folder(path, expected):
    assert bench_corner(path) == expected


@pytest.mark.parametrize("path", ["build/run/lane_eye", "build/signoff/make-zq-240/spec/zq", "spec"])
def test_folder_without_bench_or_corner(path):
    with pytest.raises(RunNameError):
        bench_corner(path)


@pytest.mark.parametrize("bench, corner, commit", [
    ("", "tt", "3af6c1d"), ("lane", "", "3af6c1d"), ("lane", "tt", ""), ("lane", "tt", None),
    ("lane", "a/b", "3af6c1d"), ("lane", "tt", "main"), ("lane tt", "tt", "3af6c1d"),
])
def test_missing_or_garbled_field(bench, corner, commit):
    with pytest.raises(RunNameError):
        run_name(bench, corner, commit)


def test_commit_given_or_refused():
    assert commit_or_tree("3af6c1d") == "3af6c1d"
    assert commit_or_tree("3af6c1d+") == "3af6c1d+"
    with pytest.raises(RunNameError):
        commit_or_tree("HEAD")


def test_tree_commit_marks_changes_to_tracked_files(tmp_path):
    def git(*args):
        subprocess.run(["git", "-c", "user.name=lofzq", "-c", "user.email=lofzq@localhost", *args], cwd=tmp_path,
                       check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "a.txt").write_text("1\n")
    git("add", "a.txt")
    git("commit", "-q", "-m", "a")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    assert tree_commit(tmp_path) == head
    (tmp_path / "b.txt").write_text("untracked\n")
    assert tree_commit(tmp_path) == head
    (tmp_path / "a.txt").write_text("2\n")
    assert tree_commit(tmp_path) == head + "+"


def test_tree_commit_outside_git(tmp_path):
    with pytest.raises(RunNameError):
        tree_commit(tmp_path)


# ---- each script's title ----

def test_channel_titles():
    for text in plot_channel.titles(f"{OUT}/make-lane-tt/spec/lane/tt/check_chan3", COMMIT):
        named(text, "lane", "tt")
    with pytest.raises(RunNameError):
        plot_channel.titles(f"{OUT}/check_chan3", COMMIT)


def test_eye_title():
    text = plot_eye.title(f"{OUT}/make-lane-tt/spec/lane/tt/lane_eye", COMMIT, 0.1111, 0.61, 128)
    named(text, "lane", "tt")
    assert "111.1 mV, 0.61 UI (128 bits)" in text
    with pytest.raises(RunNameError):
        plot_eye.title(f"{OUT}/make-lane-tt/spec/lane/tt/lane_eye", "", 0.1111, 0.61, 128)


def test_model_eye_title():
    worst = SimpleNamespace(height_v=0.1342, width_ui=0.69)
    text = plot_model_eye.title(f"{OUT}/make-model-eye-ss_hot/spec/blocks/ss_hot/wrmodel", COMMIT, 13, worst)
    named(text, "blocks", "ss_hot")
    assert "MODEL" in text and "worst lane 13: 134.2 mV" in text
    with pytest.raises(RunNameError):
        plot_model_eye.title(f"{OUT}/make-model-eye-ss_hot/wrmodel", COMMIT, 13, worst)


def test_ssn_title():
    named(plot_ssn.title("build/ssn/tt/spec/blocks/tt/ssn", COMMIT), "blocks", "tt")
    with pytest.raises(RunNameError):
        plot_ssn.title("build/ssn/tt/spec/blocks/tt/ssn", None)


def test_training_title():
    folder = f"{OUT}/make-training-plot/spec/blocks/tt/rdmargin"
    text = plot_training.title(folder, COMMIT, "tt", "gate_p1", 0.2963)
    named(text, "blocks", "tt")
    assert "model" in text and "gate_p1" in text and "0.296 UI" in text
    with pytest.raises(RunNameError):
        plot_training.title(folder, COMMIT, "ss_hot", "gate_p1", 0.2963)
    with pytest.raises(RunNameError):
        plot_training.title(f"{OUT}/rdmargin", COMMIT, "tt", "gate_p1", 0.2963)


def zq_figures(source, **change):
    figures = {"source": source, "corner": "tt", "run": "build/signoff/make-zq-240/spec/zq/tt", "rzq": "240",
               "pd_code": "23", "pu_code": "27", "cal_us": "1.307"}
    figures.update(change)
    return {key: value for key, value in figures.items() if value is not None}


def test_zq_title_shows_bench_and_corner_of_the_run_field():
    text = plot_zq.title(zq_figures("schematic"), zq_figures("model"), COMMIT)
    named(text, "zq", "tt")
    assert "RZQ 240 ohm" in text and "schematic: PD 23, PU 27, 1.307 us" in text
    absolute = f"{OUT}/make-zq-open/spec/zq/tt"
    text = plot_zq.title(zq_figures("schematic", run=absolute, rzq="open"),
                         zq_figures("model", run=absolute, rzq="open"), COMMIT)
    named(text, "zq", "tt")


@pytest.mark.parametrize("change", [{"run": None}, {"run": "build/run"}, {"corner": "ss_hot"}])
def test_zq_title_refuses_a_run_it_can_not_name(change):
    with pytest.raises((RunNameError, plot_zq.ModelError)):
        plot_zq.title(zq_figures("schematic", **change), zq_figures("model", **change), COMMIT)


def test_zq_title_refuses_files_of_two_runs():
    with pytest.raises(plot_zq.ModelError):
        plot_zq.title(zq_figures("schematic"), zq_figures("model", run="build/signoff/other/spec/zq/tt"), COMMIT)
