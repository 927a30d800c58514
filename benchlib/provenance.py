# SPDX-License-Identifier: Apache-2.0
"""Where a run came from: provenance.json in a bench's run folder, and its reader.

Every command bench writes, into its own run folder ($SIGNOFF_DIR, or the folder it is given), one file
provenance.json (record) holding:

  commit     the project's commit, abbreviated (git rev-parse --short HEAD at the project's root), or null
             when the root is no git checkout (a copy of the project: say so, never guess)
  dirty      true when the checkout has uncommitted changes to tracked or untracked files (git status
             --porcelain prints anything), false when clean, null with no checkout
  ngspice    ngspice's version line ("ngspice-45 ..."), or null when ngspice is not on PATH
  kit        the ASAP7 kit: its install notes' release tag (README_ASAP7PDK_INSTALL_<tag>.txt) and the
             SHA-256 of the ngspice model cards and the BSIM-CMG OSDI model that the benches load
  python     the interpreter's version, and packages: each requirements.txt pin's installed version

Every generated page reads its commit and dirty flag from here (read, describe), never from an argument.
A missing or garbled provenance.json fails the reader (ProvenanceError): a page never names a run that it
cannot trace.

The deck benches (rl, ctle, th, clk, ladder, comparator) are plain ngspice decks that signoff runs: they
cannot write a file, and their point folders (spec/BENCH/CORNER/ with run.log) hold no provenance.json. A
sign-off run's provenance is therefore its command benches' (run_of): every point folder of the run that
holds a command bench's log (command.log or command.log.cmd) must hold a provenance.json, and all of them must
name one tree (same_run); the deck benches' points, written by the same signoff command, take that tree.
A generator that reads one command point alone (the short channel's lane, the eye plot) reads that point's
record (read).
"""
import glob
import hashlib
import json
import os
import platform
import re
import subprocess
from importlib import metadata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FILE = "provenance.json"
KEYS = ("commit", "dirty", "ngspice", "kit", "python")


class ProvenanceError(RuntimeError):
    """A run folder's provenance is missing or garbled."""


def _git(root, *args):
    try:
        out = subprocess.run(["git", "-C", root, *args], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return out.stdout if out.returncode == 0 else None


def commit_of(root=ROOT):
    """(commit, dirty) of the checkout at root, or (None, None) when root is no git checkout."""
    head = _git(root, "rev-parse", "--short", "HEAD")
    if not head or not head.strip():
        return None, None
    status = _git(root, "status", "--porcelain")
    if status is None:
        return None, None
    return head.strip(), bool(status.strip())


def ngspice_version():
    """ngspice's version line, or None when it does not run."""
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    m = re.search(r"(ngspice-\S+)[^\n]*", out.stdout + out.stderr)
    return m.group(0).strip(" *") if m else None


def _sha256(paths):
    h = hashlib.sha256()
    for p in sorted(paths):
        h.update(os.path.basename(p).encode() + b"\0")
        with open(p, "rb") as fh:
            h.update(fh.read())
    return h.hexdigest()


def kit_identity(pdk_root=None):
    """The kit's release tag and the SHA-256 of its ngspice model cards and OSDI model, or None without it."""
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        return None
    kit = os.path.join(pdk_root, "asap7")
    notes = glob.glob(os.path.join(kit, "README_ASAP7PDK_INSTALL_*.txt"))
    tag = re.search(r"INSTALL_(.+)\.txt$", os.path.basename(notes[0])).group(1) if len(notes) == 1 else None
    cards = glob.glob(os.path.join(kit, "models", "ngspice", "*.pm"))
    osdi = os.path.join(kit, "models", "osdi", "bsimcmg.osdi")
    files = cards + ([osdi] if os.path.isfile(osdi) else [])
    return {"release": tag, "model_files": len(files), "models_sha256": _sha256(files) if files else None}


def package_pins(requirements=None):
    """{package: installed version or None} for every pin of requirements.txt."""
    requirements = requirements or os.path.join(ROOT, "requirements.txt")
    pins = {}
    with open(requirements) as fh:
        for line in fh:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            name = re.split(r"[=<>!~\[ ]", line, 1)[0]
            try:
                pins[name] = metadata.version(name)
            except metadata.PackageNotFoundError:
                pins[name] = None
    return pins


def collect(root=ROOT):
    """The provenance of a run started now from the project at root."""
    commit, dirty = commit_of(root)
    return {"commit": commit, "dirty": dirty, "ngspice": ngspice_version(), "kit": kit_identity(),
            "python": {"version": platform.python_version(), "packages": package_pins()}}


def record(folder, root=ROOT):
    """Writes folder/provenance.json (collect) and returns what it wrote."""
    prov = collect(root)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, FILE), "w") as fh:
        json.dump(prov, fh, indent=1, sort_keys=True)
        fh.write("\n")
    return prov


