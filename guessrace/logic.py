# ----------------------------------------------------------------------
# logic.py  Icarus testbenches and stock flow of the logic
# ----------------------------------------------------------------------
"""Run as `python3 -m guessrace.logic tb|flow` from signoff, in the
project's root, with SIGNOFF_DIR naming the run folder (build/logic/
otherwise).  Prints 'name = value' lines and exits non-zero when a tool
is missing, a run fails or a figure is missing or garbled."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gr_seq.sv"
TESTBENCHES = ROOT / "rtl" / "tb"
FLOW_CONFIG = ROOT / "flow" / "gr_seq" / "config.mk"

MAIN_BENCH = "gr_seq_tb"
RESET_BENCH = "gr_seq_reset_tb"
FLOW_STAGES = ("reports", "sky130hd", "gr_seq", "base")
LOG_STAGES = ("logs", "sky130hd", "gr_seq", "base")

COUNT = re.compile(r"\d+")
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
RULE = re.compile(r"^=+$")


class LogicError(RuntimeError):
    """A tool, a run or one of its figures is missing or unusable."""


def run_folder(name):
    folder = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(folder) if folder else ROOT / "build" / "logic" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


# ----------------------------------------------------------------------
# Testbench logs
# ----------------------------------------------------------------------

def count_figure(text, name):
    """The one count printed as 'name = N' in a testbench log."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise LogicError(f"no '{name}' line in the log")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name}' lines in the log")
    value = lines[0].split("=", 1)[1].strip()
    if not COUNT.fullmatch(value):
        raise LogicError(f"garbled '{name}' line: {lines[0].strip()}")
    return int(value)


def simulate(bench, folder):
    """Compile and run one testbench; its log text."""
    program = folder / f"{bench}.vvp"
    log = folder / f"{bench}.log"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), "-s", bench,
                               str(RTL), str(TESTBENCHES / f"{bench}.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {bench}:\n{compiled.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp stopped with code {run.returncode} on {bench}, see {log}")
    return run.stdout


def testbench_figures(main_log, reset_log):
    return {
        "failures": count_figure(main_log, "failures") + count_figure(reset_log, "reset_failures"),
        "reset_unknowns": count_figure(reset_log, "reset_unknowns"),
    }


# ----------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------

def report_sections(text):
    """Sections of an ORFS metrics report, by their title line."""
    lines = text.splitlines()
    sections = {}
    index = 0
    while index < len(lines):
        if RULE.match(lines[index].strip()) and index + 2 < len(lines) \
                and lines[index + 2].strip().startswith("---"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not RULE.match(lines[index].strip()):
                body.append(lines[index])
                index += 1
            sections[title] = "\n".join(body)
        else:
            index += 1
    return sections


def section(sections, title):
    if title not in sections:
        raise LogicError(f"no '{title}' section in the final report")
    return sections[title]


def setup_slack(sections):
    """Worst setup slack over every corner, in ns."""
    body = section(sections, "finish report_worst_slack")
    found = re.findall(r"^worst slack max (\S+)\s*$", body, re.MULTILINE)
    if len(found) != 1 or not NUMBER.fullmatch(found[0]):
        raise LogicError("garbled worst setup slack in the final report")
    return float(found[0])


def hold_slack(sections):
    """Worst slack of the min-delay paths (hold and removal), every corner, in ns."""
    body = section(sections, "finish report_checks -path_delay min")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.MULTILINE)
    if not slacks:
        raise LogicError("no hold path in the final report")
    if not all(NUMBER.fullmatch(slack) for slack in slacks):
        raise LogicError("garbled hold slack in the final report")
    return min(float(slack) for slack in slacks)


def route_violations(drc_report, route_metrics):
    """Detailed-route DRC markers plus nets that break the antenna rule."""
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(route_metrics.get(key), int):
            raise LogicError(f"no count '{key}' in the route metrics")
    if markers != route_metrics["detailedroute__route__drc_errors"]:
        raise LogicError(f"{markers} markers in the DRC report against "
                         f"{route_metrics['detailedroute__route__drc_errors']} in the route metrics")
    return markers + route_metrics["detailedroute__antenna__violating__nets"]


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LogicError(f"unreadable {path.name}: {error}") from error


def flow_figures(work):
    reports = work.joinpath(*FLOW_STAGES)
    logs = work.joinpath(*LOG_STAGES)
    for path in (reports / "6_finish.rpt", reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise LogicError(f"the flow wrote no {path.name}")
    sections = report_sections((reports / "6_finish.rpt").read_text())
    final = read_json(logs / "6_report.json")

    figures = {
        "setup_slack_ns": setup_slack(sections),
        "hold_slack_ns": hold_slack(sections),
        "route_violations": route_violations((reports / "5_route_drc.rpt").read_text(),
                                             read_json(logs / "5_2_route.json")),
    }
    for name, key in (("cells", "finish__design__instance__count__stdcell"),
                      ("area_um2", "finish__design__instance__area__stdcell"),
                      ("die_area_um2", "finish__design__die__area")):
        if not isinstance(final.get(key), (int, float)):
            raise LogicError(f"no '{key}' in the final metrics")
        figures[name] = final[key]
    return figures


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise LogicError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set")
    tool("yosys")
    tool("openroad")

    # A stale result would let make skip a stage, so every run starts empty.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # One thread gives the same result in a third of the CPU of eight, and
    # keeps the figures from following the machine's core count.
    cores = "1"
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=cores)
    # yosys-abc hangs under a dumb or missing terminal type
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"

    log = folder / "flow.log"
    with log.open("w") as stream:
        made = subprocess.run(["make", "-f", str(pathlib.Path(flow_home, "Makefile")),
                               f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={work}",
                               f"NUM_CORES={cores}"],
                              cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if made.returncode != 0:
        raise LogicError(f"the flow stopped with code {made.returncode}, see {log}")
    return flow_figures(work)


# ----------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------

def main(argv):
    if len(argv) != 1 or argv[0] not in ("tb", "flow"):
        print("usage: python3 -m guessrace.logic tb|flow", file=sys.stderr)
        return 2
    try:
        if argv[0] == "tb":
            folder = run_folder("tb")
            figures = testbench_figures(simulate(MAIN_BENCH, folder), simulate(RESET_BENCH, folder))
        else:
            figures = run_flow(run_folder("flow"))
    except LogicError as error:
        print(f"logic {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
