from .. import files, sampler as design
from .cdac import write
from .rows import Row, assemble

# the p side is drawn on the left and the n side as its mirror image; the pairs nearest the front of this list
# get the outermost spine lines and so the shortest tracks
MATCHED = (("top_p", "top_n"), ("vip", "vin"),
           *((f"{net}_p", f"{net}_n") for net in ("lowtop", "mid", "g", "gtop", "y", "ytop", "x", "xtop", "z", "ztop",
                                                     "n1", "n1top", "midn", "midp")))


def plan(sizes):
    """Rows from the bottom up: boost capacitors, the pmos in the input network's boosted well, the T switches, the
    pmos in the top network's well, the rest of the bootstrap nmos with the reset nmos, the thick-oxide discharge
    devices, the pmos on avdd and the shared inverters."""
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

    # the two boosted wells of a side sit in rows of their own with an nmos row between them, apart from the avdd
    # wells; a tap stands between the two thick-oxide devices of a side, whose oxide regions could not be spaced
    # in a plain gap; the inverters, which are not mirrored, come last, so no line of a matched pair runs over them
    return [
        Row(mirrored("XCB", "XCBT")),
        Row(mirrored("y", "XMYC", "XMGY", "XMZP"), well=True),
        Row(mirrored("avss", "XMS1", "XMS2", "XMM", "XMMR", "XMXI", "XMXIT")),
        Row(mirrored("ytop", "XMYCT", "XMGYT", "XMZPT"), well=True),
        Row(mirrored("avss", "XMRN", "XMX0", "XMXH", "XMZN", "XMZG", "XMG0")),
        Row(mirrored("avss", "XMX0T", "XMZNT", "XMZGT", "XMG0T")),
        Row(mirrored("avss", "XMG1", "avss", "XMG1T")),
        Row(mirrored("avdd", "XMRP", "XMNP", "XMMP", "XMMRP", "XMNPT"), well=True),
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
