import math

import klayout.db as db
import klayout.pex as pex

# gds, sheet1, sheet2 (ohm/sq of TopMetal1 and TopMetal2) and via (ohm of one
# TopVia2) are set by klayout's -rd option. Prints the resistor network of the
# two metals between the ports port0 and port1, for ngspice to solve.
layout = db.Layout()
layout.read(gds)
top = layout.top_cells()[0]


def region(number, datatype=0):
    index = layout.find_layer(number, datatype)
    if index is None:
        raise SystemExit("spiral_resistance: no layer %d/%d in %s" % (number, datatype, gds))
    return db.Region(top.begin_shapes_rec(index)).merged()


# KLayout's net extractor triangulates concave shapes coarsely and reads an
# L-shaped bar 30 % low, so each merged shape is solved on its own with a
# bounded triangle area and the shapes are joined through their vias.
cuts = [one for one in region(133).each()]
ports = []
for pin in region(134, 2).each():
    box = pin.bbox()
    ports.append(db.Polygon(db.Box(box.left, box.bottom, box.right, box.bottom + 10)))
if len(ports) != 2:
    raise SystemExit("spiral_resistance: %d TopMetal2 pins, 2 expected" % len(ports))

count = 0
for layer, number, sheet in ((1, 126, float(sheet1)), (2, 134, float(sheet2))):
    for index, shape in enumerate(region(number).each()):
        names = []
        polygons = []
        for cut, one in enumerate(cuts):
            if shape.inside(one.bbox().center()):
                names.append("v%d_%d" % (cut, layer))
                polygons.append(one)
        if layer == 2:
            for port, one in enumerate(ports):
                if shape.inside(one.bbox().center()):
                    names.append("port%d" % port)
                    polygons.append(one)
        if not polygons:
            continue
        extractor = pex.RExtractor.tesselation_extractor(layout.dbu, 0.3, float(max_area))
        network = extractor.extract(shape, [], polygons)
        inner = {}

        def name(node):
            if node.type() == pex.RNode.PolygonPort:
                return names[node.port_index()]
            return inner.setdefault(node.to_s(), "s%d_%d_%d" % (layer, index, len(inner)))

        for element in network.each_element():
            value = element.resistance()
            if math.isfinite(value):
                count += 1
                print("R%d %s %s %.9g" % (count, name(element.a()), name(element.b()), value * sheet))
for cut in range(len(cuts)):
    count += 1
    print("R%d v%d_1 v%d_2 %.9g" % (count, cut, cut, float(via)))
