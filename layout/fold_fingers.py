#!/usr/bin/env python3
"""usage: fold_fingers.py EXTRACTED FOLDED

Transistors of one model, gate length and terminals (drain and source either way round) are
fingers of one device, so their widths, finger counts, junction areas and perimeters add. The
kit's antenna diodes of one model and size between the same two nets are islands of one array,
written as one instance of the card with m set to their count.
"""
import re
import sys

FOLDED_MODELS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
ISLAND_MODELS = ("dantenna", "dpantenna")
ADDED = ("w", "ng", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a folded model's instance, else None."""
    words = line.split()
    if not words or words[0][0].upper() not in "XM":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) != 5 or not FOLDED_MODELS.match(positional[4]):
        return None
    return words[0], positional[:4], positional[4], {key.lower(): text for key, text in parameters.items()}


def island(line):
    """(name, (anode, cathode), model, ((parameter, text), ...), count) of an antenna diode, else None."""
    words = line.split()
    if not words or words[0][0].upper() != "X":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 3 or positional[2].lower() not in ISLAND_MODELS:
        return None
    parameters = {key.lower(): text for key, text in (word.split("=", 1) for word in words[1:] if "=" in word)}
    count = value(parameters.pop("m", "1"))
    if count != int(count) or count < 1:
        raise ValueError(f"{words[0]} has m={count:g}, not a whole count of islands")
    return words[0], tuple(positional[:2]), positional[2].lower(), tuple(sorted(parameters.items())), int(count)


def fold(text):
    groups = {}
    order = []
    kept = []
    islands = {}
    for line in logical_lines(text):
        diode = island(line)
        if diode is not None:
            name, nodes, model, fixed, count = diode
            key = ("island", model, nodes, fixed)
            if key not in islands:
                islands[key] = {"name": name, "count": 0}
                kept.append(("island", key))
            islands[key]["count"] += count
            continue
        device = transistor(line)
        if device is None:
            kept.append(("line", line))
            continue
        name, (drain, gate, source, body), model, parameters = device
        if "m" in parameters and value(parameters["m"]) != 1:
            raise ValueError(f"{name} has m={parameters['m']}; only m=1 fingers are folded")
        fixed = tuple(sorted((key, parameters[key]) for key in parameters if key not in ADDED + ("m",)))
        key = (model, gate, body, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, body), "model": model,
                           "fixed": fixed, "sums": {}, "count": 0}
            order.append(key)
            kept.append(("group", key))
        group = groups[key]
        swapped = drain != group["nodes"][0]
        for parameter in ADDED:
            if parameter == "ng" and parameter not in parameters:
                amount = 1.0
            elif parameter not in parameters:
                continue
            else:
                amount = value(parameters[parameter])
            target = SWAPPED.get(parameter, parameter) if swapped else parameter
            group["sums"][target] = group["sums"].get(target, 0.0) + amount
        group["count"] += 1
    for key in order:
        if "w" not in groups[key]["sums"]:
            raise ValueError(f"{groups[key]['name']} has no width")
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        if kind == "island":
            _, model, nodes, fixed = item
            words = [islands[item]["name"], *nodes, model] + [f"{key}={text}" for key, text in fixed]
            out.append(" ".join(words + [f"m={islands[item]['count']}"]))
            continue
        group = groups[item]
        words = [group["name"], *group["nodes"], group["model"]]
        words += [f"{key}={text}" for key, text in group["fixed"]]
        sums = group["sums"]
        words += [f"{parameter}={sums[parameter]:.6g}" for parameter in ADDED if parameter in sums]
        out.append(" ".join(words))
    counts = {groups[key]["name"]: groups[key]["count"] for key in order}
    counts.update({group["name"]: group["count"] for group in islands.values()})
    return "\n".join(out) + "\n", counts


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as handle:
            text = handle.read()
        folded, counts = fold(text)
    except (OSError, ValueError) as error:
        print(f"fold_fingers: {error}", file=sys.stderr)
        return 1
    if not counts:
        print(f"fold_fingers: no transistor or antenna diode in {source}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(folded)
    for name, count in counts.items():
        print(f"{name}: {count} fingers or islands")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
