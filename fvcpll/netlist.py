"""Block netlist reader"""

import re
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE = ("rppd", "cap_cmim")


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    m = NUMBER.match(text.strip())
    if not m:
        raise NetlistError(f"not a number: {text}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def logical_lines(path):
    """Lines of a deck with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
        else:
            lines.append((number, text.strip()))
    return lines


def instances(path):
    """Every subcircuit instance (X line) as (line, subcircuit, parameters, enclosing cell)."""
    found, cell = [], None
    for number, text in logical_lines(path):
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1]
        elif head == ".ends":
            cell = None
        elif head.startswith("x"):
            params = {}
            names = []
            for word in words[1:]:
                if "=" in word:
                    key, _, val = word.partition("=")
                    params[key.lower()] = val
                else:
                    names.append(word)
            if not names:
                raise NetlistError(f"{path}:{number}: instance without a subcircuit")
            found.append((number, names[-1], params, cell))
    return found
