from dataclasses import dataclass, field
from math import hypot


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str
    box: tuple


@dataclass
class Cell:
    name: str
    width: int
    shapes: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)
    # How the build came to this drawing, in the words of its log line
    origin: str = field(default="", compare=False)

    def add(self, layer, net, box):
        self.shapes.append(Shape(layer, net, tuple(int(v) for v in box)))

    def boxes(self, layer, net=None, other=False):
        for shape in self.shapes:
            if shape.layer != layer:
                continue
            if net is None or (shape.net == net) != other:
                yield shape.box


def distance(first, second):
    """Euclidean gap between two boxes; zero where they touch or overlap."""
    across = max(first[0] - second[2], second[0] - first[2], 0)
    along = max(first[1] - second[3], second[1] - first[3], 0)
    return hypot(across, along)


def hull(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def centred(x, y, wide, tall):
    return (x - wide // 2, y - tall // 2, x + wide - wide // 2, y + tall - tall // 2)
