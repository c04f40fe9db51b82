"""edpal_npmux2_1 layout"""

from edpal.cell import CellLayout
from edpal.tech import GATE_CONTACT, ZONES, templates

# MPR and MPK as the sizing sweep chose them (nm)
MPR_WIDTH = 420
MPR_LENGTH = 250
MPK_LENGTH = 300

SITES = 9
WIDTH = SITES * 460
RESTORE_X = 135
PASS_X = 1945
SELECT_X = 3325
GATE_BAR = (750, 900)
N_LICON = (615, 870)
SB_LICON = (2210, 1105)
S_LICON = (3735, 935)
Y_LICON_Y = 1320
N_RUN = (1130, 1360)
PFET_PSDM_FLOOR = 1600
SOURCE_BOTTOM = 1450
SIDE_PSDM = 500
PSDM_FLOOR = 2190


def poly_contact(cell, x, y):
    """Licon on a poly pad that reaches 80 past it above and below"""
    cell.shape("licon1", x, y, x + 170, y + 170)
    cell.shape("poly", x - 50, y - 80, x + 220, y + 250)


def mcon(cell, x, y):
    cell.shape("mcon", x, y, x + 170, y + 170)


def layout():
    cell = CellLayout("edpal_npmux2_1", sites=SITES, npc=True, psdm_notch=(0, 1075, WIDTH, PSDM_FLOOR))

    # place the restoring fingers MNRA, MNRB and MNRC, drains on Y in the first and third columns
    restore = cell.place(templates.nmos, "MNR", x=RESTORE_X, w=440, terms=["Y", "VGND", "Y", "VGND"],
                         gates=["N", "N", "N"], poly_to=GATE_BAR[1])
    first_y, _, second_y, _ = restore.contact_x
    cell.shape("poly", restore.gate_x[0], GATE_BAR[0], restore.gate_x[-1] + 150, GATE_BAR[1])

    # place MPR over the first finger and the keeper MPK on the same diffusion
    # Both rows leave out the shared VPWR column, which is drawn below.
    mpr_bottom = ZONES["pdiff_top"] - MPR_WIDTH
    mpr = cell.place(templates.pmos, "MPR", x=RESTORE_X, w=MPR_WIDTH, terms=["Y", None], gates=["N"],
                     lengths=[MPR_LENGTH], poly_to=mpr_bottom - 130)
    source = mpr.gate_x[0] + MPR_LENGTH + 115
    keeper_gate = source + 285
    mpk = cell.place(templates.pmos, "MPK", x=keeper_gate - 250, w=420, terms=[None, "N"], gates=["Y"],
                     lengths=[MPK_LENGTH], poly_to=Y_LICON_Y + 80)
    keeper_n = mpk.contact_x[1]

    # contact VPWR for both on a column that reaches down to SOURCE_BOTTOM
    # The column keeps 75 from both gates' end caps (poly.4), so a narrow MPR still gets a second
    # source licon.
    source_bottom = min(mpr_bottom, SOURCE_BOTTOM)
    cell.shape("diff", source - 40, source_bottom, source + 210, ZONES["pdiff_top"])
    for bottom in (source_bottom + 60, 1915):
        cell.shape("licon1", source, bottom, source + 170, bottom + 170)
    cell.li1(source, source_bottom - 20, source + 170, 2465, net="VPWR")
    column_right = source + 210

    # place the pass strip, MN0 (A0 to N) and MN1 (N to A1)
    pass_row = cell.place(templates.nmos, "MNP", x=PASS_X, w=440, terms=["A0", "N", "A1"], gates=["SB", "S"],
                          poly_to=GATE_BAR[1])
    a0, pass_n, a1 = pass_row.contact_x
    sb_gate, s_gate = pass_row.gate_x

    # place MNI at the right and MPI over the pass strip, its gate on MN1's S column
    mni = cell.place(templates.nmos, "MNI", x=SELECT_X, w=370, terms=["SB", "VGND"], gates=["S"],
                     poly_to=GATE_BAR[1], licon_range={"VGND": (295, 465)})
    mpi = cell.place(templates.pmos, "MPI", x=pass_n - 40, w=420, terms=["SB", "VPWR"], gates=["S"],
                     poly_to=GATE_BAR[0])
    select_gate = mni.gate_x[0]

    # join the N gates in the channel and contact them under MPR
    # MPR's gate comes down on its right side only, away from the Y pin, but always over the
    # whole pad so that no gap narrower than poly.2 opens between pad and end cap.
    x, y = N_LICON
    poly_contact(cell, x, y)
    mpr_gate = mpr.gate_x[0] + MPR_LENGTH
    cell.shape("poly", min(mpr_gate - 150, x - 50), y, mpr_gate, mpr_bottom - 130)
    cell.li1(x - 80, y, x + 250, y + 170, net="N")

    # carry N on met1 from the pass strip to the N licon and the keeper drain
    # The pass strip's N contact is boxed in by the A0 and A1 pins and by the SB run above it,
    # so N leaves it on met1. The run stays above track 2 to keep A0's second crossing free.
    mcon(cell, x, y)
    mcon(cell, pass_n, 410)
    mcon(cell, keeper_n, 1800)
    low, high = N_RUN
    cell.shape("met1", x - 60, y - 30, x + 230, high)
    cell.shape("met1", x - 60, low, pass_n + 200, high)
    cell.shape("met1", pass_n - 60, 380, pass_n + 230, 610)
    cell.shape("met1", pass_n - 30, 380, pass_n + 200, high)
    cell.shape("met1", keeper_n - 60, 1770, keeper_n + 230, 2000)
    cell.shape("met1", keeper_n - 30, low, keeper_n + 200, 2000)

    # contact the keeper gate under MPK, clear of MPR's diffusion (licon.9)
    y_licon = column_right + 235
    poly_contact(cell, y_licon, Y_LICON_Y)

    # draw the Y pin from the first finger drain to MPR's drain
    bottom = restore.pins["Y"][0].xy[0][1]
    top = mpr.pins["Y"][0].xy[1][1]
    cell.pin("Y", first_y - 30, bottom, first_y + 170, top)

    # bring the third column's drain to the keeper gate licon, and join it to the pin on met1
    cell.li1(second_y, bottom, second_y + 170, 960, net="Y")
    cell.li1(second_y, 790, y_licon + 170, 960, net="Y")
    cell.li1(y_licon, 790, y_licon + 170, Y_LICON_Y + 250, net="Y")
    mcon(cell, first_y, 410)
    mcon(cell, second_y, 410)
    cell.shape("met1", first_y - 60, 380, second_y + 230, 610)

    # run S from MN1 to MNI in the channel and contact it at the right side
    x, y = S_LICON
    cell.shape("poly", s_gate, GATE_BAR[0], x + 220, GATE_BAR[1])
    poly_contact(cell, x, y)
    cell.pin("S", x, 765, x + 260, 1275)

    # contact MN0's gate above the A0 pin and run SB on li1 to MPI's and MNI's drains
    x, y = SB_LICON
    poly_contact(cell, x, y)
    cell.shape("poly", sb_gate, GATE_BAR[0], sb_gate + 150, y + 250)
    cell.li1(x - 80, y, x + 250, y + 170, net="SB")
    sb_top = mpi.pins["SB"][0].xy[1][1]
    cell.li1(pass_n, y, pass_n + 170, sb_top, net="SB")
    select_sb = mni.contact_x[0]
    cell.li1(pass_n, y, select_sb + 170, y + 170, net="SB")
    cell.li1(select_sb, mni.pins["SB"][0].xy[0][1], select_sb + 170, y + 170, net="SB")

    # extend the data pins up to track 2
    bottom = pass_row.pins["A0"][0].xy[0][1]
    cell.pin("A0", a0, bottom, a0 + 170, 935)
    cell.pin("A1", a1, bottom, a1 + 230, 935)

    # cover every poly licon with npc, merged with the strip that the template lifts over the nfet gates
    # The N and Y pieces are drawn as one, because the gap between them would be under 0.27 (npc.2).
    n_x, n_y = N_LICON
    low = GATE_CONTACT["npc_bottom"]
    cell.shape("npc", n_x - 100, low, y_licon + 270, n_y + 270)
    cell.shape("npc", y_licon - 100, low, y_licon + 270, Y_LICON_Y + 270)
    cell.shape("npc", SB_LICON[0] - 100, low, SB_LICON[0] + 270, SB_LICON[1] + 270)
    cell.shape("npc", S_LICON[0] - 100, low, S_LICON[0] + 270, S_LICON[1] + 270)

    # draw psdm around the pfets only, 110 clear of every poly licon (licon.9)
    # At the left side it comes down to the usual 1.075 for 0.5 um, so it merges with any
    # neighbour's psdm there over at least 0.38 (psdm.1, psdm.2).
    margin = 125
    cell.shape("psdm", 0, 1075, SIDE_PSDM, PSDM_FLOOR)
    cell.shape("psdm", 0, source_bottom - margin, column_right + margin, PSDM_FLOOR)
    cell.shape("psdm", 0, PFET_PSDM_FLOOR, mpi.right + margin, PSDM_FLOOR)

    cell.rail_pins()
    cell.body_labels()
    return cell
