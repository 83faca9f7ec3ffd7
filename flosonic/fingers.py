"""Magic's extraction with the fingers of each transistor merged into one instance."""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    number = float(match.group(1))
    return number * SUFFIX[match.group(2)] if match.group(2) else number


def parameters(text):
    pairs = OrderedDict()
    for field in text.split():
        if "=" not in field:
            raise NetlistError(f"'{field}' is not a parameter")
        key, raw = field.split("=", 1)
        pairs[key.lower()] = raw
    return pairs


def merge(lines):
    """Netlist lines with the transistor fingers merged, and the counts before and after.

    Magic writes one instance per finger, which runs about four times slower in transient than
    the same circuit with m. Fingers that share model, terminals, width and length become one
    instance with m set to the count and the mean junction areas and perimeters. A finger with
    all four terminals on one net carries no current and is dropped.
    """
    groups = OrderedDict()
    out = []
    fingers = 0
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        fingers += 1
        params = parameters(rest)
        for key in ("w", "l") + JUNCTION:
            if key not in params:
                raise NetlistError(f"{name}: no {key}")
        if "m" in params or "ng" in params:
            raise NetlistError(f"{name}: already has m or ng")
        if len({drain, gate, source, bulk}) == 1:
            continue

        # drain and source in a fixed order, with their junctions
        junction = {key: value(params[key]) for key in JUNCTION}
        if source < drain:
            drain, source = source, drain
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        key = (model.lower(), drain, gate, source, bulk, value(params["w"]), value(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "line": len(out), "count": 0, "sums": dict.fromkeys(JUNCTION, 0.0),
                           "params": params}
            out.append(None)
        group = groups[key]
        group["count"] += 1
        for item in JUNCTION:
            group["sums"][item] += junction[item]

    for (model, drain, gate, source, bulk, _, _), group in groups.items():
        count = group["count"]
        fields = [f"{group['name']} {drain} {gate} {source} {bulk} {model}"]
        for item in JUNCTION:
            fields.append(f"{item}={group['sums'][item] / count:.6g}")
        fields.append(f"w={group['params']['w']} l={group['params']['l']} m={count}")
        fields += [f"{k}={v}" for k, v in group["params"].items() if k not in ("w", "l") + JUNCTION]
        out[group["line"]] = " ".join(fields)
    return out, fingers, len(groups)


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m flosonic.fingers", description=__doc__.splitlines()[0])
    top.add_argument("netlist", type=Path, help="Magic's extracted netlist")
    top.add_argument("output", type=Path)
    arguments = top.parse_args(argv)
    try:
        lines = arguments.netlist.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("no .subckt")
        merged, fingers, devices = merge(lines)
        if devices == 0:
            raise NetlistError("no transistor")
    except (OSError, NetlistError) as error:
        print(f"flosonic.fingers: {arguments.netlist}: {error}", file=sys.stderr)
        return 1

    # header naming the generator, then the netlist
    first = merged[0] if merged and merged[0].startswith("*") else "*"
    body = merged[1:] if merged and merged[0].startswith("*") else merged
    header = f"{first}, {fingers} fingers merged into {devices} devices by flosonic/fingers.py"
    arguments.output.write_text("\n".join([header] + body) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
