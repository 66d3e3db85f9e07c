"""SPICE-style numbers with SI suffixes."""

import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def parse_si(text):
    """'2n' -> 2e-9, '37.5n' -> 3.75e-8, '20m' -> 0.02; anything else is an error."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)\s*", str(text), re.I)
    if not match:
        raise ValueError(f"not a number with an SI suffix: {text!r}")
    return float(match[1]) * SUFFIXES[match[2].lower()]
