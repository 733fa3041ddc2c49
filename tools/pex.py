#!/usr/bin/env python3
"""Simulation netlists of the drawn core from the sign-off's extraction.

Reads build/extracted/CELL.spice (`signoff extract tools/magic.toml CELL`)
and Magic's own files of the same cell (flat.ext, flat.spice), and writes
build/pex/CELL.spice with these changes:

- every npn13G2 gets selft=0, as in the schematic, because the kit's thermal
  node stalls the solver at ss_cold and near zero current;
- a dummy with every terminal on one net is left out, since it can carry no
  current or charge;
- Magic gives each rppd and rhigh body a net of its own, held only by a 1e15
  ohm resistor. Its capacitance to the substrate is already in the kit's
  resistor model (r3_cmc, ca and cp to the body terminal), so that part is
  dropped; its couplings to other nets are moved half to each terminal of the
  resistor it belongs to;
- series resistor bars are joined (merge_series) and the capacitors between
  the same two nets summed into one (merge_parallel). Magic writes one
  capacitor for each overlap and fringe it finds, so the Brokaw gave 2,551
  capacitors between 81 pairs of nets: each costs the solver a stamp at
  every step and says nothing the sum does not.
"""

import argparse
import glob
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NPN = "npn13g2"
RESISTORS = ("rppd", "rhigh")
MAGIC_UNITS_PER_UM = 200
SUBSTRATE = ("VSS", "0")


class NetlistError(ValueError):
    pass


def magic_to_net(name):
    """Magic's a_X_Y# node name as the sign-off writes it (net_X_Y in um)."""
    match = re.fullmatch(r"a_(n?\d+)_(n?\d+)#", name)
    if not match:
        return None
    parts = []
    for field in match.groups():
        value = int(field.replace("n", "-")) / MAGIC_UNITS_PER_UM
        text = f"{value:g}".replace("-", "n").replace(".", "_")
        parts.append(text)
    return "net_" + "_".join(parts)


def bodies_from_ext(text):
    """Each resistor body net with the Magic names of its two terminals."""
    bodies = {}
    for line in text.splitlines():
        if not line.startswith("device rsubckt "):
            continue
        fields = line.split()
        if fields[2] not in RESISTORS:
            continue
        quoted = [field.strip('"') for field in fields[9:] if field.startswith('"')]
        if len(quoted) != 4:
            raise NetlistError(f"unexpected resistor line in flat.ext: {line}")
        body = magic_to_net(quoted[1])
        if body is None:
            raise NetlistError(f"resistor body without a geometric name: {quoted[1]}")
        bodies[body] = tuple(quoted[2:])
    return bodies


def _devices(text):
    """Terminals and model of every X line that is no npn13G2, in order."""
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][:1] not in "xX":
            continue
        names = [field for field in fields[1:] if "=" not in field]
        model = names[-1].lower()
        if model != NPN:
            sizes = sorted(field.lower() for field in fields if field.lower()[:2] in ("w=", "l="))
            devices.append((names[:-1], model, sizes))
    return devices


def magic_names(magic_spice, final_spice):
    """Magic's net names to the sign-off's, from the devices both netlists list.

    The sign-off keeps Magic's order of devices and leaves out or mends only
    npn13G2 instances, so the rest line up one for one.
    """
    magic, final = _devices(magic_spice), _devices(final_spice)
    if len(magic) != len(final):
        raise NetlistError(f"{len(magic)} devices in Magic's netlist against {len(final)}")
    names = {}
    for (magic_nets, magic_model, magic_sizes), (nets, model, sizes) in zip(magic, final):
        if magic_model != model or magic_sizes != sizes or len(magic_nets) != len(nets):
            raise NetlistError(f"devices do not line up at {model} {nets}")
        for magic_net, net in zip(magic_nets, nets):
            if names.setdefault(magic_net, net) != net:
                raise NetlistError(f"{magic_net} is both {names[magic_net]} and {net}")
    return names


