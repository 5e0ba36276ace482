"""Tests of the time limit of .ci/run, on a copy with a short limit and stand-in tools."""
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
    for tool in (*TOOLS, "make", "python3"):
        (bin_dir / tool).chmod(0o755)
    # Only the stand-ins and the shell's utilities are on PATH.
    for utility in UTILITIES:
        found = shutil.which(utility)
        assert found, f"missing utility {utility}"
        (bin_dir / utility).symlink_to(found)
    env = {**os.environ, "PATH": str(bin_dir), "PDK_ROOT": str(tmp_path / "pdk"), "FLOW_HOME": str(tmp_path / "flow")}
    return [str(bin_dir / "bash"), str(tmp_path / ".ci" / "run")], env


def running(pid):
    """True while the process exists and is not a zombie."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def test_run_past_the_limit_fails_and_stops_its_children(tmp_path):
    command, env = ci_copy(tmp_path, limit_s=5, test_s=60)
    begin = time.monotonic()
    run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=50)
    assert run.returncode != 0
    assert "over the time limit of CI (5 s)" in run.stderr
    assert time.monotonic() - begin < 40
    assert re.search(r"wall time of \.ci/run: \d+ s of 5 s", run.stdout)
    assert "larvix:example" in run.stdout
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
