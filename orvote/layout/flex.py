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


class StackColumns(ActiveColumnsCell):
    """The column kinds that every cell of ours repeats: signal diffusion, supplies and a gap."""

    def diffusion(self, name, nsd_net, psd_net=None, left=(), contact=True):
        """NMOS and PMOS diffusion of one column; returns (nsd, psd, column)."""
        nsd = self.signal_nsd(name=f"{name}_nsd", net=nsd_net, with_contact=contact)
        psd = self.signal_psd(name=f"{name}_psd", net=psd_net or nsd_net, with_contact=contact)
        column = self.activecolumn(name=f"{name}_sds", connect=False, elements=(nsd, psd), left=left)
        return nsd, psd, column

    def supplies(self, index, left=()):
        return self.activecolumn(name=f"supply{index}", connect=False, elements=(
            self.vss_sd(name=f"vss_sd{index}"), self.vdd_sd(name=f"vdd_sd{index}"),
        ), left=left)

    def spacer(self, index):
        return self.activecolumn(name=f"gap{index}", connect=False, elements=())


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


class OrDfftg(StackColumns):
    """Columns from left to right: CKN, CK inverter, supplies, CKP inverter, CKP, gap,
    supplies, D inverter, DN, TG MT, M, TG MFT, MF, MF inverter, supplies, M inverter, MB,
    TG ST, S, TG SFT, SF, SF inverter, supplies, S inverter, SB, gap, supplies, Q inverter, Q.

    As in the stack's own dff, the outer poly rows take the split gates and the two inner
    rows carry CKP (lower) and CKN (upper) along the cell. MT and SFT reach them through
    Metal1 jumpers from their own pads.
    """

    pins = ("CK", "D", "Q")
    nodes = ("ckn", "ckp", "dn", "m", "mb", "mf", "s", "sb", "sf")
    # Metal1 rows in the order the stack places them; the lines of one entry share a height
    metal_rows = ("ckp", "m", "mb", "s", "sb")

    def build_generator(self):
        self.nets = {name: self.circuit.new_net(name=name, external=True) for name in self.pins}
        for name in self.nodes:
            self.nets[name] = self.circuit.new_net(name=name, external=False)
        self.columns, self.m1columns = [], []
        self.rows = {height: [] for height in ("n", "ckp", "ckn", "p")}
        self.lines = {name: [] for group in self.metal_rows for name in group.split()}
        nets, sds, split, knot = self.nets, self.sds, self.split, self.knot

        # clock inverters
        ckn_nsd, ckn_psd = sds("ckn")
        ckn_pad0 = self.polypad(name="ckn_pad0", net=nets["ckn"])
        self.m1columns.append(self.m1column(name="ckn_col", elements=(ckn_nsd, ckn_pad0, ckn_psd)))
        ck_npad, ck_ppad = split("ck_inv", "CK", nrow="ckp")
        self.m1columns.append(self.m1pin(name="ck_pin", elements=(ck_npad, ck_ppad)))
        self.supply(0, left=(ck_npad, ck_ppad))
        ckn_knot = self.polyknot(name="ckn_knot", net=nets["ckn"])
        ckp_inv = self.activecolumn(name="ckp_inv", connect=True, elements=(
            self.nmos(name="ckp_nmos", net=nets["ckn"], w_size="min"), ckn_knot,
            self.pmos(name="ckp_pmos", net=nets["ckn"], w_size="min"),
        ))
        self.columns.append(ckp_inv)
        ckp_nsd, ckp_psd = sds("ckp")
        self.m1columns.append(self.m1column(name="ckp_col", elements=(ckp_nsd, knot("ckp"), ckp_psd)))
        ckp_pad0 = self.polypad(name="ckp_pad0", net=nets["ckp"], left=ckp_inv)
        self.lines["ckp"].append(ckp_pad0)
        self.columns.append(self.spacer(0))

        # D inverter and master
        self.supply(1)
        d_npad, d_ppad = split("d_inv", "D")
        self.m1columns.append(self.m1pin(name="d_pin", elements=(d_npad, d_ppad)))
        dn_nsd, dn_psd = sds("dn", left=(d_npad, d_ppad))
        self.m1columns.append(self.m1column(name="dn_col", elements=(dn_nsd, dn_psd)))
        mt_npad, mt_ppad = split("mt", ("ckn", "ckp"))
        ckn_pad1 = self.polypad(name="ckn_pad1", net=nets["ckn"])
        ckp_pad1 = self.polypad(name="ckp_pad1", net=nets["ckp"])
        self.m1columns += [
            self.m1column(name="ckn_jumper0", elements=(mt_npad, ckn_pad1)),
            self.m1column(name="ckp_jumper0", elements=(ckp_pad1, mt_ppad)),
        ]
        m_nsd, m_psd = sds("m", left=(mt_npad, mt_ppad))
        self.m1columns.append(self.m1column(name="m_col", elements=(m_nsd, knot("m"), m_psd)))
        mft_nmos = self.nmos(name="mft_nmos", net=nets["ckp"], w_size="min")
        mft_pmos = self.pmos(name="mft_pmos", net=nets["ckn"], w_size="min")
        self.columns.append(self.activecolumn(name="mft", connect=False, elements=(mft_nmos, mft_pmos)))
        mf_nsd, mf_psd = sds("mf")
        self.m1columns.append(self.m1column(name="mf_col", elements=(mf_nsd, mf_psd)))
        mf_npad, mf_ppad = split("mf_inv", "mb")
        self.m1columns.append(self.m1column(name="mb_col0", elements=(mf_npad, knot("mb"), mf_ppad)))
        self.supply(2, left=(mf_npad, mf_ppad))
        self.master_forward()

        # slave
        st_nmos = self.nmos(name="st_nmos", net=nets["ckp"], w_size="min")
        st_pmos = self.pmos(name="st_pmos", net=nets["ckn"], w_size="min")
        self.columns.append(self.activecolumn(name="st", connect=False, elements=(st_nmos, st_pmos)))
        s_nsd, s_psd = sds("s")
        self.m1columns.append(self.m1column(name="s_col", elements=(s_nsd, knot("s"), s_psd)))
        sft_npad, sft_ppad = split("sft", ("ckn", "ckp"))
        ckn_pad2 = self.polypad(name="ckn_pad2", net=nets["ckn"])
        ckp_pad2 = self.polypad(name="ckp_pad2", net=nets["ckp"])
        self.m1columns += [
            self.m1column(name="ckn_jumper1", elements=(sft_npad, ckn_pad2)),
            self.m1column(name="ckp_jumper1", elements=(ckp_pad2, sft_ppad)),
        ]
        self.rows["ckp"].append(self.polyrow(name="ckp_row", elements=(
            ckp_pad0, ckp_pad1, mft_nmos, st_nmos, ckp_pad2,
        )))
        self.rows["ckn"].append(self.polyrow(name="ckn_row", elements=(
            ckn_knot, ckn_pad1, mft_pmos, st_pmos, ckn_pad2,
        )))
        sf_nsd, sf_psd = sds("sf", left=(sft_npad, sft_ppad))
        self.m1columns.append(self.m1column(name="sf_col", elements=(sf_nsd, sf_psd)))
        sf_npad, sf_ppad = split("sf_inv", "sb")
        sf_inv = self.columns[-1]
        self.m1columns.append(self.m1column(name="sb_col0", elements=(sf_npad, knot("sb"), sf_ppad)))
        self.supply(3, left=(sf_npad, sf_ppad))
        s_pad = self.polypad(name="s_pad", net=nets["s"], left=sf_inv)
        self.lines["s"].append(s_pad)
        self.slave_forward(s_pad)
        self.columns.append(self.spacer(1))

        # output inverter
        self.supply(4)
        sb_knot = self.polyknot(name="sb_knot", net=nets["sb"])
        q_inv = self.activecolumn(name="q_inv", connect=True, elements=(
            self.nmos(name="q_nmos", net=nets["sb"], w_size="max"), sb_knot,
            self.pmos(name="q_pmos", net=nets["sb"], w_size="max"),
        ))
        self.columns.append(q_inv)
        sb_pad = self.polypad(name="sb_pad", net=nets["sb"], left=q_inv)
        self.rows["ckn"].append(self.polyrow(name="sb_row", elements=(sb_knot, sb_pad)))
        self.lines["sb"].append(sb_pad)
        q_nsd, q_psd = sds("q", "Q", left=sb_pad)
        self.m1columns.append(self.m1pin(name="q_pin", elements=(q_nsd, q_psd)))

        return self.constraints(
            activecolumns=self.columns,
            polyrows=tuple(
                self.multipolyrow(name=f"row_{height}", rows=rows) for height, rows in self.rows.items()
            ),
            m1rows=tuple(
                self.multim1row(name=f"m1row{index}", rows=tuple(
                    self.m1row(name=f"{net}_m1row", elements=self.lines[net]) for net in group.split()
                ))
                for index, group in enumerate(self.metal_rows)
            ),
            m1columns=tuple(column.multim1column for column in self.m1columns),
        )

    def master_forward(self):
        """The forward inverter from M to MB, after the supplies it shares with the MF inverter."""
        mi_npad, mi_ppad = self.split("mi_inv", "m")
        mb_nsd, mb_psd = self.sds("mb", left=(mi_npad, mi_ppad))
        self.m1columns += [
            self.m1column(name="m_col1", elements=(mi_npad, self.knot("m"), mi_ppad)),
            self.m1column(name="mb_col1", elements=(mb_nsd, self.knot("mb"), mb_psd)),
        ]

    def slave_forward(self, s_pad):
        """The forward inverter from S to SB, after the supplies it shares with the SF inverter."""
        s_knot = self.polyknot(name="s_knot", net=self.nets["s"])
        self.columns.append(self.activecolumn(name="si_inv", connect=True, elements=(
            self.nmos(name="si_nmos", net=self.nets["s"], w_size="min"), s_knot,
            self.pmos(name="si_pmos", net=self.nets["s"], w_size="min"),
        )))
        self.rows["ckp"].append(self.polyrow(name="s_row", elements=(s_pad, s_knot)))
        sb_nsd, sb_psd = self.sds("sb")
        self.m1columns.append(self.m1column(name="sb_col1", elements=(sb_nsd, self.knot("sb"), sb_psd)))

    def sds(self, name, net=None, left=()):
        nsd, psd, column = self.diffusion(name, self.nets[net or name], left=left)
        self.columns.append(column)
        return nsd, psd

    def supply(self, index, left=()):
        self.columns.append(self.supplies(index, left))

    def split(self, name, gates, nrow="n", left=()):
        """An inverter or TG column whose gates end on their own pads to the right; returns the pads."""
        nnet, pnet = (gates, gates) if isinstance(gates, str) else gates
        nmos = self.nmos(name=f"{name}_nmos", net=self.nets[nnet], w_size="min")
        pmos = self.pmos(name=f"{name}_pmos", net=self.nets[pnet], w_size="min")
        column = self.activecolumn(name=name, connect=False, elements=(nmos, pmos), left=left)
        self.columns.append(column)
        npad = self.polypad(name=f"{name}_npad", net=self.nets[nnet], left=column)
        ppad = self.polypad(name=f"{name}_ppad", net=self.nets[pnet], left=column)
        self.rows[nrow].append(self.polyrow(name=f"{name}_nrow", elements=(nmos, npad)))
        self.rows["p"].append(self.polyrow(name=f"{name}_prow", elements=(pmos, ppad)))
        return npad, ppad

    def knot(self, net, line=None):
        """A Metal1 knot on the net's own Metal1 row, or on the named one."""
        line = line or net
        element = self.m1knot(name=f"{line}_m1knot{len(self.lines[line])}", net=self.nets[net])
        self.lines[line].append(element)
        return element


