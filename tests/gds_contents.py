import klayout.db as db

# gds is set by klayout's -rd option
layout = db.Layout()
layout.read(gds)


def nm(value):
    return round(value * layout.dbu * 1000)


tops = layout.top_cells()
for cell in tops:
    print("top", cell.name)

# outline and texts of a single top cell
if len(tops) == 1:
    top = tops[0]
    box = top.bbox()
    print("box", nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        drawing = layout.find_layer(info.layer, 0)
        metal = db.Region()
        if drawing is not None:
            metal = db.Region(top.begin_shapes_rec(drawing))
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            on = not db.Texts(text).interacting(metal).is_empty()
            print("text", text.string, info.layer, info.datatype, nm(text.x), nm(text.y), int(on))
