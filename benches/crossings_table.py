import argparse
import re
import sys
from pathlib import Path

SUMMARY = re.compile(r"^(?P<bench>\S+) (?P<point>[^:]+): (?P<text>.*)$")
ROW = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<text>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?$")
MORE = re.compile(r"^(?P<last>.*) and (?P<count>\d+) more$")
PRINTED = re.compile(rf"^\s*(?:(?:const|[a-z]+\d+)\.)?(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>{NUMBER})(?:\s|$)")
BROKEN = ("runs failed", "no line 'name = number' was printed", "; see ")


def printed(folder, bench):
    values = {}
    for log in sorted((folder / "run" / "spec" / bench).glob("*/run.log")) + sorted((folder / "run" / "spec" / bench).glob("*/post.log")):
        for line in log.read_text(errors="replace").splitlines():
            if match := PRINTED.match(line):
                values.setdefault(match["name"], []).append(float(match["value"]))
    return values


def figure(values):
    low, high = min(values), max(values)
    return (low, high) if high != low else (low,)


def read_run(folder, benches):
    run = {"figures": {}, "rows": {}, "problems": [], "commit": "", "conditions": ""}
    log, status, commit = folder / "sim.log", folder / "status", folder / "commit"
    missing = [path.name for path in (log, status, commit) if not path.is_file()]
    if missing:
        run["problems"].append(f"missing {', '.join(missing)} in {folder}")
        return run
    run["commit"] = commit.read_text().strip()
    code = status.read_text().strip()
    lines = log.read_text(errors="replace").splitlines()

    # SUMMARY LINES
    for line in lines:
        if match := ROW.match(line):
            run["rows"][match["row"]] = (match["status"], match["text"])
            continue
        match = SUMMARY.match(line)
        if not match or match["bench"] not in benches:
            continue
        bench, text = match["bench"], match["text"]
        if bench in run["figures"]:
            run["problems"].append(f"{bench} printed more than one summary")
            continue
        if any(word in text for word in BROKEN):
            run["problems"].append(f"{bench} failed: {text}")
            run["figures"][bench] = {}
            continue
        figures = {}
        words = text.split(", ")
        more = MORE.match(words[-1])
        if more:
            words[-1] = more["last"]
        for word in words:
            pair = FIGURE.match(word)
            value = VALUE.match(pair["value"]) if pair else None
            if not pair:
                run["problems"].append(f"{bench}: unread figure {word!r}")
            elif not value:
                run["problems"].append(f"{bench}: {pair['name']} is {pair['value']}")
            else:
                figures[pair["name"]] = tuple(float(number) for number in value.groups() if number is not None)

        # signoff sim lists 30 figures; the rest are read from the bench's own logs, and must number as it says
        if more:
            rest = {name: figure(values) for name, values in printed(folder, bench).items() if name not in figures}
            if len(rest) == int(more["count"]):
                figures |= rest
            else:
                run["problems"].append(f"{bench}: signoff sim left {more['count']} figures unlisted, and its logs hold {len(rest)} more")
        run["figures"][bench] = figures

    # COMPLETENESS
    for bench in benches:
        if bench not in run["figures"]:
            run["problems"].append(f"{bench} has no summary line")
    if not any(line.startswith("Not a sign-off.") for line in lines):
        run["problems"].append("signoff sim did not finish")
    for row, (state, text) in run["rows"].items():
        if not state.startswith("met"):
            run["problems"].append(f"row {row} {state}: {text}")
    if code not in ("0", "1"):
        run["problems"].append(f"signoff sim exited with {code}")
    elif code == "1" and not run["problems"]:
        run["problems"].append("signoff sim exited with 1 and the log gives no reason")

    # CONDITIONS
    decks = sorted((folder / "run" / "spec").glob("*/*/run.sp"))
    if decks:
        run["conditions"] = decks[0].read_text(errors="replace").split("\n", 1)[0].removeprefix("* run at ").strip()
    return run


def number(value):
    return "..".join(f"{part:.4g}" for part in value)


def table(crossings, runs, benches):
    lines = ["# Crossing runs", ""]

    # CONDITIONS
    lines += ["| Crossing | Conditions | Commit |", "|---|---|---|"]
    lines += [f"| {name} | {runs[name]['conditions'] or 'not run'} | {runs[name]['commit'] or 'none'} |" for name in crossings]
    lines.append("")

    # ROWS
    rows = sorted({row for run in runs.values() for row in run["rows"]})
    if rows:
        lines += ["## Rows", "", "| Row | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
        for row in rows:
            cells = []
            for name in crossings:
                state, text = runs[name]["rows"].get(row, ("not run", ""))
                value = text.split(" (", 1)[0] if text else ""  # figure and unit
                cells.append(f"{value}, {state}".strip(", "))
            lines.append(f"| {row} | " + " | ".join(cells) + " |")
        lines.append("")

    # FIGURES
    for bench in benches:
        names = list(dict.fromkeys(name for run in runs.values() for name in run["figures"].get(bench, {})))
        lines += [f"## {bench}", "", "| Figure | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
        for name in names:
            cells = [number(runs[crossing]["figures"][bench][name]) if name in runs[crossing]["figures"].get(bench, {})
                     else "none" for crossing in crossings]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        if not names:
            lines.append("| (no figures) | " + " | ".join("none" for _ in crossings) + " |")
        lines.append("")

    # FAILURES
    problems = [f"- {name}: {problem}" for name in crossings for problem in runs[name]["problems"]]
    lines += ["## Failures", ""] + (problems or ["None."]) + [""]
    return "\n".join(lines), problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossing runs; fails on a run that is missing or failed")
    parser.add_argument("root", type=Path, help="folder that holds one folder a crossing")
    parser.add_argument("group", help="subfolder of each crossing that holds this set of benches")
    parser.add_argument("output", type=Path, help="Markdown file to write")
    parser.add_argument("--crossings", required=True, help="crossing names, with commas between them")
    parser.add_argument("--benches", required=True, help="bench names, with commas between them")
    args = parser.parse_args(argv)
    crossings = [name for name in args.crossings.split(",") if name]
    benches = [name for name in args.benches.split(",") if name]
    if not crossings or not benches:
        parser.error("no crossing or no bench given")

    runs = {name: read_run(args.root / name / args.group, benches) for name in crossings}
    text, problems = table(crossings, runs, benches)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output}")
    if problems:
        print("\n".join(problems), file=sys.stderr)
        print(f"{len(problems)} failures at the crossings", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
