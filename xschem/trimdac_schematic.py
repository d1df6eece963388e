"""Types out xschem/lilvane_trimdac.sch, a regular drawing of the trim DAC's five groups and its test-mode units."""
import sys
from pathlib import Path

PFET, PFET_LVT, NFET = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8"
PITCH = 400
FIRST_GROUP = 700

# Rows of the drawing, as y
VDD, SOURCE, CASCODE, STEER, SWITCH, FOLDP, FOLDN = -1000, -940, -820, -760, -700, -620, -600
GATEP, GATEN, SINK_SWITCH, SINK_DRAIN, SINK, VSS = -560, -540, -480, -420, -360, -260

# Unit sizes, W per finger and L
FOLD_UNIT = (2, 16)
SINK_UNIT = (1, 20)

# The sink of the reference mirror, in um, which sets the unit current and so the step
SINK_RATIO = 3.17


class Drawing:
    def __init__(self):
        self.lines, self.rails, self.count = [], {}, {}

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def wire(self, x1, y1, x2, y2):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def rail(self, y, x):
        """A point where a vertical wire meets a horizontal rail or bus, which is drawn in pieces between them."""
        self.rails.setdefault(y, set()).add(x)

    def label(self, x, y, net, right=False):
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} {{name={self.name('l')} lab={net}}}")

    def net_name(self, x, y, net):
        self.lines.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 {{name={self.name('w')} lab={net}}}")

    def pin(self, kind, x, y, net, right=False):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {int(right)} {{name={self.name('p')} lab={net}}}")

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def device(self, model, name, x, y, width, length, fingers, gate, body, copies=1):
        """A transistor at (x, y), gate and body brought out to labels. Returns its top and bottom pins."""
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={width:g}\nL={length:g}\nnf={fingers}\nmult={copies}\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
            f"model={model}\nspiceprefix=X\n}}")
        self.wire(x - 20, y, x - 40, y)
        self.label(x - 40, y, gate)
        self.wire(x + 20, y, x + 40, y)
        self.label(x + 40, y, body, right=True)
        return (x + 20, y - 30), (x + 20, y + 30)

    def close(self):
        for y, points in self.rails.items():
            points = sorted(points)
            for left, right in zip(points, points[1:]):
                self.wire(left, y, right, y)
        header = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}"
        return "\n".join([header] + self.lines) + "\n"


def units(drawing, model, name, x, y, unit, gate, body, copies, stacked):
    """A group of unit devices as one instance, or two units in series for half a unit."""
    if not stacked:
        return drawing.device(model, name, x, y, *unit, 1, gate, body, copies=copies)
    top, middle = drawing.device(model, f"{name}top", x, y - 20, *unit, 1, gate, body)
    upper, bottom = drawing.device(model, f"{name}bottom", x, y + 50, *unit, 1, gate, body)
    drawing.wire(*middle, *upper)
    return top, bottom


def column(drawing, x, fingers, fold, sink, steering, stacked=False):
    """One group: a fold source, its cascode and switch pair, and a sink with its switch pair.

    steering is (fold to foldp, fold to foldn, sink from gatep, sink from gaten), the four switch gates. A stacked
    column puts two unit devices in series, for half a unit.
    """
    # Fold source and cascode
    top, bottom = units(drawing, PFET, f"M{fold}", x, SOURCE, FOLD_UNIT, "unitgate", "vdd", fingers, stacked)
    drawing.wire(*top, top[0], VDD)
    drawing.rail(VDD, top[0])
    cascode_top, cascode_bottom = drawing.device(PFET_LVT, f"M{fold}cascode", x, CASCODE, fingers, 0.5, fingers,
                                                 "vcasp", "vdd")
    drawing.wire(*bottom, *cascode_top)

    # Fold switches onto the folding nodes
    steer = f"{fold.lower()}steer"
    drawing.wire(*cascode_bottom, x + 20, STEER)
    drawing.wire(x - 40, STEER, x + 20, STEER)
    drawing.wire(x + 20, STEER, x + 80, STEER)
    drawing.net_name(x - 10, STEER, steer)
    for offset, gate, bus in ((-60, steering[0], FOLDP), (60, steering[1], FOLDN)):
        source, drain = drawing.device(PFET_LVT, f"M{fold}switch{'p' if bus == FOLDP else 'n'}", x + offset, SWITCH,
                                       fingers, 0.35, fingers, gate, steer)
        drawing.wire(source[0], STEER, *source)
        drawing.wire(*drain, drain[0], bus)
        drawing.rail(bus, drain[0])

    # Sink switches from the diode nodes
    drain_net = f"{sink.lower()}drain"
    for offset, gate, bus in ((-60, steering[2], GATEP), (60, steering[3], GATEN)):
        top_pin, bottom_pin = drawing.device(NFET, f"M{sink}switch{'p' if bus == GATEP else 'n'}", x + offset,
                                             SINK_SWITCH, 1, 0.15, 1, gate, "vss")
        drawing.wire(top_pin[0], bus, *top_pin)
        drawing.rail(bus, top_pin[0])
        drawing.wire(*bottom_pin, bottom_pin[0], SINK_DRAIN)
    drawing.wire(x - 40, SINK_DRAIN, x + 20, SINK_DRAIN)
    drawing.wire(x + 20, SINK_DRAIN, x + 80, SINK_DRAIN)
    drawing.net_name(x - 10, SINK_DRAIN, drain_net)

    # Sink
    top, bottom = units(drawing, NFET, f"M{sink}", x, SINK, SINK_UNIT, "sinkgate", "vss", fingers, stacked)
    drawing.wire(x + 20, SINK_DRAIN, *top)
    drawing.wire(*bottom, bottom[0], VSS)
    drawing.rail(VSS, bottom[0])


