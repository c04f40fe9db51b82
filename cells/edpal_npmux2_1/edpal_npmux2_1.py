"""edpal_npmux2_1 layout"""

from edpal.cell import CellLayout
from edpal.tech import templates

SITES = 8
WIDTH = SITES * 460
PASS_X = 135
KEEPER_X = 505
STRIP_X = 1960
SELECT_PFET_X = 1975
RESTORE_NFET_X = 2450
RESTORE_PFET_X = 2465
KEEPER_LENGTH = 300
RESTORE_LENGTH = 400
PFET_LICONS = (1875, 2085)
S_RUN = (730, 880)
S_JOG = (1325, 1475)
N_BAR = (750, 900)
N_BLOCK_TOP = 1175
Y_BAR = (1500, 1650)
N_LINE = (1100, 1270)
Y_LINE = (1440, 1610)
S_LICON = (1455, 760)
SB_LICON = (275, 1070)
N_LICON = (2635, 865)
Y_LICON = (1570, 1440)
A0_TOP = 900
A1_TOP = 930
PSDM_FLOOR = 2190


def poly_contact(cell, x, y, poly_x=50, poly_y=50):
    """Licon on a poly pad, wrapped in npc"""
    cell.shape("licon1", x, y, x + 170, y + 170)
    cell.shape("poly", x - poly_x, y - poly_y, x + 170 + poly_x, y + 170 + poly_y)
    cell.shape("npc", x - 100, y - 100, x + 270, y + 270)


def mcon(cell, x, y):
    cell.shape("mcon", x, y, x + 170, y + 170)


