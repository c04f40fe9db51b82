"""edpal_rinv_1 layout"""

from edpal.cell import CellLayout
from edpal.tech import templates

SITES = 5
A_COLUMN = 400
MN_WIDTH = 360
MN_LENGTH = 160
KEEPER_LENGTH = 1015
STEP = A_COLUMN + MN_LENGTH + 75
KEEPER = (STEP + 250, STEP + 250 + KEEPER_LENGTH)
A_LICON = KEEPER[1] + 55
DIFF_RIGHT = A_LICON + 170 + 40
A_PAD_LICON = 320
KEEPER_LICON = (1200, 1440, 1370, 1610)


def layout():
    # psdm covers only the pfet, so the keeper's licon at the right sits outside it (licon.9)
    cell = CellLayout("edpal_rinv_1", sites=SITES, npc=True, psdm_notch=(940, 1075, SITES * 460, 2190))

    # input inverter MN/MP on the A column
    nmos = cell.place(templates.nmos, "MN", x=135, w=MN_WIDTH, terms=["Y", "VGND"], gates=["A"], lengths=[MN_LENGTH],
                      licon_range={"Y": (335, 505), "VGND": (335, 505)})
    pmos = cell.place(templates.pmos, "MP", x=135, w=940, terms=["Y", "VPWR"], gates=["A"])

    # keeper MK on a 0.42 um step of the same diffusion beyond the VGND contact
    cell.shape("diff", STEP, 235, DIFF_RIGHT, 655)
    cell.shape("poly", KEEPER[0], 105, KEEPER[1], 785)
    cell.shape("licon1", A_LICON, 335, A_LICON + 170, 505)

    # input contact in the channel, left of the A column to keep 190 from the keeper's diffusion
    cell.shape("licon1", A_PAD_LICON, 795, A_PAD_LICON + 170, 965)
    cell.shape("poly", A_PAD_LICON - 50, 715, A_COLUMN + MN_LENGTH, 1045)
    cell.pin("A", A_PAD_LICON - 80, 765, A_LICON + 220, 935)
    cell.li1(A_PAD_LICON - 80, 795, A_PAD_LICON + 250, 965, net="A")
    cell.li1(A_LICON, 255, A_LICON + 220, 935, net="A")

    # keeper gate up past the pfet to a licon at the right
    x0, y0, x1, y1 = KEEPER_LICON
    cell.shape("poly", x0, 700, x1 - 20, y0)
    cell.shape("poly", x0 - 50, y0 - 80, x1 + 50, y1 + 80)
    cell.shape("licon1", x0, y0, x1, y1)
    cell.shape("npc", x0 - 100, y0 - 100, x1 + 100, y1 + 100)
    cell.li1(x0, y0 - 80, x1, y1 + 80, net="Y")

    # output: the pfet drain strap is the pin, the nfet drain and keeper gate join it on met1
    (px0, py0), (px1, py1) = pmos.pins["Y"][0].xy
    cell.pin("Y", px0 - 30, py0, px1, py1)
    nx = nmos.contact_x[0]
    for mx, my in ((nx, 410), (nx, 1445), (x0, 1445)):
        cell.shape("mcon", mx, my, mx + 170, my + 170)
    cell.shape("met1", nx - 60, 380, nx + 230, 1675)
    cell.shape("met1", nx - 60, 1385, x1 + 60, 1675)

    cell.rail_pins()
    cell.body_labels()
    return cell
