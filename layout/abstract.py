import argparse
import re
import sys
from dataclasses import dataclass, field

from density import wire_ma

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
SUPPLY = ("POWER", "GROUND")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK", "TIEOFF", "SCAN", "RESET")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")

# um, also the least overlap that counts as one
TOLERANCE = 1e-3

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class LefError(ValueError):
    """An abstract that cannot be read."""


@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    size: tuple
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


# reader

class Reader:
    def __init__(self, text, source):
        self.source = source
        self.tokens = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in line.split("#", 1)[0].split():
                self.tokens.append((word, number))
        self.position = 0
        self.line = 0

    def error(self, message):
        return LefError(f"{self.source}:{self.line}: {message}")

    def done(self):
        return self.position >= len(self.tokens)

    def word(self, inside):
        if self.done():
            raise self.error(f"file ends inside {inside}")
        word, self.line = self.tokens[self.position]
        self.position += 1
        return word

    def previous(self):
        return self.tokens[self.position - 2][0] if self.position >= 2 else None

    def statement(self, keyword, inside, least, most):
        words = []
        while True:
            word = self.word(inside)
            if word == ";":
                break
            if len(words) == most:
                raise self.error(f"{keyword} in {inside} takes at most {most} values before ';', found {word}")
            words.append(word)
        if len(words) < least:
            raise self.error(f"{keyword} in {inside} takes at least {least} values, found {len(words)}")
        return words

    def number(self, word):
        if not NUMBER.fullmatch(word):
            raise self.error(f"{word} is not a number")
        return float(word)

    def layer(self, inside):
        name = self.statement("LAYER", inside, 1, 1)[0]
        if name not in METALS:
            raise self.error(f"LAYER {name} in {inside} is not one of {', '.join(METALS)}")
        return name

    def rect(self, layer, inside):
        if layer is None:
            raise self.error(f"RECT before any LAYER in {inside}")
        words = self.statement("RECT", inside, 4, 4)
        x0, y0, x1, y1 = (self.number(word) for word in words)
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise self.error(f"RECT {' '.join(words)} in {inside} has no area")
        return box

    def closing(self, name, inside):
        """The name after END, which must be the block's own."""
        found = self.word(inside)
        if found != name:
            raise self.error(f"{inside} has no END, found END {found}")

    def unknown(self, word, inside, closing, child):
        # a missing bare END shows up one level out, as the name after the parent's END
        if word == closing and self.previous() == "END":
            return self.error(f"{child} of {inside} has no END")
        return self.error(f"unknown statement {word} in {inside}")

    def library(self):
        if self.done():
            raise LefError(f"{self.source}: empty file")
        macro = None
        while True:
            word = self.word("LIBRARY (no END LIBRARY)")
            if word in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE"):
                self.statement(word, "LIBRARY", 1, 1)
            elif word == "MACRO":
                if macro is not None:
                    raise self.error(f"second MACRO after {macro.name}")
                macro = self.macro()
            elif word == "END":
                name = self.word("LIBRARY")
                if name != "LIBRARY":
                    raise self.error(f"END {name} outside any MACRO")
                break
            else:
                raise self.error(f"unknown statement {word} in LIBRARY")
        if not self.done():
            raise self.error(f"{self.tokens[self.position][0]} after END LIBRARY")
        if macro is None:
            raise self.error("no MACRO")
        return macro

    def macro(self):
        name = self.word("MACRO")
        inside = f"MACRO {name}"
        size = None
        pins = {}
        obstructions = {}
        while True:
            word = self.word(inside)
            if word == "CLASS":
                self.statement(word, inside, 1, 2)
            elif word == "FOREIGN":
                self.statement(word, inside, 1, 4)
            elif word == "ORIGIN":
                origin = [self.number(value) for value in self.statement(word, inside, 2, 2)]
                if any(origin):
                    raise self.error(f"ORIGIN {origin[0]:g} {origin[1]:g} in {inside}, only 0 0 is read")
            elif word == "SIZE":
                words = self.statement(word, inside, 3, 3)
                if words[1] != "BY":
                    raise self.error(f"SIZE {' '.join(words)} in {inside} is not 'x BY y'")
                size = (self.number(words[0]), self.number(words[2]))
                if not (size[0] > 0 and size[1] > 0):
                    raise self.error(f"SIZE {size[0]:g} BY {size[1]:g} in {inside}")
            elif word == "PIN":
                pin = self.pin(inside)
                if pin.name in pins:
                    raise self.error(f"PIN {pin.name} given twice in {inside}")
                pins[pin.name] = pin
            elif word == "OBS":
                for layer, box in self.obs(inside):
                    obstructions.setdefault(layer, []).append(box)
            elif word == "END":
                self.closing(name, inside)
                break
            else:
                raise self.unknown(word, inside, name, "OBS")

        if size is None:
            raise self.error(f"{inside} has no SIZE")
        if not pins:
            raise self.error(f"{inside} has no PIN")
        macro = Macro(name, size, pins, obstructions)
        shapes = [(f"PIN {pin.name}", layer, box) for pin in pins.values() for layer, box in pin.rects]
        shapes += [("OBS", layer, box) for layer, boxes in obstructions.items() for box in boxes]
        for owner, layer, box in shapes:
            if box[0] < -TOLERANCE or box[1] < -TOLERANCE or box[2] > size[0] + TOLERANCE \
                    or box[3] > size[1] + TOLERANCE:
                raise self.error(f"{owner} {layer} {text(box)} lies outside SIZE {size[0]:g} BY {size[1]:g}")
        return macro

    def pin(self, parent):
        name = self.word(parent)
        inside = f"PIN {name}"
        pin = Pin(name)
        while True:
            word = self.word(inside)
            if word == "DIRECTION":
                words = self.statement(word, inside, 1, 2)
                if words[0] not in DIRECTIONS or words[1:] not in ([], ["TRISTATE"]):
                    raise self.error(f"DIRECTION {' '.join(words)} in {inside}")
                pin.direction = " ".join(words)
            elif word == "USE":
                pin.use = self.statement(word, inside, 1, 1)[0]
                if pin.use not in USES:
                    raise self.error(f"USE {pin.use} in {inside}")
            elif word == "SHAPE":
                self.statement(word, inside, 1, 1)
            elif word == "PORT":
                pin.rects += self.port(inside)
            elif word in ("PIN", "OBS"):
                raise self.error(f"{inside} has no END before {word}")
            elif word == "END":
                self.closing(name, inside)
                break
            else:
                raise self.unknown(word, inside, name, "PORT")
        if not pin.rects:
            raise self.error(f"{inside} has no RECT")
        return pin

    def shapes(self, inside):
        """LAYER and RECT statements up to END, as (layer, box)."""
        layer = None
        rects = []
        while True:
            word = self.word(inside)
            if word == "LAYER":
                layer = self.layer(inside)
            elif word == "RECT":
                rects.append((layer, self.rect(layer, inside)))
            elif word == "END":
                return rects
            else:
                raise self.error(f"unknown statement {word} in {inside}")

    def port(self, parent):
        return self.shapes(f"PORT of {parent}")

    def obs(self, parent):
        return self.shapes(f"OBS of {parent}")


