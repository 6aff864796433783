import math
import re

from analysis.waves import MeasurementError


def split_held_node(netlist, subckt, switches, node):
    """Netlist with a charge probe on a held node of one subcircuit.

    The terminals of the named switches that sit on the held node move to a node of their own, a
    0 V source joins it to the held node, and an F source integrates that source's current onto
    1 F. The voltage of charge_NODE inside the subcircuit is then the charge that has flowed onto
    the held node through its switches, and nothing else.
    """
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", subckt]), None)
    if start is None:
        raise MeasurementError(f"no subcircuit {subckt} in the netlist")
    end = next((index for index in range(start, len(lines))
                if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise MeasurementError(f"subcircuit {subckt} has no .ends")

    moved = set()
    for index in range(start + 1, end):
        fields = lines[index].split()
        if fields and fields[0] in switches:
            # MOS terminals are drain, gate, source, bulk; only the channel ends may move
            for terminal in (1, 3):
                if fields[terminal] == node:
                    fields[terminal] = f"{node}_switch"
                    moved.add(fields[0])
            lines[index] = " ".join(fields)
    missing = set(switches) - moved
    if missing:
        raise MeasurementError(f"{', '.join(sorted(missing))} not found on {node} in {subckt}")

    probe = [f"vprobe_{node} {node}_switch {node} 0",
             f"fprobe_{node} 0 charge_{node} vprobe_{node} 1",
             f"cprobe_{node} charge_{node} 0 1",
             # A noiseless 1 Tohm path gives the integrator an operating point
             f"gprobe_{node} charge_{node} 0 charge_{node} 0 1e-12"]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n"


def held_current(charge_rms, held_capacitance, transconductance):
    """Current noise that a held charge gives through a pair of the given transconductance."""
    for name, value in (("charge", charge_rms), ("capacitance", held_capacitance),
                        ("transconductance", transconductance)):
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"the {name} must be finite and positive, not {value}")
    return transconductance * charge_rms / held_capacitance


def input_referred(samples):
    """Root-sum-square of (noise, gain to the sampling node) pairs, referred to the input."""
    if not samples:
        raise MeasurementError("no sampled noise to add")
    total = 0.0
    for noise, gain in samples:
        if not (math.isfinite(noise) and noise >= 0 and math.isfinite(gain) and gain > 0):
            raise MeasurementError(f"a noise of {noise} at a gain of {gain} cannot be referred")
        total += (noise / gain) ** 2
    return math.sqrt(total)


def printed_values(log, names):
    """Values that ngspice printed as 'name = value', the last of each name."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise MeasurementError(f"ngspice printed no value for {name}")
        try:
            values[name] = float(found[-1])
        except ValueError as error:
            raise MeasurementError(f"{name}: unparsed value {found[-1]}") from error
    return values
