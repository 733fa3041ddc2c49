"""Device stress: highest npn13G2 collector-emitter voltage and highest
voltage across any terminal pair of an sg13_hv MOS, over a whole run."""

import itertools
import re
import sys

import numpy as np

HV_MODELS = ("sg13g2_hv_nmos_psp", "sg13g2_hv_pmos_psp")
NPN_MODEL = "npn13g2"
GROUND = ("0", "gnd")
LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")


class StressError(ValueError):
    pass


def devices(listing_text):
    """Devices of an expanded ngspice listing ('listing e').

    Returns (kind, name, nodes): kind 'hv' with nodes (d, g, s, b) or 'npn'
    with nodes (c, b, e).
    """
    found = []
    for raw_line in listing_text.splitlines():
        match = LINE.match(raw_line)
        if not match:
            continue
        tokens = match.group(1).split()
        name = tokens[0].lower()
        if name.startswith("."):
            continue
        lowered = [token.lower() for token in tokens]
        model_index = next((index for index, token in enumerate(lowered)
                            if ":" in token or "=" in token), None)
        if model_index is None:
            continue
        model = lowered[model_index].split(":")[-1]
        nodes = tuple(lowered[1:model_index])
        if name.startswith("n.") and model.startswith(HV_MODELS):
            if len(nodes) != 4:
                raise StressError(f"hv MOS {name} has {len(nodes)} terminals")
            found.append(("hv", name, nodes))
        elif name.startswith("q.") and model.startswith(NPN_MODEL):
            if len(nodes) < 3:
                raise StressError(f"npn {name} has {len(nodes)} terminals")
            found.append(("npn", name, nodes[:3]))
    return found


def nets(found):
    """Nets to save for a stress measurement, ground excluded."""
    wanted = set()
    for _, _, nodes in found:
        wanted.update(node for node in nodes if node not in GROUND)
    return sorted(wanted)


def saves_script(found):
    """An ngspice script that sets $stress_saves to those nets."""
    names = " ".join(f"v({net})" for net in nets(found))
    return f"*ng_script\nset stress_saves = ( {names} )\n"


def maxima(found, waves):
    """Return (vce_max, vce_device, hv_max, hv_device_pair) over the run.

    waves maps 'v(net)' to arrays of equal length. A kind of device that the
    circuit does not hold gives None. A device net with no waveform is an
    error, and so is a circuit with neither kind.
    """
    def wave(net):
        if net in GROUND:
            return None
        try:
            return np.asarray(waves[f"v({net})"], dtype=float)
        except KeyError:
            raise StressError(f"no waveform for net {net}") from None

    def difference(first, second):
        a, b = wave(first), wave(second)
        if a is None and b is None:
            return np.zeros(1)
        if a is None:
            return -b
        if b is None:
            return a
        return a - b

    vce_max, vce_device = None, None
    hv_max, hv_device = None, None
    for kind, name, nodes in found:
        if kind == "npn":
            collector, _, emitter = nodes
            value = float(np.max(difference(collector, emitter)))
            if vce_max is None or value > vce_max:
                vce_max, vce_device = value, name
        else:
            for (first, label_a), (second, label_b) in itertools.combinations(
                    zip(nodes, "dgsb"), 2):
                value = float(np.max(np.abs(difference(first, second))))
                if hv_max is None or value > hv_max:
                    hv_max, hv_device = value, f"{name} {label_a}{label_b}"
    if vce_max is None and hv_max is None:
        raise StressError("the circuit holds no npn13G2 and no sg13_hv MOS")
    return vce_max, vce_device, hv_max, hv_device


def main(argv):
    """stress.py saves LISTING SCRIPT: write the save list for a deck."""
    if len(argv) != 4 or argv[1] != "saves":
        sys.stderr.write("usage: stress.py saves LISTING SCRIPT\n")
        return 2
    with open(argv[2]) as handle:
        found = devices(handle.read())
    if not found:
        sys.stderr.write(f"{argv[2]}: no sg13_hv MOS or npn13G2 in the listing\n")
        return 1
    with open(argv[3], "w") as handle:
        handle.write(saves_script(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