def inverter(drawing, x, y, name, data, inverse):
    top, output = drawing.device(PFET, f"Minverterp{name}", x, y, 0.84, 0.15, 1, data, "vdd")
    drawing.wire(*top, top[0], y - 50)
    drawing.label(top[0], y - 50, "vdd", right=True)
    drain, bottom = drawing.device(NFET, f"Minvertern{name}", x, y + 90, 0.42, 0.15, 1, data, "vss")
    drawing.wire(*output, output[0], y + 45)
    drawing.wire(output[0], y + 45, *drain)
    drawing.wire(*bottom, bottom[0], y + 150)
    drawing.label(bottom[0], y + 150, "vss", right=True)
    drawing.wire(output[0], y + 45, output[0] + 60, y + 45)
    drawing.label(output[0] + 60, y + 45, inverse, right=True)


def reference(drawing):
    """The unit gate from one finger of the tail, and the sink gate from four fold units into five sink units."""
    top, node = drawing.device(PFET, "Mreference", 0, SOURCE, 8, 1, 1, "vbp", "vdd")
    drawing.wire(*top, top[0], VDD)
    drawing.rail(VDD, top[0])
    drain, stack = drawing.device("nfet_01v8_lvt", "Mreferencetop", 0, -850, 11, 0.5, 11, "reference", "vss")
    drawing.wire(*node, *drain)
    drawing.net_name(20, -895, "reference")
    upper, bottom = drawing.device("nfet_01v8_lvt", "Mreferencediode", 0, -760, 11, 2, 11, "reference", "vss")
    drawing.wire(*stack, *upper)
    drawing.wire(*bottom, bottom[0], VSS)
    drawing.rail(VSS, bottom[0])

    top, unit = drawing.device(PFET, "Mreferenceunit", 200, SOURCE, *FOLD_UNIT, 1, "unitgate", "vdd",
                                 copies=8)
    drawing.wire(*top, top[0], VDD)
    drawing.rail(VDD, top[0])
    drain, stack = drawing.device("nfet_01v8_lvt", "Mreferencesinktop", 200, -850, SINK_RATIO, 0.5, 2, "reference",
                                  "vss")
    drawing.wire(*unit, *drain)
    drawing.net_name(220, -895, "unitgate")
    upper, bottom = drawing.device("nfet_01v8_lvt", "Mreferencesink", 200, -760, SINK_RATIO, 2, 2, "reference", "vss")
    drawing.wire(*stack, *upper)
    drawing.wire(*bottom, bottom[0], VSS)
    drawing.rail(VSS, bottom[0])

    top, mirror = drawing.device(PFET, "Msinkmirror", 420, SOURCE, *FOLD_UNIT, 1, "unitgate", "vdd", copies=4)
    drawing.wire(*top, top[0], VDD)
    drawing.rail(VDD, top[0])
    cascode_top, cascode_bottom = drawing.device(PFET_LVT, "Msinkmirrorcascode", 420, CASCODE, 4, 0.5, 4, "vcasp",
                                                 "vdd")
    drawing.wire(*mirror, *cascode_top)
    diode, bottom = drawing.device(NFET, "Msinkdiode", 420, SINK, *SINK_UNIT, 1, "sinkgate", "vss", copies=5)
    drawing.wire(*cascode_bottom, *diode)
    drawing.net_name(440, -500, "sinkgate")
    drawing.wire(*bottom, bottom[0], VSS)
    drawing.rail(VSS, bottom[0])


