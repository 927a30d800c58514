# SPDX-License-Identifier: Apache-2.0
"""The logic's control modules, its closed loop and its bench's checks (RTL in Icarus through cocotb).

Each module's cocotb tests run through model/cocotb_run.py and must report no failure (a build
error, a missing results file or no test run raises). A small closed loop trains idryx_rx from reset around
the model's lane (long channel, typical corner's block data). The bench's own measurements (its checks of
the closed loop and of the unreachable case, the unreachable offset, the bus codings) have known answers
here, and a missing or garbled input fails them.
"""
import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import cocotb_run  # noqa: E402
from model import cosim  # noqa: E402

# benches/logic_bench.py, the command bench `logic`, run as a script: load it by path
_spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic_bench.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)



@pytest.mark.parametrize("top, src, module", [
    ("idryx_offset_cal", "rtl/idryx_offset_cal.sv", "benches.logic.test_offset_cal"),
    ("idryx_train", "rtl/idryx_train.sv", "benches.logic.test_train"),
    ("idryx_regs", "rtl/idryx_regs.sv", "benches.logic.test_regs"),
])
def test_module_cocotb(top, src, module, tmp_path):
    build = os.path.join(tmp_path, top)
    tests, failed = cocotb_run.run(top, [os.path.join(ROOT, src)], module, build)
    assert tests >= 5 and failed == 0, f"{failed} of {tests} cocotb tests of {top} failed (see {build})"


def test_calibration_at_its_longest_window_on_the_top(tmp_path):
    srcs = cocotb_run.rtl_files()
    build = os.path.join(tmp_path, "idryx_rx_timeout")
    tests, failed = cocotb_run.run("idryx_rx", srcs, "benches.logic.test_cal_timeout", build)
    assert tests == 1 and failed == 0, f"the calibration time-out test failed (see {build})"


def test_calibration_on_the_top_against_its_python_procedure(tmp_path):
    srcs = cocotb_run.rtl_files()
    build = os.path.join(tmp_path, "idryx_rx_cal")
    tests, failed = cocotb_run.run("idryx_rx", srcs, "benches.logic.test_cal_top", build)
    assert tests == 3 and failed == 0, f"{failed} of {tests} calibration tests on the top failed ({build})"


def test_runner_fails_on_a_missing_source(tmp_path):
    with pytest.raises(FileNotFoundError):
        cocotb_run.run("idryx_regs", [os.path.join(ROOT, "rtl", "no_such_module.sv")], "benches.logic.test_regs",
                       os.path.join(tmp_path, "missing"))


RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="m" errors="{errors}" failures="{failures}" skipped="0" tests="3">
</testsuite></testsuites>
"""


class StoppedRunner:
    """A stand-in for cocotb's Icarus runner whose simulator exits non-zero (as a $fatal in the RTL makes it):
    its test step writes `xml` (None: no results file) and raises as cocotb's runner does."""

    def __init__(self, xml):
        self.xml = xml

    def build(self, **kw):
        pass

    def test(self, results_xml, **kw):
        if self.xml is not None:
            with open(results_xml, "w") as fh:
                fh.write(self.xml)
        raise RuntimeError("Command failed with return code: 1")


@pytest.mark.parametrize("xml, counts", [
    (RESULTS.format(errors=0, failures=3), (3, 3)),        # the stopped test and the two not run
    (RESULTS.format(errors=1, failures=0), (3, 1)),
    (RESULTS.format(errors=0, failures=0), None),          # a failed simulator with every test passed
    (None, None),                                          # no results file
])
def test_a_simulator_that_fails_counts_failures_or_raises(tmp_path, monkeypatch, xml, counts):
    import cocotb_tools.runner

    monkeypatch.setattr(cocotb_tools.runner, "get_runner", lambda name: StoppedRunner(xml))
    src = os.path.join(ROOT, "rtl", "idryx_regs.sv")
    if counts is None:
        with pytest.raises(RuntimeError, match="the simulator failed"):
            cocotb_run.run("idryx_regs", [src], "benches.logic.test_regs", str(tmp_path))
    else:
        assert cocotb_run.run("idryx_regs", [src], "benches.logic.test_regs", str(tmp_path)) == counts


