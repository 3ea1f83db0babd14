from .. import comparator as design, files
from .cdac import write
from .rows import ACTIV, GATPOLY, LayoutError, Row, assemble_centre  # noqa: F401  ACTIV and GATPOLY for the tests

# nets whose wiring must match, each side's net first; the first pair's lines stand innermost at the spine
MATCHED = (("vip", "vin"), ("pren", "prep"), ("xp", "xn"), ("outp", "outn"), ("dn", "dp"), ("pb1", "nb1"),
           ("dn2", "dp2"), ("pb", "nb"))

# the p side's devices of the mirrored rows, drawn left of the spine, and their images on the n side
PARTNERS = {"XL6": "XL5", "XL8": "XL7", "XL10": "XL9", **{f"XB{number + 8}": f"XB{number}" for number in range(1, 9)}}


def plan(sizes):
    """Rows from the bottom up: the bias, the load resistors, the two matched pairs in the guard ring, the latch's
    pmos and the logic."""
    devices = {device.name: device for _, members in design.devices(sizes) for device in members}

    def dummy(like):
        model = devices[like]
        return ("dummy", design.Device(f"dummy {like}", model.model, ("avss", "avss", "avss", "avss"), model.w_um,
                                       model.l_um))

    def parts(*names, kind="device"):
        return [(kind, devices[name]) for name in names if name in devices]

    def image(half):
        """The n side of a row: the p side's parts in reverse order, each replaced by its partner and flipped."""
        mirrored = []
        for kind, item in reversed(half):
            if kind == "tap":
                mirrored.append((kind, item))
            else:
                mirrored.append(("flipped" if kind == "device" else "device", devices[PARTNERS[item.name]]))
        return mirrored

    def centroid(first, second):
        """Halves of two matched devices alternating from the ends inwards, mirrored about the middle."""
        if len(first) != len(second) or len(first) % 2:
            raise LayoutError(f"{first[0]} and {second[0]} need the same even number of halves")
        count = len(first) // 2
        left = [part for index in range(count) for part in (("device", devices[first[index]]),
                                                             ("flipped", devices[second[index]]))]
        right = [part for index in reversed(range(count)) for part in (("device", devices[second[count + index]]),
                                                                        ("flipped", devices[first[count + index]]))]
        return left + right

    ptap, ntap, rtap = ("tap", "avss"), ("tap", "avdd"), ("tap", "rs")
    pullups = [name for name in devices if name.startswith("XMS1")]
    degenerated = [name for name in devices if name.startswith("XMB2")]

    # each input pair reads dummy, A, B, B, A, dummy across the spine, the halves right of it mirrored, so both
    # pairs share a centroid; the latch's cross-coupled nmos stand between the halves of its input pair, so their
    # gates cross the spine close to it
    preamp = [dummy("XM1A"), *centroid(design.halves("XM1", sizes.input_fingers),
                                       design.halves("XM2", sizes.input_fingers)), dummy("XM1A")]
    latch = [dummy("XL1A"), *parts("XL1A"), *parts("XL2A", kind="flipped"), *parts("XL4"),
             *parts("XL3", kind="flipped"), *parts("XL2B"), *parts("XL1B", kind="flipped"), dummy("XL1A")]
    latch_p = [ntap, *parts("XL10", "XL8", "XL6")]
    chain_n = [ptap, *parts("XB10", "XB12", "XB14", "XB16")]
    chain_p = [ntap, *parts("XB9", "XB11", "XB13", "XB15")]
    sr_n = [name for name in devices if name.startswith("XS") and devices[name].model.endswith("nmos")]
    sr_p = [name for name in devices if name.startswith("XS") and devices[name].model.endswith("pmos")]
    return [
        Row([rtap, *parts(*degenerated), rtap], well=True),
        Row([ptap, *parts("XMS3", "XMB3", "XMB4", "XMS2"), ptap, *parts("XMB", "XMT"), ptap]),
        Row([ntap, *parts(*pullups[:2]), ntap, *parts("XMB1", "XMB5"), ntap], well=True),
        Row([ntap, *parts(*pullups[2:]), ntap], well=True),
        # the loads stand upside down with their outputs at the top, next to the input pair, and the bias's
        # decoupling capacitors stand outside the spine beside them
        Row([*parts("XCB1"), ("spine", [*parts("XRBA"), *parts("XR1", kind="flipped"), *parts("XR2", kind="flipped"),
                                        *parts("XRBB")]), *parts("XCB2")]),
        Row([*parts("XC1"), ("spine", preamp), *parts("XC2")], ring=True),
        Row([*parts("XL0A"), ("spine", latch), *parts("XL0B", kind="flipped")], ring=True),
        Row([*latch_p, *image(latch_p)], well=True),
        Row([*chain_n, *parts(*sr_n), *image(chain_n)]),
        Row([*chain_p, *parts(*sr_p), *image(chain_p)], well=True),
    ]


def build(sizes, placements=None):
    """The comparator's layout; placements, a dict, receives the kit-cell instances of every transistor by name."""
    return assemble_centre("comparator", plan(sizes), design.PORTS, MATCHED, placements)


def build_file(sizes, path):
    layout, _ = build(sizes)
    files.replace(path, lambda temporary: write(layout, temporary))
    return layout
