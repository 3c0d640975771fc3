"""Pieces shared by the characteriser's decks."""

from dataclasses import dataclass

from orvote.char.spice import OPTIONS, Corner, Netlist

# a straight ramp whose 20 to 80 % time is the table's slew
RAMP = 1 / 0.6
LEAD = 50e-12
# settling time grows with load, about 12 ps/fF at the typical corner for a cell whose output
# inverter is as strong as the kit's; a cell may set its own figure
SETTLE_PS_PER_FF = 12.0
# how much longer every settling window is at each process
SLOWER = {"tt": 1.0, "ff": 0.8, "ss": 2.0}


@dataclass(frozen=True)
class Grid:
    slews: list[float]      # ns
    loads: list[float]      # pF

    def points(self):
        for i, slew in enumerate(self.slews):
            for j, load in enumerate(self.loads):
                yield i, j, slew, load


def window(corner: Corner, settle_ns: float, load_pf: float, ps_per_ff: float = SETTLE_PS_PER_FF) -> float:
    """Seconds allowed for an output to settle after its input ramp ends."""
    scale = SLOWER.get(corner.process, 2.0)
    return scale * (settle_ns * 1e-9 + ps_per_ff * 1e-12 * load_pf * 1e3)


def pwl(points) -> str:
    """A PWL vector as alter takes it."""
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def source(node: str, points) -> str:
    """A voltage source named after its node, driving a PWL waveform from ground."""
    return f"v{node} {node} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def top(title: str, corner: Corner, netlist: Netlist) -> list[str]:
    return [f"* {title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C", *corner.header(),
            f'.include "{netlist.path}"', OPTIONS]


def instance(netlist: Netlist, prefix: str = "") -> str:
    nodes = " ".join(f"{prefix}{port.lower()}" for port in netlist.ports)
    return f"x{prefix}dut {nodes} {netlist.cell}"


def supplies(corner: Corner, prefix: str = "") -> list[str]:
    return [f"v{prefix}vdd {prefix}vdd 0 {corner.vdd:g}", f"v{prefix}vss {prefix}vss 0 0"]


def tran(stop: float, ramp: float) -> str:
    """A transient whose largest step is a fiftieth of the run; edges get their own breakpoints."""
    step = stop / 50
    return f"tran {min(step, ramp) / 10:.4g} {stop:.6g} 0 {step:.4g}"
