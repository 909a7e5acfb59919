"""Tests of tools/gitrev.py, the commit that a generated doc names."""

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "tools"))
import gitrev  # noqa: E402


def git(root, *args):
    subprocess.run(["git", "-C", str(root), *args], check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "ci@example.invalid")
    git(tmp_path, "config", "user.name", "ci")
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "a.tcl").write_text("1\n")
    (tmp_path / "other.txt").write_text("1\n")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-qm", "first")
    return tmp_path


def short_head(root):
    return subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()


def test_clean_tree_names_the_commit(repo):
    assert gitrev.head_commit(repo, ["lib"]) == short_head(repo)
    assert gitrev.last_commit(repo, ["lib"]) == short_head(repo)


def test_a_change_under_the_paths_is_named_and_one_elsewhere_is_not(repo):
    (repo / "other.txt").write_text("2\n")
    assert gitrev.head_commit(repo, ["lib"]) == short_head(repo)
    (repo / "lib" / "a.tcl").write_text("2\n")
    assert gitrev.head_commit(repo, ["lib"], "the study's inputs") == (
        short_head(repo) + " with uncommitted changes to the study's inputs")


def test_last_commit_is_the_one_that_changed_the_paths(repo):
    first = short_head(repo)
    (repo / "other.txt").write_text("2\n")
    git(repo, "commit", "-qam", "second")
    assert gitrev.last_commit(repo, ["lib"]) == first
    assert gitrev.head_commit(repo, ["lib"]) != first


def test_no_work_tree_and_no_commit_raise(tmp_path, repo):
    with pytest.raises(gitrev.GitError, match="--commit"):
        gitrev.head_commit(tmp_path / "nothing", ["lib"])
    with pytest.raises(gitrev.GitError, match="no commit changed"):
        gitrev.last_commit(repo, ["nowhere"])
