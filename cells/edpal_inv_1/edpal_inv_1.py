"""edpal_inv_1 layout"""

from edpal.cell import CellLayout
from edpal.tech import templates

DIFF_X = 565


def layout():
    cell = CellLayout("edpal_inv_1", sites=3, npc=True)

    # devices
    nmos = cell.place(templates.nmos, "MN", x=DIFF_X, w=420, terms=["VGND", "Y"], gates=["A"])
    pmos = cell.place(templates.pmos, "MP", x=DIFF_X, w=940, terms=["VPWR", "Y"], gates=["A"])
    gate = nmos.gate_x[0]
    cell.place(templates.gate_contact, "GA", licon_x=155, gate_x=gate, net="A")

    # output strap over both drains
    drain_x = nmos.contact_x[1]
    low = nmos.pins["Y"][0].xy[0][1]
    high = pmos.pins["Y"][0].xy[1][1]
    cell.pin("Y", drain_x, low, 1235, high)

    # input pin over the gate contact
    cell.pin("A", 145, 425, 325, 1275)

    cell.rail_pins()
    cell.body_labels()
    return cell
