# SPDX-License-Identifier: Apache-2.0
"""benches/flow.py's readers of the flow's reports, on a run of the flow on a small test design
(tests/cases/flow/, known answers in its README) and on edited copies of it; the detailed router's
iterations on the case's route log excerpt and on logs written here (unequal counts in both orders, two runs
of the router, a missing log, garbled lines, lines that do not pair, a disagreement with the metrics)."""
import json
import os
import shutil

import pytest

from benches import flow

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case_text(name):
    with open(os.path.join(CASE, name)) as f:
        return f.read()


def test_timing_known_answers():
    figs = flow.timing_figures(case_text("idryx_timing.rpt"))
    assert figs["setup_slack_slow_ns"] == pytest.approx(-0.2733026, abs=1e-9)
    assert figs["hold_slack_slow_ns"] == pytest.approx(-0.0382310, abs=1e-9)
    assert figs["setup_slack_fast_ns"] == pytest.approx(0.1801790, abs=1e-9)
    assert figs["hold_slack_fast_ns"] == pytest.approx(-0.1158470, abs=1e-9)
    assert figs["ksel_hold_slack_slow_ns"] == pytest.approx(0.0610437, abs=1e-9)
    assert figs["ksel_hold_slack_fast_ns"] == pytest.approx(0.0339120, abs=1e-9)
    assert figs["word_clock_period_ns"] == pytest.approx(2.0)
    assert figs["capture_clock_period_ns"] == pytest.approx(0.5)


def test_time_unit_scales_the_figures():
    text = case_text("idryx_timing.rpt").replace(" time 1ps", " time 1ns")
    figs = flow.timing_figures(text)
    assert figs["setup_slack_slow_ns"] == pytest.approx(-273.3026)
    assert figs["capture_clock_period_ns"] == pytest.approx(500.0)


def test_the_worst_group_is_taken_in_either_order():
    table = ["Group  Slack", "-----", "a  12.5", "b  -3.25", "c  40"]
    assert min(flow.group_slacks(table).values()) == -3.25
    table = ["Group  Slack", "-----", "b  -3.25", "a  12.5", "c  40"]
    assert min(flow.group_slacks(table).values()) == -3.25


def test_corners_and_checks_are_not_swapped():
    # the slow corner's setup table holds the case's most negative setup slack, the fast corner's the positive
    text = case_text("idryx_timing.rpt")
    sec = flow.sections(text)
    assert min(flow.group_slacks(sec["setup slow"]).values()) == pytest.approx(-273.3026)
    assert min(flow.group_slacks(sec["setup fast"]).values()) == pytest.approx(180.1790)
    assert min(flow.group_slacks(sec["hold fast"]).values()) == pytest.approx(-115.8470)


def test_the_ksel_hold_is_its_own_section_at_each_corner():
    # the ksel path's figures come from its own sections, each corner's own: not from the hold tables' clk_cap
    # group (45.6149 and 29.4983 ps) and not swapped between the corners
    text = case_text("idryx_timing.rpt")
    sec = flow.sections(text)
    assert flow.group_slacks(sec["hold slow"])["clk_cap"] == pytest.approx(45.6149)
    swapped = (text.replace("61.0437", "@slow@").replace("33.9120", "61.0437").replace("@slow@", "33.9120"))
    figs = flow.timing_figures(swapped)
    assert figs["ksel_hold_slack_slow_ns"] == pytest.approx(0.0339120, abs=1e-9)
    assert figs["ksel_hold_slack_fast_ns"] == pytest.approx(0.0610437, abs=1e-9)
    negative = flow.timing_figures(text.replace("clk_cap                                33.9120",
                                                "clk_cap                                -3.9120"))
    assert negative["ksel_hold_slack_fast_ns"] == pytest.approx(-0.0039120, abs=1e-9)


