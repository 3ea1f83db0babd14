METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
THICK_OXIDE = (44, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)


def pin(layer):
    return (layer[0], 2)


def text(layer):
    return (layer[0], 25)
