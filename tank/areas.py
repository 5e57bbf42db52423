# ----------------------------------------------------------------------------
# areas.py : junction areas of the extracted varactor fingers
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import guard, pdk, spice

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = "signoff/varbank.toml"
LIMITS    = ROOT / "signoff" / "varbank.limits.toml"
BENCHES   = ROOT / "signoff" / "varbank.cells.toml"
EXTRACTED = ROOT / "build" / "extracted"
GDS       = ROOT / "build" / "gds"
FOLDER    = ROOT / "build" / "areas"
CARD      = "sg13g2_moslv_mod.lib"
MODEL     = "sg13_lv_nmos"

CV        = ("ratio_1g", "slope_dev_1g")
Q         = ("q_mid_5g",)
BANKS     = {"varbank_rival": {"cvrival": CV, "qrival": Q}, "varbank_lin": {"cv": CV, "q": Q}}
CORNERS   = ("tt", "ss_hot", "ff_cold")
FORMS     = ("written", "mirrored")
STYLES    = {"ratio_1g": ".3f", "slope_dev_1g": ".1f", "q_mid_5g": ".2f"}
WORKERS   = 4

# Allow 1 % of the drawn area, the size tolerance of signoff's LVS. The strips
# lie on the 5 nm grid, so a faithful extraction matches to rounding, while
# the faults in question are 50 % and more.
TOLERANCE = 0.01

# The card takes a source area at or below this as absent.
ABSENT    = 1e-50

SCALE     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER    = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", re.I)
FINGER    = re.compile(rf"^X\S*(?:\s+\S+){{4}}\s+{MODEL}(?:\s|$)", re.I)
PARAMETER = re.compile(r"(?<!\S)(\w+)=(\S+)")
FIGURE    = re.compile(rf"([A-Za-z_]\w*) = ({spice.NUMBER})")


class AreaError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def number(text):
    """A SPICE value with its scale suffix, such as 0.38p or 2u."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise AreaError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def fingers(text, source):
    """(line index, {parameter: text}) of every sg13_lv_nmos finger in a netlist."""
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not FINGER.match(line):
            continue
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise AreaError(f"{source}: finger on line {index + 1} continues on the next line")
        found.append((index, dict(PARAMETER.findall(line))))
    if not found:
        raise AreaError(f"{source} holds no {MODEL} finger")
    return found


def given(parameters, name, source, index):
    if name not in parameters:
        raise AreaError(f"{source}: finger on line {index + 1} has no {name}")
    return number(parameters[name])


def mirrored(text, source):
    """The netlist with each finger's as and ps copied from its ad and pd, and nothing else changed.

    Magic writes one terminal's share of the strips beside a finger whose
    source and drain are one net. The other shares of an island come in the
    same sizes, so the copy gives each net its drawn area, and the card keeps
    both sides since as is no longer zero."""
    lines = text.splitlines(keepends=True)
    for index, parameters in fingers(text, source):
        for side, drain in (("as", "ad"), ("ps", "pd")):
            if given(parameters, side, source, index) != 0:
                raise AreaError(f"{source}: finger on line {index + 1} has {side}={parameters[side]}, "
                                f"so the extraction no longer writes as=0 ps=0")
            given(parameters, drain, source, index)
            lines[index], count = re.subn(rf"(?<!\S){side}=\S+", f"{side}={parameters[drain]}", lines[index])
            if count != 1:
                raise AreaError(f"{source}: finger on line {index + 1} has {count} values of {side}")
    return "".join(lines)


def junction_area(text, source):
    """Sum of ad and as over the fingers, in um2."""
    return sum(given(parameters, "ad", source, index) + given(parameters, "as", source, index)
               for index, parameters in fingers(text, source)) * 1e12


def card_defaults(card):
    """z1, z2 and wmin of the kit card's sg13_lv_nmos, in m."""
    try:
        text = Path(card).read_text()
    except OSError as error:
        raise AreaError(f"cannot read the kit card {card}: {error}") from None
    match = re.search(rf"^\.subckt\s+{MODEL}\b.*\n((?:\+.*\n)+)", text, re.M | re.I)
    if not match:
        raise AreaError(f"{card} has no subcircuit {MODEL} with defaults")
    defaults = dict(PARAMETER.findall(match[1]))
    missing = [name for name in ("z1", "z2", "wmin") if name not in defaults]
    if missing:
        raise AreaError(f"{card}: {MODEL} has no default {', '.join(missing)}")
    return {name: number(defaults[name]) for name in ("z1", "z2", "wmin")}