class OrDfftgr(OrDfftg):
    """OrDfftg with an active-low reset RN. The master's forward inverter becomes a NOR2 on R
    and the slave's a NAND2 on RB.

    The master's columns after the MF inverter's supplies are the M gates, MB over MX, the R
    gates, VSS under MB, a gap, the reset inverters (R, RN inverter, supplies, RB inverter, RB),
    a gap and MB again before TG ST. The slave's NAND2 takes the S gates, SX under SB, the RB
    gates and SB under VDD in place of the S inverter and SB. The NAND2 gates are joined on the
    CKP row after its clock line ends.

    R and RB share one Metal1 row just above the NMOS gate pads. MB reaches its second
    diffusion on a row of its own above the PMOS gate pads, where of the reset inverters only
    R, RB and the RN pin cross it.
    """

    pins = ("CK", "D", "RN", "Q")
    nodes = (*OrDfftg.nodes, "mx", "sx", "r", "rb")
    metal_rows = ("r rb", "ckp", "m", "mb", "mb_top", "s", "sb")

    def master_forward(self):
        nets, knot = self.nets, self.knot

        # NOR2, MB = !(M + R)
        mi_npad, mi_ppad = self.split("mi", "m")
        mb_nsd0 = self.signal_nsd(name="mb_nsd0", net=nets["mb"], with_contact=True)
        mx_psd = self.signal_psd(name="mx_psd", net=nets["mx"], with_contact=False)
        self.columns.append(self.activecolumn(
            name="mb_mx", connect=False, elements=(mb_nsd0, mx_psd), left=(mi_npad, mi_ppad),
        ))
        mr_npad, mr_ppad = self.split("mr", "r")
        mb_psd0 = self.signal_psd(name="mb_psd0", net=nets["mb"], with_contact=True)
        self.columns.append(self.activecolumn(
            name="vss_mb", connect=False, elements=(self.vss_sd(name="vss_sd6"), mb_psd0),
            left=(mr_npad, mr_ppad),
        ))
        self.m1columns += [
            self.m1column(name="m_col1", elements=(mi_npad, knot("m"), mi_ppad)),
            self.m1column(name="mb_col1", elements=(mb_nsd0, knot("mb"))),
            self.m1column(name="r_gate0", elements=(mr_npad, knot("r"), mr_ppad)),
            self.m1column(name="mb_col2", elements=(knot("mb"), knot("mb", "mb_top"), mb_psd0)),
        ]
        self.columns.append(self.spacer(2))

        # reset inverters, R = !RN and RB = !R
        r_nsd, r_psd = self.sds("r")
        rn_npad, rn_ppad = self.split("rn_inv", "RN")
        self.supply(5, left=(rn_npad, rn_ppad))
        rb_npad, rb_ppad = self.split("rb_inv", "r")
        rb_nsd, rb_psd = self.sds("rb", left=(rb_npad, rb_ppad))
        self.m1columns += [
            self.m1column(name="r_col", elements=(r_nsd, knot("r"), r_psd)),
            self.m1pin(name="rn_pin", elements=(rn_npad, rn_ppad)),
            self.m1column(name="r_gate1", elements=(rb_npad, knot("r"), rb_ppad)),
            self.m1column(name="rb_col", elements=(rb_nsd, knot("rb"), rb_psd)),
        ]
        self.columns.append(self.spacer(3))

        mb_nsd1, mb_psd1 = self.sds("mb")
        self.m1columns.append(self.m1column(
            name="mb_col3", elements=(mb_nsd1, knot("mb", "mb_top"), mb_psd1),
        ))

    def slave_forward(self, s_pad):
        nets, knot = self.nets, self.knot

        # NAND2, SB = !(S * RB)
        s_knot = self.polyknot(name="s_knot", net=nets["s"])
        si = self.activecolumn(name="si", connect=True, elements=(
            self.nmos(name="si_nmos", net=nets["s"], w_size="max"), s_knot,
            self.pmos(name="si_pmos", net=nets["s"], w_size="min"),
        ))
        self.columns.append(si)
        sx_nsd = self.signal_nsd(name="sx_nsd", net=nets["sx"], with_contact=False)
        sb_psd0 = self.signal_psd(name="sb_psd0", net=nets["sb"], with_contact=True)
        self.columns.append(self.activecolumn(name="sx_sb", connect=False, elements=(sx_nsd, sb_psd0)))
        rb_pad = self.polypad(name="rb_pad", net=nets["rb"], left=si)
        rb_knot = self.polyknot(name="rb_knot", net=nets["rb"])
        self.columns.append(self.activecolumn(name="sr", connect=True, elements=(
            self.nmos(name="sr_nmos", net=nets["rb"], w_size="max"), rb_knot,
            self.pmos(name="sr_pmos", net=nets["rb"], w_size="min"),
        ), left=rb_pad))
        self.rows["ckp"] += [
            self.polyrow(name="s_row", elements=(s_pad, s_knot)),
            self.polyrow(name="rb_row", elements=(rb_pad, rb_knot)),
        ]
        sb_nsd1 = self.signal_nsd(name="sb_nsd1", net=nets["sb"], with_contact=True)
        self.columns.append(self.activecolumn(
            name="sb_vdd", connect=False, elements=(sb_nsd1, self.vdd_sd(name="vdd_sd7")),
        ))
        self.m1columns += [
            self.m1column(name="sb_col1", elements=(knot("sb"), sb_psd0)),
            self.m1column(name="rb_jumper", elements=(knot("rb"), rb_pad)),
            self.m1column(name="sb_col2", elements=(sb_nsd1, knot("sb"))),
        ]


