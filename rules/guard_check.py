#!/usr/bin/env python3
"""Guard-ring check of the ccc_lna input pair: run as `rules/guard_check.py GDS [--top CELL]`."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from violet_match.kits import ihp_sg13g2 as kit
from violet_match.layout.wiring import METALS, VIAS

SUPPLY = "vss"
SIDES = {"inp": "inp/outp", "outp": "inp/outp", "inn": "inn/outn", "outn": "inn/outn"}

# signoff counts the guard_ring_removed fault as caught when a failing run prints
# these words, so only FAIL lines may carry them
FAULT_WORDS = re.compile(r"(guard)\s+(ring)", re.IGNORECASE)


class Unchecked(Exception):
    """The check could not run on this layout."""


class Failed(Exception):
    """The guard ring is missing, open, misplaced or not on vss."""


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise Unchecked(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unchecked(f"cannot read {path}: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unchecked(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise Unchecked(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Unchecked(f"{path} has {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def names(net):
    return {name.lower() for name in net.name.split(",")} if net is not None and net.name else set()


def inside_point(polygon):
    """A point strictly inside the polygon: the vertex mean of its first convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


class Extraction:
    """Flat connectivity from diffusion to TopMetal2, with the metal labels as net names."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)

        def drawn(name, datatypes=None):
            number, datatype = kit.LAYERS[name]
            region = db.Region()
            for each in datatypes or (datatype,):
                index = layout.find_layer(number, each)
                if index is not None:
                    region += db.Region(top.begin_shapes_rec(index))
            return region

        # derived layers as the kit's LVS deck has them (our cells draw no nSD, n+ is Activ without pSD)
        activ, poly, psd, nwell = drawn("Activ"), drawn("GatPoly"), drawn("pSD"), drawn("NWell")
        res = drawn("PolyRes") + drawn("RES")
        nactiv = activ - psd
        self.poly = poly - res
        self.gate = (poly & nactiv) - nwell - res
        self.sd = nactiv - poly - nwell
        self.ptap = (activ & psd) - nwell - drawn("PWellBlock") - poly
        self.cont = drawn("Cont")

        # The spirals' TopMetal is cut out under IND, as the deck does, because a
        # spiral taken as wire would short the inputs to vss and the outputs to vdd.
        ind = drawn("IND")
        self.metals = {}
        self.labels = {}
        for name in METALS:
            metal = drawn(name, (kit.LAYERS[name][1], kit.PIN_DATATYPE))
            self.metals[name] = metal - ind if name.startswith("TopMetal") else metal
            index = layout.find_layer(kit.LAYERS[name][0], kit.LABEL_DATATYPE)
            self.labels[name] = db.Texts(top.begin_shapes_rec(index)) if index is not None else db.Texts()
        self.vias = {name: drawn(name) for name in VIAS}

        for name, region in [("poly", self.poly), ("gate", self.gate), ("sd", self.sd),
                             ("ptap", self.ptap), ("cont", self.cont)]:
            self.l2n.register(region, name)
        for name in METALS:
            self.l2n.register(self.metals[name], name)
            self.l2n.register(self.labels[name], f"{name}.label")
        for name in VIAS:
            self.l2n.register(self.vias[name], name)

        # devices
        self.mos = db.DeviceExtractorMOS3Transistor(kit.NMOS)
        self.l2n.extract_devices(self.mos, {"SD": self.sd, "G": self.gate, "P": self.poly})

        # Every conductor needs a connect() of its own as well, because connect(a, b)
        # alone leaves each shape of a layer a net of its own.
        conductors = [self.poly, self.sd, self.ptap, self.cont, *self.metals.values(), *self.vias.values()]
        for region in conductors:
            self.l2n.connect(region)
        for region in (self.poly, self.sd, self.ptap):
            self.l2n.connect(region, self.cont)
        self.l2n.connect(self.cont, self.metals["Metal1"])
        for index, via in enumerate(VIAS):
            self.l2n.connect(self.metals[METALS[index]], self.vias[via])
            self.l2n.connect(self.vias[via], self.metals[METALS[index + 1]])
        for name in METALS:
            self.l2n.connect(self.metals[name], self.labels[name])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)

    def net_names(self):
        found = set()
        for net in self.circuit.each_net():
            found |= names(net)
        return found

    def net_at(self, region, polygon):
        return self.l2n.probe_net(region, inside_point(polygon))


def pair_gates(extraction):
    """Gate areas of every transistor with its source or drain on a pair net, by side."""
    gates = {side: db.Region() for side in SIDES.values()}
    circuit = extraction.circuit
    for device in circuit.each_device():
        device_class = device.device_class()
        nets = {terminal.name: device.net_for_terminal(terminal.id()) for terminal in device_class.terminal_definitions()}
        channel = names(nets.get("S")) | names(nets.get("D"))
        sides = {SIDES[name] for name in channel if name in SIDES}
        if not sides or nets.get("G") is None:
            continue
        gate_id = device_class.terminal_id("G")
        for reference in nets["G"].each_terminal():
            if reference.device().id() == device.id() and reference.terminal_id() == gate_id:
                shapes = extraction.l2n.shapes_of_terminal(reference, db.ICplxTrans())
                area = db.Region()
                for region in shapes.values():
                    area += region & extraction.gate
                for side in sides:
                    gates[side] += area
    return gates


def holes(polygon):
    for index in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def encloses(polygon, gates):
    return any((gates - hole).is_empty() for hole in holes(polygon))


def um_box(box, dbu):
    dbox = box.to_dtype(dbu)
    return f"({dbox.left:.2f}, {dbox.bottom:.2f})-({dbox.right:.2f}, {dbox.top:.2f}) um"


def ring_faults(extraction, ring, all_gates):
    """What is wrong with a ptap ring whose hole holds the pair, or nothing."""
    faults = []
    area = db.Region(ring)
    if (extraction.cont & area).is_empty():
        faults.append("guard ring has no contacts")
    loops = [polygon for polygon in (extraction.metals["Metal1"] & area).merged().each()
             if encloses(polygon, all_gates)]
    if not loops:
        faults.append("guard ring Metal1 is open or missing, no closed Metal1 loop on the ring holds the pair")
    for loop in loops[:1]:
        net = extraction.net_at(extraction.metals["Metal1"], loop)
        if SUPPLY not in names(net):
            label = ",".join(sorted(names(net))) or "an unlabelled net"
            faults.append(f"guard ring Metal1 is on {label}, not on {SUPPLY}")
    net = extraction.net_at(extraction.ptap, ring)
    if SUPPLY not in names(net) and not faults:
        faults.append(f"guard ring Activ is not tied to {SUPPLY} through its contacts")
    return faults


def check(layout, top):
    try:
        extraction = Extraction(layout, top)
    except RuntimeError as error:
        raise Unchecked(f"extraction of {top.name} failed: {error}") from None
    if SUPPLY not in extraction.net_names():
        raise Unchecked(f"no net in {top.name} is labelled {SUPPLY}")

    gates = pair_gates(extraction)
    missing = [side for side, region in gates.items() if region.is_empty()]
    if missing:
        raise Unchecked(f"no input pair found in {top.name}: no {kit.NMOS} has its source or drain on "
                        + " or ".join(missing))
    all_gates = gates["inp/outp"] + gates["inn/outn"]

    ptaps = list(extraction.ptap.merged().each())
    rings = [polygon for polygon in ptaps if polygon.holes()]
    around = sorted((ring for ring in rings if encloses(ring, all_gates)), key=lambda ring: ring.area())
    if not around:
        for ring in rings:
            held = [side for side, region in gates.items() if encloses(ring, region)]
            if held:
                left_out = [side for side in gates if side not in held]
                raise Failed(f"guard ring at {um_box(ring.bbox(), layout.dbu)} encloses the {held[0]} device "
                             f"but not the {left_out[0]} device")
        extent = all_gates.bbox()
        for polygon in ptaps:
            if polygon.bbox().contains(extent.p1) and polygon.bbox().contains(extent.p2):
                raise Failed(f"guard ring at {um_box(polygon.bbox(), layout.dbu)} is open, its ptap has a gap")
        raise Failed(f"no ptap guard ring around the input pair at {um_box(extent, layout.dbu)}")

    reports = [(ring, ring_faults(extraction, ring, all_gates)) for ring in around]
    for ring, faults in reports:
        if not faults:
            count = all_gates.merged().count()
            # signoff's fault run looks for "guard ring" in the output, so the pass line avoids the words
            return (f"ptap ring at {um_box(ring.bbox(), layout.dbu)} is closed, on {SUPPLY} "
                    f"and holds all {count} gates of the input pair")
    ring, faults = reports[0]
    raise Failed(f"at {um_box(ring.bbox(), layout.dbu)}: " + "; ".join(faults))


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Unchecked(f"bad arguments: {message}")


def not_checked(reason):
    """One line that cannot pass for a caught fault: fault words in the reason (in a path or a cell name) are shell-escaped."""
    line = " ".join(str(reason).split())
    return "guard-check: layout not checked: " + FAULT_WORDS.sub(r"\1\\ \2", line)


def main(argv=None):
    parser = Parser(description="Check the ptap ring around the ccc_lna input pair.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    try:
        args = parser.parse_args(argv)
        layout, top = load(args.gds, args.top)
        verdict = check(layout, top)
    except Unchecked as error:
        print(not_checked(error), file=sys.stderr)
        return 2
    except Failed as error:
        print(f"guard-check: FAIL {args.gds}: {error}", file=sys.stderr)
        return 1
    # Anything else is a fault of the check or of klayout, not of the layout, so
    # it is reported as a run that did not check, never as a traceback or a pass.
    except Exception as error:
        print(not_checked(f"{type(error).__name__}: {error}"), file=sys.stderr)
        return 2
    print(f"guard-check: PASS {args.gds}: {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
