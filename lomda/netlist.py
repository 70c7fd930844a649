"""Read SPICE subcircuits and list the MOS devices of one of them, flattened."""

from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    def probe(self, prefix):
        """ngspice name of the PSP device inside the kit's wrapper."""
        return f"n.{prefix}.{self.path}.n{self.model}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map of lower-case subcircuit name to (ports, instance lines)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            found[current][1].append(words)
    return found


def instance(words):
    """Instance name, nets and model of an X line, all in lower case as SPICE reads them."""
    positional = [word.lower() for word in words if "=" not in word]
    return positional[0], positional[1:-1], positional[-1]


def devices(text, top):
    """MOS devices under subcircuit top, with lower-case nets named as seen from top."""
    circuits = subcircuits(text)
    if top.lower() not in circuits:
        raise ValueError(f"no subcircuit {top}")
    found = []

    def walk(name, path, nets):
        ports, lines = circuits[name]
        for words in lines:
            if words[0][0] not in "xX":
                continue
            label, pins, model = instance(words)
            local = [nets.get(pin, f"{path}{pin}") for pin in pins]
            if model in MOS_MODELS:
                if len(local) != 4:
                    raise ValueError(f"{label} in {name} has {len(local)} pins, not 4")
                found.append(Device(f"{path}{label}", model, *local))
            elif model in circuits:
                inner_ports = circuits[model][0]
                if len(inner_ports) != len(local):
                    raise ValueError(f"{label} in {name} has {len(local)} pins, {model} has {len(inner_ports)}")
                walk(model, f"{path}{label}.", dict(zip(inner_ports, local)))

    ports = circuits[top.lower()][0]
    walk(top.lower(), "", {port: port for port in ports})
    return found


def signal_devices(found):
    """Devices that must stay saturated: no shorted dummy, no cascode of a wide-swing reference.

    A reference cascode carries the gate of the device below it on one terminal and that
    device's drain (not its rail) on the other, so its VDS is that device's VGS less its VDS. It may run
    in triode, which moves the mirror ratio by a percent. Drain and source are taken as a pair,
    because an extraction may write them either way round.
    """
    by_gate = {}
    for device in found:
        by_gate.setdefault(device.gate, []).append(device)
    kept = []
    for device in found:
        ends = (device.drain, device.source)
        if device.drain == device.source:
            continue
        if device.gate not in ends and any(
                other is not device and bottom in (other.drain, other.source) and bottom != other.bulk
                for top, bottom in (ends, ends[::-1]) for other in by_gate.get(top, [])):
            continue
        kept.append(device)
    return kept


def missing_levels(netlist_text, level_paths):
    """Text of the hand-written levels whose subcircuits the netlist does not define."""
    defined = set(subcircuits(netlist_text))
    texts = []
    for path in level_paths:
        text = Path(path).read_text()
        names = set(subcircuits(text))
        if not names:
            raise ValueError(f"{path} defines no subcircuit")
        if not names <= defined:
            texts.append(text)
    return texts

