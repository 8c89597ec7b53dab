"""Each block's shortest bench once at every crossing corner, recorded in doc/crossings.md."""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Each product's crossings: its configuration, run folder, record and benches, longest first, so that two workers
# finish together. The biquad's crossings are the hot fast-PMOS ones, where C1b's phase-1 kick on vgA is deepest.
PRODUCTS = {
    "filter": {
        "config": "benches/crossings.toml",
        "out": Path("build/crossings"),
        "doc": Path("doc/crossings.md"),
        "title": "Corner crossings",
        "make": "make crossings",
        "runs": "Each block's shortest bench runs",
        "benches": ["tone", "hold_walk", "modes", "buffer", "settle", "startup", "clock_edges", "loop",
                    "loop_test_pin", "offset", "headroom"],
    },
    "biquad": {
        "config": "benches/biquad_crossings.toml",
        "out": Path("build/biquad_crossings"),
        "doc": Path("doc/biquad_crossings.md"),
        "title": "The biquad's hot fast-PMOS crossings",
        "make": "make biquad-crossings",
        "runs": "The biquad's tone bench, whose rows include the summing nodes' lows in phase 1, and its settling "
                "bench run",
        "benches": ["biquad_tone", "biquad_settle"],
    },
}
WORKERS = 2


class ReportError(Exception):
    pass


def load_entries(path, key, seen=None):
    """Entries under one key ([[spec]], [[bench]]) of a configuration and of everything it includes."""
    seen = seen if seen is not None else set()
    path = ROOT / path
    if path in seen:
        return []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    entries = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        entries += load_entries(include, key, seen)
    return entries + data.get(key, [])


def load_rows(path):
    return load_entries(path, "spec")


def check_benches(benches, path):
    """Every bench must be in the configuration and have a row, or its runs would judge nothing."""
    known = {entry["name"] for entry in load_entries(path, "bench")}
    judged = {row["figure"].split(".")[0] for row in load_rows(path)}
    for bench in benches:
        if bench not in known:
            raise ReportError(f"{path} has no bench {bench}")
        if bench not in judged:
            raise ReportError(f"{path} has no row on the bench {bench}")


def own_corners(path):
    """The corners that a configuration adds to what it includes."""
    return tomllib.loads((ROOT / path).read_text()).get("corner", [])


def read_table(path):
    """Rows of a signoff table.md, keyed by their 'about' text."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise ReportError(f"{path}: not a signoff table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ReportError(f"{path}: row with {len(cells)} cells, header has {len(header)}: {line}")
        entry = dict(zip(header, cells))
        table[entry["Row"]] = entry
    return table


def read_figures(text, bench, corner):
    """Figures from the summary line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    prefix = f"{bench} {corner}:"
    figures = {}
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        for item in line[len(prefix):].split(","):
            name, _, value = item.strip().partition("=")
            if name and value:
                figures[name] = value
    return figures


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def run(product, bench, corner):
    folder = product["out"] / corner / bench
    command = ["signoff", "sim", product["config"], bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    print(f"running {bench} at {corner}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(" ".join(command) + "\n\n" + log)
    return bench, corner, result.returncode, log


def judge_run(product, bench, corner, code, log, rows):
    """One line per row of the bench: signoff's verdict, or the figure alone where it judged none."""
    folder = product["out"] / corner / bench
    bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench]

    # A mismatch row whose figure a nominal row already holds adds nothing at zero samples.
    nominal = {row["figure"] for row in bench_rows if "samples" not in row}
    bench_rows = [row for row in bench_rows if "samples" not in row or row["figure"] not in nominal]
    figures = read_figures(log, bench, corner)
    try:
        table = read_table(ROOT / folder / "spec" / "table.md")
    except ReportError as error:
        table, table_error = {}, str(error)
    else:
        table_error = ""

    lines = []
    for row in bench_rows:
        figure_name = row["figure"].split(".", 1)[1]
        entry = table.get(row["about"])
        if entry is not None and entry["Worst"]:
            figure, status = entry["Worst"], entry["Status"]
            passed = status.startswith("met")
        elif "samples" in row and figure_name in figures:
            figure = figures[figure_name]
            status = f"not judged, the row is a statistic of {row['samples']} mismatch samples"
            passed = None
        else:
            figure = figures.get(figure_name, "")
            reason = table_error or (entry["Status"] if entry else "no verdict")
            status = f"failed, exit {code}: {reason}" if code else f"failed: {reason}"
            passed = False
        lines.append({"corner": corner, "bench": bench, "row": row["name"], "figure": figure,
                      "limit": limit_text(row), "unit": row.get("unit", ""), "status": status,
                      "passed": passed, "run": str(folder)})
    if not bench_rows:
        lines.append({"corner": corner, "bench": bench, "row": "", "figure": "", "limit": "", "unit": "",
                      "status": "failed: the configuration has no row on this bench", "passed": False,
                      "run": str(folder)})
    return lines


def commit_text(doc):
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                             check=True)
    changed = [line[3:] for line in changes.stdout.splitlines() if line.strip() and line[3:] != str(doc)]
    text = f"commit {head.stdout.strip()}"
    if changed:
        return text + ", with uncommitted changes in " + ", ".join(f"`{name}`" for name in changed)
    return text + ", with no uncommitted changes"