def test_every_suite_file_is_there_and_a_missing_one_fails(tmp_path):
    files = bench.suite_files()
    assert any(f.endswith(os.path.join("benches", "logic", "test_datapath.py")) for f in files)
    assert len(bench.SUITES) == 6 and all(os.path.isfile(f) for f in files)
    # the datapath's module missing (a root without it), and a control suite's source missing
    with pytest.raises(FileNotFoundError, match="test_datapath"):
        bench.suite_files(root=str(tmp_path))
    gone = (("idryx_regs", ["rtl/no_such_regs.sv"], "benches.logic.test_regs"),)
    with pytest.raises(FileNotFoundError, match="no_such_regs"):
        bench.suite_files(gone)
    with pytest.raises(FileNotFoundError):
        bench.run_control_tests(str(tmp_path), suites=bench.SUITES + (("x", None, "benches.logic.no_such"),))


def test_reset_test_passes_through_every_step_in_icarus_and_verilator(tmp_path):
    # the product: no unknown output, every step, both passes to train_done, and every Verilator seed's
    # outputs equal to Icarus's in every capture cycle
    res = bench.run_reset_test(os.path.join(tmp_path, "reset"))
    assert res["bad"] == []
    assert res["unknown"] == 0 and res["differences"] == 0
    assert res["steps_visited"] == bench.RESET_STEPS == 9 and res["passes_done"] == 2
    assert res["seeds"] == len(bench.VERILATOR_SEEDS) >= 4
    assert all(f is None for f in res["first_difference"].values())
    ic = res["figures"]["icarus"]
    assert ic["reset_test_sequence_1"] == "0 1 0 2 3 8 3 5 6 7"
    assert ic["reset_test_sequence_2"] == "0 2 8 5 6 4 5 6 7"
    assert ic["reset_test_injected_errors"] == "1"


def test_reset_host_header_from_the_register_map(tmp_path):
    # known answers: CTRL with trim_override (bit 6) over its reset fields (ctle_long 1, span 3, leak 1), the
    # forced span 2 (span_force bit 3, span bits 2:1), the restart pulse, PHASE_WIN's write {0x0A, 32} first
    text = open(bench.reset_host_header(os.path.join(tmp_path, "h.svh"))).read()
    assert text.startswith("// Generated by benches/logic_bench.py")
    assert "localparam logic [7:0] A_CTRL = 8'h00;" in text
    assert "localparam logic [7:0] A_STATUS = 8'h10;" in text
    assert "localparam logic [7:0] A_TRIM0 = 8'h40;" in text
    assert "localparam logic [15:0] W_CTRL_SEARCH = 16'h0147;" in text
    assert "localparam logic [15:0] W_CTRL_FORCED = 16'h014D;" in text
    assert "localparam logic [15:0] W_RESTART = 16'h0001;" in text
    n = len(bench.RESET_SETTINGS)
    assert f"localparam int N_SETTINGS = {n};" in text
    assert text.rstrip().endswith("24'h0A0020};")          # write 0 in the lowest 24 bits
    assert "24'h0D08FC" in text                            # SCAN_WIN: hi +8, lo -4


def _trace(tmp_path, name, lines):
    path = os.path.join(tmp_path, name)
    with open(path, "w") as fh:
        fh.write("".join(ln + "\n" for ln in lines))
    return path


def test_trace_reading_and_differences(tmp_path):
    z = "0" * bench.TRACE_HEX
    assert bench.TRACE_HEX == 52
    a = bench.read_trace(_trace(tmp_path, "a", [z, z, z]))
    assert bench.trace_differences(a, list(a)) == (0, None)
    # one digit differs in line 1: its bits only (digit 0 = bits 0..3); an x counts all four of its bits
    b = [z, z[:-1] + "5", z]
    assert bench.trace_differences(a, b) == (0x5, 1)
    c = [z, z, "x" + z[1:]]
    mask, first = bench.trace_differences(a, c)
    assert first == 2 and mask == 0x7 << 204            # the top digit holds bits 204..206 of 207
    # a shorter trace: every bit different from its end on
    assert bench.trace_differences(a, a[:2]) == ((1 << 207) - 1, 2)
    # missing, empty, short or garbled traces fail
    for name, lines in (("empty", []), ("short", [z[1:]]), ("garbled", [z[:-1] + "g"])):
        with pytest.raises(RuntimeError):
            bench.read_trace(_trace(tmp_path, name, lines))
    with pytest.raises(RuntimeError):
        bench.read_trace(os.path.join(tmp_path, "none"))


