# ==========================================================================
# row_notes.py: what a row's figure stands on, where the row's own words do not say it
# ==========================================================================
# Read by the README's table (benches/results_table.py) and the datasheet (doc/gen_datasheet.py),
# so both say it in the same words. Each note is built from the project's files (the bias bench's
# reset hold, the osc bench's amplitude codes) and the run's own figures; a constant it needs that
# is missing stops the caller with a message.
#   lock_time            the model counts from reset; a cold start begins at the supply, and reset
#                        is held RESET_AFTER_SUPPLY_US after it, so from the supply the row adds it
#   device_stress(_margin) judged at the amplitude step's code (qvco_lib.AMP_CODE), not from reset
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class NoteError(Exception):
    """A constant a note needs is missing from its file."""


def _const(path, pattern, what):
    text = (ROOT / path).read_text()
    m = re.search(pattern, text, re.M)
    if not m:
        raise NoteError(f"{path}: {what} not found")
    return m


def reset_hold_us():
    """The reset hold after the supply that the datasheet's assumptions state (benches/bias.py)."""
    return float(_const("benches/bias.py", r"^RESET_AFTER_SUPPLY_US\s*=\s*([\d.e+-]+)",
                        "RESET_AFTER_SUPPLY_US").group(1))


def amp_codes():
    """{corner: code} of the osc bench's amplitude table (benches/qvco_lib.py AMP_CODE)."""
    m = _const("benches/qvco_lib.py", r"^AMP_CODE\s*=\s*\{(.*?)\}", "AMP_CODE")
    return {k: int(v) for k, v in re.findall(r'"(\w+)"\s*:\s*(\d+)', m.group(1))}


def lock_from_supply(figs):
    """(from-reset low, high, from-supply low, high) in us, from the model's figures at the corners."""
    lo, hi = min(figs), max(figs)
    h = reset_hold_us()
    return lo, hi, h + lo, h + hi


def note(name, limit_max, figs):
    """The row's note, or None: figs are the run's figures at its corners (worst of each)."""
    if name == "lock_time" and figs:
        lo, hi, slo, shi = lock_from_supply(figs)
        verdict = "fails" if limit_max is not None and shi > limit_max else "holds"
        return (f"The figure counts from reset. A cold start begins at the supply, and reset is held "
                f"{reset_hold_us():g} us after vdd is within its range, so from a cold start lock takes "
                f"the {reset_hold_us():g} us reset hold plus {lo:.4g}-{hi:.4g} us from reset "
                f"({slo:.4g}-{shi:.4g} us): from the supply the row {verdict}.")
    if name in ("device_stress", "device_stress_margin"):
        c = amp_codes()
        return ("At the amplitude step's code (benches/qvco_lib.py AMP_CODE: "
                + ", ".join(f"{k} {c[k]}" for k in ("tt", "ss", "ff") if k in c)
                + "), not from reset.")
    return None


def holds_from_supply(name, limit_max, figs):
    """For lock_time: whether the row holds counted from the supply; None for any other row."""
    if name != "lock_time" or not figs or limit_max is None:
        return None
    return lock_from_supply(figs)[3] <= limit_max
