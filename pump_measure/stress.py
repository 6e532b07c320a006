# -----------------------------------------------------------------------------
# stress.py  terminal-pair voltage stress of kit MOS devices
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import combinations

import numpy as np

from .errors import MeasureError

TERMINALS = ("d", "g", "s", "b")


@dataclass
class Stress:
    device: str
    model: str
    pair: str
    volts: float
    rating: float

    @property
    def margin(self):
        return self.rating - self.volts


def device_stress(device, waves, start=None):
    """The largest voltage over the run between any two terminals of one device.

    A PMOS n-well also meets the grounded substrate ("sub"), so its body is held
    to the rating against ground too, unless the netlist declares its body net
    a deep n-well. NMOS pockets sit in a deep n-well, whose junction to the
    substrate is not a device terminal and is not judged.
    """
    kept = slice(None) if start is None else waves.time >= start
    levels = {}
    for terminal, node in zip(TERMINALS, device.nodes):
        try:
            levels[terminal] = waves.node(node)[kept]
        except MeasureError:
            raise MeasureError(f"the node {node} of {device.name} ({terminal}) is not in {waves.source}") from None

    pairs = list(combinations(TERMINALS, 2))
    if "pfet" in device.model and not device.deep_nwell:
        levels["sub"] = np.zeros_like(levels["b"])
        pairs.append(("b", "sub"))

    worst = None
    for first, second in pairs:
        volts = float(np.max(np.abs(levels[first] - levels[second])))
        if worst is None or volts > worst.volts:
            worst = Stress(device.name, device.model, f"{first}-{second}", volts, device.rating)
    return worst


def stress_margin(devices, waves, start=None):
    """Every device's stress from start on (default the whole run), least margin first."""
    if not devices:
        raise MeasureError("the deck holds no kit MOS device")
    if start is not None and not np.any(waves.time >= start):
        raise MeasureError(f"the run ends before {start:g} s")
    stresses = [device_stress(device, waves, start) for device in devices]
    return sorted(stresses, key=lambda stress: stress.margin)


def largest_under(stresses, prefix):
    """The device under an instance with the largest pair voltage."""
    inside = [stress for stress in stresses if stress.device.startswith(prefix + ".")]
    if not inside:
        raise MeasureError(f"no MOS device under {prefix}")
    return max(inside, key=lambda stress: stress.volts)