def _good_reset_figures():
    from model import regmap

    fig = {"output_bits": "207", "unknown_outputs_after_reset": "0", "reset_test_steps": "9",
           "reset_test_steps_visited": "9", "reset_test_injected_errors": "1"}
    for p, span in ((1, bench.RESET_SPAN_PICK), (2, bench.RESET_FORCED_SPAN)):
        fig[f"reset_test_sequence_{p}"] = " ".join(map(str, bench.RESET_SEQUENCES[p - 1]))
        fig.update({f"reset_test_done_{p}": "1", f"reset_test_fail_{p}": "0", f"reset_test_cause_{p}": "0",
                    f"reset_test_err_{p}": "0", f"reset_test_lost_{p}": "0", f"reset_test_bits_{p}": "2144",
                    f"reset_test_trims_kept_{p}": "28"})
        fig[f"reset_test_status_{p}"] = str(regmap.word("STATUS", step=7, done=1, prbs_lock=1, span_used=span))
    return fig


def test_reset_run_checks():
    good = _good_reset_figures()
    assert good["reset_test_status_1"] == "791"             # 0x317: step 7, done, lock, span 1 (the run's)
    assert bench.reset_run_checks(good, "x") == []
    cases = {"unknown_outputs_after_reset": "3", "reset_test_steps_visited": "8",
             "reset_test_sequence_1": "0 1 0 2 3 8 5 6 7", "reset_test_sequence_2": "0 2 8 5 6 7",
             "reset_test_done_2": "0", "reset_test_fail_1": "1", "reset_test_cause_2": "9", "reset_test_err_1": "2",
             "reset_test_lost_2": "1", "reset_test_bits_1": "1024", "reset_test_trims_kept_1": "27",
             "reset_test_injected_errors": "2", "reset_test_status_2": "791", "reset_test_err_2": "x",
             "output_bits": "200"}
    for name, value in cases.items():
        fig = dict(good, **{name: value})
        assert bench.reset_run_checks(fig, "x"), f"{name} = {value} passed"
    for name in good:
        fig = {k: v for k, v in good.items() if k != name}
        assert bench.reset_run_checks(fig, "x"), f"{name} missing passed"


def test_small_closed_loop_trains_and_checks(tmp_path):
    """From reset to train_done within the specification's 100 000 symbols, then 400 words error-free."""
    figures = bench.load_blocks()
    off, curve = bench.lane_inputs(figures)
    res = cosim.run_closed_loop(bench.BLOCKS, figures, bench.corner_params_tt(), "long", off, curve, 7,
                                max_words=6250 + 400, out_json=os.path.join(tmp_path, "small.json"),
                                build_dir=os.path.join(tmp_path, "cosim"), words_after_done=400)
    assert res["done"] == 1 and res["fail"] == 0, res
    assert res["training_symbols"] is not None and res["training_symbols"] <= 100000
    # the sequencer's own count agrees with the driver's (words from its reset, one or two words apart)
    assert abs(16 * res["words"] - res["training_symbols"]) <= 64, (res["words"], res["training_symbols"])
    assert res["bit_errors"] == 0 and res["bits_checked"] >= 32 * 390 and res["lost_words"] == 0
    assert res["driver_delay"] == bench.DRIVER_DELAY and res["driver_bit_errors"] == 0
    # idle, cal, phase, span, scan (step 8), span again (and a calibration there when it keeps a span other
    # than the reset span 3), lock, check with the reset taps, then done; or, where the reset taps made an
    # error, adapt, lock, check and done
    steps = [s for _, s in res["steps"]]
    cal2 = [1] if res["span"] != 3 else []
    assert steps in ([0, 1, 2, 3, 8, 3] + cal2 + [5, 6, 7], [0, 1, 2, 3, 8, 3] + cal2 + [5, 6, 4, 5, 6, 7]), steps