@pytest.mark.parametrize("old,new", [
    ("== ksel hold slow", "== ksel hold typ"),                                            # a corner's section gone
    ("== ksel hold fast", "== ksel setup fast"),
    ("clk_cap                                61.0437", "clk_cap                                61.04x7"),
    ("clk_cap                                61.0437", "clk_word                               61.0437"),  # a group
    ("clk_cap                                33.9120", "clk_cap 33.9120\nclk_word 12.0"),  # a second group
    ("clk_cap                                33.9120", "No paths found."),
    ("clk_cap                                33.9120", ""),                                # an empty table
])
def test_a_missing_or_garbled_ksel_hold_section_fails(old, new):
    text = case_text("idryx_timing.rpt")
    assert text.count(old) == 1
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text.replace(old, new))


@pytest.mark.parametrize("cut", ["== hold fast", "== units", "== clocks"])
def test_a_missing_section_fails(cut):
    text = case_text("idryx_timing.rpt").replace(cut, "== something else")
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text)


@pytest.mark.parametrize("old,new", [
    ("# Written by the project", "Written by the project"),               # a line before the sections
    ("== units", "== hold fast"),                                          # a section twice
])
def test_a_garbled_report_fails(old, new):
    text = case_text("idryx_timing.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text.replace(old, new))


def test_a_garbled_slack_fails():
    text = case_text("idryx_timing.rpt").replace("-273.3026", "-273.3x26")
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text)


def test_a_missing_clock_fails():
    text = case_text("idryx_timing.rpt").replace("clk_word               2000.00", "clk_other              2000.00")
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text)


def test_derate_known_answer():
    assert flow.derate_pct(case_text("idryx_final.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("sdc,pct", [
    ("set_timing_derate -late 1.05\n", 0.0),                                        # no early derate
    ("set_timing_derate -early 0.95\n", 0.0),                                       # no late derate
    ("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n", 3.0),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.08\n", 5.0),
    ("set_timing_derate -early 0.95 -cell_delay\nset_timing_derate -late 1.05 -cell_delay\n", 0.0),  # nets not
    ("set_timing_derate -early 0.95 -data\nset_timing_derate -late 1.05\n", 0.0),   # early clocks not
    ("", 0.0),
])
def test_derate_covers_every_path(sdc, pct):
    assert flow.derate_pct(sdc) == pytest.approx(pct)


@pytest.mark.parametrize("line", ["set_timing_derate -late 1.05 [get_cells u1]",
                                  "set_timing_derate -late -cell_check 1.05",
                                  "set_timing_derate -late 1.o5"])
def test_an_unread_derate_fails(line):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(line + "\n")


def test_route_and_size_known_answers():
    route = json.loads(case_text("5_2_route.json"))
    assert flow.route_violations(route) == 0
    route["detailedroute__route__drc_errors"] = 7
    assert flow.route_violations(route) == 7
    size = flow.size_figures(json.loads(case_text("6_report.json")))
    assert size["cells"] == 155
    assert size["cell_area_um2"] == pytest.approx(17.16066, abs=1e-4)
    assert size["die_area_um2"] == pytest.approx(62.7422)


@pytest.mark.parametrize("value", [None, "0", True])
def test_a_route_count_that_is_not_a_number_fails(value):
    route = {"detailedroute__route__drc_errors": value}
    with pytest.raises(flow.FlowError):
        flow.route_violations(route)
    with pytest.raises(flow.FlowError):
        flow.route_violations({})


def flow_folder(tmp_path):
    """The case laid out as a finished flow's WORK_HOME under tmp_path/orfs."""
    base = os.path.join("asap7", "idryx_rx", "base")
    reports = tmp_path / "orfs" / "reports" / base
    logs = tmp_path / "orfs" / "logs" / base
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in ("idryx_timing.rpt", "idryx_final.sdc"):
        shutil.copy(os.path.join(CASE, name), reports / name)
    for name in ("5_2_route.json", "6_report.json"):
        shutil.copy(os.path.join(CASE, name), logs / name)
    write_step_logs(logs)
    return reports, logs


