import sys

import klayout.db as db

# layers of the SG13G2 back end, bottom up
METAL3 = ("Metal3", 30)
VIA3 = ("Via3", 49)
METAL4 = ("Metal4", 50)
VIA4 = ("Via4", 66)
METAL5 = ("Metal5", 67)
MIM = ("MIM", 36)
VMIM = ("Vmim", 129)
TOPVIA1 = ("TopVia1", 125)
TOPMETAL1 = ("TopMetal1", 126)
TOPVIA2 = ("TopVia2", 133)
TOPMETAL2 = ("TopMetal2", 134)

STACK = (METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2)
LABELLED = (METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)
SHIELDED = (METAL3, VIA3, METAL4, VIA4, METAL5, MIM, VMIM, TOPVIA1, TOPMETAL1)
LABEL_DATATYPE = 25
GROUND = "avss"

# Slt.c of the kit's layout rules: no metal wider than this without a slit
SLIT_FREE_WIDTH = 30.0


class ShieldError(Exception):
    pass


def extract(layout):
    flat = layout.dup()
    top = flat.top_cell()
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    regions = {}
    for name, number in STACK + (MIM, VMIM):
        regions[name] = l2n.make_polygon_layer(flat.layer(number, 0), name)
        l2n.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower[0]], regions[upper[0]])
    l2n.connect(regions["MIM"], regions["Vmim"])
    l2n.connect(regions["Vmim"], regions["TopMetal1"])
    for name, number in LABELLED:
        texts = l2n.make_text_layer(flat.layer(number, LABEL_DATATYPE), f"{name}.label")
        l2n.connect(regions[name], texts)
    l2n.extract_netlist()

    circuit = next(l2n.netlist().each_circuit_top_down())
    return l2n, regions, list(circuit.each_net())


def uncovered(layout):
    """Return the top-plate net names and every area of them outside the grounded shield."""
    l2n, regions, nets = extract(layout)

    def shapes(net, layer):
        return l2n.shapes_of_net(net, regions[layer[0]], True)

    grounds = [net for net in nets if GROUND in net.name.split(",")]
    if not grounds:
        raise ShieldError(f"no {GROUND} label on any metal")
    ground_ids = {net.cluster_id for net in grounds}
    plates = [net for net in nets if net.cluster_id not in ground_ids and not shapes(net, MIM).is_empty()]
    if not plates:
        raise ShieldError(f"no net apart from {GROUND} holds a MIM plate")
    shield = db.Region()
    for net in grounds:
        shield += shapes(net, TOPMETAL2)
    if shield.is_empty():
        raise ShieldError(f"no TopMetal2 on {GROUND}, the shield is missing or floats")

    areas = []
    for net in plates:
        for layer in SHIELDED:
            for polygon in (shapes(net, layer) - shield).each():
                areas.append((net.expanded_name(), layer[0], polygon.bbox().to_dtype(layout.dbu)))
    areas.sort(key=lambda area: (area[0], area[1], area[2].left, area[2].bottom))
    return sorted(net.expanded_name() for net in plates), areas


def unslit(layout):
    """Return every area of TopMetal2 wider than Slt.c allows, in um, found as the kit's deck finds it: what is
    left after shrinking by half the width, grown back."""
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(TOPMETAL2[1], 0)))
    if metal.is_empty():
        raise ShieldError("no TopMetal2 to measure for slits")
    half = int(round(SLIT_FREE_WIDTH / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half)
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in wide.each_merged()),
                  key=lambda area: (area.left, area.bottom))


def main(argv):
    if len(argv) != 2:
        print("usage: shield.py GDS")
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        print(f"shield: cannot read {argv[1]}: {str(error).splitlines()[0]}")
        return 2
    tops = len(layout.top_cells())
    if tops != 1:
        print(f"shield: {argv[1]} has {tops} top cells, expected one")
        return 2

    try:
        plates, areas = uncovered(layout)
        wide = unslit(layout)
    except ShieldError as error:
        print(f"shield: {error}")
        return 1

    for net, layer, area in areas:
        print(f"shield: {layer} of {net} outside the grounded shield at ({area.left:.3f}, {area.bottom:.3f}; {area.right:.3f}, {area.top:.3f}) um")
    for area in wide:
        print(f"shield: TopMetal2 wider than {SLIT_FREE_WIDTH:g} um without a slit at ({area.left:.3f}, {area.bottom:.3f}; {area.right:.3f}, {area.top:.3f}) um")
    if areas:
        print(f"shield: {len(areas)} uncovered area{'' if len(areas) == 1 else 's'}")
    if wide:
        print(f"shield: {len(wide)} TopMetal2 area{'' if len(wide) == 1 else 's'} without a slit")
    if areas or wide:
        return 1
    print(f"shield: {len(plates)} top-plate nets, all shapes under the grounded shield")
    print(f"shield: no TopMetal2 wider than {SLIT_FREE_WIDTH:g} um without a slit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
