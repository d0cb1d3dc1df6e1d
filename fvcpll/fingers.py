"""Finger merge of an extracted netlist"""

import argparse
import sys
from pathlib import Path

from fvcpll import netlist

# Magic extracts every finger of a kit MOS as a device of its own, which made the
# extracted ring's benches about three times slower. Fingers in parallel (same nets,
# either way round, same model, length and finger width) become one device with ng,
# as the schematic writes it. Capacitors and every other line are kept as they are.
SUMMED = ("ad", "as", "pd", "ps")


class FingerError(ValueError):
    pass


def mos_fields(words):
    """Nets, model and parameters of one MOS line; None for any other line."""
    if not words or not words[0].lower().startswith("x") or len(words) < 6:
        return None
    model = words[5]
    if model.lower() not in netlist.MOS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, val = word.partition("=")
        if not sep:
            raise FingerError(f"unexpected word {word!r} on {words[0]}")
        params[key.lower()] = val
    for key in ("w", "l") + SUMMED:
        if key not in params:
            raise FingerError(f"{words[0]} has no {key}")
    if params.get("ng", "1") != "1":
        raise FingerError(f"{words[0]} already has {params['ng']} fingers")
    return words[1:5], model, params


def merge(text):
    """The netlist with parallel fingers merged, and the number of devices before and after."""
    out, groups, order = [], {}, []
    before = 0
    for line in text.splitlines():
        fields = mos_fields(line.split())
        if fields is None:
            out.append(line)
            continue
        before += 1
        (drain, gate, source, bulk), model, params = fields
        key = (frozenset((drain, source)), gate, bulk, model.lower(), params["l"], params["w"])
        if key not in groups:
            groups[key] = {"name": line.split()[0], "nets": (drain, gate, source, bulk), "model": model,
                           "params": dict(params), "count": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            out.append(key)
        group = groups[key]
        flipped = drain != group["nets"][0]
        sums = group["sums"]
        sums["ad"] += netlist.value(params["as" if flipped else "ad"])
        sums["as"] += netlist.value(params["ad" if flipped else "as"])
        sums["pd"] += netlist.value(params["ps" if flipped else "pd"])
        sums["ps"] += netlist.value(params["pd" if flipped else "ps"])
        group["count"] += 1
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        count = group["count"]
        params = dict(group["params"])
        params["w"] = f"{netlist.value(params['w']) * count * 1e6:.6g}u"
        params["ng"] = str(count)
        for key in SUMMED:
            scale, unit = (1e12, "p") if key in ("ad", "as") else (1e6, "u")
            params[key] = f"{group['sums'][key] * scale:.6g}{unit}"
        lines.append(" ".join([group["name"], *group["nets"], group["model"]]
                              + [f"{k}={v}" for k, v in params.items()]))
    return "\n".join(lines) + "\n", before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(Path(args.source).read_text())
    except (FingerError, netlist.NetlistError, OSError) as err:
        print(f"fingers: {err}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"fingers: no MOS in {args.source}", file=sys.stderr)
        return 1
    Path(args.target).write_text(text)
    print(f"merged {before} MOS fingers into {after} devices: {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
