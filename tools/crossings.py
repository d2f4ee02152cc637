#!/usr/bin/env python3
"""Run each block's shortest bench at the corner crossings and tabulate signoff's verdicts.

    python3 tools/crossings.py [--signoff build/signoff/romsa/report.json]
                               [--case NAME ...] [--bench NAME ...] [-j 2]
                               [--table-only]

Each case and bench is one `signoff sim` run into build/crossings/CASE/BENCH,
at most two at once, one ngspice thread each.  The figures, limits and
verdicts in doc/crossings.md are copied from each run's spec/table.md and the
row lines that signoff printed; nothing here judges a figure.  The figure at
the nearest sign-off corner comes from the report of a whole sign-off
(report.json and the spec/values.csv beside it) when one is given.  This is
not a sign-off.
"""
import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/romsa.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Longest first, so that two workers finish close together.
BENCHES = ["ring", "sampler", "pfd_cp", "divider", "bias"]

# The specification's ranges: 0.7 V +-5 %, -40 to 125 C, resistors +-20 %,
# capacitors +-15 %.  wire_scale stays 1: the wire x2 rows are their own
# sign-off rows and are not crossings.
CASES = [
    {"name": "ss_cold_fast_rc", "corner": "ss", "nearest": "ss",
     "at": {"temp": -40, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.85},
     "why": "Highest threshold at the lowest supply, against fast passives: the least "
            "overdrive with the smallest resistors, and the slowest logic under a ring "
            "that the small R*C makes fast."},
    {"name": "ss_cold_slow_rc", "corner": "ss", "nearest": "ss",
     "at": {"temp": -40, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.15},
     "why": "Slow and cold with slow passives. The first case's small resistors would "
            "hide the least constant-gm current (it goes as T/R), the largest I*R drops "
            "at the least overdrive and the slowest ring."},
    {"name": "ff_hot_fast_rc", "corner": "ff", "nearest": "ff",
     "at": {"temp": 125, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.85},
     "why": "Fast and hot at the low supply with fast passives: the largest constant-gm "
            "current (T/R), which the last case's large resistors would hide, and the "
            "least hold and wire capacitance against the most leakage."},
    {"name": "ff_hot_slow_rc", "corner": "ff", "nearest": "ff",
     "at": {"temp": 125, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.15},
     "why": "Most leakage at the lowest supply (the divider's dynamic nodes, the "
            "sampler's hold, the pump and the filter switches), with slow passives "
            "against fast transistors: the largest leakage drops across the resistors."},
]


def utc_now():
    return datetime.datetime.now(datetime.timezone.utc)


def stamp(moment):
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def command_of(case, bench, out):
    line = ["signoff", "sim", CONFIG, bench, "--corner", case["corner"], "-j", "1",
            "--out", str(out.relative_to(ROOT))]
    for name, value in {**case["at"], "wire_scale": 1}.items():
        line += ["--at", f"{name}={value}"]
    return line


