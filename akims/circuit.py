# Cells and the netlister

from dataclasses import dataclass, field

from akims import tech


SUPPLIES = ("VDD", "VSS")


class CircuitError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    params: dict
    origin: tuple = (0, 0)
    role: str = ""


@dataclass
class Instance:
    name: str
    cell: "Cell"
    nets: dict
    origin: tuple = (0, 0)
    mirror: bool = False            # mirrored about the vertical axis through the origin


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = ""


@dataclass
class Label:
    net: str
    layer: str
    box: tuple


class Cell:
    def __init__(self, name, ports, role="", supplies=None):
        if not name or not name.replace("_", "").isalnum():
            raise CircuitError(f"cell name {name!r} is not a SPICE name")
        if len(set(ports)) != len(ports):
            raise CircuitError(f"cell {name}: a port is declared twice in {ports}")
        self.name = name
        self.ports = list(ports)
        self.role = role
        self.supplies = [port for port in self.ports if port in SUPPLIES] if supplies is None else list(supplies)
        stray = [port for port in self.supplies if port not in self.ports]
        if stray:
            raise CircuitError(f"cell {name}: supplies {stray} are not ports")
        self.devices = []
        self.instances = []
        self.shapes = []
        self.labels = []
        self.nets = set(ports)

    def _check_name(self, name):
        taken = {item.name for item in self.devices} | {item.name for item in self.instances}
        if name in taken:
            raise CircuitError(f"cell {self.name}: instance name {name} is used twice")
        if not name or not name.replace("_", "").isalnum():
            raise CircuitError(f"cell {self.name}: instance name {name!r} is not a SPICE name")

    def add_device(self, name, kind, nets, origin=(0, 0), role="", **params):
        self._check_name(name)
        if not kind.startswith(tech.KIT + "_"):
            kit = kind.split("_")[0]
            raise CircuitError(f"cell {self.name}: device {name} is from the kit {kit}, and cells are drawn in {tech.KIT}")
        if kind not in tech.DEVICES:
            known = ", ".join(tech.DEVICES)
            raise CircuitError(f"cell {self.name}: device {name} is a {kind}, not one of {known}")
        entry = tech.DEVICES[kind]
        if tuple(nets) != entry["terminals"]:
            raise CircuitError(
                f"cell {self.name}: device {name} connects {tuple(nets)}, a {kind} has {entry['terminals']}")
        for key, least in entry["min"].items():
            if key not in params:
                raise CircuitError(f"cell {self.name}: device {name} has no {key}")
            value = params[key]
            try:
                tech.nm(value)
            except ValueError:
                raise CircuitError(
                    f"cell {self.name}: device {name} has {key} = {value} um, off the 5 nm grid") from None
            if value < least:
                raise CircuitError(
                    f"cell {self.name}: device {name} has {key} = {value} um, under the kit's least {least} um")
        if "nf" in params:
            self._check_fingers(name, kind, params)
        device = Device(name, kind, dict(nets), dict(params), origin, role)
        self.devices.append(device)
        self.nets.update(nets.values())
        return device

    def _check_fingers(self, name, kind, params):
        fingers, width = params["nf"], params["w"]
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise CircuitError(f"cell {self.name}: device {name} has nf = {fingers!r}, not a whole number of fingers")
        finger = width / fingers
        try:
            tech.nm(finger)
        except ValueError:
            raise CircuitError(
                f"cell {self.name}: device {name} has fingers of {finger:g} um, off the 5 nm grid") from None
        least = tech.DEVICES[kind]["min"]["w"]
        if finger < least:
            raise CircuitError(
                f"cell {self.name}: device {name} has fingers of {finger:g} um, under the kit's least {least} um")

    def add_instance(self, name, cell, nets, origin=(0, 0), mirror=False):
        self._check_name(name)
        missing = [port for port in cell.ports if port not in nets]
        extra = [port for port in nets if port not in cell.ports]
        if missing or extra:
            raise CircuitError(
                f"cell {self.name}: instance {name} of {cell.name} leaves {missing} open and names {extra}")
        instance = Instance(name, cell, dict(nets), origin, mirror)
        self.instances.append(instance)
        self.nets.update(nets.values())
        return instance

    def add_shape(self, layer, box, net=""):
        self.shapes.append(Shape(layer, tuple(box), net))

    def add_label(self, net, layer, box):
        if net not in self.ports:
            raise CircuitError(f"cell {self.name}: label {net} is not a port")
        self.labels.append(Label(net, layer, tuple(box)))

    def connected(self):
        used = set()
        for device in self.devices:
            used.update(device.nets.values())
        for instance in self.instances:
            used.update(instance.nets.values())
        return used

    def check(self):
        used = self.connected()
        tapped = {shape.net for shape in self.shapes if shape.layer == "tap"}
        for port in self.ports:
            if port not in used and not (port in self.supplies and port in tapped):
                raise CircuitError(f"cell {self.name}: port {port} is connected to nothing")

    def hierarchy(self):
        """Return this cell and every cell below it, each once, leaves first."""
        order = []

        def visit(cell):
            for instance in cell.instances:
                visit(instance.cell)
            if cell not in order:
                if any(other.name == cell.name for other in order):
                    raise CircuitError(f"two different cells are named {cell.name}")
                order.append(cell)

        visit(self)
        return order


def subcircuit(cell):
    cell.check()
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        params = " ".join(f"{key}={tech.format_um(value) if isinstance(value, float) else value}"
                          for key, value in device.params.items())
        nets = " ".join(device.nets.values())
        lines.append(f"X{device.name} {nets} {device.kind} {params}")
    for instance in cell.instances:
        nets = " ".join(instance.nets[port] for port in instance.cell.ports)
        lines.append(f"X{instance.name} {nets} {instance.cell.name}")
    lines.append(f".ends {cell.name}")
    return lines


def netlist(cell):
    """Return the hierarchical SPICE text of a cell."""
    lines = [f"* {cell.name}, written by akims.circuit"]
    for item in cell.hierarchy():
        lines.append("")
        lines.extend(subcircuit(item))
    lines.append("")
    return "\n".join(lines)
