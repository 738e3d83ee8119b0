"""Tuning points shared between the benches of one sign-off run.

The loop benches (lock, settle, pfdcp, model) each read the oscillator's tuning curve about the
lock point with osc.osc_curve, a fresh start of benches/osc.sp a point, and at one corner they ask
for many of the same points: in the sign-off run of e848496, 154 points, 95 of them different.
Under signoff a point's frequency is kept in a file named by a hash of all that makes its run
(point_key: the deck's text and the point's parameters, the subcircuits the deck reaches as the
run's netlist holds them, the model header of the corner or sample), in a folder of the sign-off
run's own output (cache_dir), which signoff empties at every run. A bench asking for a point
that another bench of the run has finished reads it; one asking for a point that another bench is
running waits for that run (a lock file a point, held while it runs) and reads it then; a point no
bench has run is run here. A point's figure does not depend on which deck held it (each point is
its own transient from its own operating point, and the end of a run moves no time step before
it: doc/benches.md, osc), so the read is the figure the bench's own run would give.

By hand (no $SIGNOFF_DIR) nothing is shared: every point is run."""
import fcntl
import hashlib
import json
import os
import re
import sys
from pathlib import Path

VERSION = "osc-point 1"      # part of every key: a change of what a key covers changes this


def cache_dir():
    """The sign-off run's folder of shared points (made here), or None by hand. $SIGNOFF_DIR is a
    job's folder, <run>/spec/<bench>/<corner or sample>; the points go to <run>/point_cache,
    which signoff empties with the rest of <run> at the start of every run."""
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        return None
    job = Path(d).resolve()
    if job.parent.parent.name != "spec":
        raise RuntimeError(f"point cache: {job} is not a sign-off job folder (<run>/spec/<bench>/<job>)")
    p = job.parent.parent.parent / "point_cache"
    p.mkdir(exist_ok=True)
    return p


def subckts(text):
    """{name: text} of each .subckt block in text, comment and blank lines left out."""
    out = {}
    for m in re.finditer(r"(?ims)^[ \t]*\.subckt[ \t]+(\S+).*?^[ \t]*\.ends\b[^\n]*", text):
        body = [l.rstrip() for l in m.group(0).splitlines() if l.strip() and not l.lstrip().startswith("*")]
        out[m.group(1).lower()] = "\n".join(body)
    return out


def reached(text, roots):
    """The subcircuits of text that the cells `roots` reach (themselves and every subcircuit
    they instantiate, all the way down), sorted by name, as one text. A root text does not
    define is an error: the key would not cover it."""
    subs = subckts(text)
    missing = [r for r in roots if r.lower() not in subs]
    if missing:
        raise RuntimeError(f"point cache: no subcircuit {', '.join(missing)} in the netlist")
    seen, todo = set(), [r.lower() for r in roots]
    while todo:
        c = todo.pop()
        if c in seen:
            continue
        seen.add(c)
        todo += [t for t in re.findall(r"[^\s=(),]+", subs[c].lower()) if t in subs and t not in seen]
    return "\n".join(subs[c] for c in sorted(seen))


def point_key(deck_text, params, cells_text, roots, header_text):
    """The hash that names a point: the deck's text, the point's parameters (name = value,
    sorted), the subcircuits the cells `roots` reach in cells_text, the model header's text."""
    h = hashlib.sha256()
    for part in (VERSION, deck_text, json.dumps(params, sort_keys=True), reached(cells_text, roots), header_text):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()[:32]


def _read(cdir, k):
    p = cdir / f"{k}.json"
    if not p.exists():
        return None
    rec = json.loads(p.read_text())
    return float(rec["f"]), rec["by"]


def _write(cdir, k, f, by):
    tmp = cdir / f".{k}.{os.getpid()}.tmp"
    tmp.write_text(json.dumps({"f": float(f), "by": by}))
    os.replace(tmp, cdir / f"{k}.json")


def _lock(cdir, k, wait):
    fd = os.open(cdir / f"{k}.lock", os.O_RDWR | os.O_CREAT, 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
    except BlockingIOError:
        os.close(fd)
        return None
    return fd


def shared(keys, run, what="point"):
    """{x: figure} for every point x of keys ({x: key}): read where the sign-off run holds it,
    run(list of x) -> {x: figure} for the rest. A point another bench is running is waited for
    after this bench's own points have run (no lock is held while waiting), and run here if that
    run left no figure (it failed). Without a cache folder (by hand) every point is run."""
    cdir = cache_dir()
    if cdir is None:
        return run(list(keys))
    me = str(Path(os.environ["SIGNOFF_DIR"]).resolve().relative_to(cdir.parent))
    out, mine, theirs, held, read_from = {}, [], [], [], []
    try:
        for x, k in keys.items():
            got = _read(cdir, k)
            if got is None:
                fd = _lock(cdir, k, wait=False)
                if fd is None:
                    theirs.append(x)
                    continue
                got = _read(cdir, k)            # finished between the read and the lock
                if got is None:
                    mine.append(x)
                    held.append(fd)
                    continue
                os.close(fd)
            out[x] = got[0]
            read_from.append(got[1])
        if mine:
            ran = run(mine)
            for x in mine:
                _write(cdir, keys[x], ran[x], me)
                out[x] = ran[x]
    finally:
        for fd in held:
            os.close(fd)                         # closing the file drops its lock
    for x in theirs:
        fd = _lock(cdir, keys[x], wait=True)
        try:
            got = _read(cdir, keys[x])
            if got is None:
                out[x] = run([x])[x]
                _write(cdir, keys[x], out[x], me)
                mine.append(x)
            else:
                out[x] = got[0]
                read_from.append(got[1])
        finally:
            os.close(fd)
    if read_from:
        print(f"# point cache: {what}: {len(mine)} run here, {len(read_from)} read from "
              f"{', '.join(sorted(set(read_from)))}", file=sys.stderr)
    return out
