import re
import sys

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
JUNCTION = ("ad", "as", "pd", "ps")
SIZE = ("w", "l")


class NetlistError(ValueError):
    pass


def parse_mos(line, number):
    fields = line.split()
    if not any(MOS_MODEL.match(field) for field in fields):
        return None
    if len(fields) < 6 or not MOS_MODEL.match(fields[5]):
        raise NetlistError(f"line {number}: expected four nets before the model in: {line}")
    drain, gate, source, body, model = fields[1:6]
    values = {}
    text = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        name = name.lower()
        if not equals or name in values:
            raise NetlistError(f"line {number}: '{field}' is not a single name=value in: {line}")
        try:
            values[name] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: cannot read '{field}' in: {line}") from None
        text[name] = value
    missing = [name for name in SIZE + JUNCTION if name not in values]
    extra = [name for name in values if name not in SIZE + JUNCTION]
    if missing or extra:
        raise NetlistError(f"line {number}: missing {missing} or unexpected {extra} in: {line}")
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source,
            "body": body, "model": model, "values": values, "text": text, "line": line}


def key(device):
    values = device["values"]
    ends = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], values["w"], values["l"], device["gate"], device["body"], ends)


def oriented(device, drain):
    # a finger drawn the other way round brings its drain junction to the group's source
    values = dict(device["values"])
    if device["drain"] != drain:
        values["ad"], values["as"] = values["as"], values["ad"]
        values["pd"], values["ps"] = values["ps"], values["pd"]
    return values


def merged_line(group):
    first = group[0]
    count = len(group)
    if count == 1:
        return first["line"]
    mean = {name: sum(oriented(finger, first["drain"])[name] for finger in group) / count
            for name in JUNCTION}
    junctions = " ".join(f"{name}={mean[name]:.6g}" for name in JUNCTION)

    # m multiplies the device but leaves the kit's mismatch at one finger's
    # sigma; mult scales that sigma to the whole group, as the separate fingers had it
    return (f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['body']} "
            f"{first['model']} {junctions} w={first['text']['w']} l={first['text']['l']} "
            f"mult={count} m={count}")


def merge(lines):
    """Return the netlist's lines with every group of parallel fingers as one instance."""
    groups = {}
    slots = []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text[:1] in ("X", "x"):
            device = parse_mos(text, number)
            if device is not None:
                group = key(device)
                if group not in groups:
                    groups[group] = []
                    slots.append(group)
                groups[group].append(device)
                continue
        elif text[:1] in ("M", "m", "+"):
            raise NetlistError(f"line {number}: unexpected device or continuation: {text}")
        slots.append(text)
    return [merged_line(groups[slot]) if isinstance(slot, tuple) else slot for slot in slots]


def count_mos(lines):
    return sum(1 for line in lines if any(MOS_MODEL.match(field) for field in line.split()))


def main(source, target):
    with open(source) as file:
        lines = file.readlines()
    merged = merge(lines)
    with open(target, "w") as file:
        file.write("\n".join(merged) + "\n")
    print(f"{target}: {count_mos(lines)} MOS fingers as {count_mos(merged)} instances")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(sys.argv[1], sys.argv[2])
    except NetlistError as error:
        sys.exit(f"merge_fingers.py: {sys.argv[1]}: {error}")