class OrMaj3(StackColumns):
    """Columns from left to right: the A and AT inverters, the C inverter, the BT and B
    inverters, rail Y's eight series NMOS, rail YN's eight, the PMOS restorers over an empty
    NMOS side and the output inverters.

    Input inverters split their gates onto pads on the lowest and the top poly row. Every pass
    NMOS ends on its own pad on the lowest row, and a Metal1 jumper takes it to C (second
    row), CN (third row), B (top row) or BN (the Metal1 row at the PMOS contacts). Each rail
    is one diffusion that starts, turns and ends on its rail node.
    """

    def build_generator(self):
        circuit = self.circuit
        nets = {
            name: circuit.new_net(name=name, external=True) for name in ("A", "B", "C", "X", "XN")
        }
        inner = ("y1", "y2", "y3", "y4", "z1", "z2", "z3", "z4")
        for name in ("an", "bn", "cn", "at", "bt", "y", "yn", *inner):
            nets[name] = circuit.new_net(name=name, external=False)
        columns, nrows, prows, m1columns = [], [], [], []
        knots = {name: [] for name in ("an", "at", "bt", "y", "yn")}

        def knot(net):
            element = self.m1knot(name=f"{net}_knot{len(knots[net])}", net=nets[net])
            knots[net].append(element)
            return element

        def sds(name, left=()):
            nsd, psd, column = self.diffusion(name, nets[name], left=left)
            columns.append(column)
            return nsd, psd

        def supply(index, left=()):
            columns.append(self.supplies(index, left))

        def gap(index):
            columns.append(self.spacer(index))

        def inverter(name, gate, left=()):
            nmos = self.nmos(name=f"{name}_nmos", net=nets[gate], w_size="min")
            pmos = self.pmos(name=f"{name}_pmos", net=nets[gate], w_size="min")
            column = self.activecolumn(
                name=name, connect=False, elements=(nmos, pmos), left=left,
            )
            columns.append(column)
            npad = self.polypad(name=f"{name}_npad", net=nets[gate], left=column)
            ppad = self.polypad(name=f"{name}_ppad", net=nets[gate], left=column)
            nrows.append(self.polyrow(name=f"{name}_nrow", elements=(nmos, npad)))
            prows.append(self.polyrow(name=f"{name}_prow", elements=(pmos, ppad)))
            return npad, ppad

        # A and AT inverters; AN reaches the AT gate along the NMOS contact row
        an_nsd, an_psd = sds("an")
        a_npad, a_ppad = inverter("a_inv", "A")
        supply(0, left=(a_npad, a_ppad))
        an_gate_knot = self.m1knot(name="an_gate_knot", net=nets["an"])
        at_npad, at_ppad = inverter("at_inv", "an")
        at_nsd, at_psd = sds("at", left=(at_npad, at_ppad))
        an_m1row = self.m1row(name="an_m1row", elements=(an_nsd, an_gate_knot))
        m1columns += [
            self.m1column(name="an_col", elements=(an_nsd, knot("an"), an_psd)),
            self.m1pin(name="a_pin", elements=(a_npad, a_ppad), bottom=an_nsd),
            self.m1column(name="an_gate", elements=(an_gate_knot, at_npad, at_ppad)),
            self.m1column(name="at_col", elements=(at_nsd, knot("at"), at_psd)),
        ]
        gap(0)

        # C inverter; C and CN start their poly lines here
        supply(1)
        c_npad, c_ppad = inverter("c_inv", "C")
        c_pad = self.polypad(name="c_pad", net=nets["C"])
        cn_pad = self.polypad(name="cn_pad", net=nets["cn"])
        cn_nsd, cn_psd = sds("cn", left=(c_npad, c_ppad))
        m1columns += [
            self.m1pin(name="c_pin", elements=(c_npad, c_pad, c_ppad)),
            self.m1column(name="cn_col", elements=(cn_nsd, cn_pad, cn_psd)),
        ]
        gap(1)

        # BT and B inverters; BN comes back to the BT gate along the NMOS contact row
        bt_nsd, bt_psd = sds("bt")
        bt_npad, bt_ppad = inverter("bt_inv", "bn")
        supply(2, left=(bt_npad, bt_ppad))
        b_npad, b_ppad = inverter("b_inv", "B")
        bn_nsd, bn_psd = sds("bn", left=(b_npad, b_ppad))
        bn_gate_knot = self.m1knot(name="bn_gate_knot", net=nets["bn"])
        bn_m1row = self.m1row(name="bn_m1row", elements=(bn_gate_knot, bn_nsd))
        m1columns += [
            self.m1column(name="bt_col", elements=(bt_nsd, knot("bt"), bt_psd)),
            self.m1column(name="bn_gate", elements=(bn_gate_knot, bt_npad, bt_ppad)),
            self.m1pin(name="b_pin", elements=(b_npad, b_ppad), bottom=bn_nsd),
            self.m1column(name="bn_col", elements=(bn_nsd, bn_psd)),
        ]
        gap(2)

        # pass rails
        lines = {"C": [c_pad], "cn": [cn_pad], "B": list(prows.pop()), "bn": [bn_psd]}
        contacted = ("y", "yn", "at", "bt", "an", "bn")

        def rail(name, start, steps):
            first = self.signal_nsd(name=f"{name}_sd0", net=nets[start], with_contact=True)
            columns.append(self.activecolumn(name=f"{name}_sd0", connect=False, elements=first))
            m1columns.append(self.m1column(name=f"{name}_col0", elements=(first, knot(start))))
            left = ()
            for index, (gate, node) in enumerate(steps, start=1):
                nmos = self.nmos(name=f"{name}_nmos{index}", net=nets[gate], w_size="min")
                column = self.activecolumn(
                    name=f"{name}_g{index}", connect=False, elements=nmos, left=left,
                )
                columns.append(column)
                pad = self.polypad(name=f"{name}_pad{index}", net=nets[gate], left=column)
                nrows.append(self.polyrow(name=f"{name}_row{index}", elements=(nmos, pad)))
                if gate == "bn":
                    top = self.m1knot(name=f"{name}_top{index}", net=nets[gate])
                else:
                    top = self.polypad(name=f"{name}_top{index}", net=nets[gate])
                lines[gate].append(top)
                m1columns.append(self.m1column(name=f"{name}_jumper{index}", elements=(pad, top)))

                with_contact = node in contacted
                nsd = self.signal_nsd(
                    name=f"{name}_sd{index}", net=nets[node], with_contact=with_contact,
                )
                column = self.activecolumn(
                    name=f"{name}_sd{index}", connect=False, elements=nsd,
                    left=pad if with_contact else (),
                )
                columns.append(column)
                left = () if with_contact else pad
                if with_contact:
                    if node == "bn":
                        data = self.m1knot(name=f"{name}_bn{index}", net=nets["bn"])
                        lines["bn"].append(data)
                    else:
                        data = knot(node)
                    m1columns.append(self.m1column(name=f"{name}_col{index}", elements=(nsd, data)))
            return nsd

        # rail Y: Y -B- Y2 -CN- AT -C- Y3 -BN- Y -BN- Y4 -CN- BT -C- Y1 -B- Y
        rail("ry", "y", (
            ("B", "y2"), ("cn", "at"), ("C", "y3"), ("bn", "y"),
            ("bn", "y4"), ("cn", "bt"), ("C", "y1"), ("B", "y"),
        ))
        gap(3)
        # rail YN: YN -B- Z2 -CN- AN -C- Z3 -BN- YN -BN- Z4 -CN- BN -C- Z1 -B- YN
        yn_last = rail("rz", "yn", (
            ("B", "z2"), ("cn", "an"), ("C", "z3"), ("bn", "yn"),
            ("bn", "z4"), ("cn", "bn"), ("C", "z1"), ("B", "yn"),
        ))

        # PMOS restorers; the last YN contact column also takes the restorer's drain
        yn_psd = self.signal_psd(name="yn_psd", net=nets["yn"], with_contact=True)
        columns[-1] = self.activecolumn(
            name="rz_end", connect=False, elements=(yn_last, yn_psd), left=columns[-1]._left,
        )
        last = m1columns.pop()
        m1columns.append(self.m1column(name="rz_end_col", elements=(*last.elements, yn_psd)))
        ryn = self.pmos(name="ryn_pmos", net=nets["y"], w_size="min")
        columns.append(self.activecolumn(name="ryn", connect=False, elements=ryn))
        ryn_pad = self.polypad(name="ryn_pad", net=nets["y"], left=columns[-1])
        prows.append(self.polyrow(name="ryn_prow", elements=(ryn, ryn_pad)))
        m1columns.append(self.m1column(name="ryn_gate", elements=(knot("y"), ryn_pad)))
        columns.append(self.activecolumn(
            name="restorer_vdd", connect=False, elements=self.vdd_sd(name="vdd_sd3"), left=ryn_pad,
        ))
        ry = self.pmos(name="ry_pmos", net=nets["yn"], w_size="min")
        columns.append(self.activecolumn(name="ry", connect=False, elements=ry))
        ry_pad = self.polypad(name="ry_pad", net=nets["yn"], left=columns[-1])
        prows.append(self.polyrow(name="ry_prow", elements=(ry, ry_pad)))
        m1columns.append(self.m1column(name="ry_gate", elements=(knot("yn"), ry_pad)))
        y_psd = self.signal_psd(name="y_psd", net=nets["y"], with_contact=True)
        columns.append(self.activecolumn(
            name="restorer_y", connect=False, elements=y_psd, left=ry_pad,
        ))
        m1columns.append(self.m1column(name="restorer_y_col", elements=(knot("y"), y_psd)))
        gap(4)

        yn_pad, yn_knots, y_pad, y_knots = self.outputs(nets, columns, m1columns, sds, supply)

        polyrows = (
            self.multipolyrow(name="row_n", rows=nrows),
            self.multipolyrow(name="row_c", rows=(
                self.polyrow(name="c_line", elements=lines["C"]),
                self.polyrow(name="yn_row", elements=(yn_pad, *yn_knots)),
            )),
            self.multipolyrow(name="row_cn", rows=(
                self.polyrow(name="cn_line", elements=lines["cn"]),
                self.polyrow(name="y_row", elements=(y_pad, *y_knots)),
            )),
            self.multipolyrow(name="row_p", rows=(
                *prows, self.polyrow(name="b_line", elements=lines["B"]),
            )),
        )
        m1rows = (
            self.multim1row(name="nsd_m1row", rows=(an_m1row, bn_m1row)),
            self.m1row(name="yn_m1row", elements=(*knots["yn"], yn_pad)).multim1row,
            self.m1row(name="y_m1row", elements=(*knots["y"], y_pad)).multim1row,
            self.m1row(name="an_m1row2", elements=knots["an"]).multim1row,
            self.m1row(name="at_m1row", elements=knots["at"]).multim1row,
            self.m1row(name="bt_m1row", elements=knots["bt"]).multim1row,
            self.m1row(name="bn_line", elements=lines["bn"]).multim1row,
        )
        return self.constraints(
            activecolumns=columns,
            polyrows=polyrows,
            m1rows=m1rows,
            m1columns=tuple(column.multim1column for column in m1columns),
        )

    def outputs(self, nets, columns, m1columns, sds, supply):
        """Output inverters, X from YN and XN from Y; returns the YN and Y pads and knots."""
        x_nsd, x_psd = sds("X")
        m1columns.append(self.m1pin(name="x_pin", elements=(x_nsd, x_psd)))
        yn_knot = self.polyknot(name="yn_polyknot", net=nets["yn"])
        x_inv = self.activecolumn(name="x_inv", connect=True, elements=(
            self.nmos(name="x_nmos", net=nets["yn"], w_size="max"), yn_knot,
            self.pmos(name="x_pmos", net=nets["yn"], w_size="max"),
        ))
        columns.append(x_inv)
        yn_pad = self.polypad(name="yn_pad", net=nets["yn"], left=x_inv)
        supply(3, left=yn_pad)
        y_knot = self.polyknot(name="y_polyknot", net=nets["y"])
        y_pad = self.polypad(name="y_pad", net=nets["y"], left=yn_pad)
        columns.append(self.activecolumn(name="xn_inv", connect=True, elements=(
            self.nmos(name="xn_nmos", net=nets["y"], w_size="max"), y_knot,
            self.pmos(name="xn_pmos", net=nets["y"], w_size="max"),
        ), left=y_pad))
        xn_nsd, xn_psd = sds("XN")
        m1columns.append(self.m1pin(name="xn_pin", elements=(xn_nsd, xn_psd)))
        return yn_pad, [yn_knot], y_pad, [y_knot]


