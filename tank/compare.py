# ----------------------------------------------------------------------------
# compare.py : both linearized banks on every bench of varbank_lin
# ----------------------------------------------------------------------------

import dataclasses
import datetime
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import bias, guard

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/compare.toml"
LIMITS   = ROOT / "signoff" / "varbank.limits.toml"
RECORD   = ROOT / "design" / "varbank.toml"
GDS      = ROOT / "build" / "gds"
FOLDER   = ROOT / "build" / "compare"
BANKS    = bias.BANKS
CORNERS  = ("tt", "ss_hot", "ff_cold")
KINDS    = ("cv", "q", "junction", "charge", "ladder", "pushing", "laddernoise")
SLOPES   = ("slope_dev_1g", "slope_dev_5g")
CORES    = 2

# Figures that no row judges, printed after the rows
EXTRAS = (("cv", "cmid_ff", "fF", "C at 1 GHz"),
          ("pushing", "pushing_pct", "%/V", "100 (dC/dVDD) / C with vreg fixed, by central differences over ±10 mV"),
          ("pushing", "pushing_ratio", "V/V", "(dC/dVDD) / (dC/dVtune), each by central differences over ±10 mV"),
          ("laddernoise", "ladder_noise_nv", "nV/√Hz", "density on the tuning line at 1 MHz that moves C as much "
           "as the thermal noise of the bank's resistors, ladder, feeds and wiring, with the correlations kept"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELD  = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})$")


class CompareError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    kind: str
    figure: str
    low: float
    high: float
    unit: str
    corners: tuple

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"≥ {self.low:g}")
        if self.high is not None:
            parts.append(f"≤ {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def meets(self, value):
        return ((self.low is None or value >= self.low) and (self.high is None or value <= self.high))


def bench_of(kind, cell):
    return kind if cell == "varbank_lin" else kind + "rival"


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {path}: {error}") from None


def configured(config=CONFIG, root=ROOT):
    """Names of every bench that the configuration and its includes define."""
    data = read_toml(root / config)
    names = {entry.get("name") for entry in data.get("bench", [])}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        names |= configured(path, root)
    return names


def binding_rows(limits=LIMITS):
    """The binding rows of varbank_lin, each read from the bench of its figure."""
    rows = []
    for spec in read_toml(limits).get("spec", []):
        if spec.get("cell") != "varbank_lin" or spec.get("stretch"):
            continue
        bench, _, figure = spec["figure"].partition(".")
        kind = "area" if bench == "varbank_lin" else bench
        if kind not in KINDS + ("area",):
            raise CompareError(f"{limits}: row {spec['name']} reads bench {bench}, which the comparison does not run")
        corners = tuple(spec.get("corners", CORNERS))
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise CompareError(f"{limits}: row {spec['name']} names the corner {', '.join(unknown)}")
        if "min" not in spec and "max" not in spec:
            raise CompareError(f"{limits}: row {spec['name']} has no limit")
        rows.append(Row(spec["name"], kind, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""), corners))
    if not rows:
        raise CompareError(f"{limits} holds no binding row of varbank_lin")
    missing = [figure for figure in SLOPES if not any(row.figure == figure for row in rows)]
    if missing:
        raise CompareError(f"{limits} holds no binding row on {', '.join(missing)}")
    return rows


