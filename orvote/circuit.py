"""Cell circuits as transistor tables, stated once and handed to PDKMaster and to the layout."""

from dataclasses import dataclass, field

from orvote import kit

KINDS = {"nmos": "sg13g2_lv_nmos", "pmos": "sg13g2_lv_pmos"}
BULK = {"nmos": "VSS", "pmos": "VDD"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    # every cell uses the shortest thin-oxide gate unless it says otherwise
    length: float = field(default_factory=lambda: kit.rule("Gat.a"))


class Circuit:
    def __init__(self, name: str, ports: list[str], devices: list[Device]):
        self.name = name
        self.ports = ports
        self.devices = {}
        for device in devices:
            if device.kind not in KINDS:
                raise ValueError(f"{name}: device {device.name} has unknown kind {device.kind}")
            if device.name in self.devices:
                raise ValueError(f"{name}: device name {device.name} is used twice")
            self.devices[device.name] = device
        used = {net for device in devices for net in (device.drain, device.gate, device.source, BULK[device.kind])}
        unused = [port for port in ports if port not in used]
        if unused:
            raise ValueError(f"{name}: ports {unused} reach no device")

    def __getitem__(self, name: str) -> Device:
        return self.devices[name]

    def nets(self) -> list[str]:
        found = list(self.ports)
        for device in self.devices.values():
            for net in (device.drain, device.gate, device.source, BULK[device.kind]):
                if net not in found:
                    found.append(net)
        return found

    def pdkmaster(self):
        """The same circuit as a PDKMaster circuit on the c4m IHP SG13G2 technology."""
        import c4m.pdk.ihpsg13g2 as pdk

        circuit = pdk.cktfab.new_circuit(name=self.name)
        nets = {name: circuit.new_net(name=name, external=name in self.ports) for name in self.nets()}
        for device in self.devices.values():
            primitive = pdk.tech.primitives[KINDS[device.kind]]
            instance = circuit.instantiate(primitive, name=device.name, w=device.width, l=device.length)
            nets[device.drain].childports += instance.ports["sourcedrain1"]
            nets[device.gate].childports += instance.ports["gate"]
            nets[device.source].childports += instance.ports["sourcedrain2"]
            nets[BULK[device.kind]].childports += instance.ports["bulk"]
        return circuit
