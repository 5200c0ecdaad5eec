import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import flow  # noqa: E402

ROUTE = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

SDC = """create_clock -name clk -period 4.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def path(edge, arrival, kind):
    return f"""Startpoint: cycle[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: sar[3]$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}

      Delay        Time   Description
-----------------------------------------------------------------
   {edge:.6f}    {edge:.6f}   clock clk (rise edge)
   0.150000    {edge + 0.15:.6f}   clock network delay (propagated)
   {arrival - edge - 0.15:.6f}    {arrival:.6f} ^ sar[3]$_DFF_PN1_/D (sg13g2_dfrbp_1)
               {arrival:.6f}   data arrival time

   4.000000    4.000000   clock clk (rise edge)
               3.800000   data required time
-----------------------------------------------------------------
               3.800000   data required time
              -{arrival:.6f}   data arrival time
-----------------------------------------------------------------
               {3.8 - arrival:.6f}   slack (MET)
"""


def report(setup, hold, late=1.05, early=0.95, edge=0.0):
    return "\n".join([
        "section corner x",
        "section slack",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "section derated max", path(edge, edge + 0.4 * late, "max"),
        "section derated min", path(edge, edge + 0.2 * early, "min"),
        "section plain max", path(edge, edge + 0.4, "max"),
        "section plain min", path(edge, edge + 0.2, "min"),
        "section end", ""])


def make_folder(root, slow, fast, route=ROUTE, sdc=SDC):
    log = root / flow.ROUTE_LOG
    log.parent.mkdir(parents=True)
    log.write_text(route)
    (root / "report").mkdir()
    for corner, text in (("slow", slow), ("fast", fast)):
        (root / "report" / f"{corner}.rpt").write_text(text)
        (root / "report" / f"{corner}.rpt.sdc").write_text(sdc)
    return str(root)


def test_known_figures(tmp_path):
    folder = make_folder(tmp_path, report(0.25, 0.31), report(1.5, 0.07, edge=2.0))
    result = flow.figures(folder)
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(0.25)
    assert result["hold_slack_ns"] == pytest.approx(0.07)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.5)
    assert result["derate_pct"] == pytest.approx(5.0)


def test_worst_in_both_orders(tmp_path):
    folder = make_folder(tmp_path, report(1.5, 0.07), report(-0.25, 0.31))
    result = flow.figures(folder)
    assert result["setup_slack_ns"] == pytest.approx(-0.25)
    assert result["hold_slack_ns"] == pytest.approx(0.07)


def test_last_routing_pass_and_antennas_count(tmp_path):
    route = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.").replace(
        "Found 0 net violations", "Found 2 net violations")
    folder = make_folder(tmp_path, report(1, 1), report(1, 1), route=route)
    assert flow.figures(folder)["route_violations"] == 5


def test_least_derate_is_taken(tmp_path):
    sdc = SDC + "set_timing_derate -late -cell_delay 1.1000\n"
    folder = make_folder(tmp_path, report(1, 1), report(1, 1), sdc=sdc.replace("0.9500", "0.9000"))
    with pytest.raises(flow.ReportError, match="early derate"):
        flow.figures(folder)
    folder = make_folder(tmp_path / "b", report(1, 1, early=0.9), report(1, 1, early=0.9),
                         sdc=sdc.replace("0.9500", "0.9000"))
    assert flow.figures(folder)["derate_pct"] == pytest.approx(5.0)


def test_derate_not_in_the_paths_fails(tmp_path):
    folder = make_folder(tmp_path, report(1, 1), report(1, 1, late=1.0))
    with pytest.raises(flow.ReportError, match="late derate"):
        flow.figures(folder)


def test_missing_report_fails(tmp_path):
    folder = make_folder(tmp_path, report(1, 1), report(1, 1))
    os.remove(os.path.join(folder, "report", "fast.rpt"))
    with pytest.raises(flow.ReportError, match="fast.rpt"):
        flow.figures(folder)


def test_missing_section_fails(tmp_path):
    text = report(1, 1)
    cut = text.index("section plain min")
    folder = make_folder(tmp_path, report(1, 1), text[:cut] + "section end\n")
    with pytest.raises(flow.ReportError, match="plain min"):
        flow.figures(folder)


def test_garbled_slack_line_fails(tmp_path):
    folder = make_folder(tmp_path, report(1, 1).replace("worst slack min 1", "worst slack min 1.2.3"), report(1, 1))
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.figures(folder)


def test_unknown_line_fails(tmp_path):
    folder = make_folder(tmp_path, report(1, 1).replace("worst slack min 1", "worst slack min 1\nno paths"),
                         report(1, 1))
    with pytest.raises(flow.ReportError, match="unread line"):
        flow.figures(folder)


def test_route_log_without_count_fails(tmp_path):
    route = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line)
    folder = make_folder(tmp_path, report(1, 1), report(1, 1), route=route)
    with pytest.raises(flow.ReportError, match="detailed router"):
        flow.figures(folder)


def test_command_fails_on_a_missing_folder(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "measure", "flow.py")
    run = subprocess.run([sys.executable, script, str(tmp_path / "none")], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
