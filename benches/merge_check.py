#!/usr/bin/env python3
"""Merged parallel units against the units themselves, on the benches with mismatch (the lane-cost page,
"Merged parallel units"). Not a sign-off bench: a study whose figures that page records.

    signoff sim signoff/idryx.toml ctle --corner tt --out build/merge_tt
    .venv/bin/python benches/merge_check.py build/merge_tt/spec/ctle/tt build/merge_check PART [PART ...]

The first argument is a sign-off block bench's run folder at the corner: its run.sp gives the corner's header
(the kit's model file, temperature and the corner's parameters); the cells are circuits/ in the sign-off
configuration's order, the parents rx_afe, adc_slice and rx_lane included as the benches include them. Seed
lanespec.MISMATCH_SEED, sigma the corner's vtsigma. At most two ngspice runs side by side. Parts:

  mfactor  N units against one unit with m = N, no mismatch (nmos_lvt 10 x nfin=4, pmos_lvt 20 x nfin=2, with
           junction areas and perimeters): drain current at the operating point, gate and drain capacitance
           from an ac analysis at 1 GHz;
  ctle     the ctle bench's deck (benches/ctle.sp) with the lane's mismatch (lane.ctle_bench_mismatch's
           mapping), units against merged: its printed figures, the differential output offset at the
           operating point (both settings) and the largest difference of its ac responses;
  slices   the offset bench's slice decks (benches/offset.py's bisect_slice), each comparator's threshold at
           trim code 0, units against merged, four slices;
  lane     piece 0 of the lane bench's two pieces (lane.lane_deck, 116 symbols of the PAM4 PRBS7, long channel,
           long setting) at the sign-off run's tt settings (SETTINGS below), units against merged: the CTLE
           output at each sampling instant and the held value (lane.capture), latch bits, PAM4 decisions at the
           frozen taps, the eyes, CPU seconds, Newton iterations and peak memory of each ngspice run;
  ctle_nominal, lane_nominal   the same with every draw zero (sigma 0): the merge alone, no mean draw.

Each part writes <part>.json in the output folder and prints name = number lines.
"""
import json
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import lane, merged, mismatch, offset, spice  # noqa: E402
from model import equaliser, lanespec, measure, prbs  # noqa: E402

CELLS = ("rx_pad", "rx_term", "ctle", "bias_gen", "th_slice", "ref_ladder", "strongarm", "sr_latch", "clk_buf")
PARENTS = ("rx_afe", "adc_slice", "rx_lane")
WORKERS = 2
# The lane's settings at tt from the sign-off run at a3bfad6 (the datasheet: span code 3, sampling 3531.2 ps
# after each launch; the comparator-offsets page: round 2's trim codes at tt), FFE 0, 64, 0, 0, 0, DFE 0.
SETTINGS = {"phase_s": 3531.2e-12, "span_code": 3, "ffe": [0, 64, 0, 0, 0], "d1": 0,
            "trims": [-14, 5, 0, -3, 4, 2, -5, 4, 7, 2, 0, 2, -4, 6, 8, 6, -5, 7, -9, 6, -13,
                      2, -13, -4, -1, -16, -9, -12]}


class CheckError(RuntimeError):
    pass


def say(msg):
    sys.stderr.write("merge_check: " + msg.replace("=", ":") + "\n")
    sys.stderr.flush()


def header_from(run_folder):
    """The corner's header lines of a sign-off block bench's run.sp (everything before its cells' include)."""
    path = os.path.join(run_folder, "run.sp")
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing")
    out = []
    for line in open(path).read().splitlines():
        if line.strip().lower().startswith(".include") and "cells" in line:
            return "\n".join(out) + "\n"
        out.append(line)
    raise CheckError(f"{path} has no cells include")