def read_lef(path):
    with open(path) as handle:
        text = handle.read()
    return Reader(text, str(path)).library()


# geometry

def text(box):
    return " ".join(f"{value:g}" for value in box)


def solid(box):
    return box[2] > box[0] and box[3] > box[1]


def overlaps(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]) > TOLERANCE and min(a[3], b[3]) - max(a[1], b[1]) > TOLERANCE


def on_line(edges, far):
    return any(abs(edge - line) <= TOLERANCE for edge in edges for line in (0.0, far))


def edge_width(macro, box):
    """Length of the boundary the box lies on, the longer side at a corner, or None off the boundary."""
    width_x, width_y = macro.size
    along_x = min(box[2], width_x) - max(box[0], 0.0)
    along_y = min(box[3], width_y) - max(box[1], 0.0)
    widths = []
    if along_y > TOLERANCE and on_line((box[0], box[2]), width_x):
        widths.append(along_y)
    if along_x > TOLERANCE and on_line((box[1], box[3]), width_y):
        widths.append(along_x)
    return max(widths) if widths else None


def blocking(macro, box, metals):
    """Those of the metals whose OBS overlaps the box."""
    return [metal for metal in metals if any(overlaps(box, other) for other in macro.obstructions.get(metal, []))]


def above(layer):
    return METALS[METALS.index(layer) + 1:]


