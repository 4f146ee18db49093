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


def snap(value):
    """Round a length in nm down to the manufacturing grid."""
    return int(value) // GRID * GRID
