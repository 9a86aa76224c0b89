import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "reports.py")
reports = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reports)

FINISH = """
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 5.01
max slew violation count 0
max fanout violation count 0
max cap violation count 0
"""

ROUTE_LOG = """
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <cells/>
 <items>
 </items>
</report-database>
"""

SDC = """current_design sequencer
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

CORNERS = """corner slow setup_slack_ns 5.0062 hold_slack_ns 0.8266
corner fast setup_slack_ns 6.4999 hold_slack_ns 0.0966
"""


@pytest.fixture
def run(tmp_path):
    folders = {name: tmp_path / name / "sky130hd" / "sequencer" / "base" for name in ("reports", "logs", "results")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    files = {
        "reports/6_finish.rpt": FINISH,
        "reports/5_route_drc.rpt": "",
        "reports/6_drc.lyrdb": DRC,
        "reports/6_drc_count.rpt": "0\n",
        "reports/6_finish_corners.rpt": CORNERS,
        "logs/5_2_route.log": ROUTE_LOG,
        "results/6_final.sdc": SDC,
    }
    for name, text in files.items():
        kind, file = name.split("/")
        (folders[kind] / file).write_text(text)
    return folders


def figures(run, capsys):
    reports.main(["reports.py", str(run["reports"]), str(run["results"])])
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def test_clean_run(run, capsys):
    result = figures(run, capsys)
    assert result["violations"] == "0"
    assert float(result["setup_slack_ns"]) == pytest.approx(5.0062)
    assert float(result["hold_slack_ns"]) == pytest.approx(0.0966)
    assert float(result["derate_pct"]) == pytest.approx(5.0)


def test_violations_add_up(run, capsys):
    (run["reports"] / "5_route_drc.rpt").write_text("violation type: Short\n  srcs: a b\n")
    log = run["logs"] / "5_2_route.log"
    log.write_text(ROUTE_LOG.replace("Number of violations = 0", "Number of violations = 1")
                   .replace("Found 0 pin", "Found 2 pin"))
    assert figures(run, capsys)["violations"] == "3"


def test_drc_items_are_counted(run, capsys):
    item = "  <item><category>m1.2</category><values><value>box: (0,0;1,1)</value></values></item>\n"
    (run["reports"] / "6_drc.lyrdb").write_text(DRC.replace(" </items>", item * 2 + " </items>"))
    (run["reports"] / "6_drc_count.rpt").write_text("2\n")
    assert figures(run, capsys)["drc_violations"] == "2"


def test_smaller_derate_is_reported(run, capsys):
    (run["results"] / "6_final.sdc").write_text(SDC.replace("1.0500", "1.0200"))
    assert float(figures(run, capsys)["derate_pct"]) == pytest.approx(2.0)


@pytest.mark.parametrize("kind, file, text", [
    ("reports", "6_finish_corners.rpt", CORNERS + "corner fast setup_slack_ns x hold_slack_ns 1\n"),
    ("reports", "6_finish_corners.rpt", CORNERS.splitlines()[0] + "\n"),
    ("reports", "6_finish_corners.rpt", CORNERS.replace("0.0966", "1000000000000000019884624838656.0000")),
    ("reports", "6_finish.rpt", FINISH.replace("max cap violation count 0", "max cap violation count")),
    ("reports", "6_finish.rpt", FINISH.replace("worst slack max 5.01", "worst slack max 4.00")),
    ("reports", "6_drc.lyrdb", DRC[:80]),
    ("reports", "6_drc_count.rpt", "3\n"),
    ("reports", "5_route_drc.rpt", "violation type: Short\n"),
    ("logs", "5_2_route.log", ""),
    ("results", "6_final.sdc", SDC.replace("set_timing_derate -late 1.0500\n", "")),
    ("results", "6_final.sdc", SDC + "set_timing_derate -late -cell_delay 1.05\n"),
])
def test_unreadable_report_fails(run, kind, file, text):
    (run[kind] / file).write_text(text)
    with pytest.raises(reports.ReportError):
        reports.main(["reports.py", str(run["reports"]), str(run["results"])])


@pytest.mark.parametrize("kind, file", [
    ("reports", "6_finish.rpt"), ("reports", "5_route_drc.rpt"), ("reports", "6_drc.lyrdb"),
    ("reports", "6_finish_corners.rpt"), ("logs", "5_2_route.log"), ("results", "6_final.sdc"),
])
def test_missing_report_fails(run, kind, file):
    (run[kind] / file).unlink()
    with pytest.raises(reports.ReportError):
        reports.main(["reports.py", str(run["reports"]), str(run["results"])])
