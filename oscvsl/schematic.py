import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from oscvsl.cells import PHYSICAL

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

RECORD_TAGS = set("vGKVSEFLBPATNC[]")
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S*)')


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None


def _brace_group(text, i, path):
    depth = 1
    start = i + 1
    i += 1
    while depth:
        if i >= len(text):
            raise ValueError(f"{path}: unbalanced braces")
        if text[i] == "\\":
            i += 2
            continue
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
        i += 1
    return text[start:i - 1], i


def _records(path):
    text = _read(path)
    records = []
    depth = 0  # inside embedded symbols
    i = 0
    while i < len(text):
        if text[i].isspace():
            i += 1
            continue
        tag = text[i]
        after = text[i + 1:i + 2]
        if tag not in RECORD_TAGS or after and not after.isspace():
            raise ValueError(f"{path}: unknown record {text[i:].split(maxsplit=1)[0]!r}")
        i += 1

        fields = []
        while i < len(text) and text[i] != "\n":
            if text[i] in " \t\r":
                i += 1
            elif text[i] == "{":
                field, i = _brace_group(text, i, path)
                fields.append(field)
            else:
                start = i
                while i < len(text) and not text[i].isspace():
                    i += 1
                fields.append(text[start:i])

        if tag == "[":
            depth += 1
        elif tag == "]":
            depth -= 1
        elif depth == 0:
            records.append((tag, fields))

    if not any(tag == "v" and fields and fields[0].startswith("xschem version=")
               for tag, fields in records):
        raise ValueError(f"{path}: not an xschem file")
    return records


def _placed(path, tag, fields, numbers):
    if len(fields) != numbers + 2:
        raise ValueError(f"{path}: malformed {tag} record {' '.join(fields)!r}")
    try:
        for value in fields[1:numbers + 1]:
            float(value)
    except ValueError:
        raise ValueError(f"{path}: malformed {tag} record {' '.join(fields)!r}") from None
    return dict((key, value.strip('"')) for key, value in ATTRIBUTE.findall(fields[-1]))


def symbol_ports(sym_path):
    """Pin names of an xschem symbol in file order, which is the .subckt order."""
    ports = []
    for tag, fields in _records(sym_path):
        if tag != "B":
            continue
        attributes = _placed(sym_path, tag, fields, 4)
        if fields[0] != "5":
            continue
        if not attributes.get("name"):
            raise ValueError(f"{sym_path}: pin without a name")
        ports.append(attributes["name"])

    if not ports:
        raise ValueError(f"{sym_path}: no pins")
    if len(set(ports)) != len(ports):
        raise ValueError(f"{sym_path}: duplicate pins {ports}")
    return ports


def _multiplier(text, where):
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise ValueError(f"{where}: m={text} is not a positive integer")
    return int(text)


def count_devices(sch_path):
    """Instances of the kit's MOS symbols in an xschem schematic, each counted m times."""
    counts = Counter()
    for tag, fields in _records(sch_path):
        if tag != "C":
            continue
        # symbol reference, x, y, rotation, flip, attributes
        attributes = _placed(sch_path, tag, fields, 4)
        symbol = Path(fields[0]).name.removesuffix(".sym")
        if symbol in MOS_MODELS:
            counts[symbol] += _multiplier(attributes.get("m", "1"), f"{sch_path}: {attributes.get('name')}")
    return dict(counts)


def _subckt(spice_path, cell):
    lines = []
    for raw in _read(spice_path).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    body = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            return ports, body
        else:
            body.append(line)

    if ports is None:
        raise ValueError(f"{spice_path}: no active .subckt {cell}")
    raise ValueError(f"{spice_path}: .subckt {cell} has no .ends")


def subckt_ports(spice_path, cell):
    """Port list of the active .subckt CELL line."""
    return _subckt(spice_path, cell)[0]


def netlist_devices(spice_path, cell, parasitics=False):
    """MOS devices of the active .subckt CELL by model, each counted m times.

    An M or X line must call one of the kit's MOS models, and ng (gate fingers
    of one transistor) does not count. With parasitics, two-terminal C and R
    lines (an extracted netlist's wiring) are passed over; any other line fails.
    """
    counts = Counter()
    for line in _subckt(spice_path, cell)[1]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        kind = words[0][0].upper()
        if parasitics and kind in "CR" and len(words) == 4 and len(nodes) == 3 and _number(words[3]):
            continue
        if kind not in "MX" or len(nodes) < 2 or words[1:len(nodes) + 1] != nodes:
            raise ValueError(f"{spice_path}: cannot parse device line {line!r}")

        model = nodes[-1].lower()
        if model not in MOS_MODELS:
            raise ValueError(f"{spice_path}: unknown model {nodes[-1]} in {line!r}")
        if len(nodes) != 5:
            raise ValueError(f"{spice_path}: cannot parse device line {line!r}")

        pairs = [word.split("=", 1) for word in words[len(nodes) + 1:]]
        parameters = {name.lower(): value for name, value in pairs}
        if len(parameters) != len(pairs):
            raise ValueError(f"{spice_path}: repeated parameter in {line!r}")
        counts[model] += _multiplier(parameters.get("m", "1"), f"{spice_path}: {line!r}")
    return dict(counts)


def _number(text):
    try:
        float(text.rstrip("fpnumkgtFPNUMKGT"))
    except ValueError:
        return False
    return True


def check_netlist(cell, schematic, symbol, netlist):
    """Fails unless the netlist has the symbol's ports and the schematic's MOS devices."""
    drawn = count_devices(schematic)
    if cell in PHYSICAL and drawn:
        raise ValueError(f"{schematic}: {cell} is a physical cell but has devices {drawn}")
    if cell not in PHYSICAL and not drawn:
        raise ValueError(f"{schematic}: no device of the kit's MOS models ({', '.join(MOS_MODELS)})")

    ports = symbol_ports(symbol)
    netlisted = subckt_ports(netlist, cell)
    if netlisted != ports:
        raise ValueError(f"{netlist}: .subckt {cell} ports {' '.join(netlisted)} differ from "
                         f"the symbol's {' '.join(ports)}")

    devices = netlist_devices(netlist, cell)
    if devices != drawn:
        raise ValueError(f"{netlist}: devices {devices} differ from the schematic's {drawn}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks an xschem netlist against its schematic and symbol.")
    parser.add_argument("cell")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--symbol", required=True)
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args(argv)
    try:
        check_netlist(args.cell, args.schematic, args.symbol, args.netlist)
    except (OSError, ValueError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
