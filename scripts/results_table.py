"""Writes the README's results table from a finished `signoff run` (generated text between the markers
<!-- results:begin --> and <!-- results:end -->; the table's first line names this generator and the run).

Reads, for each configuration (croft_hold, the whole circuit; pfa_core, cs_core and flip_core, the drawn
blocks; gain_crossings, the DC gain rows at passives against transistors), its
build/signoff/NAME/spec/values.csv (every judged figure, where it was taken and on which netlist) and
spec/table.md (each row's limit and status), and the pending list. For each row of the
specification and the project's own rows it prints the limit, the worst figure at each corner, the
netlists it came from (which drawn blocks were simulated from their extraction: read from the first line
of each netlist the run kept, and from the extractions the configuration's bench decks include
themselves) and the status that signoff gave (met, or pending with the pending list's reason). A
configuration's corners that are not the three of the table (gain_crossings') stand in the column of their
process. A configuration whose run is missing stops it.
Usage: python3 scripts/results_table.py RUN_LABEL [README.md]
"""
from __future__ import annotations

import csv
import os
import re
import sys

CONFIGS = ("croft_hold", "pfa_core", "cs_core", "flip_core", "gain_crossings")
DRAWN = ("pfa_stage", "cs_stage", "flip_array")
INCLUDED = re.compile(r"^\.include\s+build/extracted/(\w+)\.merged\.spice", re.M)
CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMN_OF_PROCESS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}


def load_config(name):
    """The configuration signoff/NAME.toml with its locked limits where it has them (gain_crossings has
    none): its rows and its corners."""
    import tomllib
    rows, corners = [], []
    for p in (f"signoff/{name}.limits.toml", f"signoff/{name}.toml"):
        if p.endswith(".limits.toml") and not os.path.isfile(p):
            continue
        with open(p, "rb") as fh:
            data = tomllib.load(fh)
        rows += data.get("spec", [])
        corners += data.get("corner", [])
    return rows, corners


def by_column(figures: dict, corners: list) -> dict:
    """Figures {row: {corner: values}} re-keyed by the table's columns, given the configuration's corners
    (load_config): a corner of the three stands in its own column, another in its process's."""
    column = {c["name"]: (c["name"] if c["name"] in CORNERS else COLUMN_OF_PROCESS[c["process"]])
              for c in corners}
    out = {}
    for row, per in figures.items():
        for corner, vals in per.items():
            out.setdefault(row, {}).setdefault(column[corner], []).extend(vals)
    return out


def load_run(out):
    """Figures {row: {corner: [values]}}, netlists {row: set}, statuses {about: status}, the verdict and
    the drawn blocks' netlists in words (drawn_netlists) of one run."""
    values = os.path.join(out, "values.csv")
    if not os.path.isfile(values):
        raise FileNotFoundError(f"{values} is missing: run signoff first")
    figures, netlists = {}, {}
    with open(values) as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].split(",")[0].split()[0]
            try:
                figures.setdefault(rec["row"], {}).setdefault(corner, []).append(float(rec["value"]))
            except ValueError:
                continue
            netlists.setdefault(rec["row"], set()).add(rec.get("netlist", "") or "?")
    status = {}
    table_md = os.path.join(out, "table.md")
    if os.path.isfile(table_md):
        with open(table_md) as fh:
            for line in fh:
                cells = [c.strip() for c in line.strip().strip("|").split("|")]
                if len(cells) >= 8 and cells[0] not in ("Row", "---"):
                    status[cells[0]] = cells[-1]
    verdict = "unknown (no report.json)"
    report = os.path.join(os.path.dirname(out), "report.json")
    if os.path.isfile(report):
        import json
        with open(report) as fh:
            verdict = str(json.load(fh).get("verdict", "unknown"))
    return figures, netlists, status, verdict, drawn_netlists(out)


def netlist_words(netlists: dict, name: str, drawn: str | None) -> str:
    """The netlist cell of row name: a command bench's "configured" in words, else the run's drawn netlists
    (drawn_netlists) where it kept any, else what values.csv says."""
    nets = ", ".join(sorted(netlists.get(name, set()))) or "–"
    if nets == "configured":
        return "no netlist: RTL, model and flow (command bench)"
    return drawn if nets != "–" and drawn else nets


