"""The routed trim logic as one SPICE subcircuit of the kit's cells, from the flow's final Verilog and DEF."""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

KIT = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_LEF = f"{KIT}/lef/sg13g2_stdcell.lef"
KIT_SPICE = f"{KIT}/spice/sg13g2_stdcell.spice"
SUBCKT = "osc_trim_routed"
RAIL = "vlogic"
GROUND = "gnd"
# fF per um of routed signal wire, the platform's set_wire_rc -signal in its setRC.tcl
WIRE_FF_PER_UM = 0.173072
# device models whose second node is a gate; every other node of every device is a junction
GATED_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


class NetlistError(RuntimeError):
    """An input that cannot be turned into the routed subcircuit."""


def read(path):
    path = Path(os.path.expandvars(str(path)))
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    return path.read_text()


def spice_name(name):
    """A Verilog or DEF net name as a SPICE node: bus bits become name_bit, other symbols underscores."""
    name = name.replace("\\", "").strip()
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# kit views

def kit_spice(text):
    """Each cell's pin order and device lines, from the kit's cell netlist."""
    cells, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current or len(words) < 2:
                raise NetlistError(f"cell netlist line {number}: unexpected .subckt")
            current = words[1]
            cells[current] = {"pins": words[2:], "devices": []}
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"cell netlist line {number}: .ends outside a cell")
            current = None
        elif line.startswith("+"):
            raise NetlistError(f"cell netlist line {number}: continuation lines are not read")
        elif current:
            cells[current]["devices"].append(words)
    if current:
        raise NetlistError(f"cell netlist: {current} has no .ends")
    if not cells:
        raise NetlistError("cell netlist: no cells")
    return cells


def kit_lef(text):
    """Each macro's pins with their direction and use, from the kit's cell LEF."""
    macros, macro, pin = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1]
            macros[macro] = {}
        elif words[0] == "PIN" and macro:
            pin = words[1]
            macros[macro][pin] = {"direction": None, "use": "SIGNAL"}
        elif words[0] == "DIRECTION" and pin:
            macros[macro][pin]["direction"] = words[1]
        elif words[0] == "USE" and pin:
            macros[macro][pin]["use"] = words[1]
        elif words[0] == "END" and len(words) > 1:
            if words[1] == pin:
                pin = None
            elif words[1] == macro:
                macro = None
    if not macros:
        raise NetlistError("cell LEF: no macros")
    return macros


def supply_pins(lef_pins):
    return {pin: info["use"] for pin, info in lef_pins.items() if info["use"] in ("POWER", "GROUND")}


def junction_pins(cell):
    """Pins of a kit cell that reach a junction (source, drain, bulk or diode) rather than a gate only."""
    pins = set(cell["pins"])
    reached = set()
    for device in cell["devices"]:
        nodes = [word for word in device[1:] if "=" not in word]
        model = nodes[-1] if nodes else ""
        for position, node in enumerate(nodes[:-1]):
            if node in pins and not (model in GATED_MODELS and position == 1):
                reached.add(node)
    return reached


# flow views

VERILOG_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+|[()\[\]:,.;]|\S")


