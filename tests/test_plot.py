# ----------------------------------------------------------------------------
# test_plot.py : C-V plot of the datasheet
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from tank import measure, plot

GRID = np.array(measure.GRID)


def write_raw(path, farads):
    lines = ["Title: cv", "Date: none", "Plotname: const", "Flags: real", "No. Variables: 2",
             f"No. Points: {len(GRID)}", "Variables:", "\t0\ttune\tvoltage", "\t1\tc_1g\tnotype", "Values:"]
    for index, (volts, value) in enumerate(zip(GRID, farads)):
        lines += [f" {index}\t{volts:.6e}", f"\t{value:.9e}"]
    path.write_text("\n".join(lines) + "\n")


def test_curve_reads_femtofarads(tmp_path):
    write_raw(tmp_path / "cv.raw", np.linspace(400e-15, 860e-15, len(GRID)))
    volts, femtofarads = plot.curve_of(tmp_path / "cv.raw")
    assert volts[0] == pytest.approx(0.1) and femtofarads[-1] == pytest.approx(860, rel=1e-6)


def test_points_land_on_the_frame():
    text = plot.svg({"bank": (np.array([0.1, 1.1]), np.array([0.0, 800.0]), "#000000")}, "now")
    points = re.search(r'polyline points="([^"]+)"', text)[1].split()
    assert points == [f"{plot.LEFT:.1f},{plot.HEIGHT - plot.BOTTOM:.1f}", f"{plot.WIDTH - plot.RIGHT:.1f},{plot.TOP:.1f}"]
    assert text.startswith("<!-- Written by python -m tank.plot")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        plot.curve_of(tmp_path / "cv.raw")


def test_raw_without_c_fails(tmp_path):
    (tmp_path / "cv.raw").write_text("Title: cv\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttune\tvoltage\n"
                                     "Values:\n 0\t0.1\n")
    with pytest.raises(plot.PlotError, match="no vector c_1g"):
        plot.curve_of(tmp_path / "cv.raw")


def test_nothing_to_plot_fails():
    with pytest.raises(plot.PlotError, match="no curve"):
        plot.svg({}, "now")
