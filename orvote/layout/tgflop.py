"""Layout shared by the TG flip-flops or_dfftg_x1 and or_dfftgr_x1, on the column names of or_dfftg_x1."""

from typing import Callable, NamedTuple

from orvote.circuit import Circuit
from orvote.layout.kdb import Canvas, Rules, gate_reach, snap_up, track_shift


def input_spans(rules: Rules):
    """The CK and D pins' left and right ends, as functions of the column dict."""
    wire = rules.metal_width / 2
    pad = rules.pad_metal / 2

    def ck_box(c: dict[str, float]) -> tuple[float, float]:
        return c["d0"] + wire + rules.metal_space, c["d2"] - wire - rules.metal_space

    def d_box(c: dict[str, float]) -> tuple[float, float]:
        return c["d2"] + wire + rules.metal_space, c["d4"] - pad - rules.metal_space

    return ck_box, d_box


def front_columns(rules: Rules, edge: float, shift: float, spacer: float) -> dict[str, float]:
    """Columns of the clock inverters, the D inverter, the master TG pair MT/MFT around M and the
    MF inverter's output d7, which both flip-flops share; not yet rounded."""
    gc = rules.gate_to_contact
    pl = rules.pad_to_line
    pp = snap_up(rules.poly_pad + rules.poly_space)
    gap = snap_up(rules.contact + 2 * rules.active_enclosure + rules.active_space)
    # a contact beside a 0.22 um NMOS keeps its taller active clear of that gate
    narrow = gate_reach(rules, rules.gate_length, narrow=True)
    c = {"d0": edge + shift}
    c["g1"] = c["d0"] + gc
    c["d1"] = c["g1"] + gc
    c["g2"] = c["d1"] + gc
    c["d2"] = c["g2"] + gc
    c["xc"] = c["g2"] + pp
    c["d3"] = c["d2"] + gap + spacer
    c["g3"] = c["d3"] + gc
    c["d4"] = c["g3"] + pp
    c["g4"] = c["d4"] + pl
    c["d5"] = c["g4"] + gc
    c["g5"] = c["d5"] + narrow
    c["x5"] = c["g5"] + pp
    c["d6"] = c["x5"] + pl
    c["g6"] = c["d6"] + pp
    c["d7"] = c["g6"] + narrow
    return c


def columns_on_tracks(columns: Callable[[float, float], dict[str, float]], rules: Rules,
                      pitch: float) -> dict[str, float]:
    """The columns shifted, and spread after the clock inverters, until CK and D each take a Via1 landing
    on a Metal2 track."""
    ck_box, d_box = input_spans(rules)
    shift = track_shift(*ck_box(columns(0, 0)), rules.via_span, pitch)
    spacer = track_shift(*d_box(columns(shift, 0)), rules.via_span, pitch)
    return columns(shift, spacer)


def diffusion_rows(canvas: Canvas, cell: Circuit, c: dict[str, float], chains: list, n_bottom: float,
                   p_top: float):
    """Active of each chain of (gate, NMOS, PMOS, left contact, right contact), from both row edges."""
    rules = canvas.rules
    box = rules.contact + 2 * rules.active_enclosure
    reach = box / 2
    for chain in chains:
        for side, edge in ((0, n_bottom), (1, p_top)):
            devices = [(c[gate], c[left], c[right], cell[(n_name, p_name)[side]].width)
                       for gate, n_name, p_name, left, right in chain]
            canvas.active_run(devices, edge, side == 0, reach)
            # a step away from its neighbour's contact leaves a gap, filled at the narrower width
            for (gate, _, _, size), (following, _, _, other) in zip(devices, devices[1:]):
                height = min(size, other)
                canvas.active(gate, following, *((edge, edge + height) if side == 0 else (edge - height, edge)))


def row_contacts(canvas: Canvas, cell: Circuit, c: dict[str, float], names: list[str], n_box: tuple,
                 p_box: tuple, without_n: tuple = (), without_p: tuple = ()) -> tuple[dict, dict]:
    """One contact per named column at the outer edge of each row, and the output inverter's over the
    full width of MN_Q and MP_Q; returns the Metal1 extent of each contact by column."""
    rules = canvas.rules
    box = rules.contact + 2 * rules.active_enclosure
    reach = box / 2
    inset = rules.active_enclosure
    n_metal, p_metal = {}, {}
    for name in names:
        x = c[name]
        canvas.active(x - reach, x + reach, *n_box)
        canvas.active(x - reach, x + reach, *p_box)
        if name not in without_n:
            n_metal[name] = canvas.contact_stack(x, n_box[0] + inset, n_box[1] - inset)
        if name not in without_p:
            p_metal[name] = canvas.contact_stack(x, p_box[0] + inset, p_box[1] - inset)
    n_bottom, p_top = n_box[0], p_box[1]
    for name in ("d13", "d14"):
        x = c[name]
        n_metal[name] = canvas.contact_stack(x, n_bottom + inset, n_bottom + cell["MN_Q"].width - inset)
        p_metal[name] = canvas.contact_stack(x, p_top - cell["MP_Q"].width + inset, p_top - inset)
    return n_metal, p_metal


class Levels(NamedTuple):
    t1: float
    t2: float
    low: float
    high: float
    t4: float
    t5: float