def corners_of(kind, rows):
    """The corners at which a bench runs: those of its rows, or all three where no row reads it."""
    named = {corner for row in rows if row.kind == kind for corner in row.corners}
    return tuple(corner for corner in CORNERS if corner in named) or CORNERS


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse(text, bench, corners):
    """{corner: {figure: value}} of the lines "BENCH CORNER: name=value, ..." that signoff sim prints."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        corner, colon, rest = line[len(bench) + 1:].partition(": ")
        if not colon or corner not in corners:
            raise CompareError(f"{bench}: cannot read the line {line!r}")
        values = {}
        for field in rest.split(", "):
            match = FIELD.match(field.strip())
            if not match:
                raise CompareError(f"{bench} at {corner}: cannot read {field.strip()!r} in the line {line!r}")
            values[match[1]] = float(match[2])
            if not math.isfinite(values[match[1]]):
                raise CompareError(f"{bench} at {corner}: {match[1]} is not a finite number")
        if corner in found:
            raise CompareError(f"{bench}: two lines for {corner}")
        found[corner] = values
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise CompareError(f"{bench} printed no figures at {', '.join(missing)}")
    return found


def simulate(bench, corners, folder=FOLDER):
    """Runs one bench through signoff sim at the given corners; its figures and wall time in seconds.

    signoff sim exits with 1 when a row is missed, which the slope rows are,
    so the run counts when every corner printed its figures."""
    command = ["signoff", "sim", CONFIG, bench, "-j", str(CORES), "--corner", ",".join(corners),
               "--out", str(folder / "runs" / bench)]
    start = time.monotonic()
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CompareError("signoff is not on PATH") from None
    seconds = time.monotonic() - start
    log = folder / "runs" / f"{bench}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode not in (0, 1):
        raise CompareError(f"signoff sim {CONFIG} {bench} exited with {run.returncode}; see {log}")
    try:
        return parse(run.stdout, bench, corners), seconds
    except CompareError as error:
        raise CompareError(f"{error}; see {log}") from None


def area(cell, folder=GDS):
    """Bounding-box area of the drawn cell in um2."""
    try:
        layout, top = guard.read(folder / f"{cell}.gds", cell)
    except guard.CheckError as error:
        raise CompareError(f"{error}; run make layouts") from None
    box = top.dbbox()
    if box.empty():
        raise CompareError(f"{folder / cell}.gds: {cell} is empty")
    return box.width() * box.height()


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def deviations(found):
    """|C(0.6 V) / C(0.6 V at tt) - 1| in percent at each corner, the bank held to its own tt value."""
    if "tt" not in found or "cmid_ff" not in found["tt"]:
        raise CompareError("no C at 0.6 V at tt, so no deviation can be taken")
    typical = found["tt"]["cmid_ff"]
    if not typical > 0:
        raise CompareError(f"C at 0.6 V at tt is {typical}, not positive")
    return {corner: 100 * abs(values["cmid_ff"] / typical - 1) for corner, values in found.items()
            if "cmid_ff" in values}


def value(results, cell, kind, figure, corner):
    """A figure of one bank at one corner, or None where its bench did not run."""
    found = results.get((cell, kind))
    if found is None:
        return None
    if kind == "area":
        return found
    if kind == "cv" and figure == "cmid_dev":
        return deviations(found).get(corner)
    if corner not in found:
        return None
    if figure not in found[corner]:
        raise CompareError(f"{bench_of(kind, cell)} at {corner} printed no {figure}")
    return found[corner][figure]


def verdicts(results, rows):
    """{(row, cell): True, False, or None where a figure is missing} over the row's corners."""
    judged = {}
    for row in rows:
        for cell in BANKS:
            values = [value(results, cell, row.kind, row.figure, corner) for corner in row.corners]
            judged[row.name, cell] = None if None in values else all(row.meets(found) for found in values)
    return judged


def worst_slope(results, cell, rows):
    """Largest slope deviation over both frequencies and the slope rows' corners, or None if any is missing."""
    values = [value(results, cell, row.kind, row.figure, corner)
              for row in rows if row.figure in SLOPES for corner in row.corners]
    return None if None in values else max(values)


def choose(judged, worst, rows, labels):
    """The bank that section 1.9 picks, or None, and the sentence that says why."""
    others = [row.name for row in rows if row.figure not in SLOPES]
    lacking = [f"{row.name} of {labels[cell]}" for row in rows for cell in BANKS
               if (row.name in others and judged[row.name, cell] is None) or (row.figure in SLOPES and worst[cell] is None)]
    if lacking:
        return None, f"No bank is chosen, since these rows lack figures: {', '.join(dict.fromkeys(lacking))}."
    eligible = [cell for cell in BANKS if all(judged[name, cell] for name in others)]
    slopes = ", ".join(f"{labels[cell]} {worst[cell]:.1f} %" for cell in BANKS)
    misses = " ".join(f"{labels[cell]} misses {', '.join(name for name in others if not judged[name, cell])}."
                      for cell in BANKS if cell not in eligible)
    if not eligible:
        flatter = min(BANKS, key=lambda cell: worst[cell])
        return None, (f"Neither bank meets every other binding row at every corner, so the rule picks none. {misses} "
                      f"The flatter is {labels[flatter]}, with worst-corner slope deviations of {slopes}.")
    # varbank_lin keeps its place on a tie, since the other bank is not better
    chosen = min(eligible, key=lambda cell: (worst[cell], cell != "varbank_lin"))
    if len(eligible) == 1:
        reason = (f"{labels[chosen]} alone meets every other binding row at every corner. {misses} "
                  f"The worst-corner slope deviations are {slopes}.")
    else:
        reason = f"Both banks meet every other binding row at every corner, and the worst-corner slope deviations are {slopes}."
    keeps = "keeps its place" if chosen == "varbank_lin" else "becomes varbank_lin by a swap"
    return chosen, f"{reason} The rule picks {labels[chosen]}, which {keeps}."


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def shown(number):
    if number is None:
        return "—"
    return f"{number:.0f}" if abs(number) >= 1000 else f"{number:.4g}"


def table(results, rows, judged, labels):
    lines = ["| Figure | Row | Limit | Bank | " + " | ".join(CORNERS) + " | Meets |",
             "|---" * (5 + len(CORNERS)) + "|"]
    for row in rows:
        for cell in BANKS:
            values = [shown(value(results, cell, row.kind, row.figure, corner)) if corner in row.corners else ""
                      for corner in CORNERS]
            verdict = {True: "yes", False: "no", None: "not run"}[judged[row.name, cell]]
            source = cell if row.kind == "area" else bench_of(row.kind, cell)
            lines.append(f"| {source}.{row.figure} | {row.name} | {row.limit()} | {labels[cell]} | "
                         + " | ".join(values) + f" | {verdict} |")
    for kind, figure, unit, _ in EXTRAS:
        for cell in BANKS:
            values = [shown(value(results, cell, kind, figure, corner)) for corner in CORNERS]
            lines.append(f"| {bench_of(kind, cell)}.{figure} ({unit}) | none | — | {labels[cell]} | "
                         + " | ".join(values) + " | — |")
    return lines


