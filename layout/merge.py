import argparse
import re
import sys
from pathlib import Path

MAGIC_TITLE = re.compile(r"\* (\S+), extracted by Magic$")
MERGED = "fingers merged by layout/merge.py from Magic's extraction"
MERGED_TITLE = re.compile(rf"\* (\S+), {MERGED}$")
MOS_MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
SUMMED = ("w", "as", "ad", "ps", "pd")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class Refused(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise Refused(f"{where}: '{text}' is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def metres(value):
    return f"{value * 1e6:.6g}u"


def square_metres(value):
    return f"{value * 1e12:.6g}p"


# READING
def logical_lines(text, path):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise Refused(f"{path}:{index}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def instance(line, where):
    words = line.split()
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nodes, parameters = words[1:count], {}
    for word in words[count:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value or key.lower() in parameters:
            raise Refused(f"{where}: cannot read '{word}' in '{line[:60]}'")
        parameters[key.lower()] = value
    if len(nodes) < 3:
        raise Refused(f"{where}: cannot read '{line[:60]}'")
    return words[0], nodes, parameters


def read(path, title_pattern=MAGIC_TITLE):
    text = path.read_text()
    first = text.splitlines()[0] if text else ""
    title = title_pattern.match(first.strip())
    if not title:
        raise Refused(f"{path} was not written by Magic's extraction (signoff extract): its first line is "
                      f"'{first[:60]}', not '* CELL, extracted by Magic'")
    cell = title.group(1)
    ports, elements, ended = None, [], False
    for index, line in logical_lines(text, path)[1:]:
        where = f"{path}:{index}"
        head = line.split()[0].lower()
        if line.startswith("*"):
            continue
        if ended:
            raise Refused(f"{where}: '{line[:40]}' after .ends")
        if head == ".subckt":
            words = line.split()
            if ports is not None or len(words) < 2 or words[1] != cell:
                raise Refused(f"{where}: expected one .subckt {cell}")
            ports = words[2:]
        elif head == ".ends":
            if ports is None:
                raise Refused(f"{where}: .ends before .subckt")
            ended = True
        elif ports is None:
            raise Refused(f"{where}: '{line[:40]}' before .subckt")
        elif head[0] in "cr":
            words = line.split()
            if len(words) != 4:
                raise Refused(f"{where}: cannot read '{line[:60]}'")
            value = number(words[3], where)
            elements.append({"kind": head[0], "line": line, "value": value})
        elif head[0] == "x":
            name, nodes, parameters = instance(line, where)
            model = nodes[-1]
            if model in MOS_MODELS:
                elements.append(mos(name, nodes[:-1], model, parameters, where))
            else:
                for key, value in parameters.items():
                    number(value, where)
                elements.append({"kind": "x", "line": line, "model": model})
        else:
            raise Refused(f"{where}: cannot read '{line[:60]}'")
    if not ended:
        raise Refused(f"{path}: no .ends {cell}, the netlist is cut short")
    return cell, ports, elements


def mos(name, terminals, model, parameters, where):
    if len(terminals) != 4:
        raise Refused(f"{where}: {model} with {len(terminals)} terminals")
    missing = [key for key in ("w", "l") + SUMMED[1:] if key not in parameters]
    if missing:
        raise Refused(f"{where}: {model} {name} has no {' '.join(missing)}")
    values = {key: number(parameters[key], where) for key in SUMMED}
    length = number(parameters["l"], where)
    fingers = number(parameters.get("ng", "1"), where)
    if fingers < 1 or fingers != int(fingers):
        raise Refused(f"{where}: ng={parameters['ng']} is not a whole number of fingers")
    others = tuple(sorted((key, value) for key, value in parameters.items() if key not in SUMMED + ("l", "ng")))
    return {"kind": "mos", "name": name, "terminals": terminals, "model": model, "length": length,
            "fingers": int(fingers), "values": values, "others": others}


# MERGING
# A merged device takes the kit's model of a drawn device of ng fingers, whose outer gate fringe
# (cfrw / ng) is that of the device's two outer edges, where Magic's fingers apart count it at
# every finger.
def merge(elements):
    groups, merged = {}, []
    for element in elements:
        if element["kind"] != "mos":
            merged.append(element)
            continue
        drain, gate, source, bulk = element["terminals"]
        key = (element["model"], element["length"], gate, bulk, frozenset((drain, source)), element["others"])
        if key not in groups:
            groups[key] = dict(element, values=dict(element["values"]))
            merged.append(groups[key])
            continue
        group = groups[key]
        values = element["values"]
        # A finger drawn the other way round brings its source junction to the group's drain.
        if drain != group["terminals"][0]:
            values = dict(values, ad=values["as"], pd=values["ps"], **{"as": values["ad"], "ps": values["pd"]})
        for name in SUMMED:
            group["values"][name] += values[name]
        group["fingers"] += element["fingers"]
    return merged


def line_of(element):
    if element["kind"] != "mos":
        return element["line"]
    values = element["values"]
    words = [element["name"], *element["terminals"], element["model"],
             f"w={metres(values['w'])}", f"l={metres(element['length'])}", f"ng={element['fingers']}",
             f"as={square_metres(values['as'])}", f"ad={square_metres(values['ad'])}",
             f"ps={metres(values['ps'])}", f"pd={metres(values['pd'])}"]
    words += [f"{key}={value}" for key, value in element["others"]]
    return " ".join(words)


def write(path, cell, ports, elements):
    lines = [f"* {cell}, {MERGED}",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [line_of(element) for element in elements]
    lines.append(f".ends {cell}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def summary(elements):
    devices = [element for element in elements if element["kind"] == "mos"]
    wiring = sum(element["value"] for element in elements if element["kind"] == "c")
    return len(devices), sum(element["values"]["w"] for element in devices), wiring


def main(arguments):
    parser = argparse.ArgumentParser(description="Merge the fingers of each device in Magic's extracted netlist.")
    parser.add_argument("extracted", type=Path, help="Magic's netlist of the cell, as signoff extract writes it")
    parser.add_argument("--layout", type=Path, required=True, help="the GDS that was extracted")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        if not options.extracted.is_file():
            raise Refused(f"{options.extracted} does not exist; run signoff extract first")
        if not options.layout.is_file():
            raise Refused(f"{options.layout} does not exist")
        if options.extracted.stat().st_mtime < options.layout.stat().st_mtime:
            raise Refused(f"{options.extracted} is older than {options.layout}; extract the layout again")
        cell, ports, elements = read(options.extracted)
        merged = merge(elements)
    except Refused as refusal:
        print(f"merge: {refusal}", file=sys.stderr)
        return 1
    write(options.out, cell, ports, merged)
    before, after = summary(elements), summary(merged)
    print(f"{cell}: {before[0]} MOS fingers into {after[0]} devices, {before[1] * 1e6:.6g} um of width and "
          f"{after[2] * 1e15:.6g} fF of wiring kept, written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
