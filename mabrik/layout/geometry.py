# ----------------------------------------------------------------------------
# geometry.py   layers, shapes, cells and instances in nanometres
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

ORIENTATIONS = ("R0", "MX", "MY", "R180")


# ---- layers ----------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name: str
    gds_layer: int
    gds_datatype: int
    purpose: str = "drawing"

    @property
    def key(self) -> tuple[int, int]:
        return (self.gds_layer, self.gds_datatype)


# ---- shapes ----------------------------------------------------------------

@dataclass(frozen=True)
class Rect:
    layer: Layer
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        for value in (self.left, self.bottom, self.right, self.top):
            if not isinstance(value, int) or isinstance(value, bool):
                raise TypeError(f"coordinate {value!r} on {self.layer.name} is not an integer")
        if self.right <= self.left or self.top <= self.bottom:
            raise ValueError(f"empty rectangle on {self.layer.name}: "
                             f"({self.left}, {self.bottom}, {self.right}, {self.top})")

    @property
    def width(self) -> int:
        return self.right - self.left

    @property
    def height(self) -> int:
        return self.top - self.bottom

    @property
    def box(self) -> tuple[int, int, int, int]:
        return (self.left, self.bottom, self.right, self.top)

    def moved(self, orientation: str, x: int, y: int) -> "Rect":
        (x0, y0), (x1, y1) = (transform_point(orientation, self.left, self.bottom),
                              transform_point(orientation, self.right, self.top))
        return Rect(self.layer, min(x0, x1) + x, min(y0, y1) + y,
                    max(x0, x1) + x, max(y0, y1) + y)


@dataclass(frozen=True)
class Label:
    text: str
    layer: Layer
    x: int
    y: int

    def __post_init__(self):
        for value in (self.x, self.y):
            if not isinstance(value, int) or isinstance(value, bool):
                raise TypeError(f"label {self.text} at {value!r} is not on the nanometre grid")

    def moved(self, orientation: str, x: int, y: int) -> "Label":
        px, py = transform_point(orientation, self.x, self.y)
        return Label(self.text, self.layer, px + x, py + y)


def transform_point(orientation: str, x: int, y: int) -> tuple[int, int]:
    if orientation == "R0":
        return (x, y)
    if orientation == "MX":
        return (x, -y)
    if orientation == "MY":
        return (-x, y)
    if orientation == "R180":
        return (-x, -y)
    raise ValueError(f"unknown orientation {orientation!r}")


# ---- cells -----------------------------------------------------------------

@dataclass
class Instance:
    cell: "Cell"
    x: int = 0
    y: int = 0
    orientation: str = "R0"

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise ValueError(f"unknown orientation {self.orientation!r}")


@dataclass
class Cell:
    name: str
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    boundary: tuple[int, int, int, int] | None = None

    def add(self, layer: Layer, left: int, bottom: int, right: int, top: int) -> Rect:
        rect = Rect(layer, left, bottom, right, top)
        self.rects.append(rect)
        return rect

    def label(self, text: str, layer: Layer, x: int, y: int) -> Label:
        label = Label(text, layer, x, y)
        self.labels.append(label)
        return label

    def place(self, cell: "Cell", x: int = 0, y: int = 0, orientation: str = "R0") -> Instance:
        instance = Instance(cell, x, y, orientation)
        self.instances.append(instance)
        return instance

    def flat(self) -> tuple[list[Rect], list[Label]]:
        rects = list(self.rects)
        labels = list(self.labels)
        for instance in self.instances:
            child_rects, child_labels = instance.cell.flat()
            rects += [r.moved(instance.orientation, instance.x, instance.y) for r in child_rects]
            labels += [t.moved(instance.orientation, instance.x, instance.y) for t in child_labels]
        return rects, labels

    def bbox(self) -> tuple[int, int, int, int]:
        rects, labels = self.flat()
        if not rects and not labels:
            raise ValueError(f"cell {self.name} is empty")
        xs = [r.left for r in rects] + [r.right for r in rects] + [t.x for t in labels]
        ys = [r.bottom for r in rects] + [r.top for r in rects] + [t.y for t in labels]
        return (min(xs), min(ys), max(xs), max(ys))

    def shapes_on(self, layer: Layer) -> list[Rect]:
        return [r for r in self.flat()[0] if r.layer == layer]

    def subcells(self) -> list["Cell"]:
        found: dict[str, Cell] = {}
        for instance in self.instances:
            for sub in instance.cell.subcells() + [instance.cell]:
                found.setdefault(sub.name, sub)
        return list(found.values())


# ---- regions ---------------------------------------------------------------

# A region is a list of boxes (left, bottom, right, top). Every Boolean returns
# disjoint boxes in one canonical form: horizontal spans of each band between
# consecutive edges, joined upwards while a span repeats, sorted bottom-up.

Box = tuple[int, int, int, int]


def spans(boxes: list[Box], bottom: int, top: int) -> list[tuple[int, int]]:
    """Merged x intervals that the boxes cover over the band [bottom, top]."""
    merged: list[list[int]] = []
    for left, right in sorted((b[0], b[2]) for b in boxes if b[1] <= bottom and top <= b[3]):
        if merged and left <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], right)
        else:
            merged.append([left, right])
    return [(left, right) for left, right in merged]


def covered(intervals: list[tuple[int, int]], left: int, right: int) -> bool:
    return any(a <= left and right <= b for a, b in intervals)


def boolean(first, second, keep) -> list[Box]:
    first, second = [tuple(b) for b in first], [tuple(b) for b in second]
    ys = sorted({y for b in first + second for y in (b[1], b[3])})
    result: list[Box] = []
    running: dict[tuple[int, int], int] = {}
    for bottom, top in zip(ys, ys[1:]):
        a, b = spans(first, bottom, top), spans(second, bottom, top)
        xs = sorted({x for span in a + b for x in span})
        band: list[tuple[int, int]] = []
        for left, right in zip(xs, xs[1:]):
            if keep(covered(a, left, right), covered(b, left, right)):
                if band and band[-1][1] == left:
                    band[-1] = (band[-1][0], right)
                else:
                    band.append((left, right))
        following = {span: running.pop(span, bottom) for span in band}
        result += [(left, start, right, bottom) for (left, right), start in running.items()]
        running = following
    if ys:
        result += [(left, start, right, ys[-1]) for (left, right), start in running.items()]
    return sorted(result, key=lambda b: (b[1], b[0], b[3], b[2]))


def union(*regions) -> list[Box]:
    return boolean([b for region in regions for b in region], [], lambda a, b: a)


def intersect(first, second) -> list[Box]:
    return boolean(first, second, lambda a, b: a and b)


def difference(first, second) -> list[Box]:
    return boolean(first, second, lambda a, b: a and not b)


def region_area(region) -> int:
    return sum((b[2] - b[0]) * (b[3] - b[1]) for b in union(region))
