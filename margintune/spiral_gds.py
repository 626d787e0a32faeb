import klayout.db as db

# klayout's -rd options set gds, action and, for read, plan
layout = db.Layout()
layout.read(gds)
tops = layout.top_cells()
if len(tops) != 1:
    raise SystemExit("spiral_gds: %s has %d top cells, not one" % (gds, len(tops)))
top = tops[0]


def nm(value):
    return round(value * layout.dbu * 1000)


def dbu(value):
    return round(float(value) / 1000 / layout.dbu)


def region(number, datatype=0):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merged_semantics = True
    return found.merged()


def texts(number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return list(db.Texts(top.begin_shapes_rec(index)).each())


def polygon(values):
    points = [db.Point(dbu(values[i]), dbu(values[i + 1])) for i in range(0, len(values), 2)]
    if len(points) == 2:
        return db.Region(db.Box(points[0], points[1]))
    return db.Region(db.Polygon(points))


def area(found):
    return found.area() * (layout.dbu * 1000) ** 2


# Magic has no layer for the kit's inductor pins and texts, so they are added
# here: an IND pin and an LA or LB text on each port, and the device name on
# TEXT inside the marker.
def mark():
    marker = region(27)
    if marker.is_empty():
        raise SystemExit("spiral_gds: no inductor marker (27/0) in %s" % gds)
    pins = layout.layer(27, 2)
    labels = layout.layer(27, 25)
    names = layout.layer(63, 0)
    for port, kit, box in (("P", "LA", pin_P), ("M", "LB", pin_M)):
        x0, y0, x1, y1 = [dbu(value) for value in box.split(",")]
        top.shapes(pins).insert(db.Box(x0, y0, x1, y1))
        top.shapes(labels).insert(db.Text(kit, db.Trans(db.Point((x0 + x1) // 2, (y0 + y1) // 2))))
    centre = marker.bbox().center()
    top.shapes(names).insert(db.Text("inductor2", db.Trans(centre)))
    layout.write(gds)
    print("marked", gds)


def intervals(found, y):
    line = db.Region(db.Box(top.bbox().left - 1, dbu(y) - 1, top.bbox().right + 1, dbu(y) + 1))
    pieces = sorted((nm(box.left), nm(box.right)) for box in (found & line).merged().each()
                    for box in [box.bbox()])
    return pieces


def read():
    values = {}
    shunted = []
    windows = []
    with open(plan) as channel:
        for line in channel:
            words = line.split()
            if not words:
                continue
            if words[0] == "shunted":
                shunted.append((words[1], [float(value) for value in words[2:]]))
            elif words[0] == "window":
                windows.append((words[1], [float(value) for value in words[2:]]))
            else:
                values[words[0]] = float(words[1])
    width = values["w"]
    marker = region(27)
    print("markers", marker.count())
    if marker.is_empty():
        return
    metal7 = region(134) & marker
    metal6 = region(126) & marker
    print("pieces", metal7.count())

    # tracks along the horizontal line through the centre
    seven = intervals(metal7, 0)
    six = intervals(metal6, 0)
    print("tracks7", " ".join("%d:%d" % piece for piece in seven))
    print("tracks6", " ".join("%d:%d" % piece for piece in six))

    # marker and leads: TopMetal2 below the winding's outer flat
    box = marker.bbox()
    print("marker", nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    if seven:
        outer = -seven[0][0]
        below = db.Region(db.Box(top.bbox().left, top.bbox().bottom, top.bbox().right, -dbu(outer)))
        for lead in (region(134) & below).merged().each():
            lead_box = lead.bbox()
            print("lead", nm(lead_box.left), nm(lead_box.bottom), nm(lead_box.right), nm(lead_box.top))

    # vias inside both metals
    vias = region(133)
    print("vias", vias.count(), (vias - (region(134) & region(126))).count())

    # shunt coverage of every shunted segment
    for name, points in shunted:
        segment = polygon(points)
        whole = area(segment)
        print("shunt", name, "%.6f" % (area(segment & metal6) / whole), "%.6f" % (area(segment & metal7) / whole))

    # single-metal lengths in each crossing's window, by area over width
    for name, points in windows:
        window = polygon(points)
        print("crossing", name, "%.1f" % (area(window & metal6) / width), "%.1f" % (area(window & metal7) / width))

    # nothing below TopMetal1 under the marker
    for name, number in zip(below_names.split(","), below_numbers.split(",")):
        for datatype in (0, 22):
            found = region(int(number), datatype) & marker
            if not found.is_empty():
                print("below", name, datatype, found.count())

    for text in texts(134, 25):
        print("label", text.string, nm(text.x), nm(text.y))
    for text in texts(27, 25):
        print("kit_label", text.string)
    print("kit_pins", region(27, 2).count())
    print("end")


if action == "mark":
    mark()
elif action == "read":
    read()
else:
    raise SystemExit("spiral_gds: unknown action %s" % action)
