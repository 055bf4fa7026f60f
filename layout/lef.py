import klayout.db as db

# KLayout layer numbers of the routing metals
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}


def rectangles(region):
    for box in region.decompose_trapezoids_to_region().each():
        box = box.bbox()
        yield f"RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} {box.right / 1000:.3f} {box.top / 1000:.3f} ;"


def pin_direction(net, power, outputs):
    if net in power:
        return f"DIRECTION INOUT ;\n    USE {power[net]} ;"
    return "DIRECTION OUTPUT ;" if net in outputs else "DIRECTION INPUT ;"


# LEF abstract: each port's metal under its label as the pin, every other piece of metal as an obstruction
def write(layout, top, size, metals, power, outputs, path):
    pins, obstructions = {}, []
    for name in metals:
        number = METALS[name]
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
        taken = db.Region()
        for shape in top.shapes(layout.layer(number, 2)).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1))
                piece = drawn.interacting(spot)
                pins.setdefault(shape.text_string, []).append((name, piece))
                taken += piece
        obstructions.append((name, drawn - taken))

    name = top.name
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;", f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;", "  SYMMETRY X ;"]
    for net, pieces in pins.items():
        lines += [f"  PIN {net}", f"    {pin_direction(net, power, outputs)}", "    PORT"]
        for layer, piece in pieces:
            lines += [f"      LAYER {layer} ;"] + [f"        {rect}" for rect in rectangles(piece)]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, region in obstructions:
        if not region.is_empty():
            lines += [f"    LAYER {layer} ;"] + [f"      {rect}" for rect in rectangles(region)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    with open(path, "w") as lef:
        lef.write("\n".join(lines))
