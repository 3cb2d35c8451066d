import os
import shutil
import stat
import subprocess

import pytest

TOOLS = ["magic", "xschem", "netgen", "ngspice", "klayout", "make"]
PACKAGES = {"magic": "magic", "xschem": "xschem", "netgen": "netgen-lvs", "ngspice": "ngspice",
            "klayout": "klayout", "make": "make"}
# commands the script runs that stay real
REAL = ["dirname", "mkdir", "mktemp", "env"]


def stub(folder, name, body):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def machine(tmp_path):
    """A path of stand-in tools that log their calls, with the kit and signoff present."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    log = tmp_path / "calls.log"
    for name in REAL:
        (bin_dir / name).symlink_to(shutil.which(name))
    stub(bin_dir, "apt-get", f'echo "apt-get $*" >> {log}')
    stub(bin_dir, "python3", f'echo "python3 $*" >> {log}')
    stub(bin_dir, "id", "echo 0")
    stub(bin_dir, "signoff", "exit 0")
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    home = tmp_path / "home"
    home.mkdir()
    env = {"PATH": str(bin_dir), "HOME": str(home), "PDK_ROOT": str(tmp_path / "pdk"), "PYTHON": "python3"}
    return bin_dir, log, env


def run_setup(repository, env):
    bash = shutil.which("bash")
    return subprocess.run([bash, str(repository / "scripts" / "setup")], env=env, capture_output=True,
                          text=True, timeout=60)


def calls(log):
    return log.read_text().splitlines() if log.exists() else []


@pytest.mark.parametrize("absent", ["magic", "netgen"])
def test_missing_tool_is_installed_from_debian(machine, repository, absent):
    bin_dir, log, env = machine
    for tool in TOOLS:
        if tool != absent:
            stub(bin_dir, tool, "exit 0")

    result = run_setup(repository, env)

    assert result.returncode == 0, result.stderr
    apt = [line for line in calls(log) if line.startswith("apt-get")]
    assert apt == ["apt-get update -qq", f"apt-get install -y -qq {PACKAGES[absent]}"]
    assert os.path.isdir(os.path.join(env["HOME"], ".xschem"))


def test_every_tool_present_installs_no_debian_package(machine, repository):
    bin_dir, log, env = machine
    for tool in TOOLS:
        stub(bin_dir, tool, "exit 0")

    result = run_setup(repository, env)

    assert result.returncode == 0, result.stderr
    assert [line for line in calls(log) if line.startswith("apt-get")] == []
    pip = [line for line in calls(log) if line.startswith("python3")]
    assert len(pip) == 1 and "-m pip install" in pip[0] and pip[0].endswith("-e .[test]")


def test_missing_kit_fails_after_installing(machine, repository):
    bin_dir, log, env = machine
    for tool in TOOLS:
        stub(bin_dir, tool, "exit 0")
    env["PDK_ROOT"] = env["PDK_ROOT"] + "/nokit"

    result = run_setup(repository, env)

    assert result.returncode == 1
    assert "PDK_ROOT must name the folder that holds sky130A" in result.stderr


def test_failed_apt_install_fails_setup(machine, repository):
    bin_dir, log, env = machine
    for tool in TOOLS[1:]:
        stub(bin_dir, tool, "exit 0")
    stub(bin_dir, "apt-get", "exit 100")

    result = run_setup(repository, env)

    assert result.returncode != 0
    assert not any(line.startswith("python3") for line in calls(log))
