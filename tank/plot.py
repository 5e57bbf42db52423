# ----------------------------------------------------------------------------
# plot.py : C-V plot of the three banks for the datasheet
# ----------------------------------------------------------------------------

import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/varbank.toml"
OUTPUT  = ROOT / "doc" / "cv_tt.svg"
BENCHES = (("cv", "varbank_lin", "#1f4e9c"), ("cvrival", "varbank_rival", "#2e8b57"),
           ("cvconv", "varbank_conv", "#b03a2e"))

# Plot frame in px
WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 170, 30, 50
VOLTS = (0.1, 1.1)


class PlotError(ValueError):
    pass


def curve_of(raw):
    """Tuning voltages and C at 1 GHz in fF from a cv bench's raw file."""
    vectors = measure.read_raw(raw)
    for name in ("tune", "c_1g"):
        if name not in vectors:
            raise PlotError(f"{raw} holds no vector {name}")
    volts, farads = measure.curve(np.real(vectors["tune"]), np.real(vectors["c_1g"]))
    return volts, farads * 1e15


def scale(values, low, high, start, end):
    return start + (np.asarray(values, dtype=float) - low) / (high - low) * (end - start)


def svg(curves, stamp):
    """The SVG text of the curves, {label: (volts, femtofarads, colour)}."""
    if not curves:
        raise PlotError("no curve to plot")
    highest = max(float(np.max(farads)) for _, farads, _ in curves.values())
    ceiling = 100 * np.ceil(highest / 100)
    x0, x1 = LEFT, WIDTH - RIGHT
    y0, y1 = HEIGHT - BOTTOM, TOP
    lines = [f"<!-- Written by python -m tank.plot from the cv, cvrival and cvconv benches at tt, {stamp} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect x="{x0}" y="{y1}" width="{x1 - x0}" height="{y0 - y1}" fill="none" stroke="black"/>']

    # Axes
    for volts in np.arange(VOLTS[0], VOLTS[1] + 1e-9, 0.2):
        x = float(scale(volts, *VOLTS, x0, x1))
        lines += [f'<line x1="{x:.1f}" y1="{y0}" x2="{x:.1f}" y2="{y0 + 5}" stroke="black"/>',
                  f'<text x="{x:.1f}" y="{y0 + 18}" text-anchor="middle">{volts:.1f}</text>']
    for farads in np.arange(0, ceiling + 1, 200):
        y = float(scale(farads, 0, ceiling, y0, y1))
        lines += [f'<line x1="{x0 - 5}" y1="{y:.1f}" x2="{x0}" y2="{y:.1f}" stroke="black"/>',
                  f'<text x="{x0 - 8}" y="{y + 4:.1f}" text-anchor="end">{farads:.0f}</text>']
    lines += [f'<text x="{(x0 + x1) / 2:.0f}" y="{HEIGHT - 12}" text-anchor="middle">tuning voltage (V)</text>',
              f'<text x="18" y="{(y0 + y1) / 2:.0f}" text-anchor="middle" '
              f'transform="rotate(-90 18 {(y0 + y1) / 2:.0f})">C at 1 GHz (fF)</text>']

    # Curves and legend
    for index, (label, (volts, farads, colour)) in enumerate(curves.items()):
        xs, ys = scale(volts, *VOLTS, x0, x1), scale(farads, 0, ceiling, y0, y1)
        points = " ".join(f"{x:.1f},{y:.1f}" for x, y in zip(xs, ys))
        lines.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="2"/>')
        y = y1 + 10 + 20 * index
        lines += [f'<line x1="{x1 + 12}" y1="{y}" x2="{x1 + 36}" y2="{y}" stroke="{colour}" stroke-width="2"/>',
                  f'<text x="{x1 + 42}" y="{y + 4}">{label}</text>']
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def main(argv=sys.argv[1:]):
    curves = {}
    try:
        for bench, label, colour in BENCHES:
            raw = ROOT / "build" / "signoff" / f"varbank.sim.{bench}" / "spec" / bench / "tt" / "cv.raw"
            raw.unlink(missing_ok=True)

            # A missed row exits 1 as well, so the fresh raw file decides
            command = ["signoff", "sim", CONFIG, bench, "--corner", "tt"]
            subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            volts, farads = curve_of(raw)
            curves[label] = (volts, farads, colour)
        stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
        OUTPUT.write_text(svg(curves, stamp))
    except (PlotError, measure.MeasureError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
