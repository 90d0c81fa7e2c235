import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_name  # noqa: E402


def test_configuration_of_full_and_bench_runs(tmp_path):
    assert run_name.configuration(tmp_path / "build/signoff/altseg") == "signoff/altseg.toml"
    assert run_name.configuration(tmp_path / "build/signoff/altseg.sim.column/spec/column/tt/run.sp") == \
        "signoff/altseg.toml"
    assert run_name.configuration(tmp_path / "build/signoff/segment/spec") == "signoff/segment.toml"


def test_a_folder_outside_a_run_fails(tmp_path):
    with pytest.raises(run_name.RunNameError):
        run_name.configuration(tmp_path / "runs/column")


def test_commit_is_named_and_a_changed_tree_is_marked(tmp_path):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "deck.sp").write_text("one\n")
    git("add", "deck.sp")
    git("-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q", "-m", "one")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    described = run_name.describe(tmp_path / "build/signoff/altseg", "sink", ["tt", "ff_hot"], root=tmp_path)
    assert described == f"commit {head}, configuration signoff/altseg.toml, sink bench at tt, ff_hot"
    (tmp_path / "deck.sp").write_text("two\n")
    assert run_name.commit(tmp_path).endswith("with uncommitted changes")


def test_no_repository_fails(tmp_path):
    with pytest.raises(run_name.RunNameError):
        run_name.commit(tmp_path)
