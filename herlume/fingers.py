"""Parallel finger merge of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def si(number, unit):
    """Write a size in u (lengths) or p (areas), as the extractor does."""
    scale = 1e-6 if unit == "u" else 1e-12
    return f"{number / scale:.6g}{unit}"


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mos(line):
    """Split a MOS instance into its name, nodes, model and parameters, or
    return None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1].lower() == "x" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    if parameters.get("m", "1") != "1" or parameters.get("ng", "1") != "1":
        raise NetlistError(f"a finger with m or ng other than 1: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(lines):
    """Merge fingers with the same model, gate, bulk, size and the same pair
    of diffusion nets into one finger repeated with m, carrying the mean of
    their areas and perimeters on each side. Returns the new lines and the
    number of devices before and after.

    The kit divides the outer fringe capacitance by ng, so one device of ng
    fingers would lose most of its fingers' fringe, whereas m repeats the
    finger exactly. Under mismatch m keeps the threshold and mobility spread
    of the whole area, but draws one width and length offset for all fingers
    where separate fingers would average them."""
    groups = {}
    order = []
    out = []
    before = 0
    for line in join_continuations(lines):
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = parsed
        rest = tuple(sorted((k, v) for k, v in parameters.items() if k not in AREA_KEYS + ("w", "l")))
        key = (model, gate, bulk, frozenset((drain, source)), value(parameters["w"]), value(parameters["l"]), rest)

        # a device with both diffusions on one net stays on its own
        if drain == source:
            key = (name,) + key
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "parameters": parameters, "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        same = drain == group["drain"]
        for key_drain, key_source in (("ad", "as"), ("pd", "ps")):
            drain_side = value(parameters.get(key_drain, "0"))
            source_side = value(parameters.get(key_source, "0"))
            group[key_drain] += drain_side if same else source_side
            group[key_source] += source_side if same else drain_side

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        count = group["count"]
        extra = " ".join(f"{k}={v}" for k, v in group["parameters"].items()
                         if k not in AREA_KEYS + ("w", "l"))
        merged.append(
            f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']}"
            f" w={group['parameters']['w']} l={group['parameters']['l']} m={count}"
            f" ad={si(group['ad'] / count, 'p')} as={si(group['as'] / count, 'p')}"
            f" pd={si(group['pd'] / count, 'u')} ps={si(group['ps'] / count, 'u')}"
            + (f" {extra}" if extra else ""))
    return merged, before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        lines = args.source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.source}: no subcircuit")
        merged, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join(merged) + "\n")
    print(f"{args.source}: {before} MOS fingers merged into {after} devices in {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
