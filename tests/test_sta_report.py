# SPDX-License-Identifier: Apache-2.0
"""The OpenSTA report's one writer, flow/sta_report.tcl, under OpenSTA (sta): flow/final_report.tcl itself in a
session that stands in for the stock flow's final report step (the flow's slow and fast libraries as its corners,
the constraints bench's small netlist tests/cases/constraints/idryx_rx_small.v, flow/constraint.sdc, the procs
found through IDRYX_STA_REPORT_TCL as the flow's make gives it), read by benches/flow.py's reader; its units
and clocks the same as the constraints bench's report of the same netlist; without the procs no report; a
command that fails writes no section; the ksel path's hold sections with a known answer on the small netlist,
1.5 ns larger with the hold multiplier counted in the word clock's cycles (no -end), and no section when an end
of the path matches no cell."""
import os
import shutil
import subprocess

import pytest

from benches import constraints, flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "tests", "cases", "constraints", "idryx_rx_small.v")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
PROCS = os.path.join(ROOT, "flow", "sta_report.tcl")

# What the stock flow's final report step has done when it sources POST_FINAL_REPORT_TCL, on a netlist:
# its corners and libraries (the stock flow's read_liberty.tcl), the design linked, its SDC read.
SESSION = """define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_verilog $::env(IDRYX_TEST_NETLIST)
link_design idryx_rx
read_sdc $::env(IDRYX_TEST_SDC)
source $::env(POST_FINAL_REPORT_TCL)
"""


def the_flow_s_vars(tmp_path):
    text = constraints.flow_make(str(tmp_path / "orfs"), ["--no-print-directory", "-s"] + [
        f"print-{n}" for n in constraints.FLOW_VARS], str(tmp_path / "flow_vars.log"))
    return constraints.flow_vars(text)