class OrMaj3X2(OrMaj3):
    """OrMaj3 with each output inverter in two fingers around its output column: supplies, X
    finger, X, X finger, supplies, XN finger, XN, XN finger, supplies. The YN and Y poly rows
    cross their output columns between the diffusions."""

    def outputs(self, nets, columns, m1columns, sds, supply):
        knots = {"yn": [], "y": []}

        def finger(name, gate, left=()):
            knot = self.polyknot(name=f"{name}_polyknot", net=nets[gate])
            knots[gate].append(knot)
            column = self.activecolumn(name=name, connect=True, elements=(
                self.nmos(name=f"{name}_nmos", net=nets[gate], w_size="max"), knot,
                self.pmos(name=f"{name}_pmos", net=nets[gate], w_size="max"),
            ), left=left)
            columns.append(column)
            return column

        supply(3)
        finger("x_inv1", "yn")
        x_nsd, x_psd = sds("X")
        m1columns.append(self.m1pin(name="x_pin", elements=(x_nsd, x_psd)))
        yn_pad = self.polypad(name="yn_pad", net=nets["yn"], left=finger("x_inv2", "yn"))
        supply(4, left=yn_pad)
        y_pad = self.polypad(name="y_pad", net=nets["y"], left=yn_pad)
        finger("xn_inv1", "y", left=y_pad)
        xn_nsd, xn_psd = sds("XN")
        m1columns.append(self.m1pin(name="xn_pin", elements=(xn_nsd, xn_psd)))
        finger("xn_inv2", "y")
        supply(5)
        return yn_pad, knots["yn"], y_pad, knots["y"]


