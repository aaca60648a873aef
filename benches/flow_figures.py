#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py  Slack, derate and route figures of the flow
# ------------------------------------------------------------------------------
import argparse
import re
import sys

CORNERS = ("slow", "fast")


def fail(message):
    sys.exit(f"error: {message}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


# Route violations
def route_violations(text, path):
    if "Complete detail routing" not in text:
        fail(f"{path} does not show a finished detailed route")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        fail(f"{path} gives no violation count")
    return int(counts[-1])


# Slack at one corner
def corner_slacks(text, path, corner):
    found = re.findall(r"^flow_corner (\S+)$", text, re.M)
    if found != [corner]:
        fail(f"{path} times {found or 'no corner'}, not {corner}")
    slacks = {}
    for name in ("worst_setup_ns", "worst_hold_ns"):
        lines = re.findall(rf"^{name} (\S+)$", text, re.M)
        if len(lines) != 1:
            fail(f"{path} has {len(lines)} lines of {name}")
        try:
            value = float(lines[0])
        except ValueError:
            fail(f"{path}: unparsed {name} '{lines[0]}'")
        # An unconstrained design reports an infinite slack
        if not abs(value) < 1e3:
            fail(f"{path}: {name} {lines[0]} means no path was timed")
        slacks[name] = value
    return slacks


# Cells and area of the routed design
def design_size(text, path):
    size = {}
    for name, pattern in (("cells", r"\d+"), ("area_um2", r"\d+\.\d+")):
        lines = re.findall(rf"^{name} ({pattern})$", text, re.M)
        if len(lines) != 1:
            fail(f"{path} has {len(lines)} readable lines of {name}")
        size[name] = lines[0]
    return size


# Derate as written back by the timer
def derate_pct(text, path):
    factors = {"early": [], "late": []}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        sides = [side for side in factors if f"-{side}" in words]
        try:
            value = float(words[-1])
        except ValueError:
            fail(f"{path}: unparsed derate '{line}'")
        if len(sides) != 1:
            fail(f"{path}: derate without one side '{line}'")
        factors[sides[0]].append(value)
    for side, values in factors.items():
        if not values:
            fail(f"{path} applies no {side} derate")
    margins = [(1.0 - value) * 100 for value in factors["early"]]
    margins += [(value - 1.0) * 100 for value in factors["late"]]
    return min(margins)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True)
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", nargs=2, required=True, metavar=("LOG", "SDC"))
    args = parser.parse_args()

    figures = {}
    derates = []
    for corner in CORNERS:
        log, sdc = getattr(args, corner)
        slacks = corner_slacks(read(log), log, corner)
        figures[f"setup_slack_{corner}_ns"] = f"{slacks['worst_setup_ns']:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{slacks['worst_hold_ns']:.4f}"
        derates.append(derate_pct(read(sdc), sdc))
    figures["derate_pct"] = f"{min(derates):.2f}"
    figures["drc_violations"] = str(route_violations(read(args.route), args.route))
    figures.update(design_size(read(args.slow[0]), args.slow[0]))

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