def report(results, rows, arrangements, runs, failures, choice, stamp):
    labels = {cell: f"{cell} ({arrangement})" for cell, arrangement in arrangements.items()}
    judged = verdicts(results, rows)
    lines = ["# Comparison of the linearized banks", "",
             f"Run of {stamp}. The target runs every bench of varbank_lin on both linearized banks, each in its "
             "own hookup, and gates nothing.", "",
             "## 1 Banks", "",
             "The sizing record design/varbank.toml gives each bank's arrangement.", "",
             "| Cell | Arrangement | Tank node | Tuning line | Benches |", "|---|---|---|---|---|"]
    for cell in BANKS:
        arrangement = arrangements[cell]
        tank, tune = ("G", "SD") if arrangement == "A" else ("SD through the couplers", "G")
        benches = ", ".join(bench_of(kind, cell) for kind in KINDS)
        lines.append(f"| {cell} | {arrangement} | {tank} | {tune} | {benches} |")

    lines += ["", "## 2 Figures", "",
              "The table below gives each figure of a binding row of varbank_lin at each corner, the row's limit "
              "from signoff/varbank.limits.toml, and whether the bank meets it at every corner of the row. "
              "cv.cmid_dev holds each bank to its own C at 0.6 V at tt, so it reads zero at tt. "
              "Area is the drawn cell's bounding box and does not change with the corner. "
              "The last four figures are judged by no row.", ""]
    lines += table(results, rows, judged, labels)
    lines += ["", "The figures that no row judges are defined below. Each is taken at 0.6 V, the pushing and "
              "the noise gains with the C of 1 GHz.", "", "| Figure | Unit | Definition |", "|---|---|---|"]
    lines += [f"| {figure} | {unit} | {meaning} |" for _, figure, unit, meaning in EXTRAS]

    lines += ["", "## 3 Choice", "",
              "Section 1.9 of the architecture takes the bank with the lower worst-corner slope deviation over "
              "both frequencies, among the banks that meet every other binding row at every corner.", "", choice[1]]

    lines += ["", "## 4 Runs", "",
              "Each bench ran through `signoff sim " + CONFIG + f"` with -j {CORES}. Its log is in build/compare/runs.", "",
              "| Bench | Corners | Wall time (s) | Result |", "|---|---|---|---|"]
    for bench, (corners, seconds, result) in runs.items():
        lines.append(f"| {bench} | {', '.join(corners)} | {'—' if seconds is None else f'{seconds:.0f}'} | {result} |")
    if failures:
        lines += ["", "These runs failed or are missing, so the comparison is incomplete.", ""]
        lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arrangements_of(record=RECORD):
    return {cell: bias.bank_record(record, cell)[0] for cell in BANKS}


def write_decks():
    for name, text in bias.decks(RECORD).items():
        path = ROOT / "benches" / f"{name}.sp"
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
            print(f"{path.relative_to(ROOT)}: written from {RECORD.relative_to(ROOT)}")


def main():
    start = time.monotonic()
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    try:
        arrangements = arrangements_of()
        rows = binding_rows()
        write_decks()
        defined = configured()
    except (CompareError, bias.BiasError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (FOLDER / "runs").mkdir(parents=True, exist_ok=True)

    results, runs, failures = {}, {}, []
    for cell in BANKS:
        try:
            results[cell, "area"] = area(cell)
        except CompareError as error:
            failures.append(f"area of {cell}: {error}")
    for kind in KINDS:
        corners = corners_of(kind, rows)
        for cell in BANKS:
            bench = bench_of(kind, cell)
            if bench not in defined:
                failures.append(f"bench {bench} is missing from {CONFIG} and its includes")
                runs[bench] = (corners, None, "missing")
                print(f"error: bench {bench} is missing from {CONFIG}", file=sys.stderr)
                continue
            try:
                results[cell, kind], seconds = simulate(bench, corners)
                runs[bench] = (corners, seconds, "ran")
                print(f"{bench}: ran at {', '.join(corners)} in {seconds:.0f} s")
            except CompareError as error:
                failures.append(str(error))
                runs[bench] = (corners, None, "failed")
                print(f"error: {error}", file=sys.stderr)

    try:
        judged = verdicts(results, rows)
        worst = {cell: worst_slope(results, cell, rows) for cell in BANKS}
        choice = choose(judged, worst, rows, {cell: f"{cell} ({arrangements[cell]})" for cell in BANKS})
        text = report(results, rows, arrangements, runs, failures, choice, stamp)
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (FOLDER / "report.md").write_text(text)
    print()
    print(text, end="")
    ran = sum(result == "ran" for _, _, result in runs.values())
    print(f"\ncomparison: {ran} of {len(runs)} runs in {time.monotonic() - start:.0f} s; "
          f"written to {os.path.relpath(FOLDER / 'report.md', ROOT)}")
    if failures:
        print(f"error: {len(failures)} run{'s' if len(failures) > 1 else ''} failed or missing: "
              + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