# step logs of every stage, each with its one Elapsed line (wall, user, sys): unequal values, so that a stage
# summed from another's logs or user and sys confused shows; the route's CPU is 31.0 + 0.0 s
STEP_LOGS = {"1_1_yosys_canonicalize": (2.5, 2.0, 0.5), "1_2_yosys": (170.12, 175.76, 1.85),
             "2_1_floorplan": (33.0, 38.0, 2.0), "3_3_place_gp": (197.25, 696.5, 27.0), "4_1_cts": (98.0, 175.0, 24.0),
             "5_1_grt": (291.5, 1239.5, 54.5), "5_2_route": (3723.5, 31.0, 0.0), "5_3_fillcell": (4.0, 3.0, 1.0),
             "6_report": (60.0, 50.0, 5.0)}


def elapsed_line(wall, user, sys_):
    h, rest = divmod(wall, 3600)
    m, sec = divmod(rest, 60)
    clock = f"{int(h)}:{int(m):02d}:{sec:05.2f}" if h else f"{int(m)}:{sec:05.2f}"
    return f"Elapsed time: {clock}[h:]min:sec. CPU time: user {user:.2f} sys {sys_:.2f} (100%). Peak memory: 1KB."


def write_step_logs(logs, steps=STEP_LOGS, route_lines=None):
    """Each step's log with its Elapsed line; the route step's holds the detailed router's lines first (the
    case's excerpt unless `route_lines` is given)."""
    route = case_text("5_2_route_excerpt.log") if route_lines is None else route_lines
    for name, t in steps.items():
        body = route if name == "5_2_route" else "some output\n"
        (logs / f"{name}.log").write_text(f"{body}{elapsed_line(*t)}\nmore output\n")
    (logs / "5_2_route.tmp.log").write_text("a step still running leaves no Elapsed line\n")


def test_step_times_known_answers():
    line = "Elapsed time: 2:50.12[h:]min:sec. CPU time: user 175.76 sys 1.85 (104%). Peak memory: 455776KB."
    assert flow.step_times("x\n" + line + "\ny") == (pytest.approx(170.12), pytest.approx(177.61))
    line = "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 9000.00 sys 12.50 (443%). Peak memory: 1KB."
    assert flow.step_times(line) == (pytest.approx(3723.5), pytest.approx(9012.5))


@pytest.mark.parametrize("text", ["no timing at all",
                                  "Elapsed time: 2:5O.12[h:]min:sec. CPU time: user 1.00 sys 1.00 (1%).",
                                  "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.00 sys 1.00 (1%).\n" * 2])
def test_a_step_log_without_one_elapsed_line_fails(text):
    with pytest.raises(flow.FlowError):
        flow.step_times(text)


def test_stage_times_sum_each_stage_apart(tmp_path):
    write_step_logs(tmp_path)
    st = flow.stage_times(str(tmp_path))
    assert st["synth"] == (pytest.approx(172.62), pytest.approx(180.11))
    assert st["place"] == (pytest.approx(197.25), pytest.approx(723.5))
    assert st["route"] == (pytest.approx(3723.5), pytest.approx(31.0))
    assert st["finish"] == (pytest.approx(64.0), pytest.approx(59.0))
    assert list(st) == [name for name, _ in flow.STAGES]


def test_a_stage_with_no_log_or_a_stray_log_fails(tmp_path):
    write_step_logs(tmp_path, {k: v for k, v in STEP_LOGS.items() if not k.startswith("4_")})
    with pytest.raises(flow.FlowError):
        flow.stage_times(str(tmp_path))
    write_step_logs(tmp_path)
    (tmp_path / "7_extra.log").write_text(elapsed_line(1.0, 1.0, 0.0) + "\n")
    with pytest.raises(flow.FlowError):
        flow.stage_times(str(tmp_path))


