#!/usr/bin/env python3
"""Parallel fingers of an extracted netlist merged into one device each, with m.

Magic writes every drawn finger as its own transistor, which costs a model evaluation each at
every time step. Fingers on the same nets with the same model, w and l become one device whose
junctions are their mean and whose m and mult are their count, because the kit scales its
mismatch by mult. A transistor with drain, gate and source on one net is dropped, as LVS drops
it.
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    pass


def parse_params(words):
    params = OrderedDict()
    for word in words:
        if "=" not in word:
            raise MergeError(f"parameter {word!r} has no value")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return params


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(lines):
    """The lines of a netlist with its parallel MOS fingers merged; returns (lines, before, after)."""
    groups = OrderedDict()
    out = []
    before = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 6 and MOS.match(words[5]):
            before += 1
            drain, gate, source, bulk, model = words[1:6]
            params = parse_params(words[6:])
            for key in ("w", "l"):
                if key not in params:
                    raise MergeError(f"{words[0]}: no {key}")
            if drain == gate == source:
                continue
            count = int(number(params.pop("m", "1")))
            params.pop("mult", None)
            ends = tuple(sorted((drain, source)))
            key = (model, gate, bulk, ends, params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": words[0], "drain": drain, "source": source, "count": 0,
                               "junction": {name: 0.0 for name in JUNCTION}, "params": params}
                out.append(key)
            group = groups[key]
            group["count"] += count
            for name in JUNCTION:
                group["junction"][name] += count * number(params.get(name, "0"))
        else:
            out.append(line)

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, _, w, l = item
        group = groups[item]
        count = group["count"]
        fields = [group["name"], group["drain"], gate, group["source"], bulk, model]
        for name, value in group["params"].items():
            if name in JUNCTION:
                value = f"{group['junction'][name] / count:.6g}"
            fields.append(f"{name}={value}")
        # the kit scales mismatch by mult, not m; without mult, N fingers would draw one finger's spread
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(fields))
    return merged, before, len(groups)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    source, target = map(Path, sys.argv[1:])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{source}: no .subckt")
    merged, before, after = merge(lines)
    if after == 0:
        raise MergeError(f"{source}: no transistor")
    header = [f"* {source.name} with its parallel fingers merged by scripts/merge_parallel.py (generated)"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + merged) + "\n")
    print(f"{source}: {before} transistors, {after} after merging")


if __name__ == "__main__":
    main()
