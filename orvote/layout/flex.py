import sys
import traceback
from pathlib import Path

import klayout.db as db
from c4m.flexcell import factory as flexcell
from c4m.flexcell.activecolumnscell import ActiveColumnsCell
from c4m.pdk.ihpsg13g2 import stdcell
from c4m.pdk.ihpsg13g2.pdkmaster import cktfab, gds_layers, layoutfab, tech
from pdkmaster.design.library import RoutingGaugeLibrary
from pdkmaster.io.klayout import export2db, merge

from orvote import kit, template

BUILD = Path(__file__).resolve().parents[2] / "build" / "flex"


def canvas(values: dict) -> flexcell.StdCellCanvas:
    """The kit row's height, site and rails, with the stack's own devices and minimum widths."""
    own = stdcell.stdcellcanvas
    return flexcell.StdCellCanvas(
        tech=tech,
        nmos=own.nmos, nmos_min_w=own._nmos_min_w,
        pmos=own.pmos, pmos_min_w=own._pmos_min_w,
        cell_height=values["site"]["height"],
        cell_horplacement_grid=values["site"]["width"],
        m1_vssrail_width=values["rail"]["width"],
        m1_vddrail_width=values["rail"]["width"],
        well_edge_height=values["nwell"]["bottom"],
    )


