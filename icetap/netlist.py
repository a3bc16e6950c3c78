from dataclasses import dataclass, field


@dataclass
class Device:
    name: str                 # instance name without the leading X
    model: str
    nets: list
    params: dict = field(default_factory=dict)


@dataclass
class Instance:
    name: str
    circuit: "Circuit"
    nets: list


class Circuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.devices = []
        self.instances = []
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"{name}: repeated port in {self.ports}")

    def _claim(self, name):
        # Devices and instances share the X prefix in SPICE, so they share one name space.
        if any(item.name == name for item in self.devices + self.instances):
            raise ValueError(f"{self.name}: the name {name} is taken")

    def add(self, model, name, nets, **params):
        self._claim(name)
        self.devices.append(Device(name, model, list(nets), params))
        return self.devices[-1]

    def instance(self, circuit, name, connections):
        """Place a subcircuit; connections maps each of its ports to a net here."""
        missing = [p for p in circuit.ports if p not in connections]
        if missing:
            raise ValueError(f"{self.name}.{name}: unconnected ports {missing}")
        extra = [p for p in connections if p not in circuit.ports]
        if extra:
            raise ValueError(f"{self.name}.{name}: {circuit.name} has no ports {extra}")
        self._claim(name)
        self.instances.append(Instance(name, circuit, [connections[p] for p in circuit.ports]))
        return self.instances[-1]

    def merge(self, circuit, name, connections):
        """Copy a primitive's devices in flat, its ports renamed to nets here.

        A lone device takes the given name; several are named NAME_DEVICE."""
        missing = [p for p in circuit.ports if p not in connections]
        if missing and circuit.devices:
            raise ValueError(f"{self.name}.{name}: unconnected ports {missing}")
        extra = [p for p in connections if p not in circuit.ports]
        if extra:
            raise ValueError(f"{self.name}.{name}: {circuit.name} has no ports {extra}")
        for device in circuit.devices:
            nets = [connections[n] if n in circuit.ports else f"{name}_{n}" for n in device.nets]
            label = name if len(circuit.devices) == 1 else f"{name}_{device.name}"
            self.add(device.model, label, nets, **device.params)

    def nets(self):
        found = list(self.ports)
        for item in self.devices + self.instances:
            for net in item.nets:
                if net not in found:
                    found.append(net)
        return found


def mos_count(circuit, models=("sg13_lv_nmos", "sg13_lv_pmos")):
    """MOS devices in the circuit and everything placed in it, as ngspice will hold them."""
    own = sum(device.model in models for device in circuit.devices)
    return own + sum(mos_count(inst.circuit, models) for inst in circuit.instances)


def format_value(value):
    if isinstance(value, str):
        return value
    # Lengths read best in micrometres, so a prefix holds from a tenth of its unit.
    for scale, suffix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if scale / 10 <= abs(value) < scale * 1000:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def subckt(circuit):
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        params = " ".join(f"{k}={format_value(v)}" for k, v in device.params.items())
        lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} {params}".rstrip())
    for inst in circuit.instances:
        lines.append(f"X{inst.name} {' '.join(inst.nets)} {inst.circuit.name}")
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


def to_spice(circuit):
    """The subcircuit and every subcircuit below it, leaves first, each once."""
    order = []

    def visit(c):
        for inst in c.instances:
            visit(inst.circuit)
        if all(c.name != seen.name for seen in order):
            order.append(c)
        elif not any(seen is c for seen in order):
            raise ValueError(f"two different circuits are named {c.name}")

    visit(circuit)
    return "\n".join(subckt(c) for c in order)
