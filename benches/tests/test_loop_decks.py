"""The loop benches' transient decks (lock.sp, settle.sp): each saves only the vectors its driver
reads, writes them in the order loop_lib names its columns, and runs on KLU (a transient deck:
KLU breaks .noise, which neither runs)."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop_lib as L  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent


def vector_name(v):
    """v(ref) -> ref; i(vdd) -> idd, i(vkeep) -> ikeep (the driver's names for the currents)."""
    m = re.fullmatch(r"([vi])\((\w+)\)", v.lower())
    assert m, v
    return m.group(2) if m.group(1) == "v" else "i" + m.group(2)[1:]


@pytest.mark.parametrize("deck, names", [("lock.sp", L.TOP_VECTORS), ("settle.sp", L.LOOP_VECTORS)])
def test_saves_what_the_driver_reads(deck, names):
    text = (BENCHES / deck).read_text()
    saves = re.findall(r"(?im)^\.save\s+(.*)$", text)
    writes = re.findall(r"(?im)^wrdata\s+\S+\s+(.*)$", text)
    assert len(saves) == 1 and len(writes) == 1
    assert [vector_name(v) for v in saves[0].split()] == names
    assert [vector_name(v) for v in writes[0].split()] == names


@pytest.mark.parametrize("deck", ["lock.sp", "settle.sp"])
def test_klu_on_a_transient_deck(deck):
    text = (BENCHES / deck).read_text()
    assert re.search(r"(?im)^\.options\s+klu\b", text)
    assert re.search(r"(?im)^\.tran\b", text) and not re.search(r"(?im)^\s*\.?noise\b", text)


def test_drift_top_keeps_every_load_of_the_oscillator():
    """The drift run's top (loop_lib.drift_top) has sqc_top's ports and every instance of it as
    the top wires it, but the divider (its first stage alone, on the I predriver) and the PFD
    (its outputs held in the reset state); fb and d16 are held low."""
    ports, body = L._subckt("sqc_top")
    cards = L._cards(L.drift_top())
    assert cards[0].split()[:2] == [".subckt", "sqc_top_drift"] and cards[0].split()[2:] == ports
    assert cards[-1].split()[0].lower() == ".ends"
    kept = set(cards[1:-1])
    for c in body:
        if c.split()[-1] in ("sqc_divider", "sqc_pfd"):
            assert c not in kept
        else:
            assert c in kept, c
    insts = [c.split() for c in cards[1:-1] if c[0] in "xX"]
    div = [t for t in insts if t[-1] == "sqc_div2_cml" and t[1:3] == ["ipp", "ipn"]]
    assert len(div) == 1 and not any(t[-1] in ("sqc_divider", "sqc_pfd", "sqc_cml2cmos", "sqc_div8_tspc")
                                     for t in insts)
    held = {t[1]: t[2:] for t in (c.split() for c in cards[1:-1] if c[0] in "vV")}
    assert held == {"fb": ["vss", "0"], "d16": ["vss", "0"], "up": ["vss", "0"], "dn": ["vss", "0"],
                    "upb": ["vdd", "0"], "dnb": ["vdd", "0"]}


def test_lock_deck_drift_top_in_the_tops_place():
    """The drift run's deck: lock.sp with sqc_top_drift on the top's card, defined in the deck;
    every other run's deck: lock.sp's own cards with its parameters."""
    params = {"BAND": 6, "TSTOP": 3e-7}
    plain, drift = L._cards(L.lock_deck(params)), L._cards(L.lock_deck(params, drift=True))
    assert not any("sqc_top_drift" in c for c in plain)
    top = [c for c in drift if c.split()[0] == "Xtop"]
    assert len(top) == 1 and top[0].split()[-1] == "sqc_top_drift"
    k = drift.index(".subckt " + L._cards(L.drift_top())[0].split(" ", 1)[1])
    assert drift[k:k + len(L._cards(L.drift_top()))] == L._cards(L.drift_top())
    rest = drift[:k] + drift[k + len(L._cards(L.drift_top())):]
    assert [c.replace("sqc_top_drift", "sqc_top") for c in rest] == plain
