import re
from collections import Counter
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

RECORD_TAGS = set("vGKVSEFLBPATNC[]")
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S*)')


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path.read_text()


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


def count_devices(sch_path):
    """Instances of the kit's LV MOS symbols in an xschem schematic."""
    counts = dict.fromkeys(MOS_MODELS, 0)
    for tag, fields in _records(sch_path):
        if tag != "C":
            continue
        # symbol reference, x, y, rotation, flip, attributes
        _placed(sch_path, tag, fields, 4)
        symbol = Path(fields[0]).name.removesuffix(".sym")
        if symbol in counts:
            counts[symbol] += 1
    return counts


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
    """M and X lines of the active .subckt CELL, counted by model.

    With parasitics, two-terminal C and R lines (an extracted netlist's wiring)
    are passed over; any other line still fails.
    """
    counts = Counter()
    for line in _subckt(spice_path, cell)[1]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        kind = words[0][0].upper()
        if parasitics and kind in "CR" and len(words) == 4 and len(nodes) == 3 and _number(words[3]):
            continue
        well_formed = words[1:len(nodes) + 1] == nodes and (
            (kind == "M" and len(nodes) == 5) or (kind == "X" and len(nodes) >= 2))
        if not well_formed:
            raise ValueError(f"{spice_path}: cannot parse device line {line!r}")
        counts[nodes[-1]] += 1
    return dict(counts)


def _number(text):
    try:
        float(text.rstrip("fpnumkgtFPNUMKGT"))
    except ValueError:
        return False
    return True