def main(path):
    drawing = Drawing()

    # Ports
    drawing.pin("iopin", -100, VDD, "vdd", right=True)
    drawing.rail(VDD, -100)
    drawing.pin("iopin", -100, VSS, "vss", right=True)
    drawing.rail(VSS, -100)
    drawing.pin("ipin", -80, SOURCE, "vbp")
    drawing.wire(-80, SOURCE, -40, SOURCE)
    drawing.pin("ipin", -80, -1100, "vcasp")
    for index, net in enumerate(["trim0", "trim1", "trim2", "trim3", "trim4", "test"]):
        drawing.pin("ipin", -80, -200 + 40 * index, net)
    right = FIRST_GROUP + 7 * PITCH
    for net, y in (("foldp", FOLDP), ("foldn", FOLDN), ("gatep", GATEP), ("gaten", GATEN)):
        drawing.pin("iopin", right, y, net)
        drawing.rail(y, right)
        drawing.rail(y, FIRST_GROUP - 100)
    drawing.rail(VDD, right)
    drawing.rail(VSS, right)

    reference(drawing)

    # Groups
    for bit in range(5):
        x = FIRST_GROUP + bit * PITCH
        column(drawing, x, 2 ** bit, f"fold{bit}", f"sink{bit}",
               (f"trim{bit}", f"trimb{bit}", f"trimb{bit}", f"trim{bit}"))
        inverter(drawing, x + 200, -1180, str(bit), f"trim{bit}", f"trimb{bit}")
        drawing.text(x - 60, -1300, f"Group {bit}, {2 ** bit} unit{'s' if bit else ''}", 0.4)

    # Half a unit steered by test, and half a unit held on the plus side
    x = FIRST_GROUP + 5 * PITCH
    column(drawing, x, 1, "testfold", "testsink", ("testb", "test", "test", "testb"), stacked=True)
    inverter(drawing, x + 200, -1180, "test", "test", "testb")
    drawing.text(x - 60, -1300, "Test, half a unit", 0.4)
    x = FIRST_GROUP + 6 * PITCH
    top, bottom = units(drawing, PFET, "Mbalancefold", x, SOURCE, FOLD_UNIT, "unitgate", "vdd", 1, True)
    drawing.wire(*top, top[0], VDD)
    drawing.rail(VDD, top[0])
    cascode_top, cascode_bottom = drawing.device(PFET_LVT, "Mbalancecascode", x, CASCODE, 1, 0.5, 1, "vcasp", "vdd")
    drawing.wire(*bottom, *cascode_top)
    drawing.wire(*cascode_bottom, cascode_bottom[0], FOLDP)
    drawing.rail(FOLDP, cascode_bottom[0])
    top, bottom = units(drawing, NFET, "Mbalancesink", x, SINK, SINK_UNIT, "sinkgate", "vss", 1, True)
    drawing.wire(top[0], GATEP, *top)
    drawing.rail(GATEP, top[0])
    drawing.wire(*bottom, bottom[0], VSS)
    drawing.rail(VSS, bottom[0])
    drawing.text(x - 60, -1300, "Balance, half a unit", 0.4)

    # Reasons for the sizes
    drawing.text(-160, -1480, "Typed out by xschem/trimdac_schematic.py. Edit that script, not this drawing.", 0.3)
    drawing.text(-160, -1380, "Reference", 0.4)
    drawing.text(-160, -1330, "One 8 um finger of the tail (1/20) sets the reference. The 3.17:11 sink and the\n"
                 "eight-unit diode then give the unit its current, set from the trip points at the five corners\n"
                 "for equal margins on range and step. Four fold units into five sink units make the sink unit\n"
                 "0.8 of the fold unit.")
    drawing.text(FIRST_GROUP, -200,
                 "Each unit splits like the input pair's signal. The fold unit (pfet_01v8 2 / 16, 0.556 of the unit)\n"
                 "enters a folding node as the a half's current does, and the sink unit (nfet_01v8 1 / 20, 0.444)\n"
                 "leaves the other side's diode node, which the K mirror turns into the b half's current. So the\n"
                 "trim passes through the same mirrors as the input and its shift does not depend on how far they\n"
                 "recover before the decision. A sink, not a source, on the diode node keeps its DC current and\n"
                 "the input pair's headroom. Long units for 0.7 % one-sigma matching of a unit's weight. A group is\n"
                 "one unit with mult = 2^k. The kit's mismatch divides by the square root of mult, so it draws like\n"
                 "2^k units, and its corner shift, which follows a device's whole width, stays that of one unit.\n"
                 "Bit high sends the group to foldn and out of gaten, which moves the trip point up.\n"
                 "In test mode the steered half unit joins the balance half on the plus side, which lowers the\n"
                 "trip point by half a step, so that the tester's search ends on the code nearest zero.")
    Path(path).write_text(drawing.close())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("lilvane_trimdac.sch"))