# rules

def unreachable(macro):
    """Pins that cannot be wired, with the reason, by name.

    A rectangle can be wired when no OBS on its own layer overlaps it and it either
    lies on the boundary or has no OBS above it on any metal.
    """
    faults = {}
    for pin in macro.pins.values():
        reasons = []
        for layer, box in pin.rects:
            if not solid(box):
                reasons.append(f"{layer} {text(box)} has no area")
                continue
            if blocking(macro, box, [layer]):
                reasons.append(f"{layer} {text(box)} is covered by OBS on {layer}")
                continue
            if edge_width(macro, box) is not None:
                break
            over = blocking(macro, box, above(layer))
            if not over:
                break
            reasons.append(f"{layer} {text(box)} is off the boundary and under OBS on {', '.join(over)}")
        else:
            faults[pin.name] = "; ".join(reasons)
    return faults


def supply_faults(macro, currents_ma):
    """Faults of the supply pins as (pin, reason).

    Every rectangle of a POWER or GROUND pin must lie on the boundary, be clear of
    OBS on its own layer and every layer above, and by itself carry the net's whole
    current at hot (currents_ma, mA by pin) across its width along the edge.
    """
    faults = []
    for name, current in currents_ma.items():
        if name not in macro.pins:
            faults.append((name, f"current given but {macro.name} has no such pin"))
        elif macro.pins[name].use not in SUPPLY:
            faults.append((name, f"current given but the pin is USE {macro.pins[name].use}"))

    for pin in macro.pins.values():
        if pin.use not in SUPPLY:
            continue
        current = currents_ma.get(pin.name)
        if current is None:
            faults.append((pin.name, f"USE {pin.use} pin without a current"))
            continue
        if isinstance(current, bool) or not (isinstance(current, (int, float)) and current > 0):
            faults.append((pin.name, f"current {current!r} mA is not a positive number"))
            continue

        for layer, box in pin.rects:
            where = f"{layer} {text(box)}"
            if not solid(box):
                faults.append((pin.name, f"{where} has no area"))
                continue
            width = edge_width(macro, box)
            if width is None:
                faults.append((pin.name, f"{where} is off the boundary"))
            over = blocking(macro, box, [layer, *above(layer)])
            if over:
                faults.append((pin.name, f"{where} has OBS on {', '.join(over)}"))
            if width is not None:
                capacity = wire_ma(layer, width)
                # the relative slack only absorbs rounding of the coordinates
                if capacity < current * (1 - 1e-9):
                    faults.append((pin.name, f"{where} is {width:g} um along the edge and carries "
                                             f"{capacity:.4g} mA, {current:.4g} mA needed"))
    return faults


# command line

def current(argument):
    name, equals, value = argument.partition("=")
    if not (name and equals and NUMBER.fullmatch(value)):
        raise argparse.ArgumentTypeError(f"{argument} is not PIN=MA")
    return name, float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every pin of a LEF abstract can be wired.")
    parser.add_argument("lef")
    parser.add_argument("--current", type=current, action="append", default=[], metavar="PIN=MA",
                        help="current of a supply pin at hot, mA")
    options = parser.parse_args(argv)

    try:
        macro = read_lef(options.lef)
    except (LefError, OSError) as error:
        print(f"abstract: {error}")
        return 1

    faults = list(unreachable(macro).items()) + supply_faults(macro, dict(options.current))
    for pin, reason in faults:
        print(f"{pin}: {reason}")
    if faults:
        return 1
    print(f"abstract: {len(macro.pins)} pins reachable")
    return 0


if __name__ == "__main__":
    sys.exit(main())
