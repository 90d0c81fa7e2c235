"""A run named by its commit, configuration, bench and corner, for the plots' captions."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RunNameError(Exception):
    pass


def commit(root=ROOT):
    """Short hash of HEAD, marked when tracked files differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise RunNameError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return head + " with uncommitted changes" * bool(changed)


def configuration(run):
    """signoff/NAME.toml of a run folder build/signoff/NAME or build/signoff/NAME.sim.BENCH, or of a
    bench's own folder inside one (NAME/spec/BENCH/CORNER)."""
    run = Path(run).resolve()
    for folder in [run, *run.parents]:
        if folder.parent.name == "signoff" and folder.parent.parent.name == "build":
            return f"signoff/{folder.name.split('.sim.')[0]}.toml"
    raise RunNameError(f"{run} is not inside a signoff run folder (build/signoff/NAME)")


def describe(run, bench, corners, root=ROOT):
    if isinstance(corners, str):
        corners = [corners]
    return f"commit {commit(root)}, configuration {configuration(run)}, {bench} bench at {', '.join(corners)}"
