"""A two-input CPL gate: one differential NMOS network whose permuted inputs give AND, OR or XOR."""

import math
from dataclasses import dataclass

from orvote import kit, template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout.kdb import Canvas, RaisedRow, Rules, edge_to_contact, row_limits, snap_down, snap_up

PORTS = ["A", "B", "X", "VDD", "VSS"]
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


@dataclass(frozen=True)
class Permutation:
    """X = gate ? high : low, each data term a pin or its complement ("A", "!B")."""
    gate: str
    high: str
    low: str

    def __post_init__(self):
        for term in (self.high, self.low):
            if term.lstrip("!") not in ("A", "B"):
                raise ValueError(f"data term {term!r} is not A, B, !A or !B")
        if self.gate not in ("A", "B"):
            raise ValueError(f"gate {self.gate!r} is not A or B")


# the modules of the lecture's section "CPL", as X = gate ? high : low
AND = Permutation("B", "A", "B")
OR = Permutation("B", "B", "A")
XOR = Permutation("A", "!B", "B")


def data_net(term: str) -> str:
    """True data comes from a second inverter, never from the pin."""
    return f"{term[1:]}N" if term.startswith("!") else f"{term}T"


def complement(term: str) -> str:
    return term[1:] if term.startswith("!") else f"!{term}"


def circuit(name: str, permutation: Permutation, sizes: dict[str, float]) -> Circuit:
    """Rail YN carries X and rail Y its complement; the output inverter gives X = !Y.

    sizes holds the widths of "inverter_n", "inverter_p", "pass", "restorer", "output_n" and
    "output_p" in um."""
    gate, gate_n = permutation.gate, f"{permutation.gate}N"
    devices = []

    def inverter(suffix: str, output: str, node: str):
        devices.append(Device(f"MN_{suffix}", "nmos", output, node, "VSS", sizes["inverter_n"]))
        devices.append(Device(f"MP_{suffix}", "pmos", output, node, "VDD", sizes["inverter_p"]))

    # input inverters, and second inverters for every input passed as true data
    inverted = {gate}
    inverter(gate, gate_n, gate)
    for pin in ("A", "B"):
        terms = {permutation.high, permutation.low, complement(permutation.high), complement(permutation.low)}
        if pin not in {term.lstrip("!") for term in terms}:
            continue
        if pin not in inverted:
            inverter(pin, f"{pin}N", pin)
            inverted.add(pin)
        if pin in terms:
            inverter(f"{pin}T", f"{pin}T", f"{pin}N")

    # the differential pass network
    devices += [
        Device("MN_Y1", "nmos", "Y", gate, data_net(complement(permutation.high)), sizes["pass"]),
        Device("MN_Y0", "nmos", "Y", gate_n, data_net(complement(permutation.low)), sizes["pass"]),
        Device("MN_Z1", "nmos", "YN", gate, data_net(permutation.high), sizes["pass"]),
        Device("MN_Z0", "nmos", "YN", gate_n, data_net(permutation.low), sizes["pass"]),
        Device("MP_RY", "pmos", "Y", "YN", "VDD", sizes["restorer"]),
        Device("MP_RYN", "pmos", "YN", "Y", "VDD", sizes["restorer"]),
        Device("MN_X", "nmos", "X", "Y", "VSS", sizes["output_n"]),
        Device("MP_X", "pmos", "X", "Y", "VDD", sizes["output_p"]),
    ]
    return Circuit(name, PORTS, devices)


def cdl(circuit: Circuit) -> str:
    """The circuit as CDL device lines, in the order given."""
    models = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
    bulks = {"nmos": "VSS", "pmos": "VDD"}
    return "\n".join(f"{device.name} {device.drain} {device.gate} {device.source} {bulks[device.kind]} "
                     f"{models[device.kind]} w={device.width:.2f}u l={device.length:.2f}u"
                     for device in circuit.devices.values())


def _chain(circuit: Circuit, data: str, gate: str) -> tuple[list[str], list[str]]:
    """Contact and gate nets of the pass chain dN - Y - dT - YN - dN, left to right."""
    gate_n, data_n, data_t = f"{gate}N", f"{data}N", f"{data}T"
    contacts = [data_n, "Y", data_t, "YN", data_n]
    passes = {frozenset((device.drain, device.source)): device.gate
              for name, device in circuit.devices.items() if name.startswith(("MN_Y", "MN_Z"))}
    gates = [passes.get(frozenset(pair)) for pair in zip(contacts, contacts[1:])]
    alternating = all(left != right for left, right in zip(gates, gates[1:]))
    if sorted(gates, key=str) != sorted([gate, gate, gate_n, gate_n]) or not alternating:
        raise ValueError(f"{circuit.name}: the pass devices do not form the chain {' - '.join(contacts)}")
    return contacts, gates


