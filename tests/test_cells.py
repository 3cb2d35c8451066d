import os
import shutil
import sys
import subprocess

import pytest

from rastel.catalogue import CELLS
from rastel.cli import build, everything


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return out, build(everything(), out, jobs=4)


def mag_ports(path):
    lines = path.read_text().splitlines()
    ports = {}
    for label, port in zip(lines, lines[1:]):
        if label.startswith("rlabel ") and port.startswith("port "):
            ports[int(port.split()[1])] = label.split()[-1]
    return [ports[number] for number in sorted(ports)]


def subckt_ports(path, cell):
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"no .subckt {cell} in {path}")


def views(folder):
    return {path.name: path.read_bytes() for pattern in ("*.sch", "*.sym") for path in folder.glob(pattern)}


@pytest.mark.parametrize("tool", ["magic", "xschem", "patch"])
def test_tool_installed(tool):
    assert shutil.which(tool), f"{tool} is not on PATH"


def test_catalogue_builds(built):
    _, problems = built
    assert problems == []


@pytest.mark.parametrize("cell", CELLS)
def test_layout_ports_follow_netlist(built, cell):
    out, _ = built
    ports = mag_ports(out / "mag" / f"{cell}.mag")
    assert ports
    assert ports == subckt_ports(out / "netlist" / f"{cell}.spice", cell)


def test_rebuilt_tcl_is_identical(tmp_path):
    assert build(list(CELLS), tmp_path, jobs=4) == []
    first = {path.name: path.read_bytes() for path in (tmp_path / "tcl").glob("*.tcl")}
    assert build(list(CELLS), tmp_path, jobs=4) == []
    again = {path.name: path.read_bytes() for path in (tmp_path / "tcl").glob("*.tcl")}
    assert len(first) == len(CELLS)
    assert again == first


def test_committed_xschem_views_are_current(built, repository):
    out, _ = built
    committed, fresh = views(repository / "xschem"), views(out / "xschem")
    assert sorted(committed) == sorted(fresh)
    assert [name for name in committed if committed[name] != fresh[name]] == []


FAULTS = ["delete_guard_ring.patch", "shrink_latch_device.patch"]


@pytest.mark.parametrize("name", FAULTS)
def test_fault_patch_applies(repository, tmp_path, name):
    shutil.copytree(repository / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    patch = repository / "tests" / "faults" / name
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "fuzz" not in run.stdout and "FAILED" not in run.stdout


@pytest.mark.parametrize("name", FAULTS)
def test_fault_patch_is_marked(repository, name):
    patch = repository / "tests" / "faults" / name
    assert "deliberate test bug" in patch.read_text().splitlines()[0]


def test_narrowed_latch_fault_narrows_one_device_only(repository, tmp_path):
    shutil.copytree(repository / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    patch = repository / "tests" / "faults" / "shrink_latch_device.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True, timeout=60)
    probe = ("from rastel.catalogue import cell\n"
             "for name in ('latch_pair_n', 'latch_pair_p'):\n"
             "    print(name, sorted((d.name, d.w) for d in cell(name).devices() if d.name in 'AB'))\n")
    run = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, env={**os.environ, "PYTHONPATH": "src"},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["latch_pair_n [('A', 420), ('B', 1000)]",
                                       "latch_pair_p [('A', 420), ('B', 420)]"]