def test_the_bench_prints_every_figure(tmp_path, capsys):
    flow_folder(tmp_path)
    assert flow.main(["--out", str(tmp_path), "--read-only"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    at = flow.ORDER.index("route_iterations") + 1
    assert list(out) == list(flow.ORDER[:at]) + ["route_violations_iter_1", "route_violations_iter_2"] + list(
        flow.ORDER[at:])
    assert (out["route_runs"], out["route_iterations"]) == ("1", "2")
    assert (out["route_violations_iter_1"], out["route_violations_iter_2"]) == ("39", "0")
    assert float(out["setup_slack_slow_ns"]) == pytest.approx(-0.2733026, rel=1e-5)
    assert float(out["ksel_hold_slack_slow_ns"]) == pytest.approx(0.0610437, rel=1e-5)
    assert float(out["ksel_hold_slack_fast_ns"]) == pytest.approx(0.0339120, rel=1e-5)
    assert float(out["derate_pct"]) == pytest.approx(5.0)
    assert out["route_violations"] == "0"
    assert float(out["route_cpu_s_per_cell"]) == pytest.approx(31.0 / 155, rel=1e-5)
    assert float(out["cpu_s_grt"]) == pytest.approx(1294.0, rel=1e-5)
    assert float(out["wall_s"]) == pytest.approx(sum(t[0] for t in STEP_LOGS.values()), rel=1e-5)


@pytest.mark.parametrize("gone", ["reports/idryx_timing.rpt", "reports/idryx_final.sdc", "logs/5_2_route.json",
                                  "logs/6_report.json", "logs/5_2_route.log"])
def test_a_missing_report_fails_the_bench(tmp_path, capsys, gone):
    reports, logs = flow_folder(tmp_path)
    folder, name = gone.split("/")
    os.remove((reports if folder == "reports" else logs) / name)
    assert flow.main(["--out", str(tmp_path), "--read-only"]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_metrics_fail_the_bench(tmp_path, capsys):
    _, logs = flow_folder(tmp_path)
    (logs / "6_report.json").write_text("{not json")
    assert flow.main(["--out", str(tmp_path), "--read-only"]) == 1
    assert capsys.readouterr().out == ""


def route_log(*runs, header="[INFO DRT-0187] Start routing data preparation.\n"):
    """A route log with the detailed router's lines: one run of detailed_route for each list of counts."""
    text = header
    for counts in runs:
        text += "[INFO DRT-0194] Start detail routing.\n"
        for k, c in enumerate(counts):
            suffix = {1: "st", 2: "nd", 3: "rd"}.get(k, "th")
            text += (f"[INFO DRT-0195] Start {k}{suffix} optimization iteration.\n"
                     f"    Completing 100% with {c + 3} violations.\n"
                     f"    elapsed time = 00:00:01, memory = 200.00 (MB).\n"
                     f"[INFO DRT-0199]   Number of violations = {c}.\n"
                     f"Total wire length = 400 um.\n")
        text += "[INFO DRT-0198] Complete detail routing.\n"
    return text


def test_route_iterations_known_answer():
    text = case_text("5_2_route_excerpt.log")
    assert flow.route_iterations(text) == ([39, 0], 1)
    assert flow.route_figures(text, 0) == {"route_runs": 1, "route_iterations": 2, "route_violations_iter_1": 39,
                                           "route_violations_iter_2": 0}


def test_the_iterations_keep_the_log_s_order_in_either_order():
    # the progress lines ("Completing 100% with c + 3 violations.") are not counts
    assert flow.route_figures(route_log([10489, 612, 7]), 7) == {
        "route_runs": 1, "route_iterations": 3, "route_violations_iter_1": 10489, "route_violations_iter_2": 612,
        "route_violations_iter_3": 7}
    assert flow.route_figures(route_log([7, 612, 10489]), 10489) == {
        "route_runs": 1, "route_iterations": 3, "route_violations_iter_1": 7, "route_violations_iter_2": 612,
        "route_violations_iter_3": 10489}


def test_the_router_s_other_flows_are_iterations_too():
    """After its optimization iterations the router names other flows in the same message ("Start 4th guides
    tiles iteration.", "Start 7th stubborn tiles iteration.", seen in a route log of the logic)."""
    text = route_log([9691, 1420, 73, 11, 8, 8, 0])
    for k, flow_name in ((4, "guides tiles"), (5, "guides tiles"), (6, "stubborn tiles")):
        text = text.replace(f"Start {k}th optimization", f"Start {k}th {flow_name}")
    assert "Start 6th stubborn tiles iteration." in text
    assert flow.route_iterations(text) == ([9691, 1420, 73, 11, 8, 8, 0], 1)


def test_a_second_run_of_the_router_continues_the_numbering():
    """The antenna repair's second detailed_route restarts the router's own count at 0th."""
    figs = flow.route_figures(route_log([39, 2], [4, 0]), 0)
    assert figs == {"route_runs": 2, "route_iterations": 4, "route_violations_iter_1": 39,
                    "route_violations_iter_2": 2, "route_violations_iter_3": 4, "route_violations_iter_4": 0}


def test_the_last_iteration_must_equal_the_metrics():
    assert flow.route_figures(route_log([5, 0]), 0)["route_violations_iter_2"] == 0
    for counts, metric in (([0, 5], 0), ([5, 0], 5), ([39, 1], 0)):          # the first, not the last, agrees
        with pytest.raises(flow.FlowError, match="the metrics"):
            flow.route_figures(route_log(counts), metric)


@pytest.mark.parametrize("old,new", [
    ("Number of violations = 39.", "Number of violations = 3O."),
    ("Number of violations = 39.", "Number of violations = -39."),
    ("Number of violations = 39.", "Number of violations = 39"),
    ("Number of violations = 39.", "Number of violations = 3,9."),
    ("Number of violations = 39.", "Number of violations =."),
    ("Start 1st optimization iteration.", "Start first optimization iteration."),
    ("Start detail routing.", "Start detail routing"),
])
def test_a_garbled_router_line_fails(old, new):
    text = case_text("5_2_route_excerpt.log")
    assert old in text
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.route_iterations(text.replace(old, new, 1))


@pytest.mark.parametrize("text,says", [
    ("no router here\n", "no iteration"),
    (route_log([39, 0]).replace("[INFO DRT-0199]   Number of violations = 0.\n", ""), "no count"),
    (route_log([39, 0]).replace("[INFO DRT-0199]   Number of violations = 39.\n", ""), "before iteration 0"),
    (route_log([39, 0]).replace("[INFO DRT-0195] Start 1st optimization iteration.\n", ""), "no iteration begun"),
    (route_log([39, 0]).replace("[INFO DRT-0194] Start detail routing.\n", ""), "before any"),
    (route_log([39, 0]).replace("Start 1st", "Start 0th"), "iteration 0 after iteration 0"),
    (route_log([39], [], [0]), "made no iteration"),
    (route_log([39], []), "made no iteration"),
])
def test_router_lines_that_do_not_pair_fail(text, says):
    with pytest.raises(flow.FlowError, match=says):
        flow.route_iterations(text)


def test_a_route_log_without_the_router_s_lines_fails_the_bench(tmp_path, capsys):
    _, logs = flow_folder(tmp_path)
    write_step_logs(logs, route_lines="the step ran, and its log holds no line of the detailed router\n")
    assert flow.main(["--out", str(tmp_path), "--read-only"]) == 1
    assert capsys.readouterr().out == ""


def test_a_garbled_route_count_or_a_disagreement_fails_the_bench(tmp_path, capsys):
    _, logs = flow_folder(tmp_path)
    excerpt = case_text("5_2_route_excerpt.log")
    for lines in (excerpt.replace("violations = 0.", "violations = O."),        # garbled
                  excerpt.replace("violations = 0.", "violations = 3.")):       # 3 after the last, the metrics 0
        write_step_logs(logs, route_lines=lines)
        assert flow.main(["--out", str(tmp_path), "--read-only"]) == 1
        assert capsys.readouterr().out == ""
    write_step_logs(logs)
    assert flow.main(["--out", str(tmp_path), "--read-only"]) == 0
