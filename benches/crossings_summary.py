#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings_summary.py  Rows and figures of the crossing runs
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
import tomllib

# Figures that no row at a crossing holds but that the datasheet quotes
CONTEXT = {
    "bands": ["lowest_ghz", "highest_ghz", "worst_setting_ghz", "refined_runs"],
    "vco": ["power_mw"],
    "cml2cmos": ["duty_1g4_pct"],
    "xor_pd": ["delay_ref_rise_ps", "mismatch_rise_ps", "pulse_error_ps", "power_uw"],
    "model": ["master_tau_charge_ns", "master_tau_discharge_ns"],
}

VERDICT = re.compile(r"^row (\w+), ([^:]*): (.*)$")
JUDGED = re.compile(r"^(\S+) ?(.*?) \(([^)]*)\) at ([^;]*)")


def rows_of(config):
    # Every [[spec]] of the configuration and its includes, by name
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(included)
    return rows + data.get("spec", [])


def expected_rows(rows, bench):
    # Rows named for given corners or judged on samples do not run at a crossing
    return [row["name"] for row in rows
            if row["figure"].split(".")[0] == bench and "corners" not in row and "samples" not in row]


def corner_rows(rows):
    # signoff sim prints a row held at named corners at any corner it is given
    return {row["name"]: row["corners"] for row in rows if "corners" in row}


def figures_of(text, bench, crossing):
    figures = {}
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(crossing)}(?: [^:]*)?: (.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        for pair in match.group(1).split(", "):
            name, _, value = pair.partition("=")
            figures.setdefault(name.strip(), []).append(value.strip())
    return figures


def judge(out, bench, crossing, expected, held_at):
    # Returns (lines of the summary, missed rows, failures)
    lines, missed, failures = [], [], []
    log = os.path.join(out, bench, f"{crossing}.log")
    status_file = os.path.join(out, bench, f"{crossing}.status")
    if not os.path.exists(log) or not os.path.exists(status_file):
        return lines, missed, ["not run"]
    with open(log) as handle:
        text = handle.read()
    with open(status_file) as handle:
        status, seconds = handle.read().split()

    figures = figures_of(text, bench, crossing)
    if not figures:
        failures.append("no figures printed")
    if not os.path.exists(os.path.join(out, bench, crossing, "spec", "table.md")):
        failures.append("no spec/table.md")

    seen = set()
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = VERDICT.match(line)
        if not match:
            failures.append(f"unparsed line: {line}")
            continue
        name, verdict, rest = match.groups()
        seen.add(name)
        judged = JUDGED.match(rest)
        if not (verdict.startswith("met") or verdict.startswith("missed")) or not judged:
            failures.append(f"row {name}, {verdict}: {rest}")
            continue
        value, unit, limit, where = judged.groups()
        word = "met" if verdict.startswith("met") else "missed"
        if name in held_at:
            word = f"{word}, held at {' '.join(held_at[name])} only"
        elif word == "missed":
            missed.append(name)
        lines.append(f"{bench:<13} {crossing:<13} {name:<22} {value:>10} {unit:<6} {limit:<30} {word:<7} {where.strip()}")

    for name in expected:
        if name not in seen:
            failures.append(f"row {name} not judged")
    if status != "0" and not missed:
        failures.append(f"signoff sim exit {status} with no missed row")

    context = [f"{name} {figures[name][-1]}" for name in CONTEXT.get(bench, []) if name in figures]
    if "cpu_s" in figures:
        total = sum(float(value) for value in figures["cpu_s"])
        context.append(f"cpu_s {total:.1f}")
    context.append(f"wall_s {seconds}")
    if not expected:
        lines.append(f"{bench:<13} {crossing:<13} (no row at a crossing)")
    lines.append(f"{bench:<13} {crossing:<13} figures: {', '.join(context)}")
    for failure in failures:
        lines.append(f"{bench:<13} {crossing:<13} FAILED: {failure}")
    return lines, missed, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--crossings", nargs="+", required=True)
    parser.add_argument("--benches", nargs="*", required=True)
    parser.add_argument("--bench-crossings", action="append", default=[],
                        help="BENCH=CROSSING[,CROSSING]: a bench run at its own crossings only")
    arguments = parser.parse_args()

    runs = [(bench, arguments.crossings) for bench in arguments.benches]
    for item in arguments.bench_crossings:
        bench, _, crossings = item.partition("=")
        if not bench or not crossings:
            parser.error(f"--bench-crossings {item} is not BENCH=CROSSING[,CROSSING]")
        runs.append((bench, crossings.split(",")))

    rows = rows_of(arguments.config)
    held_at = corner_rows(rows)
    header = f"{'bench':<13} {'crossing':<13} {'row':<22} {'value':>10} {'unit':<6} {'limit':<30} {'status':<7} where"
    report = [f"Crossings of {arguments.config}, runs in {arguments.out}", "", header]
    all_missed, all_failed = [], []
    for bench, crossings in runs:
        expected = expected_rows(rows, bench)
        for crossing in crossings:
            lines, missed, failures = judge(arguments.out, bench, crossing, expected, held_at)
            report += lines
            all_missed += [f"{bench} {crossing} {name}" for name in missed]
            if failures:
                all_failed.append(f"{bench} {crossing}")
        report.append("")

    report.append(f"Missed rows ({len(all_missed)}): " + ("; ".join(all_missed) or "none"))
    report.append(f"Runs that failed ({len(all_failed)}): " + ("; ".join(all_failed) or "none"))
    text = "\n".join(report) + "\n"
    with open(os.path.join(arguments.out, "summary.txt"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 1 if all_failed else 0


if __name__ == "__main__":
    sys.exit(main())
