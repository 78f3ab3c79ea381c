"""Flattens a SPICE netlist down to the kit's devices, with the node names that ngspice gives them."""

import re


class NetlistError(Exception):
    pass


DEVICE = re.compile(r"sky130_fd_pr__\w+")


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s;|^;|\s\$\s|//", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def parse(text):
    """{subcircuit name: (ports, body lines)} and the top-level lines outside any subcircuit."""
    subcircuits, top, stack = {}, [], []
    in_control = False
    for line in logical_lines(text):
        words = line.split()
        first = words[0]
        if first == ".control":
            in_control = True
        elif first == ".endc":
            in_control = False
        elif in_control:
            continue
        elif first == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subcircuit without a name: {line}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            stack.append((words[1], ports, []))
        elif first == ".ends":
            if not stack:
                raise NetlistError(f".ends without .subckt: {line}")
            name, ports, body = stack.pop()
            subcircuits.setdefault(name, (ports, body))
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1][0]} has no .ends")
    return subcircuits, top


def instance(line):
    """(instance name, nodes, subcircuit name) of an x line."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"instance without a subcircuit: {line}")
    return words[0], words[1:-1], words[-1]


def devices(text, pattern, parameters=False):
    """[(device path, model, [node names])] of every kit device whose model matches pattern, flattened from the top.
    With parameters, each entry also holds the device's {name: value text}."""
    subcircuits, top = parse(text)
    found = []

    def walk(lines, prefix, mapping):
        for line in lines:
            if not line.startswith("x"):
                continue
            name, nodes, model = instance(line)
            nodes = [mapping.get(node, node if node in ("0", "gnd") or not prefix else f"{prefix}{node}") for node in nodes]
            if DEVICE.fullmatch(model):
                if re.search(pattern, model):
                    entry = (prefix + name, model, nodes)
                    found.append(entry + (dict(re.findall(r"(\w+)\s*=\s*([^\s=]+)", line)),) if parameters else entry)
                continue
            if model not in subcircuits:
                raise NetlistError(f"{prefix + name}: no subcircuit {model}")
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise NetlistError(f"{prefix + name}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            walk(body, f"{prefix}{name}.", dict(zip(ports, nodes)))

    walk(top, "", {})
    return found
