# ----------------------------------------------------------------------------
# mismatch.py : spread of the banks' figures over mismatch samples
# ----------------------------------------------------------------------------

import datetime
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from . import compare, spice

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/varbank.toml"
SAMPLES = 40
RUNS    = (("junction", "ff_cold"), ("junction", "tt"),
           ("cv",       "ff_cold"), ("cv",       "tt"),
           ("ladder",   "ff_cold"), ("ladder",   "tt"),
           ("cvrival",  "tt"))

# Figures shown in the table, in order
SHOWN = ("forward", "ratio_1g", "ratio_5g", "slope_dev_1g", "slope_dev_5g", "cmid_ff", "cmid_dev", "i_ladder")


UNFINITE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*[-+]?(?:nan|inf)\w*\s*$", re.I | re.M)


class MismatchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def sample_figures(folder):
    """Every "name = number" that one sample's deck and post script printed."""
    found = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if path.is_file():
            text = path.read_text()
            found.update(spice.values(text))
            for name in UNFINITE.findall(text):
                found[name.lower()] = math.nan
    found.pop("finished", None)
    if not found:
        raise MismatchError(f"{folder} holds no figure")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise MismatchError(f"{folder}: {', '.join(bad)} is not a finite number")
    return found


def collect(spec, bench, corner, count=SAMPLES):
    """{figure: [value per sample]} of one run; every sample must print the same figures."""
    folder = Path(spec) / bench
    columns = {}
    for number in range(1, count + 1):
        sample = folder / f"{corner}_sample_{number}"
        if not sample.is_dir():
            raise MismatchError(f"{bench} at {corner}: sample {number} of {count} has no folder {sample}")
        found = sample_figures(sample)
        if columns and set(found) != set(columns):
            raise MismatchError(f"{bench} at {corner}: sample {number} prints {sorted(found)}, "
                                f"not {sorted(columns)}")
        for name, value in found.items():
            columns.setdefault(name, []).append(value)
    extra = folder / f"{corner}_sample_{count + 1}"
    if extra.is_dir():
        raise MismatchError(f"{bench} at {corner}: {extra} lies past the {count} samples")
    return columns


def spread(values):
    """Mean, sigma about the mean, least and greatest of a figure over the samples."""
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples; a spread needs two")
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "least": min(values), "greatest": max(values)}


def breaches(columns, rows, bench, corner):
    """Each binding row that the run reads: samples outside it and the worst sample."""
    found = []
    for row in rows:
        if row.kind == "area" or corner not in row.corners:
            continue
        if bench == compare.bench_of(row.kind, "varbank_rival"):
            # The rival has no typical C to hold its mid-tune C to
            if row.figure == "cmid_dev":
                continue
        elif bench != compare.bench_of(row.kind, "varbank_lin"):
            continue
        if row.figure not in columns:
            raise MismatchError(f"{bench} at {corner} prints no {row.figure} for row {row.name}")
        values = columns[row.figure]
        if row.high is not None:
            worst = max(values)
        else:
            worst = min(values)
        outside = sum(not row.meets(value) for value in values)
        found.append((row, outside, worst))
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(bench, corner, count=SAMPLES, config=CONFIG, root=ROOT):
    """signoff sim of one bench at one corner over count samples; its runs folder."""
    spec = root / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec"
    shutil.rmtree(spec / bench, ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(count)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise MismatchError("signoff is not on PATH") from None

    # A missed row exits 1 as well, so the samples' own figures decide
    log = root / "build" / "mismatch" / f"{bench}_{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if not re.search(rf"^{re.escape(bench)} {re.escape(corner)} mismatch:", result.stdout, re.M):
        raise MismatchError(f"{' '.join(command)} printed no mismatch line; see {log}")
    return spec


def shown(number):
    return f"{number:.4g}" if abs(number) >= 1e-3 or number == 0 else f"{number:.2e}"


def table(results):
    """Markdown table of the spread of every shown figure of every run."""
    lines = ["| Bench | Corner | Figure | Mean | σ | Least | Greatest |",
             "|---|---|---|---|---|---|---|"]
    for (bench, corner), columns in results.items():
        for name in SHOWN:
            if name in columns:
                figures = spread(columns[name])
                lines.append(f"| {bench} | {corner} | {name} | " +
                             " | ".join(shown(figures[key]) for key in ("mean", "sigma", "least", "greatest")) + " |")
    return "\n".join(lines)


def main(argv=sys.argv[1:]):
    count = int(argv[0]) if argv else SAMPLES
    rows = compare.binding_rows()
    results, broken = {}, []
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    try:
        for bench, corner in RUNS:
            spec = simulate(bench, corner, count)
            results[bench, corner] = collect(spec, bench, corner, count)
            for row, outside, worst in breaches(results[bench, corner], rows, bench, corner):
                print(f"{bench:9} {corner:8} {row.name:15} {row.limit():14} worst {shown(worst):>9}  "
                      f"{outside} of {count} outside")
                if outside:
                    broken.append(f"{bench} {corner} {row.name}")
    except MismatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"\nMismatch run of {stamp}, {count} samples per corner\n")
    print(table(results))
    if broken:
        print("\nsamples outside a binding row: " + "; ".join(broken))
    return 0


if __name__ == "__main__":
    sys.exit(main())