class Channel:
    """Drawing helpers for the channel between the rows: two tracks below the clock lines (t1, t2),
    the CKN line (low), the CKP line (high) and two tracks above (t4, t5)."""

    def __init__(self, canvas: Canvas, c: dict[str, float], n_metal: dict, p_metal: dict, n_bottom: float,
                 p_top: float):
        self.canvas = canvas
        self.rules = rules = canvas.rules
        self.c = c
        self.n_metal, self.p_metal = n_metal, p_metal
        self.wire = wire = rules.metal_width / 2
        self.n_end = n_bottom - rules.poly_endcap
        self.p_end = p_top + rules.poly_endcap

        mp = rules.metal_pitch
        t1 = snap_up(n_metal["d0"][1] + rules.metal_space + wire)
        t2 = t1 + mp
        low = t2 + mp
        high = low + mp
        t4 = high + mp
        t5 = t4 + mp
        if t5 + wire + rules.metal_space > p_metal["d0"][0] + 1e-9:
            raise ValueError(f"{canvas.name}: six channel levels do not fit between the contacts")
        self.levels = Levels(t1, t2, low, high, t4, t5)
        # poly jogs clear of the pads on the clock lines below them
        self.j4 = low + rules.pad_to_line
        self.j5 = max(self.j4 + rules.line_to_line, high + rules.pad_to_line)

    def n_stub(self, name: str, y: float):
        self.canvas.wire((self.c[name], self.n_metal[name][1] - self.wire), (self.c[name], y))

    def p_stub(self, name: str, y: float):
        self.canvas.wire((self.c[name], self.p_metal[name][0] + self.wire), (self.c[name], y))

    def strap(self, name: str):
        """Metal1 from the NMOS contact up to the PMOS contact of one column."""
        x = self.c[name]
        self.canvas.metal(x - self.wire, self.n_metal[name][0], x + self.wire, self.p_metal[name][1])

    def vss(self, *names: str):
        for name in names:
            x = self.c[name]
            self.canvas.metal(x - self.wire, 0, x + self.wire, self.n_metal[name][1])

    def vdd(self, *names: str):
        for name in names:
            x = self.c[name]
            self.canvas.metal(x - self.wire, self.p_metal[name][0], x + self.wire, self.canvas.height)

    def gates(self, *names: str):
        for name in names:
            self.canvas.gate(self.c[name], self.n_end, self.p_end)

    def join(self, gate: str, drain: str, lower: float, upper: float, p_drain: str | None = None):
        """A node's NMOS drain over the lower track and its PMOS drain (p_drain if given) over the upper
        one, into the gate that it drives."""
        c, canvas = self.c, self.canvas
        g = c[gate]
        canvas.poly_contact(g, lower, "horizontal")
        canvas.poly_contact(g, upper, "horizontal")
        x = c[drain]
        canvas.wire((x, self.n_metal[drain][1] - self.wire), (x, lower), (g, lower))
        p_drain = p_drain or drain
        x = c[p_drain]
        canvas.wire((x, self.p_metal[p_drain][0] + self.wire), (x, upper), (g, upper))

    def swapped_pair(self, outer: str, inner: str, spare: str):
        """A TG pair whose gates swap clocks: the outer N gate ends on the lower line, its P gate
        joins the inner N gate at j4, and the inner P gate goes over to the spare column at j5."""
        c, canvas = self.c, self.canvas
        low, j4, j5 = self.levels.low, self.j4, self.j5
        canvas.gate(c[outer], self.n_end, low)
        canvas.gate(c[outer], j4, self.p_end)
        canvas.poly_line(j4, c[outer], c[inner])
        canvas.gate(c[inner], self.n_end, j4)
        canvas.gate(c[inner], j5, self.p_end)
        canvas.poly_line(j5, c[inner], c[spare])
        canvas.gate(c[spare], low, j5)

    def tg_pairs(self):
        # master: MT (N on CKN, P on CKP), MFT (N on CKP, P on CKN)
        self.swapped_pair("g4", "g5", "x5")
        # slave, mirrored: ST (N on CKP, P on CKN), SFT (N on CKN, P on CKP)
        self.swapped_pair("g9", "g8", "x8")

    def clock_lines(self):
        c, canvas = self.c, self.canvas
        t1, low, high = self.levels.t1, self.levels.low, self.levels.high

        # clock lines and their contacts
        for name in ("g2", "g4", "x5", "x8", "g9"):
            canvas.poly_contact(c[name], low, "horizontal")
        for name in ("xc", "g5", "g8"):
            canvas.poly_contact(c[name], high, "horizontal")
        canvas.wire((c["d0"], low), (c["g9"], low))
        canvas.wire((c["d2"], high), (c["g8"], high))
        self.strap("d0")

        # CKP out of its inverter: PMOS side straight down, NMOS side under the CKN line in poly
        canvas.wire((c["d2"], self.p_metal["d2"][0]), (c["d2"], high))
        canvas.wire((c["d2"], self.n_metal["d2"][1] - self.wire), (c["d2"], t1), (c["xc"], t1))
        canvas.poly_contact(c["xc"], t1, "horizontal")
        canvas.gate(c["xc"], t1, high)

    def poly_links(self):
        # poly links of the nets that drive no gate: DN, MF and SF
        t1, t4, t5 = self.levels.t1, self.levels.t4, self.levels.t5
        for name, top in (("d4", t4), ("d6", t5), ("d10", t5)):
            x = self.c[name]
            self.canvas.poly_contact(x, t1, "horizontal")
            self.canvas.poly_contact(x, top, "horizontal")
            self.canvas.gate(x, t1, top)
            self.n_stub(name, t1)
            self.p_stub(name, top)

    def input_pads(self, ck_level: float, d_level: float):
        # CK sits off its gate, clear of the CKN strap
        c, canvas = self.c, self.canvas
        ck_pad = c["d0"] + self.wire + self.rules.metal_space + self.wire
        canvas.poly_contact(ck_pad, ck_level)
        canvas.poly_line(ck_level, c["g1"], ck_pad)
        canvas.poly_contact(c["g3"], d_level)
