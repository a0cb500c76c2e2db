#!/usr/bin/env python3
"""Take rf_seq through the OpenROAD flow and time the routed block at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = Path("flow/rf_seq")
STAGES = ("logs", "objects", "reports", "results")
CORES = 2

# slow with the maximum RC, fast with the minimum, 11 % either side of nominal
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

# chip-level density rules, which only the chip's own fill can meet
DENSITY = re.compile(r"density|coverage ratio", re.IGNORECASE)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_match(pattern, text, path, name):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"no {name} in {path}")
    return matches[-1]


def read_timing(path):
    text = read_text(path)
    timing = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = float(last_match(rf"^{name} = ({NUMBER})\s*$", text, path, name))
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise FlowError(f"{name} = {value} in {path}: no constrained path")
        timing[name] = value
    for kind in ("unannotated", "partially unannotated"):
        count = int(last_match(rf"^Found (\d+) {kind} drivers\.", text, path, f"{kind} driver count"))
        if count:
            raise FlowError(f"{count} {kind} drivers in {path}: the timing lacks parasitics")
    timing["unrouted_nets"] = int(last_match(r"^unrouted_nets = (\d+)\s*$", text, path, "unrouted_nets"))
    timing["cells"] = int(last_match(r"^cells = (\d+)\s*$", text, path, "cells"))
    width, height = last_match(rf"^die_um = ({NUMBER}) x ({NUMBER})\s*$", text, path, "die_um")
    timing["die_um"] = (float(width), float(height))
    return timing


def read_route_log(path):
    text = read_text(path)
    return {
        "drc": int(last_match(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text, path,
                              "detailed-route violation count")),
        "antenna_nets": int(last_match(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text, path,
                                       "antenna net count")),
        "antenna_pins": int(last_match(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text, path,
                                       "antenna pin count")),
    }


def count_route_report(path):
    text = read_text(path)
    violations = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox = \(.*\) on Layer ", text, re.MULTILINE))
    if violations != boxes or (text.strip() and not violations):
        raise FlowError(f"unreadable detailed-route report {path}")
    return violations


def count_layout_drc(path):
    """Markers of the KLayout deck, split into layout rules and chip-level density rules."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout report {path}: {error}") from error
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{path} is no KLayout report database")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""

    rules = density = 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"marker of unknown rule '{name}' in {path}")
        if DENSITY.search(descriptions[name]):
            density += 1
        else:
            rules += 1
    return rules, density


def worst(timings):
    if set(timings) != set(CORNERS):
        raise FlowError(f"timed corners {sorted(timings)}, expected {sorted(CORNERS)}")
    return {name: min(timing[name] for timing in timings.values())
            for name in ("setup_slack_ns", "hold_slack_ns")}


def count_violations(route, route_report, layout_rules, unrouted):
    return max(route["drc"], route_report) + route["antenna_nets"] + layout_rules + unrouted


def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log}\n" + "\n".join(tail))


def run_flow(work, flow_home):
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)
    environment = dict(os.environ, NUM_CORES=str(CORES))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={(DESIGN / 'config.mk').resolve()}",
         f"WORK_HOME={work.resolve()}", f"NUM_CORES={CORES}", "finish", "drc"],
        work / "flow.log", cwd=work, env=environment)


def time_corner(work, corner, results, pdk_root, flow_home):
    liberty, rc_factor = CORNERS[corner]
    report = work / f"timing_{corner}.rpt"
    report.unlink(missing_ok=True)
    environment = dict(
        os.environ,
        SEQ_ODB=str(results / "6_final.odb"),
        SEQ_LIBERTY=str(pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / liberty),
        SEQ_SDC=str(DESIGN / "constraint.sdc"),
        SEQ_RC_FACTOR=str(rc_factor),
        SEQ_RC_RULES=str(flow_home / "platforms/ihp-sg13g2/rcx_patterns.rules"),
        SEQ_SPEF=str(work / f"6_final_{corner}.spef"),
        SEQ_REPORT=str(report),
    )
    run(["openroad", "-no_init", "-exit", "-threads", str(CORES), str(DESIGN / "time_routed.tcl")],
        work / f"timing_{corner}.log", env=environment)
    return read_timing(report)


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def main():
    flow_home = environment_path("FLOW_HOME").resolve()
    pdk_root = environment_path("PDK_ROOT")
    work = Path(os.environ["SIGNOFF_DIR"]) / "seq_flow" if os.environ.get("SIGNOFF_DIR") else Path("build/seq_flow")
    work.mkdir(parents=True, exist_ok=True)
    if work.resolve().is_relative_to(flow_home):
        raise FlowError(f"work folder {work} lies inside {flow_home}")

    run_flow(work, flow_home)
    reports = work / "reports/ihp-sg13g2/rf_seq/base"
    results = work / "results/ihp-sg13g2/rf_seq/base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    timings = {corner: time_corner(work, corner, results, pdk_root, flow_home) for corner in CORNERS}
    slack = worst(timings)

    route = read_route_log(work / "logs/ihp-sg13g2/rf_seq/base/5_2_route.log")
    route_report = count_route_report(reports / "5_route_drc.rpt")
    layout_rules, layout_density = count_layout_drc(reports / "6_drc.lyrdb")
    unrouted = max(timing["unrouted_nets"] for timing in timings.values())

    for corner, timing in timings.items():
        print(f"setup_slack_{corner}_ns = {timing['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing['hold_slack_ns']:.4f}")
    print(f"route_drc = {max(route['drc'], route_report)}")
    print(f"antenna_nets = {route['antenna_nets']}")
    print(f"antenna_pins = {route['antenna_pins']}")
    print(f"layout_drc = {layout_rules}")
    print(f"layout_density_markers = {layout_density}")
    print(f"unrouted_nets = {unrouted}")
    print(f"cells = {timings['slow']['cells']}")
    width, height = timings["slow"]["die_um"]
    print(f"die_width_um = {width:.2f}")
    print(f"die_height_um = {height:.2f}")
    print(f"setup_slack_ns = {slack['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack_ns']:.4f}")
    print(f"violations = {count_violations(route, route_report, layout_rules, unrouted)}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"seq_flow: {error}")
