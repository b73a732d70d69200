#!/usr/bin/env python3
"""Magic's extracted netlist of a cell with its parallel MOS fingers merged, one instance a group.

Magic writes every finger as an instance of its own, about 2,300 in la, and ngspice then needs
minutes and gigabytes for one ac point. Fingers of one type and size on the same gate, bulk and
pair of source and drain nets become one instance with m and mult equal to their count, so the
group keeps the mismatch spread of that many fingers. Resistors, capacitors and every wiring
capacitance pass through unchanged.
"""
import argparse
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters(fields, line):
    values = {}
    for field in fields:
        if "=" not in field:
            raise MergeError(f"no name=value in {field!r}: {line}")
        name, value = field.split("=", 1)
        try:
            values[name.lower()] = spice_number(value)
        except ValueError:
            raise MergeError(f"{name} is not a number: {line}")
    return values


def number(value):
    return f"{value:.6g}"


def merge(lines):
    """The netlist's lines with parallel MOS fingers merged, in the order each group first appears."""
    out, groups, order = [], {}, []
    inside = False
    for line in lines:
        text = line.strip()
        head = text.split(None, 1)[0].lower() if text else ""
        if head == ".subckt":
            if inside:
                raise MergeError("a .subckt inside a .subckt")
            inside = True
            out.append(text)
            continue
        if head == ".ends":
            if not inside:
                raise MergeError(".ends with no .subckt")
            out += [group_line(groups[key]) for key in order]
            groups, order, inside = {}, [], False
            out.append(text)
            continue
        fields = text.split()
        if not inside or not text or text.startswith("*") or not MOS.search(text):
            if inside and text and not text.startswith("*") and head[0] not in "xcr":
                raise MergeError(f"an element of unknown kind: {text}")
            out.append(text)
            continue
        if len(fields) < 6:
            raise MergeError(f"a MOS line with too few fields: {text}")
        name, drain, gate, source, bulk, model = fields[:6]
        values = parameters(fields[6:], text)
        if "w" not in values or "l" not in values:
            raise MergeError(f"a MOS line without w and l: {text}")
        count = values.pop("m", 1.0)
        values.pop("mult", None)
        key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        group = groups.get(key)
        if group is None:
            group = groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                                   "w": values["w"], "l": values["l"], "count": 0.0,
                                   **{junction: 0.0 for junction in JUNCTIONS}}
            order.append(key)
        swapped = drain != group["nets"][0]
        for junction in JUNCTIONS:
            if junction not in values:
                raise MergeError(f"a MOS line without {junction}: {text}")
        group["ad"] += count * values["as" if swapped else "ad"]
        group["as"] += count * values["ad" if swapped else "as"]
        group["pd"] += count * values["ps" if swapped else "pd"]
        group["ps"] += count * values["pd" if swapped else "ps"]
        group["count"] += count
    if inside:
        raise MergeError("a .subckt with no .ends")
    return out


def group_line(group):
    count = group["count"]
    each = {junction: number(group[junction] / count) for junction in JUNCTIONS}
    multiple = round(count)
    if abs(count - multiple) > 1e-9:
        raise MergeError(f"a fractional finger count {count} in {group['name']}")
    return " ".join([group["name"], *group["nets"], group["model"],
                     f"w={number(group['w'])} l={number(group['l'])}",
                     f"m={multiple} mult={multiple}",
                     " ".join(f"{junction}={each[junction]}" for junction in JUNCTIONS)])


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel MOS fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
        if not any(line.lower().startswith(".subckt") for line in merged):
            raise MergeError("no .subckt in the netlist")
    except (OSError, MergeError) as error:
        print(f"merge.py: {args.source}: {error}", file=sys.stderr)
        return 2
    with open(args.target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
