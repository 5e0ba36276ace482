"""Tests of the time limit and the clean-tree check of .ci/run, on a copy with stand-in tools."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

CI = Path(__file__).resolve().parents[1] / ".ci" / "run"
TOOLS = ("ngspice", "xschem", "klayout", "magic", "netgen", "yosys", "openroad", "signoff", "patch",
         "rsync", "git")
UTILITIES = ("bash", "date", "dirname", "grep", "mktemp", "rm", "sleep", "timeout")


def ci_copy(tmp_path, limit_s, test_s):
    """A project tree whose .ci/run stops after limit_s and whose `make test` takes test_s."""
    text = CI.read_text()
    assert text.count("\nlimit_s=3600\n") == 1
    (tmp_path / ".ci").mkdir()
    (tmp_path / ".ci" / "run").write_text(text.replace("\nlimit_s=3600\n", f"\nlimit_s={limit_s}\n"))
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("# header\nlarvix:example  a reason\n")
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in TOOLS:
        (bin_dir / tool).write_text("#!/bin/sh\nexit 0\n")
    # The stand-in make leaves a child running, as make leaves ngspice or klayout.
    (bin_dir / "make").write_text(
        "#!/bin/sh\n[ \"$1\" = test ] || exit 0\n"
        f"sleep {test_s} &\necho $! > {tmp_path}/child.pid\nwait\n")
    (bin_dir / "python3").write_text(f"#!/bin/sh\nexec {sys.executable} \"$@\"\n")
    # The copy is no git repository: the stand-in git answers `status --porcelain` as the test sets.
    stand_in_git(tmp_path, "", 0)
    for tool in (*TOOLS, "make", "python3"):
        (bin_dir / tool).chmod(0o755)
    # Only the stand-ins and the shell's utilities are on PATH.
    for utility in UTILITIES:
        found = shutil.which(utility)
        assert found, f"missing utility {utility}"
        (bin_dir / utility).symlink_to(found)
    env = {**os.environ, "PATH": str(bin_dir), "PDK_ROOT": str(tmp_path / "pdk"), "FLOW_HOME": str(tmp_path / "flow")}
    return [str(bin_dir / "bash"), str(tmp_path / ".ci" / "run")], env


def stand_in_git(tmp_path, porcelain, code):
    """`git status --porcelain` prints porcelain and exits with code; other commands pass."""
    git = tmp_path / "bin" / "git"
    git.write_text("#!/bin/sh\n[ \"$1 $2\" = \"status --porcelain\" ] || exit 0\n"
                   f"printf '%s' '{porcelain}'\nexit {code}\n")
    git.chmod(0o755)


def running(pid):
    """True while the process exists and is not a zombie."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def test_run_past_the_limit_fails_and_stops_its_children(tmp_path):
    command, env = ci_copy(tmp_path, limit_s=5, test_s=60)
    stand_in_git(tmp_path, " M designs/x.png\n", 0)
    begin = time.monotonic()
    run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=50)
    assert run.returncode != 0
    assert "over the time limit of CI (5 s)" in run.stderr
    assert time.monotonic() - begin < 40
    assert re.search(r"wall time of \.ci/run: \d+ s of 5 s", run.stdout)
    assert "larvix:example" in run.stdout
    assert "unclean" not in run.stderr
    pid = int((tmp_path / "child.pid").read_text())
    for _ in range(50):
        if not running(pid):
            break
        time.sleep(0.1)
    assert not running(pid), "a child of make outlived the limit"


def test_run_within_the_limit_passes(tmp_path):
    command, env = ci_copy(tmp_path, limit_s=30, test_s=1)
    run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=50)
    assert run.returncode == 0, run.stderr
    assert "over the time limit" not in run.stderr
    assert re.search(r"wall time of \.ci/run: \d+ s of 30 s", run.stdout)


@pytest.mark.parametrize("missing, message", [("bin/netgen", "ci: missing tool netgen"),
                                              ("flow/Makefile", "ci: missing OpenROAD-flow-scripts in")])
def test_missing_tool_fails(tmp_path, missing, message):
    command, env = ci_copy(tmp_path, limit_s=30, test_s=1)
    (tmp_path / missing).unlink()
    run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=50)
    assert run.returncode != 0
    assert message in run.stderr


@pytest.mark.parametrize("porcelain, passes", [("", True), (" M designs/x.png\n", False),
                                               ("?? designs/new.png\n", False)])
def test_tree_left_unclean_by_make_test_fails(tmp_path, porcelain, passes):
    command, env = ci_copy(tmp_path, limit_s=30, test_s=1)
    stand_in_git(tmp_path, porcelain, 0)
    run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=50)
    if passes:
        assert run.returncode == 0, run.stderr
        assert "ci: FAIL" not in run.stderr
    else:
        assert run.returncode == 1
        assert "ci: FAIL: make test left the tree unclean\n" + porcelain in run.stderr
    assert re.search(r"wall time of \.ci/run: \d+ s of 30 s", run.stdout)
    assert "larvix:example" in run.stdout


def test_failing_git_status_fails(tmp_path):
    command, env = ci_copy(tmp_path, limit_s=30, test_s=1)
    stand_in_git(tmp_path, "fatal: not a git repository", 128)
    run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=50)
    assert run.returncode == 1
    assert "ci: FAIL: git status failed: fatal: not a git repository" in run.stderr


def test_failed_make_test_keeps_its_status_and_skips_the_check(tmp_path):
    command, env = ci_copy(tmp_path, limit_s=30, test_s=1)
    stand_in_git(tmp_path, " M designs/x.png\n", 0)
    (tmp_path / "bin" / "make").write_text("#!/bin/sh\n[ \"$1\" = test ] || exit 0\nexit 2\n")
    run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=50)
    assert run.returncode == 2
    assert "unclean" not in run.stderr
    assert re.search(r"wall time of \.ci/run: \d+ s of 30 s", run.stdout)
