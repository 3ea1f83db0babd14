from . import array


def _value(um):
    return f"{um:.3f}u"


def cdac(spec):
    sizes = array.sizes(spec)
    unit = _value(sizes["unit_um"])
    lines = [
        f"* {spec.cell}: split capacitor array, Cu {sizes['unit_ff']:.2f} fF, Cbridge {sizes['bridge_ff']:.2f} fF",
        f"* written by wetcap from {spec.path}",
        f".subckt {spec.cell} {' '.join(array.ports(spec))}",
    ]
    for side in array.SIDES:
        count = {}
        for slot in array.slots(spec):
            place = f"{slot.row}_{slot.column}"
            if slot.role == "unit":
                count[slot.branch] = count.get(slot.branch, 0) + 1
                top = f"lowtop_{side}" if slot.branch < spec.low_bits else f"top_{side}"
                name = f"C{side}{slot.branch}_{count[slot.branch]}"
                lines.append(f"{name} {top} bot_{side}{slot.branch} cap_cmim w={unit} l={unit}")
            elif slot.role == "bridge":
                bridge = f"w={_value(sizes['bridge_w_um'])} l={_value(sizes['bridge_l_um'])}"
                lines.append(f"C{side}bridge top_{side} lowtop_{side} cap_cmim {bridge}")
            elif slot.role == "flank":
                lines.append(f"C{side}flank_{place} top_{side} top_{side} cap_cmim w={unit} l={unit}")
            else:
                lines.append(f"C{side}dummy_{place} avss avss cap_cmim w={unit} l={unit}")
    lines += [f".ends {spec.cell}", ""]
    return "\n".join(lines)
