# KULTA quad collector routes
import os
import sys

import pya

GDS = os.environ.get("QUAD_GDS", "build/layout/quad.gds")
LIMIT = 0.005

# Straight and crossed units of each X node, by collector and base net
PAIRS = [("XP", "VCP", "VCN"), ("XN", "VCN", "VCP")]


def fail(message):
    print(f"quad routes: {message}")
    sys.exit(1)


def clusters(points, reach=1.0):
    """Centres of groups of via cuts drawn side by side."""
    groups = []
    for x, y in sorted(points):
        for group in groups:
            if abs(group[0][0] - x) < reach and abs(group[0][1] - y) < reach:
                group.append((x, y))
                break
        else:
            groups.append([(x, y)])
    return [(sum(x for x, _ in g) / len(g), sum(y for _, y in g) / len(g)) for g in groups]


class Quad:
    def __init__(self, path):
        if not os.path.isfile(path):
            fail(f"no layout {path}; run make layout")
        self.layout = pya.Layout()
        self.layout.read(path)
        self.top = self.layout.cell("quad")
        if self.top is None:
            fail(f"{path} has no cell quad")
        self.boxes = {name: self.top_boxes(*spec) for name, spec in
                      {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0)}.items()}
        self.cuts = {name: self.top_cuts(*spec) for name, spec in
                     {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0)}.items()}
        self.extract_nets()

    def top_boxes(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return []
        return [shape.dbox for shape in self.top.shapes(index).each() if shape.is_box()]

    def top_cuts(self, layer, datatype):
        return [(box.center().x, box.center().y) for box in self.top_boxes(layer, datatype)]

    def extract_nets(self):
        """Name the routing nets from the Metal3 labels."""
        l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {}
        for name, (layer, datatype) in {"Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
                                        "Via3": (49, 0), "Metal4": (50, 0)}.items():
            layers[name] = l2n.make_layer(self.layout.layer(layer, datatype), name)
        labels = l2n.make_text_layer(self.layout.layer(30, 25), "Metal3_text")
        for name in layers.values():
            l2n.connect(name)
        l2n.connect(layers["Metal2"], layers["Via2"])
        l2n.connect(layers["Via2"], layers["Metal3"])
        l2n.connect(layers["Metal3"], layers["Via3"])
        l2n.connect(layers["Via3"], layers["Metal4"])
        l2n.connect(layers["Metal3"], labels)
        l2n.extract_netlist()
        self.l2n, self.layers = l2n, layers

    def net_at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], pya.DPoint(*point))
        return net.name if net is not None else None

    def label_point(self, text):
        index = self.layout.find_layer(30, 25)
        for shape in self.top.shapes(index).each():
            if shape.is_text() and shape.text_string == text:
                return shape.text_dpos.x, shape.text_dpos.y
        fail(f"no Metal3 label {text}")

    def containing(self, layer, point):
        x, y = point
        found = [box for box in self.boxes[layer] if box.left <= x <= box.right and box.bottom <= y <= box.top]
        if not found:
            fail(f"no {layer} shape at ({x:.2f}, {y:.2f})")
        return found

    def inside(self, via, box):
        return clusters([(x, y) for x, y in self.cuts[via]
                         if box.left <= x <= box.right and box.bottom <= y <= box.top])

    def units(self):
        """Live npn13G2 units: (collector stub, base stub) as Metal2 boxes."""
        found = []
        for instance in self.top.each_inst():
            if not instance.cell.name.startswith("npn13G2"):
                continue
            box = instance.dbbox()
            middle = box.center().y

            # Take the stubs whose Via1 lands inside this unit
            upper, lower = [], []
            for m2 in self.boxes["Metal2"]:
                if m2.width() >= 1.0 or not m2.overlaps(box):
                    continue
                for x, y in self.inside("Via1", m2):
                    if box.left <= x <= box.right and box.bottom <= y <= box.top:
                        (upper if y > middle else lower).append(m2)
            if len(upper) == 1 and len(lower) == 1:
                found.append((upper[0], lower[0]))
            elif upper or lower:
                fail(f"unit at ({box.center().x:.2f}, {middle:.2f}) has {len(upper)} collector and {len(lower)} base stubs")
        return found

    def route(self, stub, bar):
        """Collector route of one unit: Metal2 stub, Metal3 track, Metal4 trunk to the bar."""
        via1 = self.inside("Via1", stub)
        via2 = self.inside("Via2", stub)
        if len(via1) != 1 or len(via2) != 1:
            fail(f"collector stub at ({stub.center().x:.2f}, {stub.center().y:.2f}) has {len(via1)} Via1 and {len(via2)} Via2 groups")
        (x1, y1), (x2, y2) = via1[0], via2[0]
        rise = abs(y2 - y1)

        # Run along the track to the nearest trunk
        tracks = [box for box in self.containing("Metal3", (x2, y2)) if box.width() > box.height()]
        if not tracks:
            fail(f"no Metal3 track at ({x2:.2f}, {y2:.2f})")
        drops = self.inside("Via3", tracks[0])
        if not drops:
            fail(f"Metal3 track at y {y2:.2f} reaches no trunk")
        x3, y3 = min(drops, key=lambda point: abs(point[0] - x2))
        along = abs(x3 - x2)

        # Climb the trunk to the bar
        trunks = [box for box in self.containing("Metal4", (x3, y3)) if box.height() > box.width()]
        if not trunks:
            fail(f"no Metal4 trunk at ({x3:.2f}, {y3:.2f})")
        trunk = trunks[0]
        ends = [(x, y) for x, y in self.inside("Via3", bar)
                if trunk.left <= x <= trunk.right and trunk.bottom <= y <= trunk.top]
        if not ends:
            fail(f"trunk at x {x3:.2f} does not reach its bar")
        climb = abs(ends[0][1] - y3)
        return rise + along + climb


def main():
    quad = Quad(GDS)
    units = quad.units()
    if len(units) != 64:
        fail(f"found {len(units)} live units, expected 64")

    lengths = {}
    bars = {}
    for net in ("XP", "XN"):
        bars[net] = quad.containing("Metal3", quad.label_point(net))[0]
    for collector, base in units:
        collector_net = quad.net_at("Metal2", (collector.center().x, collector.center().y))
        base_net = quad.net_at("Metal2", (base.center().x, base.center().y))
        if collector_net not in bars:
            fail(f"collector stub at ({collector.center().x:.2f}, {collector.center().y:.2f}) is on net {collector_net}")
        lengths.setdefault((collector_net, base_net), []).append(quad.route(collector, bars[collector_net]))

    for net, straight_base, crossed_base in PAIRS:
        straight = lengths.get((net, straight_base), [])
        crossed = lengths.get((net, crossed_base), [])
        if len(straight) != 16 or len(crossed) != 16:
            fail(f"{net}: {len(straight)} straight and {len(crossed)} crossed units, expected 16 each")
        straight_mean = sum(straight) / len(straight)
        crossed_mean = sum(crossed) / len(crossed)
        print(f"quad routes: {net} collector routes from the GDS, straight {straight_mean:.3f} um, crossed {crossed_mean:.3f} um")
        if abs(straight_mean - crossed_mean) > LIMIT * straight_mean:
            fail(f"straight and crossed collector routes to {net} differ by more than {LIMIT:.1%}")
    print("quad routes: straight and crossed collector routes match")


main()
