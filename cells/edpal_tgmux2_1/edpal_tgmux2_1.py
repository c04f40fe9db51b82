"""edpal_tgmux2_1 layout"""

from edpal.cell import CellLayout
from edpal.tech import SPLIT, templates

INV_X = 565
TG0_X = 1945
TG1_X = 2925
SB_LICON = (1240, 1410)
CONNECTOR = (2700, 2850)


def layout():
    cell = CellLayout("edpal_tgmux2_1", sites=9, npc=True, psdm_top=SPLIT["psdm_top"])
    band_low, band_high = SPLIT["band"]
    track_low, track_high = SPLIT["lower_track"]

    # select inverter, gate contact on the left
    nmos = cell.place(templates.nmos, "MNI", x=INV_X, w=370, terms=["VGND", "SB"], gates=["S"])
    cell.place(templates.pmos, "MPI", x=INV_X, w=470, y1=SPLIT["pdiff_top"], terms=["VPWR", "SB"], gates=["S"])
    inverter_gate = nmos.gate_x[0]
    cell.place(templates.gate_contact, "GS", licon_x=155, gate_x=inverter_gate, net="S")
    cell.pin("S", 145, 425, 325, 1275)

    # transmission gates; TG0 passes A0 while S is low, TG1 passes A1 while S is high
    tg0 = cell.place(templates.tgate, "TG0", x=TG0_X, wn=370, wp=470, nets=("A0", "X"), pgate="S", pgate_to="band",
                     nrun=(SB_LICON[0] - 50, TG0_X), strap_widths={"X": (0, 30)})
    tg1 = cell.place(templates.tgate, "TG1", x=TG1_X, wn=370, wp=470, nets=("X", "A1"), pgate="SB", pgate_to="contact",
                     nrun=(CONNECTOR[0], TG1_X), strap_widths={"A1": (30, 0)})

    # SB: inverter drain, TG0 nfet gate pad, route over the pfets to the TG1 pfet gate
    drain_x = nmos.contact_x[1]
    cell.shape("licon1", SB_LICON[0], 795, SB_LICON[1], 965)
    cell.shape("poly", SB_LICON[0] - 50, 715, SB_LICON[1] + 50, 1045)
    cell.li1(drain_x, 715, SB_LICON[1], 1045, net="SB")
    top_low, top_high = SPLIT["top_licon"]
    cell.li1(drain_x, nmos.pins["SB"][0].xy[0][1], drain_x + 200, top_high, net="SB")
    cell.li1(drain_x, top_low, tg1.pins["SB"][0].xy[1][0], top_high, net="SB")

    # S: band over the pfets from the inverter gate to the connector, down to the TG1 nfet run
    cell.shape("poly", inverter_gate, band_low, CONNECTOR[1], band_high)
    cell.shape("poly", CONNECTOR[0], track_low, CONNECTOR[1], band_high)

    # pins
    a0 = tg0.pins["A0"][0].xy
    cell.pin("A0", a0[0][0], a0[0][1], a0[1][0], a0[1][1])
    a1 = tg1.pins["A1"][0].xy
    cell.pin("A1", a1[0][0], a1[0][1], a1[1][0], a1[1][1])
    x0, x1 = tg0.pins["X"][0].xy, tg1.pins["X"][0].xy
    cell.pin("X", x0[0][0], x0[0][1], x0[1][0], x0[1][1])
    cell.li1(x0[0][0], 765, x1[1][0], 935, net="X")

    cell.rail_pins()
    cell.body_labels()
    return cell