def run_one(case, bench):
    """One signoff sim run; its log and its times go beside its --out folder."""
    out = OUT / case["name"] / bench
    out.parent.mkdir(parents=True, exist_ok=True)
    line = command_of(case, bench, out)
    start = utc_now()
    begun = time.monotonic()
    with open(out.parent / f"{bench}.log", "w") as log:
        code = subprocess.run(line, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    meta = {"command": " ".join(line), "start": start.isoformat(timespec="seconds"),
            "end": utc_now().isoformat(timespec="seconds"),
            "minutes": round((time.monotonic() - begun) / 60, 2), "exit": code}
    (out.parent / f"{bench}.json").write_text(json.dumps(meta, indent=1) + "\n")
    print(f"crossings: {case['name']} {bench}: exit {code}, {meta['minutes']} min", flush=True)
    return meta


def header_fault(case, bench, out):
    """Why the run's header does not carry the case's conditions, or ""."""
    headers = sorted((out / "spec" / bench).glob("*/header.spice"))
    if len(headers) != 1:
        return f"{len(headers)} run folders with a header.spice under {out / 'spec' / bench}, not one"
    text = headers[0].read_text()
    wanted = {"model": MODELS[case["corner"]], "temp": f".temp {float(case['at']['temp'])}"}
    for name, value in {**case["at"], "wire_scale": 1}.items():
        if name != "temp":
            wanted[name] = f".param {name}={float(value)}"
    missing = [words for words in wanted.values() if not re.search(rf"(?m){re.escape(words)}\b", text)]
    return f"the run's header lacks {', '.join(missing)}" if missing else ""


def table_rows(path):
    """signoff's spec/table.md: one dict a row."""
    cells = []
    for line in path.read_text().splitlines()[2:]:
        parts = [part.strip() for part in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(parts) != 8:
            raise ValueError(f"{path}: a row with {len(parts)} cells: {line}")
        about, limit, worst, unit, where, _, _, status = parts
        stretch = status.endswith(" (stretch)")
        cells.append({"about": about.replace(r"\|", "|"), "limit": limit, "value": worst,
                      "unit": unit, "where": where, "status": status.removesuffix(" (stretch)"),
                      "stretch": stretch})
    return cells


def read_run(case, bench):
    """What signoff said of this case and bench: {'fault': reason} or {'rows': [...]}."""
    out = OUT / case["name"] / bench
    meta_path, log_path = out.parent / f"{bench}.json", out.parent / f"{bench}.log"
    if not meta_path.exists() or not log_path.exists():
        return {"fault": "not run"}
    meta = json.loads(meta_path.read_text())
    log = log_path.read_text()
    base = {"meta": meta}
    spoken = re.findall(r"(?m)^row (\w+), ([^:]+): (.*)$", log)
    table = out / "spec" / "table.md"
    if not table.exists():
        last = log.strip().splitlines()[-1:] or ["no output"]
        return base | {"fault": f"signoff exited {meta['exit']} and left no spec/table.md: {last[0]}"}
    try:
        rows = table_rows(table)
    except ValueError as garbled:
        return base | {"fault": f"signoff's table is not readable: {garbled}"}
    if len(rows) != len(spoken) or not rows:
        return base | {"fault": f"spec/table.md has {len(rows)} rows and signoff printed {len(spoken)} row lines"}
    fault = header_fault(case, bench, out)
    for row, (name, status, text) in zip(rows, spoken):
        if row["status"] != status:
            return base | {"fault": f"row {name}: table.md says {row['status']}, the log {status}"}
        row |= {"name": name, "text": text.replace(f"{ROOT}/", "")}
    return base | {"rows": rows, "header": fault}


def signoff_values(report):
    """{(row, where): value} of a whole sign-off, from the values.csv beside its report.json."""
    if report is None:
        return None, []
    data = json.loads(report.read_text())
    values = {}
    with open(report.parent / "spec" / "values.csv", newline="") as stream:
        for line in csv.DictReader(stream):
            values[line["row"], line["where"]] = line["value"]
    changed = [name for name, digest in data.get("inputs", {}).items()
               if not (ROOT / name).exists()
               or hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != digest]
    return values, changed


def row_at():
    """{row: its own at} for the rows that set one."""
    found = {}
    for name in ("signoff/romsa.limits.toml", CONFIG):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            if spec.get("at"):
                found[spec["name"]] = spec["at"]
    return found


def write_doc(cases, benches, report, made):
    values, changed = signoff_values(report)
    own_at = row_at()
    lines = [f"Generated by tools/crossings.py on {stamp(made)} from the runs in build/crossings/; "
             "regenerate with `make crossings`, do not edit.", "",
             "# Corner crossings", "",
             "The three sign-off corners pair slow transistors with heat and fast ones with cold, "
             "as the kit's own libraries do. The specification's ranges allow the other pairings "
             "too, so each block's shortest bench is run once more, outside CI, at the crossings "
             "below. Every figure, limit and verdict is copied from signoff's own table of that run "
             "(`signoff sim`, not a sign-off) and no row is judged here. Wire loads stay at their "
             "estimate (wire_scale 1), so the stretch rows with every wire load doubled are not run "
             "at a crossing.", "",
             "| case | process | temperature | supply | res_scale | cap_scale | why |",
             "|---|---|---|---|---|---|---|"]
    for case in cases:
        at = case["at"]
        lines.append(f"| {case['name']} | {case['corner']} | {at['temp']} °C | {at['vdd']} V | "
                     f"{at['res_scale']} | {at['cap_scale']} | {case['why']} |")
    if report is not None:
        lines += ["", f"The sign-off column is the nearest sign-off corner, read from {report} "
                  "(the whole sign-off's spec/values.csv)."]
        if changed:
            lines.append(f"That sign-off ran on other versions of {', '.join(changed)}.")
    else:
        lines += ["", "No sign-off report was given, so only the crossing's figures are shown."]
    lines += ["", "| case | bench | row | limit | at the crossing | unit | signoff's verdict | "
              "at the sign-off corner | wall time (UTC) |", "|---|---|---|---|---|---|---|---|---|"]
    failed = []
    for case in cases:
        for bench in benches:
            run = read_run(case, bench)
            minutes = ""
            if "meta" in run:
                begun = datetime.datetime.fromisoformat(run["meta"]["start"])
                minutes = f"{run['meta']['minutes']:.1f} min from {begun:%H:%M}"
            if "fault" in run:
                lines.append(f"| {case['name']} | {bench} | (every row) | | | | **failed**: {run['fault']} | | {minutes} |")
                failed.append(f"{case['name']} {bench}")
                continue
            if run["header"] and any(row["status"] != "not measured" for row in run["rows"]):
                lines.append(f"| {case['name']} | {bench} | (every row) | | | | **failed**: {run['header']} | | {minutes} |")
                failed.append(f"{case['name']} {bench}")
                continue
            texts = {row["text"] for row in run["rows"]}
            if all(row["status"] == "not measured" for row in run["rows"]) and len(texts) == 1:
                names = ", ".join(row["name"] for row in run["rows"])
                lines.append(f"| {case['name']} | {bench} | every row ({names}) | | | | "
                             f"**not measured**: {texts.pop()} | | {minutes} |")
                failed.append(f"{case['name']} {bench}")
                continue
            for row in run["rows"]:
                if row["name"] in own_at:
                    setting = ", ".join(f"{key} = {value}" for key, value in own_at[row["name"]].items())
                    lines.append(f"| {case['name']} | {bench} | {row['name']} | {row['limit']} | | {row['unit']} | "
                                 f"not run: the row sets {setting}, the crossing holds the estimate | | {minutes} |")
                    continue
                verdict = row["status"] + " (stretch)" * row["stretch"]
                if verdict == "not measured":
                    verdict = f"**not measured**: {row['text']}"
                    failed.append(f"{case['name']} {bench} {row['name']}")
                elif verdict.startswith("missed"):
                    verdict = f"**{verdict}**"
                    failed.append(f"{case['name']} {bench} {row['name']}")
                near = values.get((row["name"], case["nearest"]), "no value") if values is not None else ""
                near = f"{near} ({case['nearest']})" if values is not None else ""
                lines.append(f"| {case['name']} | {bench} | {row['name']} | {row['limit']} | {row['value']} | "
                             f"{row['unit']} | {verdict} | {near} | {minutes} |")
    lines += ["", "Runs that failed or rows missed or not measured: "
              + (", ".join(failed) if failed else "none") + ".", ""]
    lines += ["The causes of these failures, and the mends proposed, are in the notes "
              "crossing-bias, crossing-sampler, crossing-pfd_cp and crossing-divider under doc/notes.", ""]
    lines += ["Each run's command, start and end (UTC) and exit status are in "
              "build/crossings/CASE/BENCH.json, its output in BENCH.log, and signoff's decks and logs "
              "in build/crossings/CASE/BENCH/spec/.", ""]
    DOC.write_text("\n".join(lines))
    return failed


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--signoff", type=Path, help="report.json of a whole sign-off, for the nearest corner's figures")
    ap.add_argument("--case", action="append", choices=[case["name"] for case in CASES])
    ap.add_argument("--bench", action="append", choices=BENCHES)
    ap.add_argument("-j", type=int, default=2, help="runs at once (1 or 2)")
    ap.add_argument("--table-only", action="store_true", help="rewrite doc/crossings.md from the runs already made")
    args = ap.parse_args()
    if args.j not in (1, 2):
        ap.error("-j takes 1 or 2: the crossings may use two cores")
    report = args.signoff
    if report is not None and not (report.exists() and (report.parent / "spec" / "values.csv").exists()):
        ap.error(f"{report} or the spec/values.csv beside it does not exist")
    cases = [case for case in CASES if not args.case or case["name"] in args.case]
    benches = [bench for bench in BENCHES if not args.bench or bench in args.bench]

    if not args.table_only:
        jobs = [(case, bench) for bench in benches for case in cases]
        with ThreadPoolExecutor(max_workers=args.j) as pool:
            list(pool.map(lambda job: run_one(*job), jobs))
    failed = write_doc(cases, benches, report, utc_now())
    print(f"crossings: wrote {DOC.relative_to(ROOT)}; "
          + (f"{len(failed)} failed or unmet: {', '.join(failed)}" if failed else "every row met"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
