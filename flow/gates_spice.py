"""Writes the flow's gate-level netlist of selpa_dig as a SPICE subcircuit of the kit's standard cells."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUBCIRCUIT = "selpa_logic_gates"
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STDCELL_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

# Bits of the RTL ports under the pin names of selpa_logic, in its port order
PORTS = {
    "clk": "clk", "pd": "pd",
    "s1[1]": "h1", "s1[0]": "l1", "s2[1]": "h2", "s2[0]": "l2",
    "s3[1]": "h3", "s3[0]": "l3", "s4[1]": "h4", "s4[0]": "l4",
    "flash[2]": "t2", "flash[1]": "t1", "flash[0]": "t0",
    "d[5]": "d5", "d[4]": "d4", "d[3]": "d3", "d[2]": "d2", "d[1]": "d1", "d[0]": "d0",
    "valid": "valid",
}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class NetlistError(Exception):
    pass


# VERILOG
TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|(.))", re.S)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = []
    for match in TOKEN.finditer(text):
        escaped, name, number, other = match.groups()
        if escaped:
            found.append(("name", escaped[1:]))
        elif name:
            found.append(("name", name))
        elif number:
            found.append(("number", number))
        elif other and not other.isspace():
            found.append(("symbol", other))
    return found


def read_verilog(text):
    """The ports (bits) and instances (cell, name, {pin: net}) of a flat structural netlist."""
    statements, current = [], []
    for token in tokens(text):
        if token == ("symbol", ";"):
            statements.append(current)
            current = []
        elif token == ("name", "endmodule"):
            statements.append([token])
        else:
            current.append(token)
    if any(current):
        raise NetlistError("the netlist ends inside a statement")

    module, ports, instances = None, [], []
    for statement in statements:
        if not statement:
            continue
        kind, word = statement[0]
        if kind != "name":
            raise NetlistError(f"unexpected statement starting with {word!r}")
        if word == "module":
            if module is not None:
                raise NetlistError("the netlist holds more than one module")
            module = statement[1][1]
        elif word in ("input", "output", "inout"):
            ports += declared_bits(statement[1:])
        elif word in ("wire", "endmodule"):
            continue
        elif word in ("assign", "supply0", "supply1", "reg", "parameter"):
            raise NetlistError(f"unsupported statement '{word}'")
        else:
            instances.append(read_instance(statement))
    if module is None:
        raise NetlistError("no module in the netlist")
    return module, ports, instances


def declared_bits(rest):
    values = [value for _, value in rest]
    if values[:1] == ["["]:
        if len(values) < 6 or values[2] != ":" or values[4] != "]":
            raise NetlistError(f"unparsed range in {' '.join(values)}")
        high, low = int(values[1]), int(values[3])
        step = 1 if high >= low else -1
        bits = [f"[{index}]" for index in range(low, high + step, step)]
        names = values[5:]
    else:
        bits, names = [""], values
    names = [name for name in names if name != ","]
    return [name + bit for name in names for bit in bits]


def read_instance(statement):
    values = [value for _, value in statement]
    if len(values) < 4 or values[2] != "(" or values[-1] != ")":
        raise NetlistError(f"unparsed statement: {' '.join(values)}")
    cell, name, body = values[0], values[1], values[3:-1]
    pins = {}
    position = 0
    while position < len(body):
        if body[position] == ",":
            position += 1
            continue
        if body[position] != "." or body[position + 2] != "(":
            raise NetlistError(f"unparsed connection of {name}: {' '.join(body[position:])}")
        pin = body[position + 1]
        end = body.index(")", position + 3)
        net = body[position + 3:end]
        if not net:
            raise NetlistError(f"pin {pin} of {name} is left open")
        if len(net) == 4 and net[1] == "[" and net[3] == "]":
            net = [f"{net[0]}[{net[2]}]"]
        if len(net) != 1:
            raise NetlistError(f"unsupported connection of {name}/{pin}: {' '.join(net)}")
        pins[pin] = net[0]
        position = end + 1
    return cell, name, pins


# SPEF
def read_spef(text):
    """Each net's summed ground and coupling capacitance (F), by its unescaped name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit.group(2).upper() not in UNITS:
        raise NetlistError("the SPEF gives no capacitance unit")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]

    names = {}
    capacitance = {}
    section = net = total = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        head = words[0]
        if head == "*NAME_MAP":
            section = "names"
        elif head == "*D_NET":
            if len(words) != 3 or net is not None:
                raise NetlistError(f"SPEF line {number}: unparsed net header")
            net = unescape(names.get(words[1], words[1]))
            total = float(words[2]) * scale
            capacitance[net] = 0.0
            section = "net"
        elif head == "*END":
            if net is None:
                raise NetlistError(f"SPEF line {number}: *END outside a net")
            if abs(capacitance[net] - total) > 1e-3 * total + 1e-21:
                raise NetlistError(f"net {net}: capacitors sum to {capacitance[net]:.4g} F "
                                   f"against a total of {total:.4g} F")
            section = net = None
        elif head == "*CAP" and net is not None:
            section = "cap"
        elif head.startswith("*") and not head[1:].isdigit():
            section = "net" if net is not None else None
        elif section == "names":
            if len(words) != 2:
                raise NetlistError(f"SPEF line {number}: unparsed name map entry")
            names[head] = words[1]
        elif section == "cap":
            if len(words) not in (3, 4):
                raise NetlistError(f"SPEF line {number}: unparsed capacitor")
            capacitance[net] += float(words[-1]) * scale
    if net is not None:
        raise NetlistError(f"the SPEF ends inside net {net}")
    if not capacitance:
        raise NetlistError("the SPEF holds no net")
    return capacitance


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


