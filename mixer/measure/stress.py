# ----------------------------------------------------------------------------
# stress.py
# Device voltages over a run: the node span and each MOS device's terminals
# ----------------------------------------------------------------------------
"""Device voltages over a run, from ngspice's binary raw file: the span of
the node voltages of named blocks, and from ngspice's expanded netlist listing
(listing e) the largest terminal voltage of any of their MOS devices."""

import re
import sys

import numpy as np

from mixer.measure.base import MeasureError, resolve


def read_raw(path):
    """Names, kinds and data (points x variables) of an ngspice binary raw
    file of one real plot."""
    try:
        with open(resolve(path), "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names, kinds = [], []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: unparsed variable line '{line.strip()}'")
            names.append(parts[1].lower())
            kinds.append(parts[2].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: unparsed header line '{line.strip()}'")
        if key.strip() == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex data; a transient is expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values, header gives {count * points}")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return names, kinds, data


# a MOS device line of ngspice's expanded listing (listing e): line number,
# instance, drain, gate, source, bulk, and the kit's PSP model of the instance
_LISTING_MOS = re.compile(r"^\s*\d+\s*:\s*(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                          r"(\S+:sg13g2_\w+_(?:nmos|pmos)\w*)\b")


def read_mos_listing(path, prefixes):
    """MOS devices of an expanded ngspice listing whose instance path (less
    the device letter) starts with one of the prefixes: a list of (instance,
    drain, gate, source, bulk), node names lower case."""
    try:
        with open(resolve(path), encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    devices = []
    for line in lines:
        match = _LISTING_MOS.match(line.lower())
        if match is None:
            # an instance line of a kit MOS model that the pattern missed
            if re.match(r"^\s*\d+\s*:\s*n\S*\s", line.lower()) and re.search(
                    r":sg13g2_\w+_(nmos|pmos)", line.lower()):
                raise MeasureError(f"{path}: unparsed MOS line '{line.strip()[:80]}'")
            continue
        instance = match.group(1)
        path_name = instance.split(".", 1)[1] if "." in instance else instance
        if any(path_name.startswith(prefix.lower()) for prefix in prefixes):
            devices.append((instance,) + tuple(match.group(index) for index in range(2, 6)))
    if not devices:
        raise MeasureError(f"{path}: no MOS device under {', '.join(prefixes)}")
    return devices


def device_voltages(devices, names, kinds, data):
    """Largest |Vgs|, |Vgd|, |Vds| or |Vgb| over the run of any of the devices
    (instance, drain, gate, source, bulk): (volts, instance, pair)."""
    columns = {name.removeprefix("v(").removesuffix(")"): index
               for index, (name, kind) in enumerate(zip(names, kinds)) if kind == "voltage"}
    zero = np.zeros(data.shape[0])

    def wave(node):
        if node in ("0", "gnd"):
            return zero
        if node not in columns:
            raise MeasureError(f"node {node} of a device is not in the run")
        return data[:, columns[node]]

    worst = (-1.0, "", "")
    for instance, drain, gate, source, bulk in devices:
        d, g, s, b = (wave(node) for node in (drain, gate, source, bulk))
        for pair, volts in (("vgs", g - s), ("vgd", g - d), ("vds", d - s), ("vgb", g - b)):
            peak = float(np.max(np.abs(volts)))
            if peak > worst[0]:
                worst = (peak, instance, pair)
    return worst


def voltage_span(names, kinds, data, prefixes):
    """Highest and lowest node voltage over the run among the nodes whose
    names start with one of the prefixes, vdd and ground (0 V) included.

    Every terminal of a device in those blocks is one of those nodes, so no
    device sees more than the span between them across any two terminals.
    """
    chosen = [index for index, (name, kind) in enumerate(zip(names, kinds))
              if kind == "voltage" and (name in ("v(vdd)", "vdd") or any(
                  name.removeprefix("v(").startswith(prefix.lower()) for prefix in prefixes))]
    inside = [names[index] for index in chosen if names[index] not in ("v(vdd)", "vdd")]
    if not inside:
        raise MeasureError(f"no node voltage matches {', '.join(prefixes)}")
    if not any(names[index] in ("v(vdd)", "vdd") for index in chosen):
        raise MeasureError("no vdd node in the run")
    block = data[:, chosen]
    high_index = np.unravel_index(np.argmax(block), block.shape)[1]
    low_index = np.unravel_index(np.argmin(block), block.shape)[1]
    high = float(np.max(block))
    low = min(float(np.min(block)), 0.0)
    return high, low, names[chosen[high_index]], names[chosen[low_index]], len(inside)


# Command

def _command_stress(arguments):
    if not arguments.prefix:
        raise MeasureError("no --prefix given")
    names, kinds, data = read_raw(arguments.raw)
    high, low, high_node, low_node, count = voltage_span(names, kinds, data, arguments.prefix)
    print(f"measure: {count} nodes; highest {high_node}, lowest {low_node}", file=sys.stderr)
    figures = [("node_max_v", high), ("node_min_v", low), ("stress_span_v", high - low)]
    if arguments.listing:
        devices = read_mos_listing(arguments.listing, arguments.prefix)
        worst, device, pair = device_voltages(devices, names, kinds, data)
        print(f"measure: {len(devices)} MOS devices; largest |{pair}| {worst:.4f} V at {device}",
              file=sys.stderr)
        figures.append(("stress_max_v", worst))
    return figures


def add_commands(commands, wave_command):
    stress = commands.add_parser("stress", help="span of node voltages: a bound on device voltages")
    stress.add_argument("--raw", required=True, help="ngspice binary raw file of a transient")
    stress.add_argument("--prefix", action="append",
                        help="node name prefix of a block instance, e.g. xdiv. (repeat)")
    stress.add_argument("--listing",
                        help="ngspice's expanded listing of the run (listing e): the largest "
                             "terminal voltage of any MOS device under the prefixes, stress_max_v")
    stress.set_defaults(function=_command_stress)
