"""The generators' own connectivity check: are the drawn nets the nets the generator meant?

Every generator marks, while it draws, where each of its nets must be: the port and
inner-net labels, each contact it places (on diffusion or on poly), each gate, the NWell
(VDD) and the substrate (VSS). check() traces the drawn layout with klayout.db
(LayoutToNetlist) and compares: a net name found on two traced nets is an open, two names
on one traced net are a short, a mark on no conducting shape is an error.

The trace reads the layers the way an extractor of this kit reads them:
  diffusion outside the gates (Activ - GatPoly) is source/drain;
  n+ diffusion in the NWell (Activ & NWell - pSD) is a well tie, joined to the NWell;
  p+ diffusion outside the NWell (Activ & pSD - NWell) is a substrate tie, joined to the
  substrate (the cell's box outside the NWell);
  GatPoly; Cont joins diffusion or poly to Metal1; Via1, Via2, Via3 join Metal1 up to Metal4.
Pin shapes (Metal1.pin ...) count as their metal. This is a check of the generator's
drawing, not an LVS: it knows no devices, only where each net's shapes must be.
"""

from __future__ import annotations

import klayout.db as kdb

from .draw import Canvas

# conducting layers of the trace: name -> the kit's layers whose shapes it takes
CONDUCTORS = {
    "Metal1": ("Metal1.drawing", "Metal1.pin"),
    "Metal2": ("Metal2.drawing", "Metal2.pin"),
    "Metal3": ("Metal3.drawing", "Metal3.pin"),
    "Via1": ("Via1.drawing",),
    "Via2": ("Via2.drawing",),
    "Metal4": ("Metal4.drawing", "Metal4.pin"),
    "Via3": ("Via3.drawing",),
    "Cont": ("Cont.drawing",),
    "GatPoly": ("GatPoly.drawing",),
}
# the layer a mark names -> the traced region it is looked up on
MARK_REGION = {
    "Metal1.drawing": "Metal1", "Metal1.text": "Metal1", "Metal1.pin": "Metal1",
    "Metal2.drawing": "Metal2", "Metal2.text": "Metal2", "Metal2.pin": "Metal2",
    "Metal3.drawing": "Metal3", "Metal3.text": "Metal3", "Metal3.pin": "Metal3",
    "Metal4.drawing": "Metal4", "Metal4.text": "Metal4", "Metal4.pin": "Metal4",
    "Cont.drawing": "Cont", "GatPoly.drawing": "GatPoly", "Activ.drawing": "sd",
    "NWell.drawing": "NWell", "substrate": "sub",
}


def _region(canvas: Canvas, names) -> kdb.Region:
    region = kdb.Region()
    for name in names:
        region += canvas.region(name)
    return region.merged()


def trace(canvas: Canvas) -> tuple:
    """(LayoutToNetlist, regions): the drawn shapes traced into nets."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trace")
    x0, y0, x1, y1 = canvas.bbox()
    drawn = {name: _region(canvas, names) for name, names in CONDUCTORS.items()}
    activ, gate = canvas.region("Activ.drawing"), drawn["GatPoly"]
    nwell, psd = canvas.region("NWell.drawing"), canvas.region("pSD.drawing")
    drawn["sd"] = activ - gate
    drawn["NWell"] = nwell
    drawn["sub"] = kdb.Region(kdb.Box(x0, y0, x1, y1)) - nwell
    drawn["welltap"] = (activ & nwell) - psd - gate
    drawn["subtap"] = (activ & psd) - nwell - gate
    index = {}
    for number, (name, region) in enumerate(sorted(drawn.items())):
        index[name] = layout.layer(1000 + number, 0)
        top.shapes(index[name]).insert(region)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(index[name], name) for name in index}
    for name in regions:
        l2n.connect(regions[name])
    for a, b in (("sd", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
                 ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"),
                 ("Metal3", "Via3"), ("Via3", "Metal4"),
                 ("welltap", "sd"), ("welltap", "NWell"), ("subtap", "sd"), ("subtap", "sub")):
        l2n.connect(regions[a], regions[b])
    l2n.extract_netlist()
    return l2n, regions


def marks(canvas: Canvas) -> list:
    """(net, layer, x, y) of every mark: the generator's probes and its text labels."""
    return list(canvas.probes) + [(label, layer, x, y) for layer, label, x, y in canvas.texts]


def check(canvas: Canvas) -> list:
    """Messages, one line each, of every difference between the drawn and the intended nets
    (empty: every mark of a net on one traced net, and no traced net with two names)."""
    if not canvas.probes:
        return ["the generator marked no net, so there is nothing to compare the drawing with"]
    l2n, regions = trace(canvas)
    errors = []
    net_of = {}                    # name -> {cluster id: first mark}
    names_on = {}                  # cluster id -> {name: first mark}
    for name, layer, x, y in marks(canvas):
        where = f"{name} at ({x / 1000:.3f}, {y / 1000:.3f}) um on {layer}"
        if layer not in MARK_REGION:
            errors.append(f"{where}: the connectivity check traces no such layer")
            continue
        net = l2n.probe_net(regions[MARK_REGION[layer]], kdb.Point(x, y))
        if net is None:
            errors.append(f"{where} lies on no drawn shape of that layer")
            continue
        key = net.cluster_id
        net_of.setdefault(name, {}).setdefault(key, where)
        names_on.setdefault(key, {}).setdefault(name, where)
    for key, names in names_on.items():
        if len(names) > 1:
            listed = sorted(names)
            errors.append("nets " + " and ".join(listed) + " are joined (" + "; ".join(names[n] for n in listed) + ")")
    for name, keys in sorted(net_of.items()):
        if len(keys) > 1:
            errors.append(f"net {name} is split into {len(keys)} pieces (" + "; ".join(keys.values()) + ")")
    return errors
