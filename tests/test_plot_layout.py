"""Tests of the layout plot script"""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "layout" / "plot_layout.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
BACKGROUND = 0xFF000000
WIDTH = 208


def run_plot(*arguments):
    print("running plot_layout.py", *arguments)
    return subprocess.run([PYTHON, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=120)


def write_probe(path, shapes, cell="probe"):
    """A GDS whose cell holds rectangles given in um as (layer, datatype, x1, y1, x2, y2)."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def painted(png):
    """Columns and rows of the pixels that differ from the background."""
    import klayout.lay as lay

    image = lay.PixelBuffer.read_png(str(png))
    points = [
        (x, y)
        for y in range(image.height())
        for x in range(image.width())
        if image.pixel(x, y) != BACKGROUND
    ]
    return image.width(), image.height(), points


def test_a_known_cell_lands_where_it_is_drawn(tmp_path):
    # Metal1 strip along the bottom, TopMetal1 strip up the left side of a 20 x 10 um cell
    gds = write_probe(tmp_path / "probe.gds", [(8, 0, 0, 0, 20, 2.5), (126, 0, 0, 0, 5, 10)])
    png = tmp_path / "probe.png"
    result = run_plot("probe", "--gds", str(gds), "--png", str(png), "--width", str(WIDTH))
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # 20.8 x 10.8 um with the margin, so 10 pixels to the um
    width, height, points = painted(png)
    assert (width, height) == (208, 108)
    scale = width / 20.8
    columns = [x for x, _ in points]
    rows = [y for _, y in points]
    assert abs(min(columns) - 0.4 * scale) <= 2
    assert abs(max(columns) - 20.4 * scale) <= 2
    assert abs(min(rows) - 0.4 * scale) <= 2
    assert abs(max(rows) - 10.4 * scale) <= 2

    # nothing above the bottom strip right of the left strip, so no flip
    empty = [(x, y) for x, y in points if x > 6 * scale and y < 7 * scale]
    assert empty == []
    assert any(x > 15 * scale and y > 9 * scale for x, y in points)
    assert any(x < 4 * scale and y < 2 * scale for x, y in points)


def test_missing_gds_fails_clearly(tmp_path):
    result = run_plot("probe", "--gds", str(tmp_path / "absent.gds"), "--png", str(tmp_path / "absent.png"))
    assert result.returncode != 0
    assert "no GDS at" in result.stderr
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream file\n")
    result = run_plot("probe", "--gds", str(gds), "--png", str(tmp_path / "garbled.png"))
    assert result.returncode != 0
    assert "not a readable GDS" in result.stderr


def test_wrong_cell_fails(tmp_path):
    gds = write_probe(tmp_path / "other.gds", [(8, 0, 0, 0, 1, 1)], cell="other")
    result = run_plot("probe", "--gds", str(gds), "--png", str(tmp_path / "other.png"))
    assert result.returncode != 0
    assert "has no cell probe" in result.stderr


def test_empty_cell_fails(tmp_path):
    gds = write_probe(tmp_path / "empty.gds", [], cell="probe")
    result = run_plot("probe", "--gds", str(gds), "--png", str(tmp_path / "empty.png"))
    assert result.returncode != 0
    assert "is empty" in result.stderr

