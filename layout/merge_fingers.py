import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unparsed value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    fields = line.split()
    if len(fields) < 7 or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed parameter {field} in: {line}")
        key, text = field.split("=", 1)
        parameters[key] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge_fingers(netlist):
    """Extracted netlist with each set of parallel MOS fingers merged into one device.

    Fingers are parallel when they share model, gate, bulk, length and finger width, and join the
    same two channel nets in either order. A finger drawn the other way round has its drain and
    source areas exchanged before they are summed. Every other line is kept as it is.
    """
    groups = {}
    order = []
    kept = []
    for line in netlist.splitlines():
        device = parse_mos(line) if line.startswith(("X", "x")) else None
        if device is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        reversed_ = source < drain
        ends = (source, drain) if reversed_ else (drain, source)
        key = (model, ends, gate, bulk, parameters["l"], parameters["w"])
        totals = groups.get(key)
        if totals is None:
            totals = groups[key] = {"name": name, "count": 0, "extra": {},
                                    **{field: 0.0 for field in SUMMED}}
            order.append(key)
            kept.append(key)
        totals["count"] += 1
        for field in SUMMED:
            if field not in parameters:
                raise NetlistError(f"no {field} in the finger {name}")
            target = SWAPPED.get(field, field) if reversed_ else field
            totals[target] += value(parameters[field])
        for field, text in parameters.items():
            if field not in SUMMED and field not in ("l", "ng"):
                totals["extra"][field] = text

    lines = []
    for entry in kept:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        model, (drain, source), gate, bulk, length, width = entry
        totals = groups[entry]
        extra = " ".join(f"{field}={text}" for field, text in sorted(totals["extra"].items()))
        lines.append(f"{totals['name']} {drain} {gate} {source} {bulk} {model} w={totals['w']:.6g} l={length}"
                     f" ng={totals['count']} ad={totals['ad']:.6g} as={totals['as']:.6g}"
                     f" pd={totals['pd']:.6g} ps={totals['ps']:.6g} {extra}".rstrip())
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1]) as handle:
        merged = merge_fingers(handle.read())
    with open(sys.argv[2], "w") as handle:
        handle.write("* merged parallel fingers, written by layout/merge_fingers.py\n" + merged)
