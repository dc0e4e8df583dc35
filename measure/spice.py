# ============================================================================
# spice.py           SPICE numbers with their scale letters
# ============================================================================
import re

from measure import MeasurementError

# meg before m, and any letters after the scale are a unit (142pH)
SCALE = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
         ("k", 1e3), ("g", 1e9), ("t", 1e12))
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")


def number(text):
    """A plain SPICE value such as 142p, 73.5g or 71e9."""
    match = NUMBER.fullmatch(str(text).strip().lower())
    if match:
        mantissa, letters = float(match.group(1)), match.group(2)
        if not letters:
            return mantissa
        for suffix, scale in SCALE:
            if letters.startswith(suffix):
                return mantissa * scale
    raise MeasurementError(f"{text!r} is not a plain SPICE value")
