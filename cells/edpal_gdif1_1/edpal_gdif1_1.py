"""edpal_gdif1_1 layout"""

from edpal.cell import CellLayout
from edpal.tech import templates

DIFF_X = 565


def layout():
    cell = CellLayout("edpal_gdif1_1", sites=3, npc=True)

    # devices, the pfet source on B
    nmos = cell.place(templates.nmos, "MN", x=DIFF_X, w=420, terms=["VGND", "Y"], gates=["A"])
    pmos = cell.place(templates.pmos, "MP", x=DIFF_X, w=940, terms=["B", "Y"], gates=["A"])
    cell.place(templates.gate_contact, "GA", licon_x=155, gate_x=nmos.gate_x[0], net="A")

    # output strap over both drains
    drain_x = nmos.contact_x[1]
    low = nmos.pins["Y"][0].xy[0][1]
    high = pmos.pins["Y"][0].xy[1][1]
    cell.pin("Y", drain_x, low, 1235, high)

    # inputs
    cell.pin("A", 145, 425, 325, 1275)
    (x0, y0), (x1, y1) = pmos.pins["B"][0].xy
    cell.pin("B", x0, y0, x1, y1)

    cell.rail_pins()
    cell.body_labels()
    return cell
