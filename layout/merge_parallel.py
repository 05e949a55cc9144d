import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
VARACTOR = re.compile(r"sky130_fd_pr__cap_var_[lh]vt$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parse(line):
    fields = line.split()
    names = [i for i, field in enumerate(fields) if "=" not in field]
    model_index = names[-1]
    parameters = OrderedDict(field.split("=", 1) for field in fields[model_index + 1:])
    return fields[0], fields[1:model_index], fields[model_index], parameters


# Magic extracts every finger and every varactor unit as a device of its own, and a few
# hundred identical model evaluations made the whole-circuit benches ten times slower.
# Fingers on the same four nets fold into one device with nf fingers and summed areas;
# varactor units fold into one instance with m units, as the schematic writes them.
def merge(lines):
    output, groups = [], OrderedDict()
    for line in lines:
        if not line[:1] in "xX":
            output.append(line)
            continue
        name, nets, model, parameters = parse(line)
        if MOS.search(model) and len(nets) == 4:
            drain, gate, source, body = nets
            key = ("mos", model, tuple(sorted((drain, source))), gate, body, parameters["l"])
        elif VARACTOR.search(model):
            key = ("var", model, tuple(nets), parameters["w"], parameters["l"])
        else:
            output.append(line)
            continue
        if key not in groups:
            groups[key] = []
            output.append(key)
        groups[key].append((name, nets, parameters))

    lines = []
    for item in output:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        members = groups[item]
        name, nets, parameters = members[0]
        if item[0] == "mos":
            merged = OrderedDict(parameters)
            for key in SUMMED:
                if key in parameters:
                    merged[key] = f"{sum(float(member[2][key]) for member in members):.6g}"
            merged["nf"] = str(sum(int(float(member[2].get("nf", 1))) for member in members))
        else:
            merged = OrderedDict(parameters)
            merged["m"] = str(sum(int(float(member[2].get("m", 1))) for member in members))
        text = " ".join(f"{key}={value}" for key, value in merged.items())
        lines.append(f"{name} {' '.join(nets)} {item[1]} {text}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/merge_parallel.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    with open(argv[0]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"error: {argv[0]} holds no subcircuit", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
