from .. import files, sampler as design
from .cdac import write
from .rows import Row, assemble

# the p side is drawn on the left and the n side as its mirror image; the pairs nearest the front of this list
# get the outermost spine lines and so the shortest tracks
MATCHED = (("top_p", "top_n"), ("vip", "vin"),
           *((f"{net}_p", f"{net}_n") for net in ("lowtop", "mid", "g", "y", "x", "z", "n1")))


def plan(sizes):
    """Rows from the bottom up: boost capacitors, the pmos in the boosted wells, the T switches, the rest of the
    bootstrap nmos with the reset nmos, the pmos on avdd and the shared inverters."""
    devices = {device.name: device for _, members in design.devices(sizes) for device in members}

    def half(side, stems, flipped):
        parts = []
        for stem in stems:
            if stem.startswith("X"):
                parts.append(("flipped" if flipped else "device", devices[stem + side]))
            else:
                parts.append(("tap", stem if stem in design.PORTS else f"{stem}_{side}"))
        return parts

    def mirrored(*stems):
        """The p side from its outer end, room for the spine, and the n side mirrored with its drains on the left."""
        return [*half("p", stems, False), ("spine", None), *half("n", stems[::-1], True)]

    def middle(*stems):
        return [("tap", stem) if stem in design.PORTS else ("device", devices[stem]) for stem in stems]

    # pmos with their bulk on y_SIDE get a well of their own on each side, with the nmos rows between them and the
    # avdd wells; the inverters, which are not mirrored, come last, so no line of a matched pair runs over them
    return [
        Row(mirrored("XCB")),
        Row(mirrored("y", "XMYC", "XMGY", "XMZP"), well=True),
        Row(mirrored("avss", "XMS1", "XMS2", "XMM", "XMXI")),
        Row(mirrored("avss", "XMRN", "XMX0", "XMZN", "XMZG", "XMG1", "XMG0")),
        Row(mirrored("avdd", "XMRP", "XMNP", "XMMP"), well=True),
        Row(middle("avss", "XI2", "XI4", "XI6", "XI8", "avss")),
        Row(middle("avdd", "XI1", "XI3", "XI5", "XI7", "avdd"), well=True),
    ]


def build(sizes, placements=None):
    """The sampler's layout; placements, a dict, receives the kit-cell instances of every device by name."""
    return assemble("sampler", plan(sizes), design.PORTS, MATCHED, placements, spine="middle", flank=("avdd", "avss"))


def build_file(sizes, path):
    layout, _ = build(sizes)
    files.replace(path, lambda temporary: write(layout, temporary))
    return layout
