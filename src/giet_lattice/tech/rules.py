"""Layout rules of the SKY130 periphery, in nanometres.

Taken from the KLayout deck and Magic's technology file of the kit under
$PDK_ROOT/sky130A/libs.tech. Each name carries the rule it stands for.
"""

GRID = 5

DIFF_WIDTH = 150            # difftap.1
DIFF_SPACE = 270            # difftap.3
TAP_WIDTH = 150             # difftap.1_c
NWELL_WIDTH = 840           # nwell.1
NWELL_SPACE = 1270          # nwell.2a
NWELL_ENCLOSE_PDIFF = 180   # difftap.8
NWELL_ENCLOSE_NTAP = 180    # difftap.10
NWELL_SPACE_NDIFF = 340     # difftap.9
NWELL_SPACE_PTAP = 130      # difftap.11

POLY_WIDTH = 150            # poly.1a
POLY_SPACE = 210            # poly.2
POLY_ENDCAP = 130           # poly.8
DIFF_EXTEND = 250           # poly.7

IMPLANT_WIDTH = 380         # nsd.2, psd.2
IMPLANT_ENCLOSE = 125       # nsd.5a, psd.5a

LICON = 170                 # licon.1
LICON_SPACE = 170           # licon.2
LICON_DIFF_ENCLOSE = 40     # licon.5a
LICON_DIFF_ENCLOSE_DIR = 60 # licon.5c
LICON_TAP_ENCLOSE_DIR = 120 # licon.7
LICON_GATE_SPACE = 55       # licon.11
LICON_POLY_ENCLOSE = 50     # licon.8
LICON_POLY_ENCLOSE_DIR = 80 # licon.8a
POLY_LICON_DIFF_SPACE = 235 # licon.9 with psdm.5a, the larger of the two
NPC_ENCLOSE = 100           # licon.15
NPC_WIDTH = 270             # npc.1
NPC_LICON_DIFF_SPACE = 90   # licon.4

LI_WIDTH = 170              # li.1
LI_SPACE = 170              # li.3
LI_ENCLOSE_DIR = 80         # li.5
LI_AREA = 56100             # li.6, nm2

MCON = 170                  # ct.1
MCON_SPACE = 190            # ct.2
MET1_ENCLOSE_MCON = 30      # m1.4
MET1_ENCLOSE_MCON_DIR = 60  # m1.5
MET1_WIDTH = 140            # m1.1
MET1_SPACE = 140            # m1.2
MET1_AREA = 83000           # m1.6, nm2

VIA = 150                   # via.1a
VIA_SPACE = 170             # via.2
MET1_ENCLOSE_VIA = 55       # via.4a
MET1_ENCLOSE_VIA_DIR = 85   # via.5a
MET2_ENCLOSE_VIA = 55       # m2.4
MET2_ENCLOSE_VIA_DIR = 85   # m2.5
MET2_WIDTH = 140            # m2.1
MET2_SPACE = 140            # m2.2
MET2_AREA = 67600           # m2.6, nm2

# smallest drawn device of nfet_01v8 and pfet_01v8
MOS_MIN_W = 420
MOS_MIN_L = 150

# met3, via3, met4 and the MIM capacitor (capm over met3)
MET3_WIDTH = 300            # met3.1
MET3_SPACE = 300            # met3.2
MET3_WIDE_SPACE = 400       # met3.3d, either side wider than 3 um
VIA3 = 200                  # via3.1
VIA3_SPACE = 200            # via3.2
MET3_ENCLOSE_VIA3 = 60      # via3.4
MET3_ENCLOSE_VIA3_DIR = 90  # via3.5
MET4_ENCLOSE_VIA3 = 65      # met4.3
MET4_WIDTH = 300            # met4.1
MET4_SPACE = 300            # met4.2
CAPM_WIDTH = 1000           # capm.1
CAPM_SPACE = 840            # capm.2a
BOTTOM_PLATE_SPACE = 1200   # capm.2b, met3 under capm grown by capm.3
MET3_ENCLOSE_CAPM = 140     # capm.3
CAPM_ENCLOSE_VIA3 = 140     # capm.4
CAPM_VIA3_SPACE = 140       # capm.5
CAPM_MET3_SPACE = 1340      # capm.11 in Magic, 0.5 um in the KLayout deck

# res_xhigh_po and its contacted heads
XHIGH_PO_WIDTHS = (350, 690, 1410, 2850, 5730)  # the widths Magic extracts as a kit device
XHIGH_PO_MIN_L = 510        # 0.35 um of body (P+ poly.1a) once Magic takes 80 nm of each end for the head
POLY_RES_CONTACT = 190      # licon.1b
POLY_RES_CONTACT_LENGTH = 2000  # licon.1c
POLY_RES_CONTACT_SPACE = 520    # licon.2b is 350, Magic writes 520
POLY_RES_HEAD = 2160        # head beyond the body, licon.1c + 2 li.5 (Magic's xpc extension)
POLY_RES_HEAD_OVERLAP = 80  # Magic's head reaches this far into the 66/13 marker
URPM_WIDTH = 1270           # urpm.1a
URPM_ENCLOSE_POLY = 200     # rpm.3


def snap(value):
    """Round a length in nm down to the manufacturing grid."""
    return int(value) // GRID * GRID


# via2 and via4, for the landings a pin must take
VIA2 = 200                  # via2.1a
MET2_ENCLOSE_VIA2 = 40      # via2.4
VIA4 = 800                  # via4.1
MET4_ENCLOSE_VIA4 = 190     # via4.4
MET5_WIDTH = 1600           # met5.1
MET5_SPACE = 1600           # met5.2
MET5_ENCLOSE_VIA4 = 310     # met5.3
VIA4_SPACE = 800            # via4.2

# routing tracks: a via landing across the track plus the layer's spacing
LI1_PITCH = LI_WIDTH + LI_SPACE                                # 340: li.1 + li.3
MET1_PITCH = VIA + 2 * MET1_ENCLOSE_VIA_DIR + MET1_SPACE        # 460: via.1a + 2 via.5a + m1.2
MET2_PITCH = VIA + 2 * MET2_ENCLOSE_VIA_DIR + MET2_SPACE        # 460: via.1a + 2 m2.5 + m2.2
MET3_PITCH = VIA3 + 2 * MET3_ENCLOSE_VIA3_DIR + MET3_SPACE      # 680: via3.1 + 2 via3.5 + met3.2
MET4_PITCH = MET3_PITCH     # via3.1 + 2 met4.3 + met4.2 is 630; met4 shares met3's pitch

# track widths, each wide enough to take the via above it
LI1_TRACK = LI_WIDTH                                           # mcon needs no li1 enclosure (ct.4)
MET1_TRACK = VIA + 2 * MET1_ENCLOSE_VIA                        # 260
MET2_TRACK = VIA2 + 2 * MET2_ENCLOSE_VIA2                      # 280
MET3_TRACK = VIA3 + 2 * MET3_ENCLOSE_VIA3_DIR                  # 380
MET4_TRACK = MET4_WIDTH                                        # 300; met4 pins are widened for via4

# devices, rings and cells sit on the met1 and met2 track pitch
PLACEMENT_PITCH = MET1_PITCH