def final_report(tmp_path, procs=True, sdc=SDC):
    """flow/final_report.tcl in the session above, with the constraints `sdc`: (sta's exit code, the reports
    folder)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    fvars = the_flow_s_vars(tmp_path)
    assert os.path.samefile(fvars["IDRYX_STA_REPORT_TCL"], PROCS)
    reports = tmp_path / "reports"
    reports.mkdir()
    script = tmp_path / "session.tcl"
    script.write_text(SESSION)
    env = dict(os.environ, CORNERS=fvars["CORNERS"], SLOW_LIB_FILES=fvars["SLOW_LIB_FILES"],
               FAST_LIB_FILES=fvars["FAST_LIB_FILES"], REPORTS_DIR=str(reports), IDRYX_TEST_NETLIST=NETLIST,
               IDRYX_TEST_SDC=str(sdc), POST_FINAL_REPORT_TCL=os.path.join(ROOT, "flow", "final_report.tcl"))
    if procs:
        env["IDRYX_STA_REPORT_TCL"] = fvars["IDRYX_STA_REPORT_TCL"]
    else:
        env.pop("IDRYX_STA_REPORT_TCL", None)
    with open(tmp_path / "sta.log", "w") as log:
        rc = subprocess.call(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], cwd=tmp_path,
                             env=env, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return rc, reports


def test_the_final_report_on_a_small_netlist_is_read(tmp_path):
    rc, reports = final_report(tmp_path)
    assert rc == 0
    text = (reports / "idryx_timing.rpt").read_text()
    figs = flow.timing_figures(text)
    assert figs["word_clock_period_ns"] == pytest.approx(2.0)
    assert figs["capture_clock_period_ns"] == pytest.approx(0.5)
    # each corner's own tables: the slow libraries leave less setup slack, the fast ones less hold slack
    assert figs["setup_slack_slow_ns"] < figs["setup_slack_fast_ns"]
    assert figs["hold_slack_fast_ns"] < figs["hold_slack_slow_ns"]
    for key in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        assert 0.0 < figs[key] < 2.0
    assert flow.derate_pct((reports / "idryx_final.sdc").read_text()) == pytest.approx(5.0)
    # the sections the two reports share are one writer's: the constraints bench's report of the same netlist
    out = tmp_path / "run"
    results = out / "orfs" / "results" / "asap7" / "idryx_rx" / "base"
    results.mkdir(parents=True)
    shutil.copy(NETLIST, results / "1_2_yosys.v")
    constraints.run(str(out), synthesise=False)
    theirs = flow.sections((out / "constraints.rpt").read_text(), ended=True)
    ours = flow.sections(text)
    for name in flow.STA_SECTIONS:
        assert ours[name] == theirs[name] and any(line.strip() for line in ours[name])


# The ksel path of the small netlist (u_cal.ksel[0] on clk_word straight into u_cap.kbit_q[0] on clk_cap, ideal
# clocks): its hold slack is the select register's clock-to-output less the capture register's hold time and
# the 10 ps of uncertainty, in this session 38.7888 ps at the slow corner and 10.2289 ps at the fast one.
KSEL_HOLD_NS = {"slow": 0.0387888, "fast": 0.0102289}


def test_the_ksel_hold_is_checked_against_the_capture_edge_at_its_launch(tmp_path):
    """The ksel path's hold figures, each corner's own, against the capture edge at the word clock's launch
    edge; with the hold multiplier of the constraints without -end (counted in the word clock's 2 ns
    cycles), the check sits 1.5 ns earlier, and both figures are 1.5 ns larger."""
    rc, reports = final_report(tmp_path / "end")
    assert rc == 0
    figs = flow.timing_figures((reports / "idryx_timing.rpt").read_text())
    for corner, want in KSEL_HOLD_NS.items():
        assert figs[f"ksel_hold_slack_{corner}_ns"] == pytest.approx(want, abs=1e-6), corner
    text = open(SDC).read()
    line = "set_multicycle_path -hold -end 1 -from [idryx_objects cells {u_cal.ksel*}]"
    assert text.count(line) == 1
    start = tmp_path / "start.sdc"
    start.write_text(text.replace(line, line.replace("-hold -end 1", "-hold 1")))
    rc, reports = final_report(tmp_path / "start", sdc=start)
    assert rc == 0
    old = flow.timing_figures((reports / "idryx_timing.rpt").read_text())
    for corner, want in KSEL_HOLD_NS.items():
        assert old[f"ksel_hold_slack_{corner}_ns"] == pytest.approx(want + 1.5, abs=1e-6), corner


@pytest.mark.parametrize("name, gone", [("u_cal.ksel[0]", "u_cal.ksel*"), ("u_cap.kbit_q[0]", "u_cap.kbit_q*")])
def test_the_ksel_hold_section_needs_both_ends_of_the_path(tmp_path, name, gone):
    """On a copy of the small netlist with one end of the ksel path renamed, the section's pattern for it
    matches no cell: the proc raises, and no section is written."""
    fvars = the_flow_s_vars(tmp_path)
    text = open(NETLIST).read()
    assert text.count("\\" + name) == 1
    netlist = tmp_path / "renamed.v"
    netlist.write_text(text.replace("\\" + name, "\\" + name.replace(".k", ".other_k")))
    report = tmp_path / "r.rpt"
    script = tmp_path / "s.tcl"
    script.write_text(f"""define_corners slow
foreach lib {{{fvars["SLOW_LIB_FILES"]}}} {{ read_liberty -corner slow $lib }}
read_verilog {{{netlist}}}
link_design idryx_rx
source {{{PROCS}}}
set out [open {{{report}}} w]
if {{![catch {{idryx_sta_ksel_hold $out slow}} err]}} {{
  puts "no error"
  exit 1
}}
puts "raised: $err"
close $out
""")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0
    assert f"raised: idryx_sta_ksel_hold: no cell matches {gone}" in run.stdout, run.stdout
    assert report.read_text() == ""


def test_the_final_report_without_its_procs_fails(tmp_path):
    rc, reports = final_report(tmp_path, procs=False)
    assert rc != 0
    assert not (reports / "idryx_timing.rpt").exists()
    assert "IDRYX_STA_REPORT_TCL" in (tmp_path / "sta.log").read_text()


def test_a_command_that_fails_writes_no_section(tmp_path):
    report = tmp_path / "r.rpt"
    script = tmp_path / "s.tcl"
    script.write_text(f"""source {{{PROCS}}}
set out [open {{{report}}} w]
puts $out "# a test"
if {{![catch {{idryx_sta_section $out broken no_such_command -x}} err]}} {{
  puts "no error"
  exit 1
}}
puts "raised: $err"
idryx_sta_units_clocks $out
close $out
""")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0
    # the error is raised, and the output after it is not swallowed by a redirect left open
    assert 'raised: invalid command name "no_such_command"' in run.stdout
    sec = flow.sections(report.read_text())
    assert list(sec) == ["units", "clocks"]
    assert sec["units"][0].split() == ["time", "1s"]                    # no library read: OpenSTA's own units
