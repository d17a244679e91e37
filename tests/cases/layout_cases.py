import klayout.db as db

# GDS numbers typed from the kit's layer table, so that the rule script's own reading of
# the table is checked as well
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def write(self, path):
        self.layout.write(str(path))
        return path


def n_active(drawing, x, y):
    drawing.box("Activ", x, y, x + 1, y + 1)


def tie(drawing, x, y):
    drawing.box("Activ", x, y, x + 1, y + 1)
    drawing.box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)


def tie_at(path, reach):
    """A substrate tie whose right edge is at x = 0, and a 1 um N+ square whose far edge is at x = reach."""
    drawing = Drawing()
    tie(drawing, -1, 0)
    n_active(drawing, reach - 1, 0)
    return drawing.write(path)


def two_reaches(path, first, second):
    """Two tie and N+ pairs, 100 um apart, drawn in the given order."""
    drawing = Drawing()
    for row, reach in enumerate((first, second)):
        tie(drawing, -1, 100 * row)
        n_active(drawing, reach - 1, 100 * row)
    return drawing.write(path)


def n_active_in_well(path, reach):
    """The tie_at case with an NWell over the N+ square, which takes it out of LU.b."""
    drawing = Drawing()
    tie(drawing, -1, 0)
    n_active(drawing, reach - 1, 0)
    drawing.box("NWell", reach - 3, -2, reach + 2, 3)
    return drawing.write(path)


def pair(path, layer, width, space, run, other_width=None):
    """Two parallel lines along y, the first one width wide, over a run of run."""
    drawing = Drawing()
    drawing.box(layer, 0, 0, width, run)
    drawing.box(layer, width + space, 0, width + space + (other_width or width), run)
    return drawing.write(path)


def two_pairs(path, layer, width, first, second, run):
    """Two pairs of lines, 50 um apart along x, with the spaces drawn in the given order."""
    drawing = Drawing()
    for column, space in enumerate((first, second)):
        x = 50 * column
        drawing.box(layer, x, 0, x + width, run)
        drawing.box(layer, x + width + space, 0, x + 2 * width + space, run)
    return drawing.write(path)
