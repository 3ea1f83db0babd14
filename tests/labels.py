import klayout.db as db

METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}


def labelled_ports(layout, top):
    """Each pin label that sits on a shape of its metal, with the metal's name."""
    found = {}
    for number in METALS:
        metal = db.Region(top.shapes(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, 25)).each():
            if shape.is_text() and metal.interacting(db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp)
                                                               .enlarged(1, 1))):
                found[shape.text.string] = METALS[number]
    return found