class OrTfilt(StackColumns):
    """Columns from left to right: the four delay inverters, each pair of them apart, the
    guard gate (A, AD and X over the nodes G1/H1, ZN and G3/H3) and the output inverter.

    Every gate has its own poly knot and a pad to its right, on the row of its net: ZN, A, AD and
    the delay nodes, X, from bottom to top. Metal1 rows at the pads' heights join them.
    """

    def build_generator(self):
        circuit = self.circuit
        nets = {name: circuit.new_net(name=name, external=True) for name in ("A", "X")}
        for name in ("d0", "d1", "d2", "ad", "zn", "g1", "h1", "g3", "h3"):
            nets[name] = circuit.new_net(name=name, external=False)
        columns = []
        rows = {height: [] for height in ("zn", "a", "mid", "x")}
        pads = {name: [] for name in nets}

        def sds(name, nsd_net=None, psd_net=None, left=(), contact=True):
            nsd, psd, column = self.diffusion(
                name, nets[nsd_net or name], nets[psd_net or name], left=left, contact=contact,
            )
            columns.append(column)
            return nsd, psd

        def supply(index, left=()):
            columns.append(self.supplies(index, left))

        def gap(index):
            columns.append(self.spacer(index))

        def gate(name, net, height, w_size="min", left=()):
            """A column with one gate net, its poly knot and a pad to its right."""
            polyknot = self.polyknot(name=f"{name}_knot", net=nets[net])
            column = self.activecolumn(name=name, connect=True, elements=(
                self.nmos(name=f"{name}_nmos", net=nets[net], w_size=w_size),
                polyknot,
                self.pmos(name=f"{name}_pmos", net=nets[net], w_size=w_size),
            ), left=left)
            columns.append(column)
            pad = self.polypad(name=f"{name}_pad", net=nets[net], left=column)
            rows[height].append(self.polyrow(name=f"{name}_row", elements=(polyknot, pad)))
            pads[net].append(pad)
            return pad

        def knot(net):
            return self.m1knot(name=f"{net}_knot", net=nets[net])

        # delay line
        d0_nsd, d0_psd = sds("d0")
        a_pad = gate("d0_inv", "A", "a")
        supply(0, left=a_pad)
        d0_pad = gate("d1_inv", "d0", "mid")
        d1_nsd, d1_psd = sds("d1", left=d0_pad)
        gap(0)
        supply(1)
        d1_pad = gate("d2_inv", "d1", "mid")
        d2_nsd, d2_psd = sds("d2", left=d1_pad)
        gap(1)
        supply(2)
        d2_pad = gate("ad_inv", "d2", "mid")
        ad_nsd, ad_psd = sds("ad", left=d2_pad)
        gap(2)

        # guard gate: VSS -A- G1 -AD- ZN -X- G3 -A- VSS -AD- G3, mirrored on the PMOS side
        supply(3)
        a_pad1 = gate("guard_a0", "A", "a")
        sds("g1", "g1", "h1", contact=False)
        ad_pad0 = gate("guard_ad0", "ad", "mid", left=a_pad1)
        zn_nsd, zn_psd = sds("zn", left=ad_pad0)
        x_pad = gate("guard_x", "X", "x")
        g3_nsd0, h3_psd0 = sds("g3a", "g3", "h3", left=x_pad)
        a_pad2 = gate("guard_a1", "A", "a")
        supply(4, left=a_pad2)
        ad_pad1 = gate("guard_ad1", "ad", "mid")
        g3_nsd1, h3_psd1 = sds("g3b", "g3", "h3", left=ad_pad1)
        gap(3)

        # output inverter
        supply(5)
        zn_pad = gate("x_inv", "zn", "zn", w_size="max")
        x_nsd, x_psd = sds("X", left=zn_pad)

        # Metal1
        d0_knot, d1_knot, d2_knot, ad_knot = knot("d0"), knot("d1"), knot("d2"), knot("ad")
        zn_knot, x_knot, a_knot = knot("zn"), knot("X"), knot("A")
        g3_knots = [self.m1knot(name=f"g3_knot{i}", net=nets["g3"]) for i in range(2)]
        h3_knots = [self.m1knot(name=f"h3_knot{i}", net=nets["h3"]) for i in range(2)]
        d0_row = self.m1row(name="d0_m1row", elements=(d0_knot, d0_pad))
        m1rows = (
            self.m1row(name="zn_m1row", elements=(zn_knot, zn_pad)).multim1row,
            self.m1row(name="g3_m1row", elements=g3_knots).multim1row,
            self.m1row(name="a_m1row", elements=(a_knot, *pads["A"][1:])).multim1row,
            self.multim1row(name="mid_m1row", rows=(
                d0_row,
                self.m1row(name="d1_m1row", elements=(d1_knot, d1_pad)),
                self.m1row(name="d2_m1row", elements=(d2_knot, d2_pad)),
                self.m1row(name="ad_m1row", elements=(ad_knot, *pads["ad"])),
            )),
            self.m1row(name="h3_m1row", elements=h3_knots).multim1row,
            self.m1row(name="x_m1row", elements=(x_pad, x_knot)).multim1row,
        )
        m1columns = (
            self.m1column(name="d0_col", elements=(d0_nsd, d0_knot, d0_psd)).multim1column,
            self.m1pin(name="a_pin", elements=(a_pad, a_knot), top=d0_row).multim1column,
            self.m1column(name="d1_col", elements=(d1_nsd, d1_knot, d1_psd)).multim1column,
            self.m1column(name="d2_col", elements=(d2_nsd, d2_knot, d2_psd)).multim1column,
            self.m1column(name="ad_col", elements=(ad_nsd, ad_knot, ad_psd)).multim1column,
            self.m1column(name="zn_col", elements=(zn_nsd, zn_knot, zn_psd)).multim1column,
            self.multim1column(name="g3a_col", columns=(
                self.m1column(name="g3_col0", elements=(g3_nsd0, g3_knots[0])),
                self.m1column(name="h3_col0", elements=(h3_knots[0], h3_psd0)),
            )),
            self.multim1column(name="g3b_col", columns=(
                self.m1column(name="g3_col1", elements=(g3_nsd1, g3_knots[1])),
                self.m1column(name="h3_col1", elements=(h3_knots[1], h3_psd1)),
            )),
            self.m1pin(name="x_pin", elements=(x_nsd, x_knot, x_psd)).multim1column,
        )

        return self.constraints(
            activecolumns=columns,
            polyrows=tuple(
                self.multipolyrow(name=f"row_{height}", rows=elements)
                for height, elements in rows.items()
            ),
            m1rows=m1rows,
            m1columns=m1columns,
        )