class OrMux2(ActiveColumnsCell):
    """Columns from left to right: SN, S inverter, supplies, A0 inverter, A0N, TG0, Y, TG1,
    A1N, A1 inverter, supplies, output inverter, X.

    S and SN cross between the two TGs, so the gates take four poly rows: SN to TG0 (with the
    A0 NMOS gate), S, Y (with the A0 PMOS gate) and SN to TG1 (with the A1 PMOS gate). SN
    reaches TG1 through a Metal1 jumper between TG0 and Y.
    """

    def build_generator(self):
        circuit = self.circuit
        a0 = circuit.new_net(name="A0", external=True)
        a1 = circuit.new_net(name="A1", external=True)
        s = circuit.new_net(name="S", external=True)
        x = circuit.new_net(name="X", external=True)
        sn = circuit.new_net(name="sn", external=False)
        a0n = circuit.new_net(name="a0n", external=False)
        a1n = circuit.new_net(name="a1n", external=False)
        y = circuit.new_net(name="y", external=False)

        # S inverter
        sn_nsd = self.signal_nsd(name="sn_nsd", net=sn, with_contact=True)
        sn_psd = self.signal_psd(name="sn_psd", net=sn, with_contact=True)
        sn_sds = self.activecolumn(name="sn_sds", connect=False, elements=(sn_nsd, sn_psd))
        s_knot = self.polyknot(name="s_knot", net=s)
        s_inv = self.activecolumn(name="s_inv", connect=True, elements=(
            self.nmos(name="s_nmos", net=s, w_size="min"), s_knot,
            self.pmos(name="s_pmos", net=s, w_size="min"),
        ))
        s_pad = self.polypad(name="s_pad", net=s)
        supply0 = self.activecolumn(name="supply0", connect=False, elements=(
            self.vss_sd(name="vss_sd0"), self.vdd_sd(name="vdd_sd0"),
        ))

        # A0 inverter, gates split around the S row
        a0_npad = self.polypad(name="a0_npad", net=a0, left=s_inv)
        a0_ppad = self.polypad(name="a0_ppad", net=a0, left=s_inv)
        a0_nmos = self.nmos(name="a0_nmos", net=a0, w_size="min")
        a0_pmos = self.pmos(name="a0_pmos", net=a0, w_size="min")
        a0_inv = self.activecolumn(
            name="a0_inv", connect=False, elements=(a0_nmos, a0_pmos), left=(a0_npad, a0_ppad),
        )

        # TG0: A0N to Y
        sn_pad0 = self.polypad(name="sn_pad0", net=sn, left=a0_inv)
        a0n_nsd = self.signal_nsd(name="a0n_nsd", net=a0n, with_contact=True)
        a0n_psd = self.signal_psd(name="a0n_psd", net=a0n, with_contact=True)
        a0n_sds = self.activecolumn(
            name="a0n_sds", connect=False, elements=(a0n_nsd, a0n_psd), left=sn_pad0,
        )
        tg0_nmos = self.nmos(name="tg0_nmos", net=sn, w_size="min")
        tg0_pmos = self.pmos(name="tg0_pmos", net=s, w_size="min")
        tg0 = self.activecolumn(name="tg0", connect=False, elements=(tg0_nmos, tg0_pmos))

        # SN jumper and Y
        sn_pad1 = self.polypad(name="sn_pad1", net=sn, left=tg0)
        sn_pad2 = self.polypad(name="sn_pad2", net=sn, left=tg0)
        y_nsd = self.signal_nsd(name="y_nsd", net=y, with_contact=True)
        y_psd = self.signal_psd(name="y_psd", net=y, with_contact=True)
        y_sds = self.activecolumn(
            name="y_sds", connect=False, elements=(y_nsd, y_psd), left=(sn_pad1, sn_pad2),
        )

        # TG1: A1N to Y
        tg1_nmos = self.nmos(name="tg1_nmos", net=s, w_size="min")
        tg1_pmos = self.pmos(name="tg1_pmos", net=sn, w_size="min")
        tg1 = self.activecolumn(name="tg1", connect=False, elements=(tg1_nmos, tg1_pmos))
        y_pad = self.polypad(name="y_pad", net=y, left=tg1)
        a1n_nsd = self.signal_nsd(name="a1n_nsd", net=a1n, with_contact=True)
        a1n_psd = self.signal_psd(name="a1n_psd", net=a1n, with_contact=True)
        a1n_sds = self.activecolumn(
            name="a1n_sds", connect=False, elements=(a1n_nsd, a1n_psd), left=y_pad,
        )

        # A1 inverter, gates split around the Y row
        a1_nmos = self.nmos(name="a1_nmos", net=a1, w_size="min")
        a1_pmos = self.pmos(name="a1_pmos", net=a1, w_size="min")
        a1_inv = self.activecolumn(name="a1_inv", connect=False, elements=(a1_nmos, a1_pmos))
        a1_npad = self.polypad(name="a1_npad", net=a1, left=a1_inv)
        a1_ppad = self.polypad(name="a1_ppad", net=a1, left=a1_inv)
        supply1 = self.activecolumn(name="supply1", connect=False, elements=(
            self.vss_sd(name="vss_sd1"), self.vdd_sd(name="vdd_sd1"),
        ))

        # output inverter
        y_knot = self.polyknot(name="y_knot", net=y)
        x_inv = self.activecolumn(name="x_inv", connect=True, elements=(
            self.nmos(name="x_nmos", net=y, w_size="max"), y_knot,
            self.pmos(name="x_pmos", net=y, w_size="max"),
        ), left=(a1_npad, a1_ppad))
        x_nsd = self.signal_nsd(name="x_nsd", net=x, with_contact=True)
        x_psd = self.signal_psd(name="x_psd", net=x, with_contact=True)
        x_sds = self.activecolumn(name="x_sds", connect=False, elements=(x_nsd, x_psd))

        # poly rows, bottom to top
        polyrows = (
            self.multipolyrow(name="row_sn0", rows=(
                self.polyrow(name="a0_nrow", elements=(a0_npad, a0_nmos)),
                self.polyrow(name="sn_row0", elements=(sn_pad0, tg0_nmos, sn_pad1)),
            )),
            self.multipolyrow(name="row_s", rows=(
                self.polyrow(name="s_row", elements=(s_knot, s_pad, tg0_pmos, tg1_nmos)),
                self.polyrow(name="a1_nrow", elements=(a1_nmos, a1_npad)),
            )),
            self.multipolyrow(name="row_y", rows=(
                self.polyrow(name="a0_prow", elements=(a0_ppad, a0_pmos)),
                self.polyrow(name="y_row", elements=(y_pad, y_knot)),
            )),
            self.multipolyrow(name="row_sn1", rows=(
                self.polyrow(name="sn_row1", elements=(sn_pad2, tg1_pmos)),
                self.polyrow(name="a1_prow", elements=(a1_pmos, a1_ppad)),
            )),
        )

        # Metal1
        sn_knot = self.m1knot(name="sn_knot", net=sn)
        sn_m1row = self.m1row(name="sn_m1row", elements=(sn_nsd, sn_knot))
        y_m1knot = self.m1knot(name="y_m1knot", net=y)
        y_m1row = self.m1row(name="y_m1row", elements=(y_m1knot, y_pad))
        m1columns = (
            self.m1column(name="sn_col0", elements=(sn_nsd, sn_psd)),
            self.m1pin(name="s_pin", elements=s_pad, bottom=sn_nsd),
            self.m1pin(name="a0_pin", elements=(a0_npad, a0_ppad), bottom=sn_nsd),
            self.m1column(name="sn_col1", elements=(sn_knot, sn_pad0)),
            self.m1column(name="a0n_col", elements=(a0n_nsd, a0n_psd)),
            self.m1column(name="sn_col2", elements=(sn_pad1, sn_pad2)),
            self.m1column(name="y_col", elements=(y_nsd, y_m1knot, y_psd)),
            self.m1column(name="a1n_col", elements=(a1n_nsd, a1n_psd)),
            self.m1pin(name="a1_pin", elements=(a1_npad, a1_ppad)),
            self.m1pin(name="x_pin", elements=(x_nsd, x_psd)),
        )

        return self.constraints(
            activecolumns=(
                sn_sds, s_inv, supply0, a0_inv, a0n_sds, tg0, y_sds, tg1, a1n_sds, a1_inv,
                supply1, x_inv, x_sds,
            ),
            polyrows=polyrows,
            m1rows=(sn_m1row.multim1row, y_m1row.multim1row),
            m1columns=tuple(column.multim1column for column in m1columns),
        )


