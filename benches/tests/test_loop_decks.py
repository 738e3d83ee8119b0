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
