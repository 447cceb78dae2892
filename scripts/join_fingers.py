"""Join the fingers of an extracted cell back into its schematic's devices"""

import argparse
import collections
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def device_key(nodes, model, values):
    drain, gate, source, bulk = nodes
    return (model, round(number(values["l"]), 4), frozenset((drain, source)), gate, bulk)


# Read the schematic's devices of one subcircuit
def schematic_devices(path, cell):
    devices = collections.defaultdict(list)
    inside = False
    for line in open(path):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if MOS.match(word)), None)
        if model is None:
            continue
        nodes = words[1:5]
        values = parameters(words)
        devices[device_key(nodes, model, values)].append(
            {"name": words[0], "nodes": nodes, "nf": int(values.get("nf", "1"))})
    return devices


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    wanted = schematic_devices(args.schematic, args.cell)
    lines = open(args.extracted).read().splitlines()

    # Sort the extraction's fingers by the device they belong to
    fingers = collections.defaultdict(list)
    kept = []
    for line in lines:
        words = line.split()
        model = next((word for word in words if MOS.match(word)), None) if words else None
        if words and words[0].upper().startswith("X") and model:
            values = parameters(words)
            fingers[device_key(words[1:5], model, values)].append(values)
        else:
            kept.append(line)

    # Deal the fingers out to the schematic's devices, in the schematic's order
    joined = []
    dummy = 0
    for key, group in sorted(fingers.items(), key=lambda item: sorted(item[0][2]) + [item[0][3]]):
        model, length = key[0], key[1]
        targets = wanted.get(key)
        if not targets:
            dummy += 1
            drain, source = (sorted(key[2]) * 2)[:2]
            targets = [{"name": f"xdummy{dummy}", "nodes": [drain, key[3], source, key[4]], "nf": len(group)}]
        if sum(target["nf"] for target in targets) != len(group):
            sys.exit(f"join_fingers: {targets[0]['name']} has {len(group)} fingers in the extraction, "
                     f"{sum(target['nf'] for target in targets)} in the schematic")
        start = 0
        for target in targets:
            share = group[start:start + target["nf"]]
            start += target["nf"]
            total = {name: sum(number(finger.get(name, "0")) for finger in share)
                     for name in ("w", "ad", "as", "pd", "ps")}
            joined.append(
                f"{target['name']} {' '.join(target['nodes'])} {model} w={total['w']:.6g} l={length:.6g} "
                f"nf={target['nf']} ad={total['ad']:.6g} as={total['as']:.6g} "
                f"pd={total['pd']:.6g} ps={total['ps']:.6g}")

    # Write the netlist with the joined devices ahead of the other elements
    body = [line for line in kept if not line.lower().startswith(".ends")]
    ends = [line for line in kept if line.lower().startswith(".ends")]
    header = [line for line in body if line.startswith("*") or line.lower().startswith(".subckt")]
    rest = [line for line in body if line not in header]
    with open(args.out, "w") as out:
        out.write("\n".join(header + joined + rest + ends) + "\n")
    count = sum(len(group) for group in fingers.values())
    print(f"join_fingers: {count} fingers joined into {len(joined)} devices, {dummy} of them dummies, in {args.out}")


if __name__ == "__main__":
    main()