# KIT CELLS
def read_cells(text):
    """Pin order and transistor count of each subcircuit in the kit's SPICE."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and words[0][0] in "XxMm":
            cells[name]["devices"] += 1
    return cells


def read_outputs(text):
    """Output pins of each cell in the kit's Verilog models."""
    outputs = {}
    for match in re.finditer(r"^\s*module\s+(\w+)(.*?)^\s*endmodule", text, re.M | re.S):
        declared = re.findall(r"^\s*output\s+([^;]+);", match.group(2), re.M)
        outputs[match.group(1)] = {pin.strip() for line in declared for pin in line.split(",")}
    if not outputs:
        raise NetlistError("no cell in the kit's Verilog models")
    return outputs


# SPICE
def node(net, nodes):
    if net in PORTS:
        return PORTS[net]
    return nodes.setdefault(net, "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net))


def write_spice(verilog, spef, cells, outputs, stdcell_path, sources):
    module, ports, instances = read_verilog(verilog)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports of {module} are {' '.join(ports)}, not those of selpa_logic")
    capacitance = read_spef(spef)

    nodes = {}
    used = set()
    lines = []
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of {name} is not in the kit's SPICE")
        if not cells[cell]["devices"]:
            continue
        connections = []
        for pin in cells[cell]["pins"]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pin in pins:
                connections.append(node(pins[pin], nodes))
                used.add(pins[pin])
            elif pin in outputs.get(cell, ()):
                connections.append(re.sub(r"[^A-Za-z0-9_]", "_", f"open_{name}_{pin}"))
            else:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is not connected")
        unknown = set(pins) - set(cells[cell]["pins"])
        if unknown:
            raise NetlistError(f"{name} ({cell}) connects pins the cell lacks: {' '.join(unknown)}")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', name)} {' '.join(connections)} {cell}")

    missing = sorted(used - set(capacitance))
    if missing:
        raise NetlistError(f"nets without parasitics: {' '.join(missing)}")
    extra = sorted(set(capacitance) - used - set(PORTS))
    if extra:
        raise NetlistError(f"parasitics of nets not in the netlist: {' '.join(extra)}")
    # SPICE names are not case-sensitive
    if len({name.lower() for name in nodes.values()}) != len(nodes):
        raise NetlistError("two nets map to one SPICE node")
    if len({line.split()[0].lower() for line in lines}) != len(lines):
        raise NetlistError("two instances map to one SPICE name")

    pin_order = list(PORTS.values()) + ["vdd", "vss"]
    out = [f"* Generated by flow/gates_spice.py from {sources}. Do not edit.",
           "* Filler and tap cells are left out, because they have no transistors.",
           f".include {stdcell_path}",
           "",
           f".subckt {SUBCIRCUIT} {' '.join(pin_order)}",
           "",
           "* CELLS"] + lines + ["", "* WIRE CAPACITANCE FROM THE SPEF"]
    for net in sorted(capacitance, key=lambda net: node(net, nodes)):
        if capacitance[net] > 0:
            out.append(f"c{node(net, nodes)} {node(net, nodes)} vss {capacitance[net] * 1e15:.4g}f")
    out += ["", f".ends {SUBCIRCUIT}", ""]
    return "\n".join(out), len(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/flow/selpa_dig.v")
    parser.add_argument("--spef", default="build/flow/selpa_dig.spef")
    parser.add_argument("--out", default="build/gates/selpa_logic_gates.spice")
    options = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        parser.error("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"])

    try:
        text, count = write_spice(Path(options.netlist).read_text(), Path(options.spef).read_text(),
                                  read_cells((kit / STDCELL_SPICE).read_text()),
                                  read_outputs((kit / STDCELL_VERILOG).read_text()),
                                  kit / STDCELL_SPICE, f"{options.netlist} and {options.spef}")
    except (OSError, ValueError, NetlistError) as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"gates_spice: {count} cells into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
