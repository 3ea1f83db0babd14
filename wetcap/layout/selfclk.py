from .. import files, selfclk as design
from .cdac import write
from .rows import LayoutError, Row, assemble

# the timing capacitor and the bias resistor are kept away from the logic, each in a row with substrate ties of its own
TIMING = "XC"
BIAS_RESISTOR = "XRB"
LOGIC = ("XI", "XN")
# nets that swing every period, each kept a track away from its neighbours
SWITCHING = ("vc", "vr", "tail", "m", "x", "xb", "xa", "d", "db", "chg", "chgb", "ck", "clk", "cp", "dn")


def plan(sizes):
    """Rows from the bottom up: the comparator's input pair, the logic with the comparator's nmos and pmos, the
    steering switches, the ramp mirrors, the timing capacitor, the bias, the resistors, the bias decoupling and the
    start-up pull-ups."""
    devices = {device.name: device for _, members in design.devices(sizes) for device in members}

    def parts(*names):
        return [("device", devices[name]) for name in names]

    def named(*prefixes):
        return [name for name in devices if name.startswith(prefixes)]

    ptap, ntap = ("tap", "dvss"), ("tap", "dvdd")
    logic = named(*LOGIC)
    nmos_logic = [name for name in logic if devices[name].model == design.NMOS]
    pmos_logic = [name for name in logic if devices[name].model == design.PMOS]
    timing = [name for name, device in devices.items() if device.model == "cap_cmim" and device.nets[0] == "vc"]
    string = named("XRM", "XRH", "XRZ")
    pullups = named("XMS1")

    # the comparator and the logic come first, so their nets take the spine lines nearest the rows; every pmos row
    # is a well of one bulk net, with an nmos row between wells on different nets; two start-up pull-ups a row,
    # since four side by side need a well tie between them to keep within the 20 um of LU.a
    rows = [
        Row([("tap", "tail"), *parts("XM1", "XM2"), ("tap", "tail")], well=True),
        Row([ptap, *parts(*nmos_logic, "XM3", "XM4", "XM5"), ptap]),
        Row([ntap, *parts(*pmos_logic, *named("XMT"), *named("XM6")), ntap], well=True),
        Row([ptap, *parts("XMQN", *named("XMD"), "XSH1", "XSD2", "XSD1", "XSC2", "XSC1", "XSR2", "XSR1"), ptap]),
        Row([ntap, *parts("XMR1", "XMB1", "XMQP", "XSH2", *named("XMC")), ntap], well=True),
        Row([ptap, *parts("XCT1", "XCT2"), ptap, *parts(*timing), ptap]),
        Row([ptap, *parts("XMB3", "XMB4", "XMR2", "XMS2", "XMS3"), ptap]),
        Row([("tap", "rs"), *parts(*named("XMB2")), ("tap", "rs")], well=True),
        Row([ptap, *parts(*string), ptap, *parts(*named(BIAS_RESISTOR)), ptap]),
        Row([ptap, *parts("XCB1", "XCB2"), ptap]),
        Row([ntap, *parts(*pullups[:2]), ntap], well=True),
        Row([ntap, *parts(*pullups[2:]), ntap], well=True),
    ]
    placed = [item.name for row in rows for kind, item in row.parts if kind == "device"]
    left = sorted(set(devices) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if left or twice:
        raise LayoutError(f"the selfclk rows leave out {', '.join(left) or 'nothing'} and repeat "
                          f"{', '.join(twice) or 'nothing'}")
    return rows


def build(sizes, placements=None):
    """The self-clock's layout; placements, a dict, receives the kit-cell instances of every device by name."""
    rows = plan(sizes)
    found = {} if placements is None else placements
    layout, top = assemble("selfclk", rows, design.PORTS, (), found, spaced=SWITCHING)

    # the row builder names no resistor, so each rppd instance is matched to its device by the order of drawing,
    # rows from the bottom and parts from the left
    names = [item.name for row in rows for kind, item in row.parts if kind == "device" and item.model == "rppd"]
    drawn = sorted((instance for instance in top.each_inst() if instance.cell.name.startswith("rppd")),
                   key=lambda instance: (instance.bbox().bottom, instance.bbox().left))
    if len(drawn) != len(names):
        raise LayoutError(f"the selfclk layout holds {len(drawn)} rppd instances for {len(names)} resistors")
    for name, instance in zip(names, drawn):
        found[name] = [instance]
    return layout, top


def build_file(sizes, path):
    layout, _ = build(sizes)
    files.replace(path, lambda temporary: write(layout, temporary))
    return layout