def write_doc(product, corners, results, commit):
    met = sum(1 for line in results if line["passed"] is True)
    missed = [line for line in results if line["passed"] is False]
    unjudged = sum(1 for line in results if line["passed"] is None)

    text = [f"# {product['title']}", ""]
    text += [f"This file is generated by `benches/crossings.py` (`{product['make']}`) from {commit}. "
             "Edits by hand are lost at the next run.", ""]
    text += [f"{product['runs']} once at every crossing below, outside CI, with "
             f"`signoff sim {product['config']} BENCH --corner NAME --samples 0`. The verdicts are "
             "signoff's. Rows that are statistics of mismatch runs are left out at zero samples, so their "
             "bench's nominal figure is printed beside the limit without a verdict. A run that fails or prints "
             "no figure is written as a failure.", ""]

    text += ["## Corners", "", "| Corner | Process | Supply (V) | Temperature (C) | R and C |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                    f"{passives} |")
    text.append("")

    text += ["## Summary", ""]
    text.append(f"Met: {met} rows. Missed or failed to run: {len(missed)}. Printed without a verdict: {unjudged}.")
    text.append("")
    if missed:
        text += ["| Corner | Bench | Row | Figure | Limit | Unit |", "|---|---|---|---|---|---|"]
        for line in missed:
            text.append(f"| {line['corner']} | {line['bench']} | {line['row']} | {line['figure']} | "
                        f"{line['limit']} | {line['unit']} |")
        text.append("")

    text += ["## Results", "", "| Corner | Bench | Row | Figure | Limit | Unit | Status | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for line in results:
        status = line["status"].replace("|", "/")
        text.append(f"| {line['corner']} | {line['bench']} | {line['row']} | {line['figure']} | {line['limit']} | "
                    f"{line['unit']} | {status} | `{line['run']}` |")
    text.append("")
    (ROOT / product["doc"]).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--product", choices=sorted(PRODUCTS), default="filter",
                        help="whose crossings to run (default: filter)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulations at once, one thread each")
    args = parser.parse_args()

    product = PRODUCTS[args.product]
    config, all_benches = product["config"], product["benches"]
    commit = commit_text(product["doc"])
    corners = own_corners(config)
    rows = load_rows(config)
    if args.corner:
        corners = [corner for corner in corners if corner["name"] in args.corner]
    benches = [bench for bench in all_benches if not args.bench or bench in args.bench]
    if not corners or not benches:
        sys.exit("crossings: nothing to run")
    try:
        check_benches(benches, config)
    except ReportError as error:
        sys.exit(f"crossings: {error}")

    jobs = [(bench, corner["name"]) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        finished = list(pool.map(lambda job: run(product, *job), jobs))

    order = {name: k for k, name in enumerate(corner["name"] for corner in corners)}
    finished.sort(key=lambda item: (order[item[1]], all_benches.index(item[0])))
    results = []
    for bench, corner, code, log in finished:
        results += judge_run(product, bench, corner, code, log, rows)
    write_doc(product, corners, results, commit)
    print(f"wrote {product['doc']}")
    return 1 if any(line["passed"] is False for line in results) else 0


if __name__ == "__main__":
    sys.exit(main())