class OrMux2n(StackColumns):
    """Columns from left to right: SN, S inverter, supplies, A0 inverter, A0N, T0, Y, T1, A1N,
    A1 inverter, supplies, output inverter, X, gap, and the restorer MP_R over an empty NMOS
    side: VDD, X pad, MP_R and Y, with the Y pad under Y.

    The poly rows are those of OrMux2 without the TG PMOS gates: SN to T0 (with the A0 NMOS
    gate), S to T1 (with the A1 NMOS gate), Y from its pad through the output inverter to the
    restorer (with the A0 PMOS gate), and the top row with the A1 PMOS and MP_R gates. MP_R
    takes the stack's one gate length, because pmos() has no length argument. The output
    inverter takes the min widths, which are nearer than max to its skewed pair.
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
        sn_nsd, sn_psd, sn_sds = self.diffusion("sn", sn)
        s_knot = self.polyknot(name="s_knot", net=s)
        s_inv = self.activecolumn(name="s_inv", connect=True, elements=(
            self.nmos(name="s_nmos", net=s, w_size="min"), s_knot,
            self.pmos(name="s_pmos", net=s, w_size="min"),
        ))
        s_pad = self.polypad(name="s_pad", net=s)
        supply0 = self.supplies(0)

        # A0 inverter, gates split around the S row
        a0_npad = self.polypad(name="a0_npad", net=a0, left=s_inv)
        a0_ppad = self.polypad(name="a0_ppad", net=a0, left=s_inv)
        a0_nmos = self.nmos(name="a0_nmos", net=a0, w_size="min")
        a0_pmos = self.pmos(name="a0_pmos", net=a0, w_size="min")
        a0_inv = self.activecolumn(
            name="a0_inv", connect=False, elements=(a0_nmos, a0_pmos), left=(a0_npad, a0_ppad),
        )

        # pass gates: T0 from A0N and T1 from A1N into Y
        sn_pad = self.polypad(name="sn_pad", net=sn, left=a0_inv)
        a0n_nsd, a0n_psd, a0n_sds = self.diffusion("a0n", a0n, left=sn_pad)
        t0_nmos = self.nmos(name="t0_nmos", net=sn, w_size="min")
        t0 = self.activecolumn(name="t0", connect=False, elements=t0_nmos)
        y_nsd = self.signal_nsd(name="y_nsd", net=y, with_contact=True)
        y_sds = self.activecolumn(name="y_sds", connect=False, elements=y_nsd)
        t1_nmos = self.nmos(name="t1_nmos", net=s, w_size="min")
        t1 = self.activecolumn(name="t1", connect=False, elements=t1_nmos)
        y_pad = self.polypad(name="y_pad", net=y, left=t1)
        a1n_nsd, a1n_psd, a1n_sds = self.diffusion("a1n", a1n, left=y_pad)

        # A1 inverter, gates split around the Y row
        a1_nmos = self.nmos(name="a1_nmos", net=a1, w_size="min")
        a1_pmos = self.pmos(name="a1_pmos", net=a1, w_size="min")
        a1_inv = self.activecolumn(name="a1_inv", connect=False, elements=(a1_nmos, a1_pmos))
        a1_npad = self.polypad(name="a1_npad", net=a1, left=a1_inv)
        a1_ppad = self.polypad(name="a1_ppad", net=a1, left=a1_inv)
        supply1 = self.supplies(1)

        # output inverter
        y_knot = self.polyknot(name="y_knot", net=y)
        x_inv = self.activecolumn(name="x_inv", connect=True, elements=(
            self.nmos(name="x_nmos", net=y, w_size="min"), y_knot,
            self.pmos(name="x_pmos", net=y, w_size="min"),
        ), left=(a1_npad, a1_ppad))
        x_nsd, x_psd, x_sds = self.diffusion("x", x)
        gap = self.spacer(0)

        # restorer
        restorer_vdd = self.activecolumn(
            name="restorer_vdd", connect=False, elements=self.vdd_sd(name="vdd_sd2"),
        )
        x_pad = self.polypad(name="x_pad", net=x, left=restorer_vdd)
        r_pmos = self.pmos(name="r_pmos", net=x, w_size="min")
        restorer = self.activecolumn(name="restorer", connect=False, elements=r_pmos, left=x_pad)
        y_pad1 = self.polypad(name="y_pad1", net=y)
        y_psd = self.signal_psd(name="y_psd", net=y, with_contact=True)
        restorer_y = self.activecolumn(name="restorer_y", connect=False, elements=y_psd)

        # poly rows, bottom to top
        polyrows = (
            self.multipolyrow(name="row_sn", rows=(
                self.polyrow(name="a0_nrow", elements=(a0_npad, a0_nmos)),
                self.polyrow(name="sn_row", elements=(sn_pad, t0_nmos)),
            )),
            self.multipolyrow(name="row_s", rows=(
                self.polyrow(name="s_row", elements=(s_knot, s_pad, t1_nmos)),
                self.polyrow(name="a1_nrow", elements=(a1_nmos, a1_npad)),
            )),
            self.multipolyrow(name="row_y", rows=(
                self.polyrow(name="a0_prow", elements=(a0_ppad, a0_pmos)),
                self.polyrow(name="y_row", elements=(y_pad, y_knot, y_pad1)),
            )),
            self.multipolyrow(name="row_p", rows=(
                self.polyrow(name="a1_prow", elements=(a1_pmos, a1_ppad)),
                self.polyrow(name="x_row", elements=(x_pad, r_pmos)),
            )),
        )

        # Metal1
        sn_knot = self.m1knot(name="sn_knot", net=sn)
        sn_m1row = self.m1row(name="sn_m1row", elements=(sn_nsd, sn_knot))
        y_m1knot = self.m1knot(name="y_m1knot", net=y)
        y_m1row = self.m1row(name="y_m1row", elements=(y_m1knot, y_pad))
        x_knot = self.m1knot(name="x_knot", net=x)
        x_m1row = self.m1row(name="x_m1row", elements=(x_knot, x_pad))
        m1columns = (
            self.m1column(name="sn_col0", elements=(sn_nsd, sn_psd)),
            self.m1pin(name="s_pin", elements=s_pad, bottom=sn_nsd),
            self.m1pin(name="a0_pin", elements=(a0_npad, a0_ppad), bottom=sn_nsd),
            self.m1column(name="sn_col1", elements=(sn_knot, sn_pad)),
            self.m1column(name="a0n_col", elements=(a0n_nsd, a0n_psd)),
            self.m1column(name="y_col0", elements=(y_nsd, y_m1knot)),
            self.m1column(name="a1n_col", elements=(a1n_nsd, a1n_psd)),
            self.m1pin(name="a1_pin", elements=(a1_npad, a1_ppad)),
            self.m1pin(name="x_pin", elements=(x_nsd, x_knot, x_psd)),
            self.m1column(name="y_col1", elements=(y_pad1, y_psd)),
        )

        return self.constraints(
            activecolumns=(
                sn_sds, s_inv, supply0, a0_inv, a0n_sds, t0, y_sds, t1, a1n_sds, a1_inv,
                supply1, x_inv, x_sds, gap, restorer_vdd, restorer, restorer_y,
            ),
            polyrows=polyrows,
            m1rows=(sn_m1row.multim1row, y_m1row.multim1row, x_m1row.multim1row),
            m1columns=tuple(column.multim1column for column in m1columns),
        )


class OrXor2(StackColumns):
    """Columns from left to right: the BT and B inverters, the A inverter, the pass chain
    BN -AN- Y -A- BT -AN- YN -A- BN, the PMOS restorers over an empty NMOS side and the output
    inverter.

    As in OrMaj3, every pass NMOS ends on its own pad on the lowest poly row, and a Metal1 jumper
    takes it to A (second row) or AN (third row). Y, YN, BT and BN run on Metal1 rows, and Y
    reaches the output inverter on the third row after AN has ended.
    """

    def build_generator(self):
        circuit = self.circuit
        nets = {name: circuit.new_net(name=name, external=True) for name in ("A", "B", "X")}
        for name in ("an", "bn", "bt", "y", "yn"):
            nets[name] = circuit.new_net(name=name, external=False)
        columns, nrows, prows, m1columns = [], [], [], []
        knots = {name: [] for name in ("bn", "bt", "y", "yn")}

        def knot(net):
            element = self.m1knot(name=f"{net}_knot{len(knots[net])}", net=nets[net])
            knots[net].append(element)
            return element

        def sds(name, left=()):
            nsd, psd, column = self.diffusion(name, nets[name], left=left)
            columns.append(column)
            return nsd, psd

        def supply(index, left=()):
            columns.append(self.supplies(index, left))

        def gap(index):
            columns.append(self.spacer(index))

        def inverter(name, gate, left=()):
            nmos = self.nmos(name=f"{name}_nmos", net=nets[gate], w_size="min")
            pmos = self.pmos(name=f"{name}_pmos", net=nets[gate], w_size="min")
            column = self.activecolumn(
                name=name, connect=False, elements=(nmos, pmos), left=left,
            )
            columns.append(column)
            npad = self.polypad(name=f"{name}_npad", net=nets[gate], left=column)
            ppad = self.polypad(name=f"{name}_ppad", net=nets[gate], left=column)
            nrows.append(self.polyrow(name=f"{name}_nrow", elements=(nmos, npad)))
            prows.append(self.polyrow(name=f"{name}_prow", elements=(pmos, ppad)))
            return npad, ppad

        # BT and B inverters; BN comes back to the BT gate along the NMOS contact row
        bt_nsd, bt_psd = sds("bt")
        bt_npad, bt_ppad = inverter("bt_inv", "bn")
        supply(0, left=(bt_npad, bt_ppad))
        b_npad, b_ppad = inverter("b_inv", "B")
        bn_nsd, bn_psd = sds("bn", left=(b_npad, b_ppad))
        bn_gate_knot = self.m1knot(name="bn_gate_knot", net=nets["bn"])
        bn_m1row = self.m1row(name="bn_m1row", elements=(bn_gate_knot, bn_nsd))
        m1columns += [
            self.m1column(name="bt_col", elements=(bt_nsd, knot("bt"), bt_psd)),
            self.m1column(name="bn_gate", elements=(bn_gate_knot, bt_npad, bt_ppad)),
            self.m1pin(name="b_pin", elements=(b_npad, b_ppad), bottom=bn_nsd),
            self.m1column(name="bn_col", elements=(bn_nsd, knot("bn"), bn_psd)),
        ]
        gap(0)

        # A inverter; A and AN start their poly lines here
        supply(1)
        a_npad, a_ppad = inverter("a_inv", "A")
        a_pad = self.polypad(name="a_pad", net=nets["A"])
        an_pad = self.polypad(name="an_pad", net=nets["an"])
        an_nsd, an_psd = sds("an", left=(a_npad, a_ppad))
        m1columns += [
            self.m1pin(name="a_pin", elements=(a_npad, a_pad, a_ppad)),
            self.m1column(name="an_col", elements=(an_nsd, an_pad, an_psd)),
        ]
        gap(1)

        # pass chain BN -AN- Y -A- BT -AN- YN -A- BN
        lines = {"A": [a_pad], "an": [an_pad]}
        first = self.signal_nsd(name="chain_sd0", net=nets["bn"], with_contact=True)
        columns.append(self.activecolumn(name="chain_sd0", connect=False, elements=first))
        m1columns.append(self.m1column(name="chain_col0", elements=(first, knot("bn"))))
        steps = (("an", "y"), ("A", "bt"), ("an", "yn"), ("A", "bn"))
        for index, (gate, node) in enumerate(steps, start=1):
            nmos = self.nmos(name=f"chain_nmos{index}", net=nets[gate], w_size="min")
            column = self.activecolumn(name=f"chain_g{index}", connect=False, elements=nmos)
            columns.append(column)
            pad = self.polypad(name=f"chain_pad{index}", net=nets[gate], left=column)
            nrows.append(self.polyrow(name=f"chain_row{index}", elements=(nmos, pad)))
            top = self.polypad(name=f"chain_top{index}", net=nets[gate])
            lines[gate].append(top)
            m1columns.append(self.m1column(name=f"chain_jumper{index}", elements=(pad, top)))
            nsd = self.signal_nsd(name=f"chain_sd{index}", net=nets[node], with_contact=True)
            columns.append(self.activecolumn(
                name=f"chain_sd{index}", connect=False, elements=nsd, left=pad,
            ))
            m1columns.append(self.m1column(name=f"chain_col{index}", elements=(nsd, knot(node))))
        gap(2)

        # PMOS restorers: YN drain, MP_RYN, VDD, MP_RY, Y drain
        yn_psd = self.signal_psd(name="yn_psd", net=nets["yn"], with_contact=True)
        columns.append(self.activecolumn(name="restorer_yn", connect=False, elements=yn_psd))
        m1columns.append(self.m1column(name="restorer_yn_col", elements=(knot("yn"), yn_psd)))
        ryn = self.pmos(name="ryn_pmos", net=nets["y"], w_size="min")
        columns.append(self.activecolumn(name="ryn", connect=False, elements=ryn))
        ryn_pad = self.polypad(name="ryn_pad", net=nets["y"], left=columns[-1])
        prows.append(self.polyrow(name="ryn_prow", elements=(ryn, ryn_pad)))
        m1columns.append(self.m1column(name="ryn_gate", elements=(knot("y"), ryn_pad)))
        columns.append(self.activecolumn(
            name="restorer_vdd", connect=False, elements=self.vdd_sd(name="vdd_sd2"), left=ryn_pad,
        ))
        ry = self.pmos(name="ry_pmos", net=nets["yn"], w_size="min")
        columns.append(self.activecolumn(name="ry", connect=False, elements=ry))
        ry_pad = self.polypad(name="ry_pad", net=nets["yn"], left=columns[-1])
        prows.append(self.polyrow(name="ry_prow", elements=(ry, ry_pad)))
        m1columns.append(self.m1column(name="ry_gate", elements=(knot("yn"), ry_pad)))
        y_psd = self.signal_psd(name="y_psd", net=nets["y"], with_contact=True)
        columns.append(self.activecolumn(
            name="restorer_y", connect=False, elements=y_psd, left=ry_pad,
        ))
        m1columns.append(self.m1column(name="restorer_y_col", elements=(knot("y"), y_psd)))
        gap(3)

        # output inverter, X = !Y
        supply(3)
        y_pad = self.polypad(name="y_pad", net=nets["y"], left=columns[-1])
        y_knot = self.polyknot(name="y_polyknot", net=nets["y"])
        columns.append(self.activecolumn(name="x_inv", connect=True, elements=(
            self.nmos(name="x_nmos", net=nets["y"], w_size="max"), y_knot,
            self.pmos(name="x_pmos", net=nets["y"], w_size="max"),
        ), left=y_pad))
        x_nsd, x_psd = sds("X")
        m1columns.append(self.m1pin(name="x_pin", elements=(x_nsd, x_psd)))

        polyrows = (
            self.multipolyrow(name="row_n", rows=nrows),
            self.multipolyrow(name="row_a", rows=(self.polyrow(name="a_line", elements=lines["A"]),)),
            self.multipolyrow(name="row_an", rows=(
                self.polyrow(name="an_line", elements=lines["an"]),
                self.polyrow(name="y_row", elements=(y_pad, y_knot)),
            )),
            self.multipolyrow(name="row_p", rows=prows),
        )
        m1rows = (
            bn_m1row.multim1row,
            self.m1row(name="y_m1row", elements=(*knots["y"], y_pad)).multim1row,
            self.m1row(name="yn_m1row", elements=knots["yn"]).multim1row,
            self.m1row(name="bt_m1row", elements=knots["bt"]).multim1row,
            self.m1row(name="bn_line", elements=knots["bn"]).multim1row,
        )
        return self.constraints(
            activecolumns=columns,
            polyrows=polyrows,
            m1rows=m1rows,
            m1columns=tuple(column.multim1column for column in m1columns),
        )


CELLS = {
    "or_mux2_x1": lambda factory: factory.getcreate_cell(name="or_mux2_x1", cell_class=OrMux2),
    "or_maj3_x1": lambda factory: factory.getcreate_cell(name="or_maj3_x1", cell_class=OrMaj3),
    "or_maj3_x2": lambda factory: factory.getcreate_cell(name="or_maj3_x2", cell_class=OrMaj3X2),
    "or_dfftg_x1": lambda factory: factory.getcreate_cell(name="or_dfftg_x1", cell_class=OrDfftg),
    "or_dfftgr_x1": lambda factory: factory.getcreate_cell(name="or_dfftgr_x1", cell_class=OrDfftgr),
    "or_tfilt_x1": lambda factory: factory.getcreate_cell(name="or_tfilt_x1", cell_class=OrTfilt),
    "or_mux2n_x1": lambda factory: factory.getcreate_cell(name="or_mux2n_x1", cell_class=OrMux2n),
    "or_xor2_x1": lambda factory: factory.getcreate_cell(name="or_xor2_x1", cell_class=OrXor2),
    "inv_x1": lambda factory: factory.inv(drive=1),
    "nand2_x1": lambda factory: factory.nand(drive=1, inputs=2),
    "mux2_x1": lambda factory: factory.mux(),
    "dff_x1": lambda factory: factory.dff(drive=1),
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