def drawn_netlists(out):
    """Which drawn blocks a run simulated from their extraction, in words; None where it kept no netlist of
    any. A netlist that the run kept names its source on its first two lines (the project's merge of
    parallel fingers, then the extractor); a bench deck of the configuration may include another drawn
    block's merged extraction itself."""
    run = os.path.dirname(out)
    name = os.path.basename(run)
    found = {}
    for cell in DRAWN:
        path = os.path.join(run, "netlists", f"{cell}.spice")
        if os.path.isfile(path):
            with open(path) as fh:
                head = fh.readline() + fh.readline()
            if "extracted" in head:
                found[cell] = "fingers merged" if "merge_fingers" in head or "by the project" in head else "as extracted"
    if not found:
        return None
    import tomllib
    conf = f"signoff/{name}.toml"
    if os.path.isfile(conf):
        with open(conf, "rb") as fh:
            decks = [b.get("deck") for b in tomllib.load(fh).get("bench", []) if b.get("deck")]
        for deck in decks:
            if os.path.isfile(deck):
                with open(deck) as fh:
                    for cell in INCLUDED.findall(fh.read()):
                        found.setdefault(cell, "fingers merged, the bench's include")
    words = [f"{c} ({found[c]})" for c in DRAWN if c in found]
    return "extracted: " + ", ".join(words) + "; other blocks schematic"


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    if not argv:
        print("usage: results_table.py RUN_LABEL [README.md]", file=sys.stderr)
        return 2
    label = argv[0]
    readme = argv[1] if len(argv) > 1 else "README.md"
    pending = {}
    if os.path.isfile("signoff/pending"):
        with open("signoff/pending") as fh:
            for line in fh:
                if line.strip() and not line.startswith("#"):
                    key, _, why = line.strip().partition(" ")
                    pending[key] = why.strip()
    runs = {}
    for name in CONFIGS:
        try:
            runs[name] = load_run(f"build/signoff/{name}/spec")
        except FileNotFoundError as exc:
            print(f"results_table.py: {exc}", file=sys.stderr)
            return 2
    lines = [f"<!-- generated by scripts/results_table.py from {label} -->",
             f"Run: {label}; last lines: "
             + ", ".join(f"{n} SIGNOFF {runs[n][3]}" for n in CONFIGS)
             + ("." if all(runs[n][3] == "PASS" for n in CONFIGS) else " (not signed off)."), "",
             "| row | limit | tt | ss_cold | ff_hot | netlist | status |", "|---|---|---|---|---|---|---|"]
    for cfg in CONFIGS:
        figures, netlists, status, _, core = runs[cfg]
        specs, corners = load_config(cfg)
        figures = by_column(figures, corners)
        for spec in specs:
            name = spec["name"]
            limit = (f"≥ {spec['min']}" if "min" in spec else "") + (f"≤ {spec['max']}" if "max" in spec else "")
            unit = spec.get("unit", "")
            hi = "max" in spec
            cells = []
            for c in CORNERS:
                vals = figures.get(name, {}).get(c)
                cells.append("–" if not vals else f"{(max(vals) if hi else min(vals)):.4g}")
            nets = netlist_words(netlists, name, core)
            st = status.get(spec.get("about", ""), "")
            keys = [k for k in pending if k.startswith(cfg + ":") and
                    (k.split(":")[-1].split("/")[0] == name or k.endswith(f":{name}"))]
            if keys:
                st = "pending: " + pending[keys[0]]
            elif not st:
                st = "not measured" if name not in figures else "see run"
            if spec.get("stretch"):
                st = "stretch; " + st
            shown = name if cfg == "croft_hold" else f"{name} ({cfg})"
            lines.append(f"| {shown} | {limit} {unit} | " + " | ".join(cells) + f" | {nets} | {st} |")
    return write_block(readme, "\n".join(lines), "results_table.py")


def write_block(path: str, block: str, prog: str) -> int:
    """Put block between the <!-- results:begin --> and <!-- results:end --> markers of path."""
    with open(path) as fh:
        text = fh.read()
    new, n = re.subn(r"<!-- results:begin -->.*<!-- results:end -->",
                     "<!-- results:begin -->\n" + block + "\n<!-- results:end -->", text, flags=re.S)
    if n != 1:
        print(f"{prog}: {path} lacks the results markers", file=sys.stderr)
        return 2
    with open(path, "w") as fh:
        fh.write(new)
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
