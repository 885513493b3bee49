"""Switches and sampled nodes of the noise bench, found in the netlist that the bench is given.

The drawn core comes either from its schematic, where a device is xcol.xcore.xsampler.xmcn, or
flat from its extracted layout, where it is xcol.xcore.x31. A switch is any transistor whose gate
is one of the phase ports named for its cell, and a sampled node is the far side of a switch.
The result is an ngspice script that sets the lists and names, or nothing and an error line.
"""
import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sg13_(hv|lv)_(nmos|pmos)")


def read_cells(text):
    """{subcircuit name: (ports, [(instance, nodes, model)])}, the first definition of each."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells, current, opened = {}, None, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if opened:
                raise ValueError(f"subcircuit {words[1]} opens inside {opened}")
            opened = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            current = None if words[1] in cells else (words[1], ports, [])
        elif words[0] == ".ends":
            if current:
                cells[current[0]] = (current[1], current[2])
            current, opened = None, None
        elif current and words[0].startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                raise ValueError(f"instance line without nodes: {line}")
            current[2].append((words[0], names[:-1], names[-1]))
    if opened:
        raise ValueError(f"subcircuit {opened} has no .ends")
    return cells


def flatten(cells, name, path, nets=None):
    """Every kit device under the cell as (ngspice name, model, nodes). A node is ('port', NAME)
    for a port of the top cell, else its ngspice name."""
    ports, instances = cells[name]
    nets = nets or {port: ("port", port) for port in ports}
    devices = []
    for instance, nodes, model in instances:
        mapped = [nets.get(node, node if node == "0" else f"{path}.{node}") for node in nodes]
        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(nodes):
                raise ValueError(f"{path}.{instance} has {len(nodes)} nodes for {len(inner_ports)} ports of {model}")
            devices += flatten(cells, model, f"{path}.{instance}", dict(zip(inner_ports, mapped)))
        else:
            devices.append((f"{path}.{instance}", model, mapped))
    return devices


def find_switches(cells, cell, path, gates):
    """The transistors of one cell whose gate is on one of the given ports. Every port must
    drive at least one, so that a renamed port cannot leave a switch out unseen."""
    cell, gates = cell.lower(), [gate.lower() for gate in gates]
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    unknown = [gate for gate in gates if gate not in cells[cell][0]]
    if unknown:
        raise ValueError(f"{cell} has no port {' '.join(unknown)}")

    switches = []
    for device, model, nodes in flatten(cells, cell, path.lower()):
        if TRANSISTOR.fullmatch(model) and len(nodes) == 4 and nodes[1] in [("port", gate) for gate in gates]:
            switches.append((device, model, nodes))
    idle = [gate for gate in gates if not any(nodes[1] == ("port", gate) for _, _, nodes in switches)]
    if idle:
        raise ValueError(f"no transistor of {cell} has its gate on {' '.join(idle)}")
    return switches


def far_node(switches, gate, near):
    """The one node that the switches on the gate port connect, other than near."""
    found = {node for _, _, nodes in switches if nodes[1] == ("port", gate.lower())
             for node in (nodes[0], nodes[2]) if node != near}
    if len(found) != 1:
        raise ValueError(f"the switches on {gate} reach {len(found)} nodes besides {near[1] if isinstance(near, tuple) else near}")
    node = found.pop()
    if isinstance(node, tuple):
        raise ValueError(f"the switches on {gate} reach the port {node[1]}, not an inner node")
    return node


def script(cells, groups, nodes):
    found = [find_switches(cells, cell, path, gates) for cell, path, gates in groups]
    switches = [switch for group in found for switch in group]

    names = {}
    for name, gate, near in nodes:
        near = names[near] if near in names else ("port", near.lower())
        names[name] = far_node(found[0], gate, near)

    kinds = {"nmos": [], "pmos": []}
    for device, model, _ in switches:
        kinds[TRANSISTOR.fullmatch(model)[2]].append(device)
    lines = ["*ng_script", ".control"]
    lines += [f'set {name} = "{node}"' for name, node in names.items()]
    lines += [f"set switches_n = ( {' '.join(kinds['nmos'])} )", f"set switches_p = ( {' '.join(kinds['pmos'])} )"]
    lines += ["set names_ok = 1", ".endc", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--switches", nargs="+", action="append", default=[], metavar="CELL PATH GATE",
                        help="a cell, its instance path and the ports that drive its switch gates")
    parser.add_argument("--node", nargs=3, action="append", default=[], metavar=("NAME", "GATE", "NEAR"),
                        help="a variable for the node beyond the first cell's switches on GATE, seen from the port or node NEAR")
    try:
        args = parser.parse_args(argv)
    except SystemExit:
        print("Error: noise_devices: the arguments cannot be read")
        return 1

    args.output.unlink(missing_ok=True)
    try:
        groups = []
        for entry in args.switches:
            if len(entry) < 3:
                raise ValueError("--switches needs a cell, a path and at least one gate port")
            groups.append((entry[0], entry[1], entry[2:]))
        if not groups:
            raise ValueError("no --switches given")
        text = script(read_cells(args.netlist.read_text()), groups, args.node)
    except (OSError, ValueError) as error:
        print(f"Error: noise_devices: {error}")
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