def layout(name: str, permutation: Permutation, sizes: dict[str, float], template: dict | None = None) -> Canvas:
    """The cell on the kit row, for the XOR family only (XOR and XNOR).

    Both rails of XOR and XNOR share the two data nets, so the four pass NMOS form one diffusion
    cycle dN - Y - dT - YN - dN that is drawn as one chain. AND and OR pass four distinct data nets
    and need another diffusion graph, so they raise ValueError."""
    if complement(permutation.high) != permutation.low:
        raise ValueError(f"{name}: only XOR and XNOR are drawn, whose rails share both data nets; "
                         f"{permutation} gives another diffusion graph")
    gate = permutation.gate
    data = permutation.high.lstrip("!")
    if data == gate:
        raise ValueError(f"{name}: the data pin {data} is also the gate pin")
    gate_n, data_t = f"{gate}N", f"{data}T"

    cell = circuit(name, permutation, sizes)
    contact_nets, gate_nets = _chain(cell, data, gate)
    template = template or row_template.load()
    rules = Rules()

    half_contact = rules.contact / 2
    half_gate = rules.gate_length / 2
    half_metal = rules.metal_width / 2
    region = half_contact + rules.active_enclosure
    contact_metal = half_contact + rules.metal_endcap
    pad_metal = rules.pad_metal / 2
    pitch = rules.metal_pitch
    endcap = rules.poly_endcap
    strip = rules.gate_to_contact
    # columns with a PMOS contact region rising above the gate row keep the poly-to-active space
    contact = snap_up(half_gate + rules.poly_to_active + region)
    jumper = snap_up(region + rules.pad_from_active)
    beside_contact = snap_up(2 * contact_metal + rules.metal_space)
    island = snap_up(2 * region + rules.active_space)
    # a horizontal pad's Metal1 beside a Metal1 line of another net
    pad_beside_line = snap_up(half_metal + rules.metal_space + pad_metal)
    landing = max(rules.pad_metal, rules.via + 2 * rules.via_enclosure)

    # levels, bottom to top: the dN track under the raised pass row, the NMOS contacts, five
    # tracks (Y, dT, YN, gate, gate_n), the PMOS contacts
    rail = template["rail"]["width"] / 2
    n_high = round(min(template["psd"]["pmos_bottom"] - rules.psd_to_nmos_gate,
                       template["nwell"]["bottom"] - kit.rule("NW.d")), 6)
    n_low = round(n_high - sizes["pass"], 6)
    _, p_top = row_limits(rules, template)
    inverter_bottom = min(n_low, n_high - sizes["inverter_n"])
    low = snap_down(inverter_bottom - rules.pad_from_active)
    y_n = n_low + region
    if low - half_metal - rail < kit.rule("M1.e") - 1e-9:
        raise ValueError(f"{name}: the pass row is too wide for the track under it")
    if y_n - half_contact - rules.metal_space < low + half_metal - 1e-9:
        raise ValueError(f"{name}: the track under the pass row meets its contacts")
    upper = [max(snap_up(y_n + half_contact + rules.metal_space + half_metal),
                 snap_up(inverter_bottom + sizes["inverter_n"] + rules.pad_from_active))]
    upper += [round(upper[0] + k * pitch, 6) for k in range(1, 5)]
    p_contact_top = template["tie"]["vdd_bottom"] - rules.active_space
    y_p = min(p_contact_top - region, template["rail"]["vdd_y"] - rail - kit.rule("M1.e") - half_contact)
    if upper[4] + half_metal + rules.metal_space > y_p - half_contact + 1e-9:
        raise ValueError(f"{name}: the top track does not clear the PMOS contacts")
    if upper[3] + rules.pad_from_active > p_top - sizes["inverter_p"] + 1e-9:
        raise ValueError(f"{name}: the gate track has no room for pads beside the PMOS")
    track = {"Y": upper[0], data_t: upper[1], "YN": upper[2], gate: upper[3], gate_n: upper[4]}

    # columns, left to right: output inverter, restorers, dT inverter, pass chain, d and gate
    # inverters. In the chain Y, dT and YN rise to the three lowest tracks and leave to the left
    # under one another, the gate buses pass over them to the right, and the two dN ends join on
    # the track under the row. The inverters' drains are jumped in poly so that the tracks pass.
    x_x = edge_to_contact(rules, template)
    g_x = x_x - half_metal + landing + rules.metal_space + pad_metal
    s_x = g_x + contact
    r_y = s_x + island
    g_ry = r_y + max(contact, pad_beside_line)
    r_vdd = g_ry + contact
    g_ryn = r_vdd + contact
    r_yn = g_ryn + contact
    s_t = r_yn + island
    g_t = s_t + max(contact, pad_beside_line)
    d_t = g_t + contact
    j_t = d_t + jumper
    chain = [j_t + beside_contact]
    for _ in range(8):
        chain.append(chain[-1] + strip)
    contacts_x, gates_x = chain[0::2], chain[1::2]
    j_d = contacts_x[-1] + jumper
    d_d = j_d + jumper
    g_d = d_d + contact
    s_dg = g_d + contact
    g_g = s_dg + contact
    d_g = g_g + contact
    j_g = d_g + jumper

    site = template["site"]["width"]
    right = j_g + rules.poly_pad / 2 + rules.poly_space / 2
    cell_width = math.ceil(right / site - 1e-9) * site
    canvas = Canvas(name, round(cell_width, 3), template)
    canvas.frame()
    height = canvas.height

    # drawing helpers
    row = RaisedRow(canvas, n_low, n_high, p_top, p_contact_top, y_n, y_p)
    n_active, p_active, n_contact, p_contact = row.n_active, row.p_active, row.n_contact, row.p_contact
    hwire, vwire, pad, vss, vdd = row.hwire, row.vwire, row.pad, row.vss, row.vdd
    inverter_gate, jumped_drain = row.inverter_gate, row.jumped_drain

    def supplies(x: float):
        vss(x)
        vdd(x)

    # output inverter at the left edge, X = !Y
    n_active(x_x, s_x, sizes["output_n"])
    p_active(x_x, s_x, sizes["output_p"], [x_x, s_x])
    n_contact(x_x)
    p_contact(x_x)
    inverter_gate(g_x, sizes["output_n"])
    pad(g_x, upper[1])
    supplies(s_x)

    # cross-coupled restorers in a PMOS island: MP_RY (Y, gate YN) and MP_RYN (YN, gate Y)
    p_active(r_y, r_yn, sizes["restorer"], [r_y, r_vdd, r_yn])
    p_contact(r_y)
    p_contact(r_vdd)
    p_contact(r_yn)
    canvas.metal(r_vdd - half_metal, y_p, r_vdd + half_metal, height)
    if track["YN"] + rules.pad_from_active > p_top - sizes["restorer"] + 1e-9:
        raise ValueError(f"{name}: the restorer's gate pads do not clear its PMOS")
    canvas.gate(g_ry, track["YN"], p_top + endcap)
    canvas.gate(g_ryn, track["Y"], p_top + endcap)
    pad(g_ry, track["YN"])
    pad(g_ryn, track["Y"])
    vwire(r_y, track["Y"], y_p)
    vwire(r_yn, track["YN"], y_p)

    # dT inverter; its gate reaches the dN track under the rows
    n_active(s_t, d_t, sizes["inverter_n"])
    p_active(s_t, d_t, sizes["inverter_p"], [s_t, d_t])
    supplies(s_t)
    inverter_gate(g_t, sizes["inverter_n"], bottom=low)
    pad(g_t, low)
    jumped_drain(d_t, j_t, levels=(track[data_t],))

    # pass chain dN - Y - dT - YN - dN on the raised row
    canvas.active(contacts_x[0] - region, contacts_x[-1] + region, n_low, n_high)
    for x in contacts_x:
        n_contact(x)
    for x, net in zip(gates_x, gate_nets):
        canvas.gate(x, n_low - endcap, track[net])
        pad(x, track[net])
    # rails and dT rise to their tracks, the first dN drops under the row
    for x, net in zip(contacts_x[1:4], contact_nets[1:4]):
        vwire(x, y_n, track[net])
    vwire(contacts_x[0], low, y_n)

    # d and gate inverters share their supply contacts
    n_active(d_d, d_g, sizes["inverter_n"])
    p_active(d_d, d_g, sizes["inverter_p"], [d_d, s_dg, d_g])
    jumped_drain(d_d, j_d)
    hwire(y_n, contacts_x[-1], j_d)
    vwire(d_d, low, y_n)
    inverter_gate(g_d, sizes["inverter_n"])
    pad(g_d, upper[1])
    supplies(s_dg)
    inverter_gate(g_g, sizes["inverter_n"])
    pad(g_g, track[gate])
    jumped_drain(d_g, j_g, levels=(track[gate_n],))

    # tracks
    first = {net: min(x for x, gate_net in zip(gates_x, gate_nets) if gate_net == net) for net in (gate, gate_n)}
    hwire(low, g_t, d_d)
    hwire(track["Y"], s_x, contacts_x[1])
    vwire(s_x, track["Y"], upper[1])
    hwire(upper[1], g_x, s_x)
    hwire(track[data_t], j_t, contacts_x[2])
    hwire(track["YN"], g_ry, contacts_x[3])
    hwire(track[gate], first[gate], g_g)
    hwire(track[gate_n], first[gate_n], j_g)

    # pins, each at least a Via1 landing tall
    pins = {
        gate: (g_g - site / 2, track[gate] + half_metal - landing, g_g + site / 2, track[gate] + half_metal),
        data: (g_d - site / 2, upper[1] - landing / 2, g_d + site / 2, upper[1] + landing / 2),
        "X": (x_x - half_metal, y_n - half_contact, x_x - half_metal + landing, y_p + half_contact),
    }
    for net, box in pins.items():
        canvas.metal(*box)
        canvas.pin(net, *box)
    canvas.rails_pins()
    return canvas
