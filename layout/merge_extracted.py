#!/usr/bin/env python3
"""Merge the DTC's extracted netlist for simulation.

Magic writes every finger and every MIM unit of the DTC as its own device,
about 800 of them, where the schematic has 60 with m. This script reads the
netlist that `signoff extract` writes and merges devices that are the same
in every terminal and size into one with m (MOS drains and sources taken
either way round, their diffusion areas and perimeters averaged so that the
totals stay), sums capacitors between the same two nets, and drops MIM units
and capacitors whose two terminals are one net (the shorted dummies). The
circuit is the same; the simulator only has fewer devices to evaluate.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_\w+$")
VALUE = re.compile(r"^([0-9.eE+-]+)([fpnu]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class MergeError(RuntimeError):
    pass


def parameters(words, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError("a parameter without a value: %s" % line)
        found[key] = value
    return found


def farads(text, line):
    match = VALUE.match(text)
    if not match:
        raise MergeError("capacitance not read: %s" % line)
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    head, tail = [], []
    mos = OrderedDict()
    mim = OrderedDict()
    caps = OrderedDict()
    inside = False
    for raw in lines:
        line = raw.strip()
        if line.lower().startswith(".subckt"):
            inside = True
            head.append(line)
            continue
        if line.lower().startswith(".ends"):
            inside = False
            tail.append(line)
            continue
        if not inside:
            # before the subcircuit, or after its .ends
            (tail if tail else head).append(line)
            continue
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0] in "Xx":
            model_at = next((i for i, w in enumerate(words) if MOS.match(w) or MIM.match(w)), None)
            if model_at is None:
                raise MergeError("a subcircuit that is not a kit MOS or MIM: %s" % line)
            model = words[model_at]
            nets = words[1:model_at]
            sizes = parameters(words[model_at + 1:], line)
            # m multiplies the device; the kit's mult only scales its mismatch and
            # must say the same
            count = int(sizes.pop("m", "1"))
            if int(sizes.pop("mult", str(count))) != count:
                raise MergeError("mult and m differ: %s" % line)
            if MOS.match(model):
                if len(nets) != 4:
                    raise MergeError("a MOS without four terminals: %s" % line)
                drain, gate, source, body = nets
                diffusion = {k: float(sizes.pop(k)) for k in ("ad", "as", "pd", "ps") if k in sizes}
                if source < drain:
                    drain, source = source, drain
                    diffusion = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k]: v
                                 for k, v in diffusion.items()}
                key = (model, drain, gate, source, body, tuple(sorted(sizes.items())))
                entry = mos.setdefault(key, {"count": 0, "sums": {}})
                entry["count"] += count
                for k, v in diffusion.items():
                    entry["sums"][k] = entry["sums"].get(k, 0.0) + v * count
            else:
                if len(nets) != 2:
                    raise MergeError("a MIM without two terminals: %s" % line)
                if nets[0] == nets[1]:
                    continue
                key = (model, nets[0], nets[1], tuple(sorted(sizes.items())))
                mim[key] = mim.get(key, 0) + count
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise MergeError("a capacitor line not read: %s" % line)
            a, b = sorted(words[1:3])
            if a == b:
                continue
            caps[(a, b)] = caps.get((a, b), 0.0) + farads(words[3], line)
        else:
            raise MergeError("an element that this script does not merge: %s" % line)
    if not head or not tail:
        raise MergeError("no .subckt and .ends")
    body = []
    for index, ((model, drain, gate, source, body_net, sizes), entry) in enumerate(mos.items()):
        count = entry["count"]
        diffusion = " ".join("%s=%.6g" % (k, entry["sums"][k] / count) for k in ("ad", "as", "pd", "ps")
                             if k in entry["sums"])
        size = " ".join("%s=%s" % kv for kv in sizes)
        body.append("XM%d %s %s %s %s %s %s %s mult=%d m=%d" % (index, drain, gate, source, body_net, model, size,
                                                              diffusion, count, count))
    for index, ((model, top, bottom, sizes), count) in enumerate(mim.items()):
        size = " ".join("%s=%s" % kv for kv in sizes)
        body.append("XC%d %s %s %s %s mult=%d m=%d" % (index, top, bottom, model, size, count, count))
    for index, ((a, b), value) in enumerate(caps.items()):
        body.append("C%d %s %s %.6gf" % (index, a, b, value * 1e15))
    return head, body, tail, sum(e["count"] for e in mos.values()), len(mos), sum(mim.values()), len(mim)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--in", dest="source", type=Path, default=ROOT / "build" / "extracted" / "eurilo_dtc.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "eurilo_dtc_extracted.spice")
    args = parser.parse_args()
    if not args.source.exists():
        raise MergeError("%s is missing (signoff extract writes it)" % args.source)
    head, body, tail, mos_count, mos_merged, mim_count, mim_merged = merge(args.source.read_text().splitlines())
    text = ["* eurilo_dtc, extracted by Magic through signoff extract, merged by layout/merge_extracted.py",
            "* (generated; %d MOS as %d, %d MIM units as %d)" % (mos_count, mos_merged, mim_count, mim_merged)]
    text += [line for line in head if not line.startswith("* eurilo_dtc, extracted")] + body + tail
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(text) + "\n")
    print("wrote %s: %d MOS as %d, %d MIM units as %d, %d capacitors" % (args.out, mos_count, mos_merged, mim_count,
                                                                       mim_merged, len([b for b in body if b[0] == "C"])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MergeError as error:
        print("merge_extracted: %s" % error, file=sys.stderr)
        sys.exit(1)
