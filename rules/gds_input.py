# Inputs of the layout checks: a generated GDS, its layers and lengths in nm

import argparse
import os
from fractions import Fraction

import klayout.db as db


class CannotCheck(Exception):
    pass


def read_top(path):
    """Return the layout and its single top cell, or raise CannotCheck saying why not."""
    if not os.path.exists(path):
        raise CannotCheck("no such file")
    if not os.path.isfile(path):
        raise CannotCheck("not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].replace(" in Layout.read", "")
        raise CannotCheck(f"cannot read the GDS ({reason})") from None
    tops = layout.top_cells()
    if not tops:
        raise CannotCheck("the GDS holds no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CannotCheck(f"the GDS holds {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]



def load_layers(layout, top, drawn_layers, label_layers):
    """Flatten the top cell and load its drawn and label layers into a LayoutToNetlist."""
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: extractor.make_layer(layout.layer(*number), name)
             for name, number in drawn_layers.items()}
    labels = {name: extractor.make_text_layer(layout.layer(*number), name + "_label")
              for name, number in label_layers.items()}
    return extractor, drawn, labels

def connect_stack(extractor, layers, stack):
    """Connect each layer of a via stack to itself and to the layer above it."""
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers[stack[-1]])


def connect_labels(extractor, drawn, labels):
    """Attach each label layer to the drawn layer it names."""
    for name, label in labels.items():
        extractor.connect(drawn[name], label)


def gate_axis(gate, diffusion):
    """Return the row direction of a gate, "x" or "y": the axis along which diffusion meets it.

    A gate that diffusion meets along both axes or along neither has no direction (None).
    """
    box = gate.bbox()
    beside = db.Region()
    beside.insert(db.Box(box.left - 1, box.bottom, box.left, box.top))
    beside.insert(db.Box(box.right, box.bottom, box.right + 1, box.top))
    across = db.Region()
    across.insert(db.Box(box.left, box.bottom - 1, box.right, box.bottom))
    across.insert(db.Box(box.left, box.top, box.right, box.top + 1))
    along_x = not (diffusion & beside).is_empty()
    along_y = not (diffusion & across).is_empty()
    if along_x != along_y:
        return "x" if along_x else "y"
    return None


def nanometres(text):
    """Parse a non-negative length in nm for argparse."""
    try:
        value = Fraction(text)
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError(f"'{text}' is not a length in nm") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is negative")
    return value


def placements(layout, cell, wanted, trans=None):
    """Yield (cell, transformation) for every placement at or below cell that wanted accepts.

    The transformation maps the placed cell into the coordinates in which cell sits at trans.
    The search does not look inside a placement it has accepted.
    """
    accepted = {each.cell_index() for each in layout.each_cell() if wanted(each)}
    reaching = {each.cell_index() for each in layout.each_cell()
                if each.cell_index() in accepted or accepted.intersection(each.called_cells())}

    def walk(here, here_trans):
        if here.cell_index() in accepted:
            yield here, here_trans
            return
        for instance in here.each_inst():
            if instance.cell_index not in reaching:
                continue
            child = layout.cell(instance.cell_index)
            for element in instance.cell_inst.each_cplx_trans():
                yield from walk(child, here_trans * element)

    yield from walk(cell, trans if trans is not None else db.ICplxTrans())


# SG13G2 drawing layers (layer, datatype); labels sit on datatype 25 of their metal
LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "mim": (36, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "extblock": (111, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "polyres": (128, 0),
    "vmim": (129, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
}


def drawn_layers(*names):
    return {name: LAYERS[name] for name in names}


def label_layers(*names):
    return {name: (LAYERS[name][0], 25) for name in names}