def verilog(text):
    """Ports in order, and each instance's cell and pin-to-net map, from a flat structural netlist."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = VERILOG_TOKEN.findall(text)
    statements, current = [], []
    for token in tokens:
        if token == "endmodule":
            if current:
                raise NetlistError(f"Verilog: unfinished statement before endmodule: {' '.join(current)}")
            statements.append(["endmodule"])
        elif token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise NetlistError(f"Verilog: unfinished statement at the end: {' '.join(current[:12])}")

    modules = [statement for statement in statements if statement and statement[0] == "module"]
    if len(modules) != 1 or statements[-1] != ["endmodule"]:
        raise NetlistError("Verilog: not one module with its endmodule")
    header = modules[0]
    if len(header) < 4 or header[2] != "(" or header[-1] != ")":
        raise NetlistError(f"Verilog: unreadable module header: {' '.join(header)}")
    order = [token for token in header[3:-1] if token != ","]
    top = header[1]

    widths, directions, instances = {}, {}, {}
    for statement in statements:
        if not statement or statement[0] in ("module", "endmodule"):
            continue
        keyword = statement[0]
        if keyword in ("input", "output", "inout", "wire"):
            rest = statement[1:]
            bits = None
            if rest and rest[0] == "[":
                if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
                    raise NetlistError(f"Verilog: unreadable range in: {' '.join(statement)}")
                high, low = int(rest[1]), int(rest[3])
                bits = list(range(high, low - 1, -1)) if high >= low else list(range(high, low + 1))
                rest = rest[5:]
            names = [token for token in rest if token != ","]
            if not names or any(not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", name) for name in names):
                raise NetlistError(f"Verilog: unreadable declaration: {' '.join(statement)}")
            for name in names:
                if keyword != "wire":
                    directions[name] = keyword
                    widths[name] = bits
            continue
        if keyword == "assign":
            raise NetlistError(f"Verilog: assign is not read: {' '.join(statement)}")
        instances_add(instances, statement)

    ports = []
    for name in order:
        if name not in directions:
            raise NetlistError(f"Verilog: port {name} has no direction")
        bits = widths[name]
        ports += [(f"{name}[{bit}]", directions[name]) for bit in bits] if bits else [(name, directions[name])]
    return top, ports, instances


def instances_add(instances, statement):
    """One instance statement: CELL NAME ( .PIN(NET), ... )."""
    text = " ".join(statement)
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"Verilog: unreadable statement: {text[:120]}")
    cell, name = statement[0], statement[1].lstrip("\\")
    body = statement[3:-1]
    pins, position = {}, 0
    while position < len(body):
        if body[position] == ",":
            position += 1
            continue
        if body[position] != "." or position + 3 >= len(body) or body[position + 2] != "(":
            raise NetlistError(f"Verilog: unreadable connection in {name}: {text[:120]}")
        pin = body[position + 1]
        close = body.index(")", position + 3) if ")" in body[position + 3:] else -1
        if close < 0:
            raise NetlistError(f"Verilog: unclosed connection in {name}")
        net = body[position + 3:close]
        if len(net) == 4 and net[1] == "[" and net[3] == "]":
            net = [f"{net[0]}[{net[2]}]"]
        if len(net) > 1:
            raise NetlistError(f"Verilog: net expression {' '.join(net)} on {name}.{pin} is not read")
        if pin in pins:
            raise NetlistError(f"Verilog: pin {pin} of {name} connected twice")
        pins[pin] = net[0].lstrip("\\") if net else None
        position = close + 1
    if name in instances:
        raise NetlistError(f"Verilog: instance {name} appears twice")
    instances[name] = {"cell": cell, "pins": pins}


def def_file(text):
    """The DEF's components (name to cell), its database units and each net's routed length in um."""
    units = re.search(r"(?m)^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text)
    if not units:
        raise NetlistError("DEF: no UNITS DISTANCE MICRONS line")
    scale = int(units[1])
    section = re.search(r"(?ms)^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text)
    if not section:
        raise NetlistError("DEF: no COMPONENTS section")
    components = {}
    for statement in section[2].split(";"):
        statement = statement.strip()
        if not statement:
            continue
        match = re.fullmatch(r"-\s+(\S+)\s+(\S+)(\s+\+.*)?", statement, flags=re.S)
        if not match:
            raise NetlistError(f"DEF: unreadable component: {statement[:100]}")
        name = match[1].replace("\\", "")
        if name in components:
            raise NetlistError(f"DEF: component {name} appears twice")
        components[name] = match[2]
    if len(components) != int(section[1]):
        raise NetlistError(f"DEF: COMPONENTS says {section[1]} but lists {len(components)}")

    lengths = {}
    nets = re.search(r"(?ms)^NETS\s+(\d+)\s*;(.*?)^END NETS", text)
    if not nets:
        raise NetlistError("DEF: no NETS section")
    for statement in nets[2].split(";"):
        statement = statement.strip()
        if not statement:
            continue
        match = re.match(r"-\s+(\S+)", statement)
        if not match:
            raise NetlistError(f"DEF: unreadable net: {statement[:100]}")
        lengths[match[1].replace("\\", "")] = routed_length(statement) / scale
    if len(lengths) != int(nets[1]):
        raise NetlistError(f"DEF: NETS says {nets[1]} but lists {len(lengths)}")
    return components, lengths


POINT = re.compile(r"\(\s*(\*|-?\d+)\s+(\*|-?\d+)(?:\s+-?\d+)?\s*\)")


def routed_length(statement):
    """Sum of the wire segments of a net's ROUTED statement, in database units; patches are left out."""
    if "+ ROUTED" not in statement:
        return 0
    route = statement.split("+ ROUTED", 1)[1]
    total = 0
    for piece in route.split(" NEW "):
        piece = re.sub(r"RECT\s*\([^)]*\)", " ", piece)
        x = y = None
        for match in POINT.finditer(piece):
            new_x = x if match[1] == "*" else int(match[1])
            new_y = y if match[2] == "*" else int(match[2])
            if new_x is None or new_y is None:
                raise NetlistError(f"DEF: a route starts with '*': {piece[:80]}")
            if x is not None:
                total += abs(new_x - x) + abs(new_y - y)
            x, y = new_x, new_y
    return total


