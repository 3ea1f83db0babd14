from wetcap import comparator, sampler


def stand_ins(reset=0.0, top=0.0, comparator_f=0.0, sampler_ports=sampler.PORTS, comparator_ports=comparator.PORTS):
    """A sampler and a comparator of plain capacitors, with the ports of the built cells.

    The sampler puts `reset` farads from each low-side top plate to vcm and `top` farads from each high-side top
    plate to avss, and joins the low-side top plates to vcm by v(trk) siemens. The comparator puts `comparator_f`
    farads on each input and joins the two by v(clk) siemens."""
    lines = [f".subckt sampler {' '.join(sampler_ports)}"]
    for side in ("p", "n"):
        low = f"lowtop_{side}"
        if low in sampler_ports:
            lines += [f"creset_{side} {low} vcm {reset!r}", f"breset_{side} {low} vcm i = v({low}, vcm) * v(trk)"]
        if f"top_{side}" in sampler_ports:
            lines.append(f"ctop_{side} top_{side} avss {top!r}")
    lines += [".ends sampler", f".subckt comparator {' '.join(comparator_ports)}"]
    lines += [f"c{port} {port} avss {comparator_f!r}" for port in ("vip", "vin") if port in comparator_ports]
    lines += ["bstrobe vip vin i = v(vip, vin) * v(clk)", "rq q avss 1e6", "rqb qb avss 1e6", ".ends comparator", ""]
    return "\n".join(lines)


def converter(path, array, **given):
    """The array's netlist and the stand-ins in one file, as sign-off hands a bench its cells."""
    path.write_text(array.read_text() + "\n" + stand_ins(**given))
    return path


def top_ports(comparator_ports=("vip", "vin", "clk", "q", "qb", "avdd", "avss")):
    """Ports of each block of the top cell, by name, as the build writes them."""
    bottoms = [f"bot_{side}{k}" for side in "pn" for k in range(9)]
    drive = [f"hi{k}" for k in range(9)] + [f"lo{k}" for k in range(9)]
    return {
        "sampler": ["vip", "vin", "top_p", "top_n", "lowtop_p", "lowtop_n", "vcm", "trk", "avdd", "avss"],
        "cdac": ["top_p", "top_n", *bottoms, "lowtop_p", "lowtop_n", "avss"],
        "dacsw": ["conv", *drive, "vcm", *bottoms, "avdd", "avss"],
        "comparator": list(comparator_ports),
        "selfclk": ["en", "clk", "dvdd", "dvss"],
        "sarlogic": ["sample", "clk", "q", "qb", "en", "trk", "conv", "eoc", *(f"d{bit}" for bit in range(10)),
                     *drive, "dvdd", "dvss"],
    }