def test_closed_loop_calibrates_again_at_a_new_span(tmp_path):
    """The model's lane with its ladder and calibration targets scaled by 1.25 (tests/scaled_ladder_lane.py):
    the span search keeps a span other than the reset span 3, so a second calibration follows the second span
    pass (step 1 after the second 3), then the lock and an error-free check, within 100 000 symbols."""
    figures = bench.load_blocks()
    off, curve = bench.lane_inputs(figures)
    res = cosim.run_closed_loop(bench.BLOCKS, figures, bench.corner_params_tt(), "long", off, curve, 7,
                                max_words=6250 + 100, out_json=os.path.join(tmp_path, "new_span.json"),
                                build_dir=os.path.join(tmp_path, "cosim_new_span"), words_after_done=100,
                                lane="tests.scaled_ladder_lane:ScaledLadderLane")
    assert res["done"] == 1 and res["fail"] == 0 and res["bit_errors"] == 0, res
    assert res["span"] != 3
    steps = [s for _, s in res["steps"]]
    assert steps[:8] == [0, 1, 2, 3, 8, 3, 1, 5], steps
    assert res["training_symbols"] <= 100000


def test_closed_loop_refuses_bad_inputs(tmp_path):
    figures = bench.load_blocks()
    off, curve = bench.lane_inputs(figures)
    cp = bench.corner_params_tt()
    out, build = os.path.join(tmp_path, "x.json"), str(tmp_path)
    with pytest.raises(ValueError):
        cosim.run_closed_loop(bench.BLOCKS, figures, cp, "medium", off, curve, 1, 10, out, build)
    with pytest.raises(ValueError):
        cosim.run_closed_loop(bench.BLOCKS, figures, cp, "long", off[:27], curve, 1, 10, out, build)
    with pytest.raises(KeyError):
        cosim.run_closed_loop(bench.BLOCKS, figures, {"noise_rms": 0.002}, "long", off, curve, 1, 10, out,
                              build)
    # the mid channels have no CTLE setting of their own: the loop needs it named; a garbled one is refused
    for channel, setting in (("mid6", None), ("mid8", None), ("mid6", "medium"), ("long", "Long")):
        with pytest.raises(ValueError):
            cosim.run_closed_loop(bench.BLOCKS, figures, cp, channel, off, curve, 1, 10, out, build, setting=setting)
    assert not os.path.exists(os.path.join(build, "cosim_params.json"))


def test_the_closed_loop_s_lane_takes_the_channel_and_setting_named():
    """The parameters' channel and setting reach the loop's lane (model/cosim.py's _make_lane): a mid channel's
    phase code 0 is the named setting's pulse peak; without a setting (the sign-off's loops) the channel's own."""
    figures = bench.load_blocks()
    off, curve = bench.lane_inputs(figures)
    p = {"blk_folder": bench.BLOCKS, "figures": figures, "corner_params": bench.corner_params_tt(), "offsets": off,
         "trim_curve": curve, "seed": 1}
    for channel, setting in (("mid8", "long"), ("mid8", "short"), ("long", None), ("short", None)):
        lane = cosim._make_lane(dict(p, channel=channel, setting=setting))
        assert lane.fe.channel == channel
        assert lane.start_phase_s == lane.fe.peak_s[setting or channel]
    assert cosim._make_lane(dict(p, channel="mid8", setting="long")).start_phase_s != \
        cosim._make_lane(dict(p, channel="mid8", setting="short")).start_phase_s


def test_bus_codings():
    # trim[6*c +: 6]: comparator 0 at -1 (0x3F), comparator 27 at +5, comparator 1 at -32
    v = 0x3F | (0x20 << 6) | (5 << 162)
    t = cosim.decode_trims(v)
    assert t[0] == -1 and t[1] == -32 and t[27] == 5 and t[2:27] == [0] * 25
    assert cosim.encode_therm([1] + [0] * 26 + [1]) == (1 | (1 << 27))
    with pytest.raises(ValueError):
        cosim.encode_therm([2] + [0] * 27)


def test_unreachable_offset_is_beyond_the_range():
    curve = np.linspace(-0.124, 0.121, 64)
    off = bench.unreachable_offsets(np.zeros(28), curve, index=11, beyond=0.05)
    assert off[11] == pytest.approx(0.174)     # a positive offset beyond what code -32 (-124 mV) cancels
    assert all(o == 0 for i, o in enumerate(off) if i != 11)
    with pytest.raises(ValueError):
        bench.unreachable_offsets(np.zeros(28), curve, index=28)


