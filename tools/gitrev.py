"""The commit that a generated doc names, from git (tools/area_table.py,
tools/render_cells.py, tools/gradient.py).

    head_commit(root, paths)   git's HEAD, short
    last_commit(root, paths)   the last commit that changed PATHS, short
Either is followed by " with uncommitted changes to the drawing" (or the words given) when
the work tree differs from it under PATHS (untracked files not counted). A git that fails
(no work tree, no commit) raises GitError, whose text asks for --commit.
"""

import subprocess


class GitError(Exception):
    """git cannot name the commit."""


def git(root, *args):
    r = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    if r.returncode != 0:
        raise GitError(f"git {' '.join(args)}: {r.stderr.strip() or 'failed'}; "
                       "name the commit with --commit")
    return r.stdout.strip()


def _dirty(root, paths, words):
    if git(root, "status", "--porcelain", "--untracked-files=no", "--", *paths):
        return f" with uncommitted changes to {words}"
    return ""


def head_commit(root, paths, words="the drawing"):
    return git(root, "rev-parse", "--short", "HEAD") + _dirty(root, paths, words)


def last_commit(root, paths, words="the drawing"):
    commit = git(root, "log", "-1", "--format=%h", "--", *paths)
    if not commit:
        raise GitError(f"no commit changed {words}; name the commit with --commit")
    return commit + _dirty(root, paths, words)