def layout():
    cell = CellLayout("edpal_npmux2_1", sites=SITES, npc=True, psdm_notch=(0, 1075, WIDTH, PSDM_FLOOR))

    # place the pass strip, MN0 (A0 to N) and MN1 (N to A1)
    pass_row = cell.place(templates.nmos, "MNP", x=PASS_X, w=420, terms=["A0", "N", "A1"], gates=["SB", "S"],
                          poly_to=S_RUN[1])
    sb_gate, s_gate = pass_row.gate_x
    a0, pass_n, a1 = pass_row.contact_x

    # place MNI and the fingers MNRA and MNRB on one strip around a shared VGND contact
    # The fingers' wider diffusion starts 75 past the S column (poly.4) and 250 before the first N
    # gate (poly.7), so their row has no contact of its own on the left.
    mni = cell.place(templates.nmos, "MNI", x=STRIP_X, w=370, terms=["SB", "VGND"], gates=["S"],
                     poly_to=S_JOG[1], licon_range={"VGND": (295, 465)})
    mnr = cell.place(templates.nmos, "MNR", x=RESTORE_NFET_X, w=440, terms=[None, "Y", "VGND"], gates=["N", "N"],
                     poly_to=N_BAR[1])
    select_gate = mni.gate_x[0]
    n_gate, n2_gate = mnr.gate_x
    output = mnr.contact_x[1]

    # place MPI on the S column and MPR on the first N column
    # MPI sits 15 nm right of MNI, with a jog in the S column, so the keeper gate licon keeps 235
    # from both pfets. MPR shares MPI's VPWR contact, like the fingers below.
    mpi = cell.place(templates.pmos, "MPI", x=SELECT_PFET_X, w=420, terms=["SB", "VPWR"], gates=["S"],
                     poly_to=S_JOG[0], licon_range={"SB": PFET_LICONS, "VPWR": PFET_LICONS})
    mpr = cell.place(templates.pmos, "MPR", x=RESTORE_PFET_X, w=840, terms=[None, "Y"], gates=["N"],
                     lengths=[RESTORE_LENGTH], poly_to=N_BLOCK_TOP)
    restore_gate = mpr.gate_x[0]

    # place the keeper MPK over the pass strip, far enough in for its psdm to clear the side
    mpk = cell.place(templates.pmos, "MPK", x=KEEPER_X, w=420, terms=["VPWR", "N"], gates=["Y"],
                     lengths=[KEEPER_LENGTH], poly_to=Y_BAR[0])
    keeper_gate = mpk.gate_x[0]
    keeper_n = mpk.contact_x[1]

    # run S from the select column to MN1 and contact it in the gap between the strips
    cell.shape("poly", s_gate, S_RUN[0], select_gate + 150, S_RUN[1])
    x, y = S_LICON
    poly_contact(cell, x, y, poly_x=80)
    cell.pin("S", x - 80, y, x + 250, y + 170)
    cell.pin("S", x, 425, x + 170, y + 170)

    # contact MN0's gate above the A0 pin
    # SB then runs on met1, because the N and Y lines cross both the select inverter's drains
    # and its S column.
    x, y = SB_LICON
    cell.shape("poly", sb_gate, S_RUN[1], sb_gate + 150, y + 220)
    poly_contact(cell, x, y, poly_x=80)
    cell.li1(x - 80, y, x + 250, y + 170, net="SB")
    sb_drain = mni.contact_x[0]
    sb_pfet = mpi.contact_x[0]
    mcon(cell, x, y)
    mcon(cell, sb_drain, 410)
    mcon(cell, sb_pfet, 1800)
    cell.shape("met1", x - 60, y - 30, sb_pfet + 230, y + 200)
    cell.shape("met1", sb_drain - 60, 380, sb_pfet + 230, 2000)

    # join the N poly and contact it below MPR
    x, y = N_LICON
    cell.shape("poly", x - 50, y - 80, restore_gate + RESTORE_LENGTH, N_BLOCK_TOP)
    cell.shape("poly", n_gate, N_BAR[0], n2_gate + 150, N_BAR[1])
    cell.shape("licon1", x, y, x + 170, y + 170)
    cell.shape("npc", x - 100, y - 100, x + 270, y + 270)
    cell.li1(x - 80, y, x + 250, N_LINE[1], net="N")

    # carry N from the pass strip to the N licon and the keeper drain
    bottom = pass_row.pins["N"][0].xy[0][1]
    cell.li1(pass_n, bottom, pass_n + 170, 630, net="N")
    cell.li1(pass_n, 460, pass_n + 260, 630, net="N")
    cell.li1(pass_n + 90, 460, pass_n + 260, N_LINE[1], net="N")
    cell.li1(pass_n + 90, N_LINE[0], N_LICON[0] + 170, N_LINE[1], net="N")
    cell.li1(keeper_n, N_LINE[0], keeper_n + 170, mpk.pins["N"][0].xy[0][1] + 80, net="N")

    # bring the keeper gate down to its licon between the keeper and MPI
    x, y = Y_LICON
    cell.shape("poly", keeper_gate, Y_BAR[0], x, Y_BAR[1])
    poly_contact(cell, x, y, poly_y=80)

    # draw the Y pin from the keeper gate to the MPR drain and join the finger drain on met1
    restore_y = mpr.contact_x[1]
    cell.pin("Y", x - 80, Y_LINE[0], restore_y + 170, Y_LINE[1])
    mcon(cell, output, 410)
    mcon(cell, restore_y, 1300)
    cell.shape("met1", output - 60, 380, output + 230, 1500)
    cell.shape("met1", output - 60, 1270, restore_y + 230, 1500)

    # extend the data pins up to track 2
    bottom = pass_row.pins["A0"][0].xy[0][1]
    cell.pin("A0", a0, bottom, a0 + 170, A0_TOP)
    cell.pin("A1", a1, bottom, a1 + 170, A1_TOP)

    # draw psdm around the pfets only
    # At the left side psdm starts at 2.19, clear of the tap's and tgmux2's (psdm.1, psdm.2), and
    # the keeper's piece stays 380 in from the side. At the right side it comes down to the usual
    # 1.075 beyond the N licon. Every poly licon keeps 110 from it (licon.9).
    margin = 125
    for left, row in ((KEEPER_X, mpk), (SELECT_PFET_X, mpi), (RESTORE_PFET_X, mpr)):
        cell.shape("psdm", left - margin, row.diff_y[0] - margin, row.right + margin, PSDM_FLOOR)
    cell.shape("psdm", N_LICON[0] + 170 + 110, 1075, WIDTH, PSDM_FLOOR)

    cell.rail_pins()
    cell.body_labels()
    return cell
