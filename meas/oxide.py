# ------------------------------------------------------------
# oxide.py : gate oxide stress of the LO tank devices
# ------------------------------------------------------------
"""Peak gate-to-source and gate-to-drain voltage of the devices on the LO tanks.

The devices come from the schematics: every varactor (a MOS whose drain and
source share a net) and every MOS with a terminal on a tank port, or on a
net one capacitor or resistor away from it. In qvco_core that is the cross-
coupled pairs, the coupling pairs and both varactor banks; in the mixer it is
the LO quad behind its coupling capacitors. The extracted core keeps the
schematic's net names, so the same nets are probed on it.

Nets are resolved from the bench down through its instances, so a changed
netlist is followed without editing the bench.
"""

import re
from dataclasses import dataclass

import numpy as np

from .valid import InvalidRun

__all__ = ["Device", "read_cards", "subcircuits", "stressed", "devices", "nets",
           "peaks", "worst"]

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
PASSIVE = re.compile(r"sky130_fd_pr__(cap_mim|res_)\w*", re.I)
GROUND = "0"


@dataclass(frozen=True)
class Device:
    """One MOS, by its instance path and its bench-level nets."""

    path: str
    drain: str
    gate: str
    source: str


def read_cards(text):
    """Logical lines of a netlist: continuations joined, comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return cards


def subcircuits(cards):
    """Subcircuit definitions {name: (ports, cards)} and the cards outside them."""
    found, top, inside = {}, [], None
    for card in cards:
        words = card.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            found[inside] = (ports, [])
        elif key == ".ends":
            inside = None
        elif inside:
            found[inside][1].append(card)
        else:
            top.append(card)
    return found, top


def _instance(card, known):
    """(name, nodes, model) of an X card; model is a known subcircuit or a kit device."""
    words = card.split()
    for index, word in enumerate(words[1:], start=1):
        if "=" in word:
            break
        if word.lower() in known or FET.fullmatch(word) or PASSIVE.fullmatch(word):
            return words[0].lower(), words[1:index], word.lower()
    return None


def stressed(cards, tanks):
    """MOS cards of one subcircuit that see the tank swing: [(name, d, g, s)]."""
    tanks = {net.lower() for net in tanks}
    near = set(tanks)
    for card in cards:
        found = _instance(card, set()) if card[0] in "xX" else None
        if found and PASSIVE.fullmatch(found[2]):
            ends = [node.lower() for node in found[1][:2]]
            if ends[0] in tanks or ends[1] in tanks:
                near.update(ends)
    chosen = []
    for card in cards:
        found = _instance(card, set()) if card[0] in "xX" else None
        if not found or not FET.fullmatch(found[2]):
            continue
        name, nodes, _ = found
        drain, gate, source = (node.lower() for node in nodes[:3])
        if drain == source or {drain, gate, source} & near:
            chosen.append((name, drain, gate, source))
    return chosen


def devices(cards, tanks):
    """Stressed devices of the subcircuits named in tanks, reached from the top cards.

    cards holds the bench and every subcircuit it instantiates; tanks maps a
    subcircuit name to its tank ports.
    """
    known, top = subcircuits(cards)
    tanks = {name.lower(): ports for name, ports in tanks.items()}
    missing = [name for name in tanks if name not in known]
    if missing:
        raise InvalidRun(f"oxide: no subcircuit {', '.join(missing)} in the schematics")
    found = []

    def walk(body, prefix, mapping):
        for card in body:
            if card[0] not in "xX":
                continue
            instance = _instance(card, known)
            if not instance or instance[2] not in known:
                continue
            name, nodes, model = instance
            ports, inner = known[model]
            if len(nodes) != len(ports):
                raise InvalidRun(f"oxide: {prefix}{name} has {len(nodes)} nodes, "
                                 f"{model} has {len(ports)} ports")
            local = {port.lower(): resolve(node, prefix, mapping)
                     for port, node in zip(ports, nodes)}
            inner_prefix = f"{prefix}{name}."
            if model in tanks:
                for device, drain, gate, source in stressed(inner, tanks[model]):
                    found.append(Device(inner_prefix + device,
                                        *(resolve(net, inner_prefix, local)
                                          for net in (drain, gate, source))))
            walk(inner, inner_prefix, local)

    walk(top, "", {})
    if not found:
        raise InvalidRun("oxide: no device on a tank in the schematics")
    return found


def resolve(net, prefix, mapping):
    """Bench-level name of a net inside an instance."""
    net = net.lower()
    if net in mapping:
        return mapping[net]
    if net in (GROUND, "gnd"):
        return GROUND
    return prefix + net


def nets(found):
    """Every net the devices need, ground left out."""
    wanted = {net for device in found for net in (device.drain, device.gate, device.source)}
    return sorted(wanted - {GROUND})


def _voltage(data, net, size):
    if net == GROUND:
        return np.zeros(size)
    key = f"v({net})"
    if key not in data:
        raise InvalidRun(f"oxide: no vector {key} in the run")
    return np.asarray(data[key], dtype=np.float64)


def peaks(data, found, t0, t1):
    """Peak |V_GS| and |V_GD| of every device over [t0, t1]: [(volts, path, pair)]."""
    t = np.asarray(data["time"], dtype=np.float64)
    window = (t >= t0) & (t <= t1)
    if np.count_nonzero(window) < 2:
        raise InvalidRun(f"oxide: no samples in [{t0 * 1e9:.1f}, {t1 * 1e9:.1f}] ns")
    result = []
    for device in found:
        gate = _voltage(data, device.gate, t.size)[window]
        for pair, net in (("gate to source", device.source), ("gate to drain", device.drain)):
            stress = np.abs(gate - _voltage(data, net, t.size)[window])
            if not np.all(np.isfinite(stress)):
                raise InvalidRun(f"oxide: {device.path} {pair} holds non-finite values")
            result.append((float(stress.max()), device.path, pair))
    return result


def worst(by_setting):
    """Worst stress over settings {setting: peaks(...)}: (volts, setting, path, pair)."""
    if not by_setting or not all(by_setting.values()):
        raise InvalidRun("oxide: no setting or no device to judge")
    return max((volts, setting, path, pair)
               for setting, found in by_setting.items() for volts, path, pair in found)