CELLS = {
    "or_mux2_x1": lambda factory: factory.getcreate_cell(name="or_mux2_x1", cell_class=OrMux2),
    "inv_x1": lambda factory: factory.inv(drive=1),
    "nand2_x1": lambda factory: factory.nand(drive=1, inputs=2),
    "mux2_x1": lambda factory: factory.mux(),
}


def layer_map(values: dict) -> tuple[dict, dict]:
    """The stack's layer names on the kit's GDS numbers; purposes the kit lacks are left out."""
    present = kit.layers()
    drawn = {}
    for name in gds_layers:
        key = name if "." in name else f"{name}.drawing"
        if key in present:
            drawn[name] = present[key]
    return drawn, {"Metal1.pin": kit.layer(values["labels"]["text"])}


def write_lef(layout: db.Layout, top: db.Cell, width: float, values: dict, path: Path) -> None:
    """A plain abstract, so that signoff can place the cell between taps: size, site, each
    labelled pin's Metal1.pin shapes and the rest of Metal1 as obstruction."""
    def um(value: int) -> str:
        return f"{value * layout.dbu:.3f}".rstrip("0").rstrip(".")

    def rects(region: db.Region) -> list[str]:
        return [
            f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"
            for box in (polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each())
        ]

    def shapes(name: str) -> db.Region:
        return db.Region(top.shapes(layout.layer(*kit.layer(name))))

    pins, metal = shapes(values["labels"]["pin"]), shapes("Metal1")
    labels = top.shapes(layout.layer(*kit.layer(values["labels"]["text"])))
    lines = [
        "VERSION 5.8 ;", "", f"MACRO {top.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
        f"  FOREIGN {top.name} 0 0 ;", f"  SIZE {width:g} BY {values['site']['height']:g} ;",
        "  SYMMETRY X Y ;", f"  SITE {values['site']['name']} ;",
    ]
    for label in labels.each():
        name = label.text_string
        at = db.Region(db.Box(label.text_pos, label.text_pos).enlarged(1))
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL")
        lines += [f"  PIN {name}", f"    USE {use} ;", "    PORT", "      LAYER Metal1 ;"]
        lines += rects(pins.merged().interacting(at)) + ["    END", f"  END {name}"]
    obstruction = rects(metal - pins)
    if obstruction:
        lines += ["  OBS", "    LAYER Metal1 ;", *obstruction, "  END"]
    lines += [f"END {top.name}", "", "END LIBRARY"]
    path.write_text("\n".join(lines) + "\n")


def write_gds(cell, values: dict, path: Path) -> Path:
    merge(cell)
    drawn, text = layer_map(values)
    layout = export2db(cell, gds_layers=drawn, textgds_layers=text, add_pin_label=True)

    # labels in upper case, as the kit's cells have them
    top = layout.cell(cell.name)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                shape.text_string = shape.text_string.upper()

    path.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(path))
    write_lef(layout, top, cell.width, values, path.with_suffix(".lef"))
    return path


def attempt(cell: str = "or_mux2_x1") -> dict:
    values = template.load()
    row_canvas = canvas(values)
    library = RoutingGaugeLibrary(
        name="orvote_flex", tech=tech, routinggauge=row_canvas.routinggauge,
    )
    factory = flexcell.StdCellFactory(
        lib=library, cktfab=cktfab, layoutfab=layoutfab, canvas=row_canvas,
    )
    try:
        built = CELLS[cell](factory)
    except Exception as error:
        return {"outcome": "exception", "text": "".join(traceback.format_exception_only(error)).strip()}
    return {"outcome": "gds", "text": str(write_gds(built, values, BUILD / f"{cell}.gds"))}


if __name__ == "__main__":
    for name in sys.argv[1:] or ["or_mux2_x1"]:
        print(name, attempt(name))
