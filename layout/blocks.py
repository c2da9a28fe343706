"""Drawn blocks placed whole by a level above: their cells read from GDS, their port labels and
the exit of a port from its labelled metal to the block's side."""
import gdstk

from netlist import LayoutError

# GDS layer number of each metal, and the spacing kept to other nets on it (um)
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
SPACE = {8: 0.18, 10: 0.21, 30: 0.21, 50: 0.21, 67: 0.21, 126: 1.64, 134: 2.0}
EXIT_WIDTH = 0.30
OVERHANG = 1.0          # how far an exit reaches past the block's side


class Block:
    """One block's top cell, read from its GDS into library, with its port labels."""

    def __init__(self, library, path, name):
        try:
            source = gdstk.read_gds(str(path))
        except (OSError, RuntimeError) as error:
            raise LayoutError(f"cannot read {path}: {error}") from None
        by_name = {cell.name: cell for cell in source.cells}
        if name not in by_name:
            raise LayoutError(f"{path} has no cell {name}")
        self.name, self.path, self.cell = name, path, by_name[name]

        # Every cell below the block's top takes the block's name as a prefix, so that the kit
        # cells of two blocks, or of a block and the level above, never share a name.
        taken = {cell.name for cell in library.cells}
        for cell in self.cell.dependencies(True):
            cell.name = f"{name}_{cell.name}"
        clashes = sorted(taken & {cell.name for cell in [self.cell, *self.cell.dependencies(True)]})
        if clashes:
            raise LayoutError(f"{path}: cells {', '.join(clashes)} are in the library already")
        library.add(self.cell, *self.cell.dependencies(True))

        self.labels = {}
        for text in self.cell.labels:
            if text.layer in METALS:
                self.labels.setdefault(text.text, []).append((text.origin[0], text.origin[1], text.layer))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = (x0, y0, x1, y1)
        self.merged = {}

    def port(self, name):
        """(x, y, metal) of a port's first label."""
        if name not in self.labels:
            raise LayoutError(f"{self.path}: port {name} of {self.name} is not labelled on metal in its top cell")
        return self.labels[name][0]

    def metal(self, layer):
        """The block's shapes on one metal, merged and flattened."""
        if layer not in self.merged:
            shapes = self.cell.get_polygons(layer=layer, datatype=0)
            self.merged[layer] = gdstk.boolean(shapes, [], "or") if shapes else []
        return self.merged[layer]

    def exit(self, name, side, widest=EXIT_WIDTH):
        """A straight piece of the port's own metal from one of its labels to past the left or
        right side of the block: (metal, x0, y0, x1, y1) in the block's frame.

        The label nearest that side is tried first. The piece is as wide as the strap under the
        label, up to widest, so that a supply leaves through its block's wide strap. A piece fails where it, with the metal's
        spacing around it, would reach any other shape on that metal, so an exit never shorts
        or crowds another net of the block.
        """
        self.port(name)
        end = self.box[0] - OVERHANG if side == "left" else self.box[2] + OVERHANG
        for x, y, layer in sorted(self.labels[name], key=lambda found: abs(found[0] - end)):
            own = [polygon for polygon in self.metal(layer) if polygon.contain((x, y))]
            if not own:
                raise LayoutError(f"{self.name}: the label of {name} at ({x:g}, {y:g}) is on no {METALS[layer]} shape")
            low, high = y - EXIT_WIDTH / 2, y + EXIT_WIDTH / 2
            if widest > EXIT_WIDTH:
                # as wide as the labelled strap under the label, up to widest
                band = gdstk.rectangle((x - 0.01, y - widest / 2), (x + 0.01, y + widest / 2))
                for piece in gdstk.boolean(own, band, "and"):
                    (_, bottom), (_, top) = piece.bounding_box()
                    if bottom <= y <= top:
                        low, high = min(low, bottom), max(high, top)
            piece = (min(x, end), low, max(x, end), high)
            space = SPACE[layer]
            corridor = gdstk.rectangle((piece[0] - space, piece[1] - space), (piece[2] + space, piece[3] + space))
            others = [polygon for polygon in self.metal(layer) if not any(polygon is mine for mine in own)]
            if not gdstk.boolean(corridor, others, "and"):
                return (layer, *piece)
        raise LayoutError(f"{self.name}: no clear exit for {name} to the {side} from its labels at "
                          + ", ".join(f"({x:g}, {y:g})" for x, y, _ in self.labels[name]))
