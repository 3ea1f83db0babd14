from .. import comparator as design, files
from .cdac import write
from .rows import ACTIV, GATPOLY, Row, assemble  # noqa: F401  ACTIV and GATPOLY for the tests

# nets whose wiring must match, in the order of the spine from the left: vip and the nets that it drives through
# the preamplifier, the latch and the first buffer, each with its partner
MATCHED = (("vip", "vin"), ("pren", "prep"), ("xp", "xn"), ("outp", "outn"), ("dn", "dp"))


def plan(sizes):
    """Rows from the bottom up: mirror, the two matched pairs in the guard ring, latch and logic, passives."""
    devices = {device.name: device for _, members in design.devices(sizes) for device in members}

    def dummy(like, count=1):
        model = devices[like]
        return [("dummy", design.Device(f"dummy {like}", model.model, ("avss", "avss", "avss", "avss"), model.w_um,
                                         model.l_um)) for _ in range(count)]

    def parts(*names):
        return [("device", devices[name]) for name in names]

    def flipped(*names):
        return [("flipped", devices[name]) for name in names]

    def mirrored(*names):
        """A row mirrored about its middle: the parts right of the middle have their drains on the left."""
        middle = (len(names) + 1) // 2
        return parts(*names[:middle]) + flipped(*names[middle:])

    ptap, ntap, rtap = ("tap", "avss"), ("tap", "avdd"), ("tap", "rs")
    pullups = [name for name in devices if name.startswith("XMS1")]
    degenerated = [name for name in devices if name.startswith("XMB2")]

    # the latch has rows of its own, mirrored about its tail, with the first buffer of each output beside it, so no
    # logic net shares a channel with the latch outputs
    inner = ("XB1", "XB2", "XB9", "XB10")
    logic = [name for name in devices if name.startswith(("XB", "XS")) and name not in inner]
    nmos_logic = [name for name in logic if devices[name].model.endswith("nmos")]
    pmos_logic = [name for name in logic if devices[name].model.endswith("pmos")]
    passives = [name for name in ("XC3", "XC1", "XR1", "XR2", "XC2", "XC4") if name in devices]
    return [
        Row([ptap, *parts("XMB", "XMT"), ptap]),
        Row([*dummy("XM1A"), *mirrored("XM1A", "XM2A", "XM2B", "XM1B"), *dummy("XM1A")], ring=True),
        Row([*dummy("XL1A"), *mirrored("XL1A", "XL2A", "XL2B", "XL1B"), *dummy("XL1A")], ring=True),
        Row(parts(*passives)),
        Row([ptap, *mirrored("XB2", "XL3", "XL0", "XL4", "XB10"), ptap]),
        Row([ntap, *parts("XB1", "XL9", "XL7", "XL5"), *flipped("XL6", "XL8", "XL10", "XB9"), ntap], well=True),
        Row([ptap, *parts(*nmos_logic[:len(nmos_logic) // 2]), ptap, *parts(*nmos_logic[len(nmos_logic) // 2:]), ptap]),
        Row([ntap, *parts(*pmos_logic[:len(pmos_logic) // 2]), ntap, *parts(*pmos_logic[len(pmos_logic) // 2:]), ntap],
            well=True),
        # the bias on top, its degenerated pmos in a well of their own on rs, kept off the avdd well by the nmos row
        Row([ntap, *parts(*pullups[2:]), ntap], well=True),
        Row([ntap, *parts("XMB1", "XMB5"), ntap, *parts(*pullups[:2]), ntap], well=True),
        Row([ptap, *parts("XMB3", "XMB4", "XMS2", "XMS3"), ptap]),
        Row([rtap, *parts(*degenerated), rtap], well=True),
        Row(parts("XRBA", "XRBB", "XCB1", "XCB2")),
    ]


def build(sizes, placements=None):
    """The comparator's layout; placements, a dict, receives the kit-cell instances of every transistor by name."""
    return assemble("comparator", plan(sizes), design.PORTS, MATCHED, placements)


def build_file(sizes, path):
    layout, _ = build(sizes)
    files.replace(path, lambda temporary: write(layout, temporary))
    return layout
