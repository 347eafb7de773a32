"""Netlist reading"""

import re

FIXED_WIDTH = re.compile(r"^(sky130_fd_pr__res_x?high_po)_(\d+)p(\d+)$", re.IGNORECASE)


def joined_lines(text):
    """Lines of a SPICE text with continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """(ports, body lines) of subcircuit name, as a schematic or an extraction writes it."""
    lines = joined_lines(text)
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            ports = [token for token in tokens[2:] if "=" not in token]
            for end, closing in enumerate(lines[index + 1:], index + 1):
                if closing.split()[0].lower() == ".ends":
                    return ports, lines[index + 1:end]
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"no subcircuit {name} in the netlist")


def devices(body):
    """Token lists of the transistor and kit-device instances in body lines, names in lower case.

    ngspice keeps instance names in lower case, and an extraction writes them as X0, X1 and so on.
    """
    found = []
    for line in body:
        tokens = line.split("$")[0].split()
        if tokens and tokens[0][0].lower() in "xm":
            found.append([tokens[0].lower()] + tokens[1:])
    return found


def model_name(tokens):
    """The kit model of a device line, or an empty string."""
    return next((token for token in tokens[1:] if token.lower().startswith("sky130_")), "")


def gate_resistors(netlist_text):
    """(gate node, resistor instance) of each varactor gate in yc_bank, the gate on tank_p first.

    A varactor is a pfet with drain, source and well on vctl. Several sections or fingers may
    share a gate, and an extraction lists them in any order, with a resistor's ends either way.
    """
    _, body = subcircuit(netlist_text, "yc_bank")
    found_devices = devices(body)
    gates = []
    for tokens in found_devices:
        if "pfet" in model_name(tokens) and tokens[1] == tokens[3] == tokens[4] == "vctl" and tokens[2] not in gates:
            gates.append(tokens[2])

    # Put the gate coupled to tank_p first
    def on_tank_n(gate):
        return not any("cap_" in model_name(tokens) and {gate, "tank_p"} <= set(tokens[1:3])
                       for tokens in found_devices)

    gates.sort(key=on_tank_n)
    found = [(gate, tokens[0]) for gate in gates for tokens in found_devices
             if "res_" in model_name(tokens) and gate in tokens[1:3]]
    if not gates or {gate for gate, _ in found} != set(gates):
        raise ValueError("yc_bank holds no varactor gate with its own resistor")
    return found


def noisy_resistors(netlist_text):
    """The netlist with every fixed-width poly resistor written as the kit's general model of that width.

    Magic extracts a 1.41 um high-po resistor as sky130_fd_pr__res_high_po_1p41. The kit's
    combined models write that as the general model one level down, and its older ngspice library
    as a behavioural resistor that ngspice gives no noise. The general model of the same width and
    length is the same device, and keeps the noise vectors at the instance, where the noise run reads them.
    """
    lines = []
    for line in netlist_text.splitlines():
        tokens = line.split()
        match = None
        if tokens and tokens[0][0].lower() == "x":
            match = next((found for found in map(FIXED_WIDTH.match, tokens[1:]) if found), None)
        if match is None:
            lines.append(line)
            continue
        if any(token.lower().startswith("w=") for token in tokens):
            raise ValueError(f"a fixed-width resistor also gives a width: {line.strip()}")
        model = match.group(0)
        width = f"w={int(match.group(2))}.{match.group(3)}"
        lines.append(line.replace(model, f"{match.group(1)} {width}", 1))
    return "\n".join(lines) + "\n"