# the subcircuit

def build(verilog_text, def_text, lef_text, spice_text):
    """The subcircuit's lines, and a report of the cells on each input port."""
    top, ports, instances = verilog(verilog_text)
    components, lengths = def_file(def_text)
    lef = kit_lef(lef_text)
    cells = kit_spice(spice_text)

    missing = sorted(set(instances) - set(components))
    if missing:
        raise NetlistError(f"instances of the Verilog missing from the DEF: {', '.join(missing[:5])}")
    for name, instance in instances.items():
        if components[name] != instance["cell"]:
            raise NetlistError(f"{name} is {instance['cell']} in the Verilog but {components[name]} in the DEF")

    port_nets = {name: spice_name(name) for name, _ in ports}
    used = {}
    lines, loads = [], defaultdict(list)
    for name in sorted(components):
        cell = components[name]
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's cell netlist")
        if cell not in lef:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's cell LEF")
        order = cells[cell]["pins"]
        supplies = supply_pins(lef[cell])
        if set(order) != set(lef[cell]):
            raise NetlistError(f"{cell}: pins {' '.join(order)} in the netlist but {' '.join(lef[cell])} in the LEF")
        connected = instances[name]["pins"] if name in instances else {}
        if name not in instances and set(order) != set(supplies):
            raise NetlistError(f"{name}: {cell} is in the DEF only but has signal pins")
        unknown = set(connected) - set(order)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in supplies:
                nodes.append(RAIL if supplies[pin] == "POWER" else GROUND)
                continue
            net = connected.get(pin)
            if net is None:
                if lef[cell][pin]["direction"] != "OUTPUT":
                    raise NetlistError(f"{name}: input pin {pin} of {cell} is unconnected")
                nodes.append(f"dangling_{spice_name(name)}_{pin}")
                continue
            node = spice_name(net)
            if used.setdefault(node, net) != net:
                raise NetlistError(f"nets {used[node]} and {net} both become {node}")
            if node in (RAIL, GROUND):
                raise NetlistError(f"net {net} takes the name of a supply")
            nodes.append(node)
            loads[net].append((name, cell, pin))
        instance = f"x{spice_name(name)}"
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    if len({line.split()[0] for line in lines}) != len(lines):
        raise NetlistError("two instances take one SPICE name")

    # cells on each input port
    report = []
    for port, direction in ports:
        if direction != "input":
            continue
        if not loads[port]:
            raise NetlistError(f"input port {port} drives no cell")
        report.append(f"{port}: " + ", ".join(f"{cell}.{pin} ({name})" for name, cell, pin in sorted(loads[port])))
        for name, cell, pin in loads[port]:
            if pin in junction_pins(cells[cell]):
                raise NetlistError(f"port {port} reaches a junction of {cell} {name} at pin {pin}, which would "
                                   "forward-bias into the collapsed rail")

    # wire loads
    wires = []
    for net in sorted(lengths):
        if net not in loads and net not in port_nets:
            raise NetlistError(f"DEF net {net} is not in the Verilog")
        capacitance = lengths[net] * WIRE_FF_PER_UM
        if capacitance > 0:
            wires.append(f"cw_{spice_name(net)} {spice_name(net)} {GROUND} {capacitance:.3f}f")

    pins = [port_nets[name] for name, _ in ports] + [RAIL, GROUND]
    physical = sum(1 for name in components if name not in instances)
    counts = defaultdict(int)
    for cell in components.values():
        counts[cell] += 1
    body = [f".subckt {SUBCKT} {' '.join(pins)}",
            f"* {top}: {len(components)} instances, {len(instances)} of the Verilog and {physical} physical cells of the DEF",
            "* " + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())),
            "* cells on the input ports, each on a gate only",
            *[f"* {line}" for line in report],
            "",
            *lines,
            "",
            f"* routed wire, {WIRE_FF_PER_UM} fF/um",
            *wires,
            f".ends {SUBCKT}"]
    return body, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("def_path", metavar="def")
    parser.add_argument("output")
    parser.add_argument("--lef", default=KIT_LEF)
    parser.add_argument("--spice", default=KIT_SPICE)
    arguments = parser.parse_args(argv)
    try:
        body, report = build(read(arguments.verilog), read(arguments.def_path), read(arguments.lef), read(arguments.spice))
    except NetlistError as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1
    title = (f"* Generated by scripts/logic_spice.py from the flow's {Path(arguments.verilog).name} and "
             f"{Path(arguments.def_path).name} on the kit's cells; do not edit")
    Path(arguments.output).write_text("\n".join([title, *body]) + "\n")
    for line in report:
        print(line)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