GOOD = {"done": 1, "fail": 0, "training_symbols": 40000, "bit_errors": 0, "bits_checked": 102400, "prbs_lock": 1,
        "lost_words": 0, "driver_delay": bench.DRIVER_DELAY, "driver_bit_errors": 0, "driver_bits_checked": 102400}


def test_closed_loop_checks():
    from model import cosim
    assert bench.DRIVER_DELAY == cosim.DATAPATH_DELAY_SYMBOLS == 92
    assert bench.closed_loop_checks(GOOD) == []
    for change in ({"training_symbols": 100016}, {"bit_errors": 1}, {"bits_checked": 99999}, {"done": 0},
                   {"fail": 1}, {"prbs_lock": 0}, {"training_symbols": None}, {"lost_words": 1},
                   {"lost_words": None}, {"driver_delay": 93},
                   {"driver_delay": 44},
                   {"driver_bit_errors": 3}, {"driver_bit_errors": None}, {"driver_bits_checked": 5000}):
        r = dict(GOOD)
        r.update(change)
        assert len(bench.closed_loop_checks(r)) >= 1, change
    assert len(bench.closed_loop_checks({})) >= 3          # an empty result passes nothing


UNR = {"fail": 1, "cause": 1, "fail_index": 11, "unreach": 1 << 11, "fail_symbols": 9000, "done": 0}


def test_calibration_time_out_at_the_reset_values():
    # the longer of TO_CAL (1024) and the derived time-out at W = 64 (995 words)
    assert bench.cal_timeout_words() == 1024


def test_unreachable_checks():
    assert bench.unreachable_checks(UNR) == []
    for change in ({"cause": 2}, {"fail_index": 12}, {"unreach": (1 << 11) | 1}, {"fail_symbols": 16 * 1024 + 4},
                   {"fail": 0}, {"done": 1}, {"fail_symbols": None}):
        r = dict(UNR)
        r.update(change)
        assert len(bench.unreachable_checks(r)) >= 1, change
    assert len(bench.unreachable_checks({})) >= 3


def test_corner_params_of_tt():
    cp = bench.corner_params_tt()
    assert cp == {"noise_rms": pytest.approx(0.002), "jitter_ui": pytest.approx(0.02)}


def test_driver_check_finds_the_delay_and_counts_bits():
    """Known answer: decisions that are the sent symbols delayed by 20, with one symbol wrong by one level
    (one Gray bit) and, in the other order, one wrong by two levels (two bits)."""
    rng = np.random.default_rng(4)
    sent = rng.integers(0, 4, 4000)
    recs = []
    for c in range(30, 900):
        hi = 4 * c - 20
        recs.append([c, sent[hi - 16:hi].copy()])
    recs[100][1][3] = (recs[100][1][3] + 1) % 4 if recs[100][1][3] != 3 else 2      # a neighbour level
    lv = recs[200][1][5]
    recs[200][1][5] = {0: 2, 1: 3, 2: 0, 3: 1}[int(lv)]                             # two levels away
    dec = [(c, sum(int(x) << (2 * j) for j, x in enumerate(w))) for c, w in recs]
    r = cosim.driver_check(dec, sent)
    assert r["driver_delay"] == 20
    # a neighbour differs in one Gray bit; two levels apart (0<->2, 1<->3) in two, except 1<->3 (01/10): 2
    assert r["driver_bit_errors"] == 1 + 2
    assert r["driver_bits_checked"] == 32 * len(dec)
    assert cosim.driver_check(dec[:5], sent)["driver_bit_errors"] is None


def test_closed_loop_raises_when_the_lane_cannot_be_made(tmp_path):
    figures = bench.load_blocks()
    off, curve = bench.lane_inputs(figures)
    with pytest.raises(RuntimeError):
        cosim.run_closed_loop(bench.BLOCKS, figures, bench.corner_params_tt(), "long", off, curve, 1, 50,
                              os.path.join(tmp_path, "bad.json"), os.path.join(tmp_path, "cosim_bad"),
                              lane="model.frontend:NoSuchLane")
    assert not os.path.exists(os.path.join(tmp_path, "bad.json"))