def card_area(text, source, defaults):
    """Sum over the fingers of the junction areas that the card uses, in um2.

    A finger whose as is absent gets the card's own as and ad, as the card
    computes them from w, ng, z1 and z2."""
    z1, z2, wmin = defaults["z1"], defaults["z2"], defaults["wmin"]
    total = 0.0
    for index, parameters in fingers(text, source):
        if given(parameters, "as", source, index) > ABSENT:
            total += given(parameters, "as", source, index) + given(parameters, "ad", source, index)
            continue
        gates = round(number(parameters.get("ng", "1")))
        width = max(given(parameters, "w", source, index) / gates, wmin)
        if gates % 2:
            total += 2 * width * (z1 + (gates - 1) / 2 * z2)
        else:
            total += width * (2 * z1 + max(0, (gates - 2) / 2) * z2) + width * z2 / 2 * gates
    return total * 1e12


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def drawn_area(path):
    """Activ less GatPoly over the Activ that GatPoly crosses, in um2."""
    try:
        layout, top = guard.read(path)
    except guard.CheckError as error:
        raise AreaError(str(error)) from None
    poly = guard.flat(layout, top, "GatPoly").merged()
    strips = guard.flat(layout, top, "Activ").merged().interacting(poly) - poly
    area = strips.area() * layout.dbu ** 2
    if area <= 0:
        raise AreaError(f"{path}: no Activ beside a gate")
    return area


def difference(summed, drawn):
    """Relative difference of a netlist's sum from the drawn area."""
    if not drawn > 0:
        raise AreaError(f"a drawn area must be positive, not {drawn}")
    return summed / drawn - 1


def worst(differences):
    """The (cell, difference) of largest magnitude."""
    if not differences:
        raise AreaError("no area was compared")
    return max(differences.items(), key=lambda item: abs(item[1]))


def judge(differences):
    cell, value = worst(differences)
    if abs(value) > TOLERANCE:
        raise AreaError(f"{cell}: the mirrored netlist's junction area differs from the drawn one by "
                        f"{100 * value:+.2f} %, beyond {100 * TOLERANCE:g} %")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def corners():
    """The specification's corners by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def benches():
    """{name: (deck, post command)} of signoff's bench entries."""
    table = tomllib.loads(BENCHES.read_text())
    return {bench["name"]: (bench["deck"], bench.get("post")) for bench in table["bench"]}


def header(corner, models):
    """Models, temperature and parameters of a corner, in the order of signoff's run.sp."""
    process = corner["process"]
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
             f".lib {models / 'cornerMOShv.lib'} mos_{process}",
             f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
             f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
             f".lib {models / 'cornerHBT.lib'} hbt_{corner.get('hbt', 'typ')}",
             f".lib {models / 'cornerDIO.lib'} dio_{process}",
             f".include {models / 'sg13g2_bondpad.lib'}",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return lines


def deck(source, corner, models):
    """A bench's deck at a corner on cells.spice, with its title and .end replaced."""
    source = ROOT / source
    try:
        text = source.read_text()
    except OSError as error:
        raise AreaError(f"cannot read the deck {source}: {error}") from None
    return assembled(text, source.stem, corner, models)


def assembled(text, name, corner, models):
    """Deck text at a corner on cells.spice, as signoff runs it, ending on the line that spice.run awaits."""
    body = text.replace("$ROOT", str(ROOT)).splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    if sum(line.strip().lower() == ".endc" for line in body) != 1:
        raise AreaError(f"{name} has no single control block")
    body = [f"echo {spice.FINISHED} = 1\n.endc" if line.strip().lower() == ".endc" else line for line in body]
    lines = [f"* {name} at {corner['name']}", *header(corner, models), ".include cells.spice", *body, ".end"]
    return "\n".join(lines) + "\n"


