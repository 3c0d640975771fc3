import pytest

from orvote.cells import or_mux2_x1
from orvote.circuit import Circuit, Device


def buffer(*extra: Device) -> Circuit:
    return Circuit("buffer", ["A", "X", "VDD", "VSS"], [
        Device("MN_A", "nmos", "AN", "A", "VSS", 0.42),
        Device("MP_A", "pmos", "AN", "A", "VDD", 0.64),
        Device("MN_X", "nmos", "X", "AN", "VSS", 0.42),
        Device("MP_X", "pmos", "X", "AN", "VDD", 0.64),
        *extra,
    ])


def test_unknown_kind():
    with pytest.raises(ValueError, match="unknown kind hvnmos"):
        buffer(Device("MH", "hvnmos", "X", "A", "VSS", 0.42))


def test_nets_ports_first():
    assert buffer().nets() == ["A", "X", "VDD", "VSS", "AN"]


def test_repeated_device_name():
    with pytest.raises(ValueError):
        buffer(Device("MN_A", "nmos", "X", "A", "VSS", 0.42))


def test_port_without_device():
    with pytest.raises(ValueError, match="reach no device"):
        Circuit("open", ["A", "B", "X", "VDD", "VSS"], buffer().devices.values())


def test_pdkmaster_mux():
    table = or_mux2_x1.circuit()
    circuit = table.pdkmaster()
    assert sorted(instance.name for instance in circuit.instances) == sorted(table.devices)
    assert [net.name for net in circuit.nets if net.external] == table.ports
