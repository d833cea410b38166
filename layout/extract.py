"""Core extraction with merged fingers"""
import re
from collections import defaultdict
import subprocess
import sys
from pathlib import Path

from measure.netlist import read_subcircuits, spice_number, split_instance

MAGICRC = "/opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
RESISTORS = ("rppd", "rhigh", "rsil")
SCRIPT = """crashbackups stop
drc off
gds read core_flat.gds
load core
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o core_magic.spice
quit -noprompt
"""


def merge_fingers(lines):
    """Join parallel fingers into one device with summed width, areas and perimeters and ng fingers.

    Magic writes every finger as its own device, which makes the simulation many times slower. Fingers
    that share gate, bulk, model, length and the same pair of diffusion nets are summed exactly, with
    source and drain swapped where a finger is drawn the other way round. The lines take the schematic's
    form (total w with ng), because m on an instance of the kit's MOS subcircuits gave wrong figures here.
    """
    groups = defaultdict(lambda: {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "ng": 0})
    order = []
    others = []
    for line in lines:
        if not line[:1] or line[0] not in "Xx":
            others.append(line)
            continue
        fields = line.split()
        if len(fields) > 4 and fields[4] in RESISTORS:
            others.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        values = dict(field.split("=", 1) for field in fields[6:])
        if set(values) - {"w", "l", "as", "ad", "ps", "pd", "pre_layout"} or "w" not in values:
            sys.exit(f"extract: unexpected device line: {line}")
        if source < drain:
            drain, source = source, drain
            values["as"], values["ad"] = values.get("ad", "0"), values.get("as", "0")
            values["ps"], values["pd"] = values.get("pd", "0"), values.get("ps", "0")
        key = (drain, gate, source, bulk, model, values["l"])
        if key not in groups:
            order.append(key)
        group = groups[key]
        for name in ("w", "as", "ad", "ps", "pd"):
            group[name] += spice_number(values.get(name, "0"))
        group["ng"] += 1
    devices = []
    for index, key in enumerate(order):
        drain, gate, source, bulk, model, length = key
        group = groups[key]
        devices.append(f"X{index} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length} "
                       f"ng={group['ng']} as={group['as']:.6g} ad={group['ad']:.6g} "
                       f"ps={group['ps']:.6g} pd={group['pd']:.6g}")
    return others, devices


def schematic_devices(path, top="core"):
    """Flat devices of the schematic's top cell, each with its hierarchical name, nets, model and size."""
    cells = read_subcircuits([path])
    if top not in cells:
        sys.exit(f"extract: no .subckt {top} in {path}")
    devices = []

    def walk(cell, prefix, nets):
        for tokens in cells[cell][1]:
            if not tokens[0].startswith("x"):
                continue
            terminals, model, values = split_instance(tokens)
            mapped = [nets.get(net, prefix + net) for net in terminals]
            if model in cells:
                walk(model, f"{prefix}{tokens[0]}.", dict(zip(cells[model][0], mapped)))
            else:
                devices.append({"name": prefix + tokens[0], "nets": mapped, "model": model,
                                "w": spice_number(values.get("w", "0")), "l": spice_number(values.get("l", "0"))})

    walk(top, "", {port: port for port in cells[top][0]})
    return devices


def layout_devices(lines):
    """Merged devices and resistors of the extraction, in the form that schematic_devices gives."""
    devices = []
    for line in lines:
        fields = line.split()
        terminals = [field for field in fields[1:] if "=" not in field]
        model = terminals.pop()
        values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        devices.append({"name": fields[0], "nets": terminals, "model": model.lower(),
                        "w": spice_number(values.get("w", "0")), "l": spice_number(values.get("l", "0"))})
    return devices


def terminal_orders(device):
    """Terminal orders under which a device is the same: drain and source swap, and so do resistor ends."""
    nets = device["nets"]
    return [nets, [nets[1], nets[0]] + nets[2:]] if device["model"] in RESISTORS else \
        [nets, [nets[2], nets[1], nets[0]] + nets[3:]]


def match_names(drawn, schematic, ports):
    """Pair each drawn device with its schematic device, and each drawn net with a schematic net.

    Ports are known by their labels. A drawn device is paired once exactly one unpaired schematic device
    of its model and size agrees with every net already paired, which fixes its other nets; the rounds
    repeat until every device is paired.
    """
    nets = {port: port for port in ports}
    taken = set(ports)
    devices = {}
    for _ in range(len(drawn) + 1):
        progress = False
        for device in drawn:
            if device["name"] in devices:
                continue
            fits = []
            for candidate in schematic:
                if candidate["name"] in devices.values() or candidate["model"] != device["model"]:
                    continue
                if abs(candidate["l"] - device["l"]) > 0.01 * candidate["l"] or \
                        abs(candidate["w"] - device["w"]) > 0.01 * candidate["w"]:
                    continue
                for order in terminal_orders(candidate):
                    pairs = list(zip(device["nets"], order))
                    if len(pairs) == len(device["nets"]) == len(order) and all(
                            nets.get(mine, theirs if theirs not in taken else None) == theirs
                            for mine, theirs in pairs):
                        fits.append((candidate, pairs))
            if len({candidate["name"] for candidate, _ in fits}) != 1 or \
                    len({tuple(pairs) for _, pairs in fits}) != 1:
                continue
            candidate, pairs = fits[0]
            devices[device["name"]] = candidate["name"]
            for mine, theirs in pairs:
                nets[mine] = theirs
                taken.add(theirs)
            progress = True
        if not progress:
            break
    unpaired = [device["name"] for device in drawn if device["name"] not in devices]
    if unpaired or len(devices) != len(schematic):
        sys.exit(f"extract: {len(unpaired)} drawn devices found no single schematic device "
                 f"({' '.join(unpaired[:8])}), {len(schematic) - len(devices)} schematic devices unpaired")
    return devices, nets