def figures(text, names, source):
    """The named figures of a post script's output; any other kind of line fails."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise AreaError(f"{source}: unparsed line {line.strip()!r}")
        found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise AreaError(f"{source} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def simulate(job):
    """Runs one deck on one form of a cell's netlist and its post script; returns the named figures."""
    form, cell, bench, corner, text, command, names, netlist = job
    folder = FOLDER / form / bench / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* {cell}, {form}\n{netlist}")
    spice.run(text, folder, "run")
    try:
        post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, capture_output=True,
                              text=True, timeout=spice.TIMEOUT, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    except subprocess.TimeoutExpired:
        raise AreaError(f"{command} on {folder} ran past {spice.TIMEOUT} s") from None
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise AreaError(f"{command} on {folder} exited with {post.returncode}: {post.stderr.strip()}")
    return figures(post.stdout, names, folder / "post.log")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def extract(cells=tuple(BANKS), config=CONFIG):
    """{cell: netlist text} from signoff's extraction of each cell."""
    for cell in cells:
        (EXTRACTED / f"{cell}.spice").unlink(missing_ok=True)
    try:
        run = subprocess.run(["signoff", "extract", config, *cells], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise AreaError("signoff is not on PATH") from None
    if run.returncode != 0:
        raise AreaError(f"signoff extract exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    netlists = {}
    for cell in cells:
        path = EXTRACTED / f"{cell}.spice"
        try:
            netlists[cell] = path.read_text()
        except OSError as error:
            raise AreaError(f"signoff extract wrote no {path}: {error}") from None
    return netlists


def area_rows(netlists, copies, defaults):
    """{cell: (fingers, drawn, written ad, card's own, mirrored)} in um2."""
    rows = {}
    for cell, text in netlists.items():
        source = f"{cell} as extracted"
        rows[cell] = (len(fingers(text, source)), drawn_area(GDS / f"{cell}.gds"), junction_area(text, source),
                      card_area(text, source, defaults), junction_area(copies[cell], f"{cell} mirrored"))
    return rows


def area_table(rows):
    lines = ["| Cell | Fingers | Drawn (µm²) | ad as written (µm²) | Card's own as written (µm²) "
             "| Mirrored (µm²) | Mirrored against drawn (%) |",
             "|---|---|---|---|---|---|---|"]
    for cell, (count, drawn, written, card, mirror) in rows.items():
        lines.append(f"| {cell} | {count} | {drawn:.2f} | {written:.2f} | {card:.2f} | {mirror:.2f} "
                     f"| {100 * difference(mirror, drawn):+.2f} |")
    return lines


def figure_table(results):
    lines = ["| Bank | Corner | " + " | ".join(f"{name} {form}" for name in STYLES for form in FORMS) + " |",
             "|---" * (2 + len(STYLES) * len(FORMS)) + "|"]
    for cell in BANKS:
        for corner in CORNERS:
            values = []
            for name, style in STYLES.items():
                for form in FORMS:
                    found = results.get((form, cell, corner), {})
                    if name not in found:
                        raise AreaError(f"no {name} of {cell} at {corner} on the {form} netlist")
                    values.append(format(found[name], style))
            lines.append(f"| {cell} | {corner} | " + " | ".join(values) + " |")
    return lines


def collect(netlists, copies, models):
    """{(form, cell, corner): figures} over every bank, corner and form."""
    table, entries = corners(), benches()
    missing = [name for name in CORNERS if name not in table] + [name for pair in BANKS.values() for name in pair
                                                                  if name not in entries]
    if missing:
        raise AreaError(f"signoff's configuration has no corner or bench {', '.join(missing)}")
    texts = {"written": netlists, "mirrored": copies}
    jobs = []
    for form in FORMS:
        for cell, pair in BANKS.items():
            for bench, names in pair.items():
                source, command = entries[bench]
                if not command:
                    raise AreaError(f"bench {bench} has no post script")
                for corner in CORNERS:
                    jobs.append((form, cell, bench, corner, deck(source, table[corner], models), command, names,
                                 texts[form][cell]))
    with ThreadPoolExecutor(WORKERS) as pool:
        found = list(pool.map(simulate, jobs))
    results = {}
    for job, values in zip(jobs, found):
        results.setdefault((job[0], job[1], job[3]), {}).update(values)
    return results


def main():
    start = time.monotonic()
    try:
        models = pdk.kit_root() / "libs.tech" / "ngspice" / "models"
        defaults = card_defaults(models / CARD)
        shutil.rmtree(FOLDER, ignore_errors=True)
        netlists = extract()
        copies = {cell: mirrored(text, f"{cell} as extracted") for cell, text in netlists.items()}
        rows = area_rows(netlists, copies, defaults)
        areas = area_table(rows)
        print("\n".join(areas))
        judge({cell: difference(row[4], row[1]) for cell, row in rows.items()})

        for form, texts in (("written", netlists), ("mirrored", copies)):
            (FOLDER / "netlists" / form).mkdir(parents=True)
            for cell, text in texts.items():
                (FOLDER / "netlists" / form / f"{cell}.spice").write_text(text)
        shown = figure_table(collect(netlists, copies, models))
    except (AreaError, spice.SpiceError, pdk.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print()
    print("\n".join(shown))
    (FOLDER / "report.md").write_text("\n".join(areas + [""] + shown) + "\n")
    print(f"\njunction areas: done in {time.monotonic() - start:.0f} s; not sign-off figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
