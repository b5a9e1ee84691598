"""Merge the parallel fingers of an extracted netlist, named after the schematic's devices.

Magic's extraction lists every finger as its own transistor, which makes a bench on the drawn OTA
about six times slower than on its schematic. Fingers with the same nets, model, W and L become
one instance with m = n, with their junction areas and perimeters summed. The kit's models draw
mismatch from sqrt(l*w*mult), so n is passed as mult too, or the group would get one finger's sigma.
Each group takes the name of the schematic device on the same nets, so @m probes still work.
"""

import argparse
import sys


def read_lines(path):
    return open(path).read().replace("\n+", " ").splitlines()


def subckt(lines, cell, path):
    body, header, inside = [], None, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            header, inside = words, True
        elif words[0].lower() == ".ends" and inside:
            return header, body
        elif inside and not line.startswith("*"):
            body.append(line)
    sys.exit(f"{path}: no complete .subckt {cell}")


def transistor(words):
    name, drain, gate, source, bulk, model = words[:6]
    values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    return name, drain.lower(), gate.lower(), source.lower(), bulk.lower(), model, values


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    text = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SUFFIXES[suffix]
    return float(text)


def schematic_names(lines):
    names = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            name, drain, gate, source, bulk, model, _ = transistor(words)
            names[(model, gate, bulk, frozenset((drain, source)))] = name
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("cell")
    parser.add_argument("output")
    args = parser.parse_args()

    header, body = subckt(read_lines(args.extracted), args.cell, args.extracted)
    schematic_header, schematic_body = subckt(read_lines(args.schematic), args.cell, args.schematic)
    if [port.lower() for port in header[2:]] != [port.lower() for port in schematic_header[2:]]:
        sys.exit(f"{args.extracted}: ports {' '.join(header[2:])} differ from the schematic's")
    names = schematic_names(schematic_body)

    groups = {}
    others = []
    for line in body:
        words = line.split()
        if words[0][0] not in "Xx" or len(words) < 6 or "fet" not in words[5]:
            others.append(line)
            continue
        _, drain, gate, source, bulk, model, values = transistor(words)
        key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        group = groups.setdefault(key, {"drain": drain, "source": source, "count": 0,
                                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        swapped = drain != group["drain"]
        group["count"] += 1
        group["ad"] += number(values["as" if swapped else "ad"])
        group["as"] += number(values["ad" if swapped else "as"])
        group["pd"] += number(values["ps" if swapped else "pd"])
        group["ps"] += number(values["pd" if swapped else "ps"])

    lines, used, dummies = [], set(), 0
    for (model, gate, bulk, ends, width, length), group in groups.items():
        if {gate, bulk} | ends == {bulk}:
            dummies += 1
            name = f"XDUMMY{dummies}"
        else:
            name = names.get((model, gate, bulk, ends))
            if name is None:
                sys.exit(f"{args.extracted}: no schematic device of {model} with gate {gate} on {' '.join(sorted(ends))}")
            while name in used:
                name += "_"
        used.add(name)
        count = group["count"]
        sizes = " ".join(f"{key}={group[key] / count:.6g}" for key in ("ad", "pd", "as", "ps"))
        lines.append(f"{name} {group['drain']} {gate} {group['source']} {bulk} {model} {sizes} "
                     f"w={width} l={length} m={count} mult={count}")

    missing = sorted(set(names.values()) - used)
    if missing:
        sys.exit(f"{args.extracted}: schematic devices {' '.join(missing)} not found")

    with open(args.output, "w") as out:
        out.write(f"* {args.cell}, Magic's extraction with parallel fingers merged, written by elba.extracted_netlist\n")
        out.write(" ".join(header) + "\n")
        out.write("\n".join(lines + others) + "\n")
        out.write(f".ends {args.cell}\n")


if __name__ == "__main__":
    main()