def renamed(line, devices, nets):
    """A netlist line with the schematic's device and net names."""
    fields = line.split()
    name = devices.get(fields[0], fields[0])
    return " ".join([name] + [nets.get(field, field) if "=" not in field else field for field in fields[1:]])


def spread_bodies(capacitors, resistors, connected):
    """Move each resistor body's capacitance half to each end of its resistor.

    Magic writes the body of an rppd as a net of its own, joined to the rest only by capacitors, which
    leaves the operating point without a DC path to it.
    """
    coupled = defaultdict(set)
    for line in capacitors:
        nets = set(line.split()[1:3])
        if len(nets - connected) == 1:
            loose = (nets - connected).pop()
            coupled[loose] |= nets - {loose}
    ends = {}
    for loose, nets in coupled.items():
        owners = [line.split()[1:3] for line in resistors if set(line.split()[1:3]) <= nets]
        if len(owners) != 1:
            sys.exit(f"extract: cannot place the floating net {loose} on one resistor")
        ends[loose] = owners[0]
    kept = []
    moved = 0
    for line in capacitors:
        name, first, second, value = line.split()[:4]
        loose = [net for net in (first, second) if net not in connected]
        if not loose:
            kept.append(line)
            continue
        if len(loose) > 1 or loose[0] not in ends:
            sys.exit(f"extract: capacitor {name} joins nets with no DC path")
        moved += 1
        other = second if loose[0] == first else first
        if other in ends[loose[0]]:
            continue
        half = spice_number(value) / 2
        kept += [f"{name}{end} {terminal} {other} {half:.6g}" for end, terminal in zip("ab", ends[loose[0]])]
    return kept, moved


def main(argv):
    gds = Path(argv[1] if len(argv) > 1 else "build/layout/core.gds")
    schematic = Path(argv[2] if len(argv) > 2 else "circuits/core.sp")
    output = Path(argv[3] if len(argv) > 3 else "build/layout/core_extracted.spice")
    work = output.parent / "extract"
    work.mkdir(parents=True, exist_ok=True)

    # Flatten the PCells into the core cell
    import klayout.db as db

    print(f"extract: flattening {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("core")
    top.flatten(True)
    layout.write(str(work / "core_flat.gds"))

    # Extract capacitance with Magic
    print("extract: running Magic")
    (work / "extract.tcl").write_text(SCRIPT)
    with open(work / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"], cwd=work, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    netlist = (work / "core_magic.spice").read_text()

    # Give the cell the schematic's name and port order
    ports = re.search(r"^\.subckt\s+core\s+(.*)$", schematic.read_text(), re.MULTILINE | re.IGNORECASE)
    if not ports:
        sys.exit(f"extract: no .subckt core in {schematic}")
    names = ports.group(1).split()
    lines = netlist.splitlines()
    subckt = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(subckt) != 1:
        sys.exit("extract: Magic wrote no single top subcircuit")
    nets = set(re.findall(r"\S+", "\n".join(line for line in lines if line.startswith(("X", "x", "C", "c")))))
    missing = [name for name in names if name not in nets]
    if missing:
        sys.exit(f"extract: ports without a labelled net: {' '.join(missing)}")
    fingers = sum(1 for line in lines if line.startswith(("X", "x")))
    body, devices = merge_fingers(lines[subckt[0] + 1:])
    resistors = [line for line in body if line.startswith(("X", "x"))]
    connected = set(names) | {"0"} | {net for line in devices + resistors for net in line.split()[1:5]}
    capacitors, moved = spread_bodies([line for line in body if line.startswith(("C", "c"))], resistors, connected)

    # Give the devices and inner nets the schematic's hierarchical names, which the testbenches probe
    drawn = layout_devices(devices + resistors)
    pairs, net_names = match_names(drawn, schematic_devices(schematic), names)
    loose = {net for line in capacitors for net in line.split()[1:3]} - set(net_names) - {"0"}
    if loose:
        sys.exit(f"extract: capacitors on nets that no device touches: {' '.join(sorted(loose)[:8])}")
    devices = [renamed(line, pairs, net_names) for line in devices]
    resistors = [renamed(line, pairs, net_names) for line in resistors]
    capacitors = [renamed(line, {}, net_names) for line in capacitors]
    text = (lines[:subckt[0]] + [".subckt core " + " ".join(names)] + devices + resistors + capacitors
            + [".ends core"])
    output.write_text("\n".join(text) + "\n")
    print(f"extract: {fingers - len(resistors)} fingers merged into {len(devices)} devices, "
          f"{len(resistors)} resistors, {len(capacitors)} capacitors ({moved} moved off resistor bodies), "
          f"each named after its schematic device, written to {output}")


if __name__ == "__main__":
    main(sys.argv)