def setup(run_folder, out):
    """Writes header.spice and cells.spice into `out` and points SIGNOFF_* at them; returns the cells text."""
    os.makedirs(out, exist_ok=True)
    header = os.path.join(out, "header.spice")
    with open(header, "w") as fh:
        fh.write(header_from(run_folder))
    cells_text = "".join(open(os.path.join(ROOT, "circuits", c + ".sp")).read() + "\n" for c in CELLS)
    cells = os.path.join(out, "cells.spice")
    with open(cells, "w") as fh:
        fh.write(cells_text)
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = header, cells
    head = open(header).read()
    par = {}
    for line in head.splitlines():
        tok = line.split()
        if len(tok) == 2 and tok[0].lower() == ".param" and "=" in tok[1]:
            k, v = tok[1].split("=")
            par[k.lower()] = float(v)
    for k in ("vdd", "vtsigma"):
        if k not in par:
            raise CheckError(f"the header gives no {k}")
    return cells_text, par


def run_measured(folder, text, expect):
    """spice.run's rules, with this run's own CPU seconds and peak resident memory (wait4)."""
    os.makedirs(folder, exist_ok=True)
    spice.spiceinit(folder, kit=True, sourcepath=ROOT)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as fh:
        fh.write(text.rstrip() + "\n.end\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        t0 = time.time()
        proc = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        # ngspice's own peak resident memory (VmHWM after its exec; the rusage of a child also holds the
        # forked Python's), read once a second until it exits
        hwm = [0.0]

        def poll():
            while proc.poll() is None:
                try:
                    with open(f"/proc/{proc.pid}/status") as fh:
                        for line in fh:
                            if line.startswith("VmHWM:"):
                                hwm[0] = max(hwm[0], float(line.split()[1]) / 1024.0)
                except OSError:
                    pass
                time.sleep(1.0)

        watcher = threading.Thread(target=poll, daemon=True)
        watcher.start()
        _, status, ru = os.wait4(proc.pid, 0)
        wall = time.time() - t0
    proc.returncode = os.waitstatus_to_exitcode(status)
    log_text = open(os.path.join(folder, "run.log"), errors="replace").read()
    figs = spice.judge(log_text, expect, where=folder, returncode=proc.returncode)
    usage = {"cpu_s": ru.ru_utime + ru.ru_stime, "peak_mb": hwm[0], "wall_s": wall}
    for line in log_text.splitlines():
        if "=" not in line:
            continue
        key, val = (x.strip().lower() for x in line.split("=", 1))
        for want, name in (("transient iterations", "newton_iterations"), ("transient timepoints", "points")):
            if key == want:
                usage[name] = float(val.split()[0])
    return figs, usage


def merged_setup(out, cells_text):
    path, text, groups = merged.merged_cells(out, cells_text, source="circuits/ (the sign-off cells)")
    return path, text, groups


# ---------------------------------------------------------------- mfactor

def mfactor(out, par):
    junction = "adej=2.16e-15 asej=2.16e-15 pdej=1.08e-7 psej=1.08e-7"
    rows = []
    for kind, model, n, nfin, vg, vd, vb in (("n", "nmos_lvt", 10, 4, 0.35, 0.4, "0"),
                                              ("p", "pmos_lvt", 20, 2, 0.35, 0.3, "vp")):
        units = "\n".join(f"NU{k} d g {vb} {vb} {model} nfin={nfin} l=20n {junction}" for k in range(n))
        rows.append((kind, model, n, nfin, vg, vd, vb, units))
    lines = [f"* N units against one unit with m = N, no mismatch\n{open(os.environ['SIGNOFF_HEADER']).read()}"]
    ctl = ["op"]
    for kind, model, n, nfin, vg, vd, vb, units in rows:
        for v in ("u", "m"):
            sub = f"{kind}{v}"
            body = units if v == "u" else f"NM1 d g {vb} {vb} {model} nfin={nfin} l=20n {junction} m={n}"
            lines.append(f".subckt {sub} d g vp\n{body}\n.ends {sub}")
            lines.append(f"X{sub} d{sub} g{sub} vp {sub}")
            lines.append(f"Vg{sub} gs{sub} 0 dc {vg if kind == 'n' else 0.7 - vg} ac 0")
            lines.append(f"Rg{sub} gs{sub} g{sub} 0")
            lines.append(f"Vd{sub} d{sub} 0 dc {vd if kind == 'n' else 0.7 - vd}")
            ctl.append(f"let id_{sub} = i(vd{sub})")
            ctl.append(f"print id_{sub}")
    lines.append("Vvp vp 0 0.7")
    # ac: gate sources drive, then drain sources drive (one analysis each)
    for which in ("g", "d"):
        for kind, *_ in rows:
            for v in ("u", "m"):
                sub = f"{kind}{v}"
                ctl.append(f"alter v{'g' if which == 'g' else 'd'}{sub} ac = 1")
                ctl.append(f"alter v{'d' if which == 'g' else 'g'}{sub} ac = 0")
        ctl.append("ac lin 1 1e9 1e9")
        for kind, *_ in rows:
            for v in ("u", "m"):
                sub = f"{kind}{v}"
                ctl.append(f"let c{which}_{sub} = abs(imag(i(v{which}{sub}))) / (2 * pi * 1e9)")
                ctl.append(f"let c{which}r_{sub} = c{which}_{sub}")
                ctl.append(f"print c{which}r_{sub}")
    ctl.append('echo "mfactor_done = 1"')
    text = "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n"
    expect = ["mfactor_done"] + [f"{q}_{k}{v}" for q in ("id", "cgr", "cdr") for k in "np" for v in "um"]
    figs, _ = run_measured(os.path.join(out, "mfactor"), text, expect)
    res = {}
    for k in "np":
        for q in ("id", "cgr", "cdr"):
            u, m = figs[f"{q}_{k}u"], figs[f"{q}_{k}m"]
            if u == 0:
                raise CheckError(f"{q} of the {k} units is zero")
            res[f"{k}_{q}_units"] = u
            res[f"{k}_{q}_merged"] = m
            res[f"{k}_{q}_rel_diff"] = (m - u) / u
    return res


# ---------------------------------------------------------------- ctle

def ctle(out, cells_text, par, nominal=False):
    seed, sigma = lanespec.MISMATCH_SEED, 0.0 if nominal else par["vtsigma"]
    body = lane.deck_body(os.path.join(ROOT, "benches", "ctle.sp"))
    extra = ("let off_long_mv = (v(outp_l) - v(outn_l)) * 1e3\nlet off_short_mv = (v(outp_s) - v(outn_s)) * 1e3\n"
             "print off_long_mv\nprint off_short_mv\n")
    if "\nac dec" not in body:
        raise CheckError("the ctle bench's deck has no ac line")
    body = body.replace("\nac dec", "\n" + extra + "ac dec", 1)
    mpath, mtext, groups = merged_setup(out, cells_text)
    units_alters = lane.ctle_bench_mismatch(cells_text, seed, sigma)
    inst = []
    for line in body.splitlines():
        tok = line.split()
        if tok and tok[0].lower().startswith("x"):
            name, sub = tok[0].lower(), tok[-1].lower()
            inst.append((name, sub, lane.CTLE_BENCH_BLOCKS[sub] if sub in lane.CTLE_BENCH_BLOCKS
                         else f"xlane.xs{name[3]}.xth"))
    merged_alters = merged.mapped_alter_lines(mismatch.subcircuits(mtext), groups, inst, seed, sigma)
    names = ["out_cm_v", "term_vcm_v", "ctle_supply_ua", "out_cm_short_v", "ctle_supply_short_ua", "off_long_mv",
             "off_short_mv", "boost_long_db", "boost_short_db", "dc_gain_long_db", "dc_gain_short_db",
             "peak_freq_long_ghz"]

    def one(which):
        cells = os.environ["SIGNOFF_NETLIST"] if which == "units" else mpath
        alters = units_alters if which == "units" else merged_alters
        text = (f"* ctle bench with the lane's mismatch, {which}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                f".include {cells}\n" + lane.with_control_lines(body, alters))
        folder = os.path.join(out, "ctle_nominal" if nominal else "ctle", which)
        figs, use = run_measured(folder, text, names)
        return which, figs, use, folder

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        got = {w: (f, u, d) for w, f, u, d in pool.map(one, ("units", "merged"))}
    res = {"alter_lines_units": len(units_alters), "alter_lines_merged": len(merged_alters)}
    for n in names:
        res[f"{n}_units"] = got["units"][0][n]
        res[f"{n}_merged"] = got["merged"][0][n]
        res[f"{n}_diff"] = got["merged"][0][n] - got["units"][0][n]
    for ch in ("long", "short"):
        fu, du = measure.read_wrdata(os.path.join(got["units"][2], f"afe_ac_{ch}.txt"), 2)
        fm, dm = measure.read_wrdata(os.path.join(got["merged"][2], f"afe_ac_{ch}.txt"), 2)
        if fu.shape != fm.shape or np.max(np.abs(fu - fm)) > 1e-6 * np.max(fu):
            raise CheckError("the two ac runs have different frequency grids")
        hu, hm = np.abs(du[:, 0] + 1j * du[:, 1]), np.abs(dm[:, 0] + 1j * dm[:, 1])
        res[f"ac_{ch}_max_diff_db"] = float(np.max(np.abs(20 * np.log10(hm / hu))))
    for w in ("units", "merged"):
        res[f"cpu_s_{w}"] = got[w][1]["cpu_s"]
    return res


# ---------------------------------------------------------------- slices

def slices(out, cells_text, par):
    seed, sigma, vdd = lanespec.MISMATCH_SEED, par["vtsigma"], par["vdd"]
    vcm = par.get("vcm")
    if vcm is None:
        raise CheckError("the slices need the CTLE output common mode (run the ctle part first)")
    mpath, mtext, groups = merged_setup(out, cells_text)
    parent = open(os.path.join(ROOT, "circuits", "adc_slice.sp")).read()
    cpu = {}

    def one(job):
        which, s = job
        if which == "units":
            alters = mismatch.alter_lines(offset.slice_devices(s, cells_text), seed, sigma)
            cells = None
        else:
            subs = mismatch.subcircuits(mtext, parent, offset.WRAPPERS, offset.wrapper_lane(s))
            alters = merged.alter_lines(subs, groups, f"offset_lane{s}", "xlane", seed, sigma)
            cells = mpath
        t0 = os.times()
        thr, g = offset.bisect_slice(os.path.join(out, "slices"), which, s, [0] * 7, vcm, vdd, alters, gain=True,
                                     cells=cells)
        return which, s, thr, g, len(alters)

    jobs = [(w, s) for s in range(4) for w in ("units", "merged")]
    c0 = os.times()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        got = list(pool.map(one, jobs))
    c1 = os.times()
    thr = {w: np.zeros(28) for w in ("units", "merged")}
    gain = {w: np.zeros(4) for w in ("units", "merged")}
    lines = {}
    for which, s, t, g, n in got:
        thr[which][7 * s: 7 * s + 7] = t
        gain[which][s] = g
        lines[f"alter_lines_{which}_slice{s}"] = n
    d = thr["merged"] - thr["units"]
    res = {"vcm_v": vcm, "thr_units_mv": list(thr["units"] * 1e3), "thr_merged_mv": list(thr["merged"] * 1e3),
           "thr_diff_mv": list(d * 1e3), "thr_max_abs_diff_mv": float(np.max(np.abs(d)) * 1e3),
           "comparators_moved": int(np.sum(np.abs(d) > 1e-9)),
           "gain_units": list(gain["units"]), "gain_merged": list(gain["merged"]),
           "gain_max_abs_diff": float(np.max(np.abs(gain["merged"] - gain["units"]))),
           "resolution_mv": 2 * offset.SEARCH_V / 2 ** offset.BISECT_STEPS * 1e3,
           "children_cpu_s": (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)}
    res.update(lines)
    return res


# ---------------------------------------------------------------- lane

def lane_piece(out, cells_text, par, figures, nominal=False):
    seed, sigma, vdd = lanespec.MISMATCH_SEED, 0.0 if nominal else par["vtsigma"], par["vdd"]
    mpath, mtext, groups = merged_setup(out, cells_text)
    length = lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    n_run = lane.SKIP_SYMBOLS + lane.CHUNKS * lane.COUNT_PER_CHUNK + lane.TAIL_SYMBOLS
    seq = np.asarray(prbs.prbs7_symbols(n_run, seed=lane.PRBS_SEED))
    symbols = seq[:length]
    parents = [open(os.path.join(ROOT, "circuits", p + ".sp")).read() for p in PARENTS]
    msubs = mismatch.subcircuits(mtext, *parents)
    alters = {"units": mismatch.alter_lines(lane.lane_devices(cells_text), seed, sigma),
              "merged": merged.alter_lines(msubs, groups, "rx_lane", "xlane", seed, sigma)}
    cells = {"units": None, "merged": mpath}

    def one(which):
        text, t_sample0, tstop = lane.lane_deck(symbols, SETTINGS, figures, vdd, mismatch_lines=alters[which],
                                                cells=cells[which])
        text = text.replace('echo "lane_tran_done = 1"', 'rusage all\necho "lane_tran_done = 1"', 1)
        folder = os.path.join(out, "lane_nominal" if nominal else "lane", which)
        figs, use = run_measured(folder, text, ["lane_tran_done", *lane.OP_FIGURES])
        cap = lane.capture(folder, symbols, t_sample0, tstop, vdd)
        return which, figs, use, cap, folder, tstop

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        got = {r[0]: r[1:] for r in pool.map(one, ("units", "merged"))}
    (fu, uu, cu, du, tstop), (fm, um, cm, dm, _) = got["units"], got["merged"]
    if not np.array_equal(cu[0], cm[0]):
        raise CheckError("the two runs captured different symbols")
    n_idx = cu[0]
    counted = (n_idx >= lane.SKIP_SYMBOLS) & (n_idx < lane.SKIP_SYMBOLS + lane.COUNT_PER_CHUNK)
    res = {"symbols": int(length), "bits_simulated": int(2 * length), "counted_symbols": int(np.sum(counted))}
    res["vin_max_diff_mv"] = float(np.max(np.abs(cm[3] - cu[3])) * 1e3)
    res["vhold_max_diff_mv"] = float(np.max(np.abs(cm[4] - cu[4])) * 1e3)
    res["vin_max_diff_counted_mv"] = float(np.max(np.abs(cm[3] - cu[3])[counted]) * 1e3)
    res["vhold_max_diff_counted_mv"] = float(np.max(np.abs(cm[4] - cu[4])[counted]) * 1e3)
    res["latch_bits_changed_own"] = int(np.sum(cm[1] != cu[1]))
    changed = np.argwhere(cm[1] != cu[1])
    res["latch_bits_changed_where"] = [[int(n_idx[j]), int(b), float(cu[4][j] * 1e3), float(cm[4][j] * 1e3)]
                                       for j, b in changed]
    # every latch at each capture time
    qn = [f"q{s}_{i}" for s in range(4) for i in range(7)]
    tq_u, q_u = lane.read_table(os.path.join(du, "lane_q.txt"), qn)
    tq_m, q_m = lane.read_table(os.path.join(dm, "lane_q.txt"), qn)
    t_cap = lane.T0 + SETTINGS["phase_s"] + n_idx * lane.UI + 3 * lane.UI
    all_u = np.array([[np.interp(t, tq_u, q_u[:, k]) > vdd / 2 for k in range(28)] for t in t_cap])
    all_m = np.array([[np.interp(t, tq_m, q_m[:, k]) > vdd / 2 for k in range(28)] for t in t_cap])
    res["latch_bits_changed_all28"] = int(np.sum(all_u != all_m))
    dec_u = np.asarray(equaliser.equalise(cu[2], SETTINGS["ffe"], SETTINGS["d1"]))
    dec_m = np.asarray(equaliser.equalise(cm[2], SETTINGS["ffe"], SETTINGS["d1"]))
    res["pam4_decisions_changed"] = int(np.sum(dec_u[counted] != dec_m[counted]))
    res["pam4_decisions_changed_all"] = int(np.sum(dec_u != dec_m))
    sent = symbols[n_idx]
    res["symbol_errors_units"] = int(np.sum(dec_u[counted] != sent[counted]))
    res["symbol_errors_merged"] = int(np.sum(dec_m[counted] != sent[counted]))
    lev = sent[counted]
    for w, c in (("units", cu), ("merged", cm)):
        res[f"eye_th_in_mv_{w}"] = measure.smallest_eye_height(c[3][counted], lev) * 1e3
        res[f"eye_flash_mv_{w}"] = measure.smallest_eye_height(c[4][counted], lev) * 1e3
        res[f"tail_headroom_mv_{w}"] = c[5][0] * 1e3
    for w, f, u in (("units", fu, uu), ("merged", fm, um)):
        res[f"op_term_vcm_v_{w}"] = f["op_term_vcm_v"]
        res[f"op_out_cm_v_{w}"] = f["op_out_cm_v"]
        res[f"cpu_s_{w}"] = u["cpu_s"]
        res[f"cpu_s_per_bit_{w}"] = u["cpu_s"] / (2 * length)
        res[f"peak_mb_{w}"] = u["peak_mb"]
        res[f"wall_s_{w}"] = u["wall_s"]
        for k in ("points", "newton_iterations"):
            if k in u:
                res[f"{k}_{w}"] = u[k]
        res[f"alter_lines_{w}"] = len(alters[w])
    n_inst = merged.unit_count(msubs, groups, "rx_lane", "xlane")
    res["instances_merged"], res["instances_units"] = n_inst
    return res


def block_figures(out, cells_text, par):
    """The ctle (with the lane's mismatch, units), clk and th block benches, two at a time: the figures that
    lane_deck and the operating-point check read."""
    control = {"ctle": lane.ctle_bench_mismatch(cells_text, lanespec.MISMATCH_SEED, par["vtsigma"])}
    pre = lane.header_and_cells()
    from model import blocks

    def one(name):
        folder = os.path.join(out, "blocks", name)
        body = lane.with_control_lines(lane.deck_body(os.path.join(ROOT, "benches", name + ".sp")),
                                       control.get(name))
        return lane.run_ngspice(folder, f"* block simulation: {name}\n{pre}{body}", blocks.BLOCK_FIGURES[name])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        figs = {}
        for f in pool.map(one, ("ctle", "clk", "th")):
            figs.update(f)
    return figs


def main(argv):
    if len(argv) < 3:
        raise CheckError("usage: merge_check.py SIGNOFF_RUN_FOLDER OUT PART [PART ...] "
                         "(parts: mfactor ctle ctle_nominal slices lane lane_nominal)")
    run_folder, out, parts = argv[0], os.path.abspath(argv[1]), argv[2:]
    bad = [p for p in parts if p not in ("mfactor", "ctle", "ctle_nominal", "slices", "lane", "lane_nominal")]
    if bad:
        raise CheckError(f"unknown parts {bad}")
    cells_text, par = setup(run_folder, out)
    for part in parts:
        say(f"{part}")
        if part == "mfactor":
            res = mfactor(out, par)
        elif part in ("ctle", "ctle_nominal"):
            res = ctle(out, cells_text, par, nominal=part == "ctle_nominal")
        elif part == "slices":
            figs_path = os.path.join(out, "blocks.json")
            if not os.path.isfile(figs_path):
                with open(figs_path, "w") as fh:
                    json.dump(block_figures(out, cells_text, par), fh, indent=1)
            par = dict(par, vcm=json.load(open(figs_path))["out_cm_v"])
            res = slices(out, cells_text, par)
        else:
            figs_path = os.path.join(out, "blocks.json")
            if not os.path.isfile(figs_path):
                with open(figs_path, "w") as fh:
                    json.dump(block_figures(out, cells_text, par), fh, indent=1)
            res = lane_piece(out, cells_text, par, json.load(open(figs_path)), nominal=part == "lane_nominal")
        with open(os.path.join(out, f"{part}.json"), "w") as fh:
            json.dump(res, fh, indent=1)
        for k, v in res.items():
            if isinstance(v, (int, float)):
                print(f"{part}_{k} = {v}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as exc:
        sys.stderr.write(f"merge_check: FAILED: {type(exc).__name__}: {exc}\n")
        sys.exit(1)