def convert(text, ext_text="", magic_spice=""):
    lines, kept, dropped = [], 0, 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][:1] in "xX" and fields[5].lower() == NPN:
            terminals = fields[1:5]
            if len(set(terminals)) == 1:
                dropped += 1
                continue
            if any(field.lower().startswith("selft=") for field in fields[6:]):
                raise NetlistError(f"{fields[0]} already sets selft")
            line = f"{line} selft=0"
            kept += 1
        elif fields and fields[0].startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no subcircuit in the extracted netlist")

    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    bodies = bodies_from_ext(ext_text)
    unknown = floating - set(bodies)
    if unknown:
        raise NetlistError(f"floating nets that are no resistor body: {sorted(unknown)[:5]}")
    names = magic_names(magic_spice, text) if floating else {}
    owners = {}
    for body in floating:
        terminals = tuple(names.get(name) for name in bodies[body])
        if None in terminals:
            raise NetlistError(f"body {body}: terminals {bodies[body]} not in the netlist")
        owners[body] = terminals

    out, moved, removed = [], 0.0, 0.0
    for line in lines:
        fields = line.split()
        if line.startswith("Rfloat") and fields[1] in owners:
            continue
        if line.startswith("C") and len(fields) >= 4 and (fields[1] in owners or fields[2] in owners):
            value = float(fields[3].rstrip("fF")) * (1e-15 if fields[3].lower().endswith("f") else 1.0)
            ends = []
            for net in fields[1:3]:
                ends.append(owners[net] if net in owners else (net,))
            if any(net in SUBSTRATE for end in ends for net in end if len(end) == 1):
                removed += value
                continue
            pairs = [(a, b) for a in ends[0] for b in ends[1] if a != b]
            share = value / (len(ends[0]) * len(ends[1]))
            for index, (a, b) in enumerate(pairs):
                out.append(f"{fields[0]}_{index} {a} {b} {share:.6g}")
            moved += share * len(pairs)
            continue
        out.append(line)
    out, merged = merge_series(out)
    out = merge_parallel(out)
    return "\n".join(out) + "\n", kept, dropped, len(owners), moved, removed, merged


def merge_series(lines):
    """Join resistor bars whose shared net reaches nothing but their own ends.

    The merged device has the summed length, as the schematic has. It loses
    the two heads of each joint, 0.25% to 0.9% of a bar over the corners,
    alike in every merged run, so the string's ratios move by under 0.02%.
    The joint's capacitance goes half to each end of the merged device.
    """
    ports = set()
    uses, ends = {}, {}
    devices = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if line.lower().startswith(".subckt"):
            ports.update(fields[2:])
        if not fields or fields[0][:1] not in "xX":
            continue
        names = [field for field in fields[1:] if "=" not in field]
        for net in names[:-1]:
            uses[net] = uses.get(net, 0) + 1
        if names[-1].lower() in RESISTORS:
            params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            if params.get("b", "0") != "0":
                continue
            devices[index] = fields
            for net in fields[1:3]:
                ends.setdefault(net, []).append(index)

    def kind(fields):
        params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        return fields[3], fields[4].lower(), params.get("w")

    joints = {
        net: pair for net, pair in ends.items()
        if net not in ports and uses.get(net) == 2 and len(pair) == 2
        and pair[0] != pair[1] and kind(devices[pair[0]]) == kind(devices[pair[1]])
    }

    # walk each chain from an end that is no joint
    chains, seen = [], set()
    for start, fields in devices.items():
        if start in seen:
            continue
        free = [net for net in fields[1:3] if net not in joints]
        if not free and start not in seen:
            continue
        chain, nets, device, entry = [start], [free[0]], start, free[0]
        seen.add(start)
        while True:
            fields = devices[device]
            exit_net = fields[2] if fields[1] == entry else fields[1]
            nets.append(exit_net)
            if exit_net not in joints:
                break
            device = [other for other in joints[exit_net] if other != device][0]
            chain.append(device)
            seen.add(device)
            entry = exit_net
        if len(chain) > 1:
            chains.append((chain, nets))

    moved_to = {}
    for chain, nets in chains:
        head = devices[chain[0]]
        length = sum(float(dict(field.lower().split("=", 1) for field in devices[index] if "=" in field)["l"].rstrip("u"))
                     for index in chain)
        rest = [field for field in head[5:] if not field.lower().startswith("l=")]
        lines[chain[0]] = " ".join([head[0], nets[0], nets[-1], head[3], head[4], f"l={length:.6g}u"] + rest)
        for index in chain[1:]:
            lines[index] = ""
        for net in nets[1:-1]:
            moved_to[net] = (nets[0], nets[-1])

    out = []
    for line in lines:
        parts = line.split()
        if line.startswith("C") and len(parts) >= 4 and (parts[1] in moved_to or parts[2] in moved_to):
            value = float(parts[3])
            sides = [moved_to.get(net, (net,)) for net in parts[1:3]]
            pairs = [(a, b) for a in sides[0] for b in sides[1] if a != b]
            share = value / (len(sides[0]) * len(sides[1]))
            out.extend(f"{parts[0]}_{n} {a} {b} {share:.6g}" for n, (a, b) in enumerate(pairs))
        elif line:
            out.append(line)
    return out, sum(len(chain) - 1 for chain, _ in chains)


