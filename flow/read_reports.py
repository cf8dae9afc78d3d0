import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
SUMMARY = re.compile(r"^(antenna nets|drc markers): (\d+)$")
DRC_START = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\t(srcs: .*|bbox = .*)$")


class ReportError(ValueError):
    pass


# TIMING
def slacks(text):
    found = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if match is None:
            raise ReportError(f"unread slack line: {line!r}")
        value, negative = float(match.group(1)), match.group(1).startswith("-")
        if (match.group(2) == "VIOLATED") != negative:
            raise ReportError(f"slack and status disagree: {line!r}")

        # A slack printed as -0.0000 would read as zero, which passes: fail it instead.
        if negative and value == 0:
            raise ReportError(f"violated by less than the printed digits: {line!r}")
        found.append(value)
    if not found:
        raise ReportError("no slack in the report")
    return found


def worst_slack(reports):
    if not reports:
        raise ReportError("no timing reports")
    return min(min(slacks(text)) for text in reports.values())


# VIOLATIONS
def drc_count(text):
    count = 0
    for line in text.splitlines():
        if DRC_START.match(line):
            count += 1
        elif not DRC_DETAIL.match(line) or count == 0:
            raise ReportError(f"unread line in the DRC report: {line!r}")
    return count


def check_summary(text):
    values = {}
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match is None or match.group(1) in values:
            raise ReportError(f"unread line in the check summary: {line!r}")
        values[match.group(1)] = int(match.group(2))
    if set(values) != {"antenna nets", "drc markers"}:
        raise ReportError("the check summary lacks a count")
    return values


def violations(drc_text, summary_text):
    summary = check_summary(summary_text)
    drc = drc_count(drc_text)
    if drc != summary["drc markers"]:
        raise ReportError(f"{drc} DRC entries against {summary['drc markers']} markers")
    return drc + summary["antenna nets"]


# FINAL BLOCK
def main(folder):
    folder = Path(folder)
    timing = {}
    for corner in CORNERS:
        for check in CHECKS:
            name = f"6_final_{corner}_{check}.rpt"
            timing[name] = (folder / name).read_text()
    worst = worst_slack(timing)
    count = violations((folder / "6_final_drc.rpt").read_text(),
                       (folder / "6_final_checks.rpt").read_text())

    for name, text in timing.items():
        print(f"{name}: worst slack {min(slacks(text)):.4f} ns")
    print(f"worst_slack_ns = {worst:.4f}")
    print(f"violations = {count}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: read_reports.py REPORTS_FOLDER")
    try:
        main(sys.argv[1])
    except (OSError, ReportError) as error:
        sys.exit(f"flow reports: {error}")
