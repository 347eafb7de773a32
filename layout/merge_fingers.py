"""Finger merge for the extracted bank"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.netlist import joined_lines  # noqa: E402

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with an optional scale letter (1.3916k)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def is_transistor(tokens):
    return len(tokens) >= 6 and tokens[0][0] in "Xx" and TRANSISTOR.match(tokens[5]) is not None


def parse_transistor(tokens):
    """Name, nodes (d g s b), model and parameters of one extracted transistor line."""
    name, drain, gate, source, body, model, *rest = tokens
    values = {}
    for item in rest:
        match = PARAMETER.match(item)
        if not match:
            raise ValueError(f"{name}: unreadable parameter {item}")
        values[match.group(1)] = number(match.group(2))
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in values:
            raise ValueError(f"{name}: no {key}")
    return name, (drain, gate, source, body), model, values


def merge(lines):
    """Merge transistors that share model, gate, body, length and the pair of channel nodes.

    Drain and source may be swapped between fingers, and nf counts the fingers. Magic puts a
    node's whole junction on whichever device it meets first, so the area and perimeter of each
    channel node are pooled and shared among the merged devices by the width they put on it.
    """
    groups = {}
    junctions = {}
    order = []
    others = []
    subcircuit = None
    for line in lines:
        tokens = line.split()
        if not tokens or line.startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            subcircuit = line
            continue
        if tokens[0].lower() == ".ends":
            continue
        if is_transistor(tokens):
            name, (drain, gate, source, body), model, values = parse_transistor(tokens)
            first, second = sorted((drain, source))
            key = (model, gate, body, first, second, round(values["l"], 4))
            if key not in groups:
                groups[key] = {"name": name, "w": 0.0, "nf": 0}
                order.append(key)
            group = groups[key]
            group["w"] += values["w"]
            group["nf"] += int(values.get("nf", 1))
            for node, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
                pool = junctions.setdefault(node, {"area": 0.0, "perimeter": 0.0, "width": 0.0})
                pool["area"] += area
                pool["perimeter"] += perimeter
                pool["width"] += values["w"]
            continue
        if tokens[0][0] not in "XxCcRr":
            raise ValueError(f"unexpected line: {line.strip()}")
        others.append(line.rstrip("\n"))
    if subcircuit is None:
        raise ValueError("no .subckt line")

    # Round each merged width up by 0.1 nm, because ngspice bins on w/nf in floating point and
    # a sum of 0.42 um fingers can land a hair under the kit's 0.42 um bin edge.
    merged = []
    for key in order:
        model, gate, body, first, second, length = key
        group = groups[key]
        width = group["w"] + 1e-4

        # Share each node's pool by width; both ends on one node take a share each
        shares = {}
        for node in (first, second):
            pool = junctions[node]
            fraction = group["w"] / pool["width"]
            shares[node] = (pool["area"] * fraction, pool["perimeter"] * fraction)
        merged.append(
            f"{group['name']} {first} {gate} {second} {body} {model} w={width:.4f} l={length:.6g} "
            f"nf={group['nf']} ad={shares[first][0]:.6g} as={shares[second][0]:.6g} "
            f"pd={shares[first][1]:.6g} ps={shares[second][1]:.6g}"
        )
    name = subcircuit.split()[1]
    return [subcircuit.rstrip("\n")] + merged + others + [f".ends {name}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        lines = joined_lines(arguments.extracted.read_text())
        result = merge(lines)
    except (OSError, ValueError) as error:
        print(f"{arguments.extracted}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if is_transistor(line.split()))
    after = sum(1 for line in result if is_transistor(line.split()))
    print(f"{arguments.extracted}: {before} transistor fingers merged into {after} devices")
    name = result[0].split()[1]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(f"* {name}, extracted by Magic, parallel fingers merged\n" + "\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