def _farads(text):
    value = text.lower()
    scale = 1.0
    if value.endswith("f"):
        value, scale = value[:-1], 1e-15
    try:
        return float(value) * scale
    except ValueError:
        raise NetlistError(f"capacitor value {text} not understood") from None


def merge_parallel(lines):
    """Sum the capacitors between each pair of nets into one, at the place of the first.

    A capacitor with both ends on one net holds no charge and is left out.
    """
    total, count, first = {}, {}, {}
    for index, line in enumerate(lines):
        parts = line.split()
        if not line.startswith("C"):
            continue
        if len(parts) != 4:
            raise NetlistError(f"capacitor line not understood: {line}")
        pair = tuple(sorted(parts[1:3]))
        if pair[0] == pair[1]:
            continue
        first.setdefault(pair, index)
        total[pair] = total.get(pair, 0.0) + _farads(parts[3])
        count[pair] = count.get(pair, 0) + 1
    at = {index: pair for pair, index in first.items()}
    out = []
    for index, line in enumerate(lines):
        if not line.startswith("C"):
            out.append(line)
        elif index in at:
            pair = at[index]
            if count[pair] == 1:
                out.append(line)
            else:
                name, a, b = line.split()[:3]
                out.append(f"{name} {a} {b} {total[pair]:.6g}")
    return out


def magic_files(cell, source):
    """Magic's device list and netlist of the cell from `signoff extract`."""
    found = sorted(glob.glob(str(pathlib.Path(source) / "magic.extract.*" / "cells" / cell)))
    if len(found) != 1:
        raise NetlistError(f"expected one Magic extraction of {cell} under {source}, found {len(found)}")
    folder = pathlib.Path(found[0])
    return (folder / "flat.ext").read_text(), (folder / "flat.spice").read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--source", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--ext", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--out", default=str(ROOT / "build" / "pex"))
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in arguments.cells:
        try:
            text = (pathlib.Path(arguments.source) / f"{cell}.spice").read_text()
            netlist, kept, dropped, bodies, moved, removed, merged = convert(text, *magic_files(cell, arguments.ext))
        except (OSError, NetlistError, KeyError, ValueError) as error:
            print(f"pex: {cell}: {error}", file=sys.stderr)
            return 1
        (out / f"{cell}.spice").write_text(netlist)
        print(f"pex: {cell}: {kept} npn13G2 with selft=0, {dropped} shorted dummies left out, "
              f"{bodies} resistor bodies: {removed * 1e15:.0f} fF to the substrate dropped "
              f"(in the resistor model), {moved * 1e15:.0f} fF of coupling moved to their terminals, "
              f"{merged} joints of series bars merged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
