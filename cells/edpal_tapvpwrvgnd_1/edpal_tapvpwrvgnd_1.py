"""edpal_tapvpwrvgnd_1 layout"""

from edpal.cell import CellLayout
from edpal.tech import templates


def layout():
    cell = CellLayout("edpal_tapvpwrvgnd_1", sites=1, implants=False)
    cell.place(templates.tap, "TAP", sites=1)
    cell.rail_pins()
    return cell
