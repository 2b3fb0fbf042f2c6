# ============================================================================
# merge_fingers.py  parallel MOS fingers of an extracted netlist merged
# ============================================================================
"""Magic writes one device per drawn finger, so the 560 um pair alone
becomes 224 devices and every transient run of the extracted core slows
down several times. Fingers that share model, length, width and all four
nets are written as one instance with M equal to their count, and with the
kit's mult parameter set alike, because the kit scales its mismatch by
1/sqrt(w l mult) while M multiplies the current. Junction areas and
perimeters are averaged on each net, so M times each equals the fingers'
sum. Every
other line, the parasitic capacitors included, is copied unchanged.

    python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
GEOMETRY = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def merge(text, keep_multiplied=False):
    out, groups, order = [], {}, []
    cell = None
    for line in logical_lines(text):
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends"):
            cell = fields[1] if fields[0].lower() == ".subckt" and len(fields) > 1 else None
        if not fields or not fields[0].upper().startswith("X"):
            out.append(line)
            continue
        nets = [f for f in fields[1:] if "=" not in f]
        params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
        if len(nets) != 5 or not MOS.match(nets[4]):
            out.append(line)
            continue
        if any(key.lower() in ("m", "mult") for key in params):
            if keep_multiplied:
                out.append(line)
                continue
            raise ValueError(f"device already multiplied: {line}")
        drain, gate, source, body, model = nets
        ends = tuple(sorted((drain, source)))
        sizes = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY))
        key = (cell, model, ends, gate, body, sizes)
        if key not in groups:
            groups[key] = {"name": fields[0], "nets": nets, "params": params, "sums": dict.fromkeys(GEOMETRY, 0.0),
                           "count": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        swapped = drain != group["nets"][0]
        for name in GEOMETRY:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
            group["sums"][name] += float(params.get(own, "0"))

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        count = group["count"]
        params = dict(group["params"])
        for name in GEOMETRY:
            params[name] = f"{group['sums'][name] / count:.6g}"
        text = " ".join([group["name"]] + group["nets"] + [f"{k}={v}" for k, v in params.items()])
        if count > 1:
            text += f" mult={count} M={count}"
        lines.append(text)
    return "\n".join(lines) + "\n", len(order), sum(g["count"] for g in groups.values())


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    merged, instances, fingers = merge(text)
    if fingers == 0:
        print(f"merge_fingers: no MOS in {argv[1]}", file=sys.stderr)
        return 2
    with open(argv[2], "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {fingers} MOS fingers written as {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
