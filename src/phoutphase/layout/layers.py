# DATATYPES
DRAWING = 0
PIN = 2
TEXT = 25
RESISTOR = 29

# FRONT END (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# METALS AND VIAS
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# DEVICES
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
MIM = (36, 0)
TEXT_DRAWING = (63, 0)  # the kit's TEXT layer, which carries device names

# Contact, metal and via stack from the substrate upwards, under the kit's layer names
STACK = (
    ("Cont", CONT),
    ("Metal1", METAL1),
    ("Via1", VIA1),
    ("Metal2", METAL2),
    ("Via2", VIA2),
    ("Metal3", METAL3),
    ("Via3", VIA3),
    ("Metal4", METAL4),
    ("Via4", VIA4),
    ("Metal5", METAL5),
    ("TopVia1", TOPVIA1),
    ("TopMetal1", TOPMETAL1),
    ("TopVia2", TOPVIA2),
    ("TopMetal2", TOPMETAL2),
)
