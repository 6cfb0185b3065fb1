#!/usr/bin/env python3
"""Write the README's table of results from one sign-off run.

    python3 doc/results_table.py build/signoff/umasar "RUN"

RUN names the run (for example the CI run of a commit). The first table lists every item
of every check as signoff judged it in report.json, with its text and any pending reason.
The second lists each row's figure at each corner or mismatch sample, as the row's bench
printed it in the same run. Both go between the two marker lines of README.md; the rest of
the file is kept.
"""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/umasar.limits.toml"
CONFIG = ROOT / "signoff/umasar.toml"

BEGIN = "<!-- results: written by doc/results_table.py from a sign-off run; do not edit by hand -->"
END = "<!-- end of results -->"
# every transistor figure in this project comes from schematic netlists with estimated wire
# loads; no row is judged on the model or on an extracted layout yet
SOURCE = "schematic"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def judged(report, run):
    lines = [f"Verdict: `SIGNOFF {report['verdict']}` ({run}; figures from the {SOURCE}).", "",
             "| check | item | status | as signoff printed it | pending reason |",
             "|---|---|---|---|---|"]
    for name, result in report["checks"].items():
        for item in result.get("items", []) or [{"name": "", "status": result["status"],
                                                 "text": "; ".join(result.get("notes", []))}]:
            lines.append(f"| {cell(name)} | {cell(item['name'])} | {item['status']} | {cell(item.get('text', ''))} "
                         f"| {cell(item.get('pending', ''))} |")
    return lines


def read_figure(folder, figure):
    """The figure as the bench printed it in one run folder, or None."""
    value = None
    for log in ("command.log", "run.log", "post.log"):
        path = folder / log
        match = path.exists() and re.search(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)",
                                            path.read_text(errors="replace"), re.M)
        if match:
            value = match.group(1)
    return value


def printed(spec):
    """Each row's figure in each run of its bench, from the logs in the spec folder."""
    limits = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    lines = [f"Each row's figure at each corner or sample, as its bench printed it in the same run ({SOURCE}):",
             "", "| row | limit | run | figure |", "|---|---|---|---|"]
    for row in limits["spec"] + tomllib.loads(CONFIG.read_text()).get("spec", []):
        bench, figure = row["figure"].split(".", 1)
        bound = " ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row)
        bound += " (stretch)" if row.get("stretch") else ""
        runs = ([f"tt_sample_{seed}" for seed in range(1, row["samples"] + 1)] if row.get("samples")
                else row.get("corners", corners))
        # a row's own conditions name its run folders after the corner
        runs = [name + "".join(f"_{key}_{value:g}" for key, value in row.get("at", {}).items()) for name in runs]
        if not (spec / bench).is_dir():
            lines.append(f"| {row['name']} | {bound} | | no run of its bench ({bench}) |")
            continue
        for name in runs:
            value = (read_figure(spec / bench / name, figure) or "no figure printed"
                     if (spec / bench / name).is_dir() else "not run in that run")
            lines.append(f"| {row['name']} | {bound} | {name} | {value} |")
    # goals are reported only; their figures are printed by a bench but not recorded by signoff
    for goal in limits.get("goal", []):
        bench, figure = goal["figure"].split(".", 1)
        folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir()) if (spec / bench).is_dir() else []
        if not folders:
            lines.append(f"| goal {goal['figure']} | reported only | | no run of its bench ({bench}) |")
        for folder in folders:
            value = read_figure(folder, figure) or "no figure printed"
            lines.append(f"| goal {goal['figure']} | reported only | {folder.name} | {value} |")
    return lines


def main():
    out, run = Path(sys.argv[1]), sys.argv[2]
    report = json.loads((out / "report.json").read_text())
    made = "\n".join([BEGIN, ""] + judged(report, run) + [""] + printed(out / "spec") + ["", END])
    readme = ROOT / "README.md"
    text = readme.read_text()
    start, stop = text.find("<!-- results:"), text.find(END)
    if start < 0 or stop < 0:
        raise SystemExit("README.md has no result markers")
    readme.write_text(text[:start] + made + text[stop + len(END):])


if __name__ == "__main__":
    main()
