import os
import re
import struct
import subprocess

import pytest

import rastel
from rastel.catalogue import CELLS

PYTHON = os.environ.get("PYTHON_EXE") or "python3"


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is no PNG"
    return struct.unpack(">II", data[16:24])


def run_script(repository, *arguments):
    return subprocess.run([PYTHON, str(repository / "scripts" / "layout_png.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)


def test_picture_follows_the_cell_aspect(repository, tmp_path):
    views = rastel.build(rastel.GuardedDevice("wide_cell", "ptap", fingers=8), tmp_path / "build")
    result = run_script(repository, tmp_path / "png", views["gds"])
    assert result.returncode == 0, result.stderr
    width, height = png_size(tmp_path / "png" / "wide_cell.png")
    # the drawn box, in nm; Magic's implants grow the GDS by a few hundred nm, hence 4 %
    layout = rastel.GuardedDevice("wide_cell", "ptap", fingers=8).layout()
    x0, y0, x1, y1 = layout.bbox()
    expected = 400 * (y1 - y0) / (x1 - x0)
    assert width == 400
    assert abs(height - expected) <= 0.04 * expected, (height, expected)
    assert height < width


def test_missing_gds_fails_without_a_picture(repository, tmp_path):
    result = run_script(repository, tmp_path / "png", tmp_path / "nothing.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr
    assert not list((tmp_path / "png").glob("*.png"))


def test_every_signed_off_cell_has_its_picture_in_the_manual(repository):
    manual = (repository / "doc" / "primitives.md").read_text()
    shown = set(re.findall(r"\(pictures/(\w+)\.png\)", manual))
    assert shown == set(CELLS)
    for name in CELLS:
        width, height = png_size(repository / "doc" / "pictures" / f"{name}.png")
        assert width == 400 and 0 < height <= 800


def test_tall_cell_is_shown_with_margins_at_its_sides(repository, tmp_path):
    views = rastel.build(rastel.GuardedDevice("tall_cell", "ptap", w=20.0, fingers=1), tmp_path / "build")
    result = run_script(repository, tmp_path / "png", views["gds"])
    assert result.returncode == 0, result.stderr
    assert png_size(tmp_path / "png" / "tall_cell.png") == (400, 800)
