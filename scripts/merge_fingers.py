"""Merge the parallel fingers of an extracted netlist into one device each.

Magic extracts every gate finger as a device of its own, which makes a transient of the drawn ring
core 1.6 times as slow as the schematic. Fingers that share drain and source (either way round),
gate, body, model and length become one device with the summed width, nf and junctions, as the
schematic writes them. Every capacitor is kept.

    python3 scripts/merge_fingers.py build/extracted/pq_ringcore.spice build/layout/pq_ringcore.spice
"""

import sys


class NetlistError(Exception):
    pass


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number, with its scale suffix (Magic writes large junction perimeters as 1.2031k)."""
    lower = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * SUFFIXES[suffix]
    return float(lower)


def parse_device(line):
    fields = line.split()
    if len(fields) < 7:
        raise NetlistError(f"short device line: {line}")
    name, drain, gate, source, body, model = fields[:6]
    values = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        key, value = field.split("=", 1)
        try:
            values[key.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"unreadable number {value!r} in: {line}") from None
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"device without {key}: {line}")
    return name, drain, gate, source, body, model, values


def merge(lines):
    """Return the merged netlist lines, the transistor counts before and after, and the capacitor count."""
    out, groups, order, capacitors, others = [], {}, [], [], []
    inside = False
    before = 0
    for line in lines:
        text = line.strip()
        lower = text.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            out.append(text)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                out.append(device_line(groups[key]))
            out.extend(others)
            out.extend(capacitors)
            out.append(text)
            inside = False
            continue
        if not inside:
            out.append(text)
            if lower.startswith("x") or lower.startswith("c"):
                raise NetlistError(f"element outside a subcircuit: {text}")
            continue
        if lower.startswith("x") and "fet" not in lower:
            others.append(text)
        elif lower.startswith("x"):
            before += 1
            name, drain, gate, source, body, model, values = parse_device(text)
            ends = tuple(sorted((drain, source)))
            key = (ends, gate, body, model, values["l"])
            flipped = (drain, source) != ends
            if flipped:
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            if key not in groups:
                groups[key] = {"name": name, "nodes": (ends[0], gate, ends[1], body), "model": model,
                               "l": values["l"], "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
            group = groups[key]
            group["w"] += values["w"]
            group["nf"] += int(values.get("nf", 1))
            for junction in ("ad", "as", "pd", "ps"):
                group[junction] += values.get(junction, 0.0)
        elif lower.startswith("c"):
            capacitors.append(text)
        elif lower.startswith("*") or not text:
            out.append(text)
        else:
            raise NetlistError(f"unexpected line in a subcircuit: {text}")
    if inside:
        raise NetlistError("missing .ends")
    return out, before, len(order), len(capacitors)


def device_line(group):
    drain, gate, source, body = group["nodes"]
    return (f"{group['name']} {drain} {gate} {source} {body} {group['model']} "
            f"w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = sys.argv[1], sys.argv[2]
    try:
        with open(source) as handle:
            lines, before, after, kept = merge(handle.read().splitlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(target, "w") as handle:
        handle.write(f"* {target}: generated by scripts/merge_fingers.py from {source}\n")
        handle.write("\n".join(lines) + "\n")
    print(f"merge_fingers: {before} devices to {after}, {kept} capacitors kept, wrote {target}")


if __name__ == "__main__":
    main()