def read(folder):
    """folder/provenance.json, checked: every key present, the commit a hex string or null, dirty a bool or
    null (null together); raises ProvenanceError otherwise."""
    path = os.path.join(folder, FILE)
    try:
        with open(path) as fh:
            prov = json.load(fh)
    except FileNotFoundError:
        raise ProvenanceError(f"{path} is missing: the run records no provenance") from None
    except (OSError, ValueError) as exc:
        raise ProvenanceError(f"{path} is garbled: {exc}") from None
    if not isinstance(prov, dict) or any(k not in prov for k in KEYS):
        raise ProvenanceError(f"{path} lacks one of {', '.join(KEYS)}")
    c, d = prov["commit"], prov["dirty"]
    if c is None and d is None:
        return prov
    if not (isinstance(c, str) and re.fullmatch(r"[0-9a-f]{4,40}", c)) or not isinstance(d, bool):
        raise ProvenanceError(f"{path}: commit {c!r} with dirty {d!r} is not a commit and a flag")
    return prov


def describe(prov):
    """The run's commit in words, for a generated page's first lines."""
    if prov["commit"] is None:
        return "no commit (the run's project was not a git checkout)"
    if prov["dirty"]:
        return f"commit {prov['commit']}, with changes not yet committed"
    return f"commit {prov['commit']}, the tree with no uncommitted changes"


def same_run(provs):
    """The one provenance shared by several run folders' records (commit and dirty flag), or ProvenanceError."""
    provs = list(provs)
    if not provs:
        raise ProvenanceError("no run folder to read")
    keys = {(p["commit"], p["dirty"]) for p in provs}
    if len(keys) != 1:
        raise ProvenanceError(f"the run folders come from different trees: {sorted(map(str, keys))}")
    return provs[0]


def command_points(run):
    """The command benches' point folders of a run folder: spec/BENCH/POINT/ holding command.log or its
    command file command.log.cmd (a deck's point holds run.log instead), sorted."""
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise ProvenanceError(f"{spec} is missing: {run} is no run folder")
    out = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for point in sorted(os.listdir(bdir)):
            pdir = os.path.join(bdir, point)
            if any(os.path.isfile(os.path.join(pdir, f)) for f in ("command.log", "command.log.cmd")):
                out.append(pdir)
    return out


def run_of(run):
    """The provenance of a whole run folder (a `signoff run` or `signoff sim` output): every command point's
    record read (a missing or garbled one fails), and one tree among them (same_run). Fails on a run with no
    command point: its deck points alone cannot say where they came from."""
    points = command_points(run)
    if not points:
        raise ProvenanceError(f"{run} holds no command bench's point: no provenance to read")
    provs = [read(p) for p in points]
    try:
        return same_run(provs)
    except ProvenanceError:
        trees = {}
        for p, prov in zip(points, provs):
            trees.setdefault((prov["commit"], prov["dirty"]), []).append(os.path.relpath(p, run))
        said = "; ".join(f"commit {c} dirty {d}: {', '.join(ps)}" for (c, d), ps in sorted(trees.items(), key=str))
        raise ProvenanceError(f"{run}: its points come from different trees ({said})") from None
