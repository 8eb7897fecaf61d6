# ---------------------------------------------------------------------------
# gds.py: write laygo2 designs to GDS with klayout.db
# ---------------------------------------------------------------------------
import numpy as np

import klayout.db as kdb
import laygo2.object as lo
import laygo2.util.transform as tf


def _shapes(obj, offset, transform, out):
    """Flatten one laygo2 object into (layer, purpose, box, text) tuples."""
    mt = tf.Mt(transform).T
    if isinstance(obj, lo.VirtualInstance):
        if obj.shape is not None:
            raise NotImplementedError("arrayed virtual instances are not written")
        inner = tf.combine(obj.transform, transform)
        origin = offset + np.dot(obj.xy, mt)
        for element in obj.native_elements.values():
            _shapes(element, origin, inner, out)
    elif isinstance(obj, lo.Pin):
        xy = offset + np.dot(np.asarray(obj.xy), mt)
        out.append((obj.layer[0], "pin", xy, obj.netname))
    elif isinstance(obj, lo.Text):
        xy = offset + np.dot(np.asarray(obj.xy), mt)
        out.append((obj.layer[0], "label", np.array([xy, xy]), obj.text))
    elif isinstance(obj, lo.Rect):
        xy = np.sort(np.asarray(obj.xy), axis=0)
        xy = xy + np.array([[-obj.hextension, -obj.vextension], [obj.hextension, obj.vextension]])
        out.append((obj.layer[0], obj.layer[1], offset + np.dot(xy, mt), None))
    elif isinstance(obj, lo.Instance):
        raise NotImplementedError(f"native instance {obj.cellname} is not written")


def flatten(design):
    """Every shape of a laygo2 design as (layer, purpose, box, text), box ((x0, y0), (x1, y1)) in nm."""
    items = []
    for _, obj in design.items():
        _shapes(obj, np.array([0, 0]), "R0", items)
    out = []
    for layer, purpose, xy, text in items:
        (x0, y0), (x1, y1) = np.min(xy, axis=0), np.max(xy, axis=0)
        out.append((layer, purpose, ((int(x0), int(y0)), (int(x1), int(y1))), text))
    return out


def write(tech, designs, path):
    """Write laygo2 designs as flat top cells of one GDS file (1 nm database unit).
    laygo2's own exporter needs gdspy and puts labels on layer 0, so the cells are
    written here, and each design-level pin becomes a pin shape and a label on its
    metal's pin purpose. A text becomes a label alone on its metal's label
    purpose, which names a net without making it a port."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for design in designs:
        cell = layout.create_cell(design.name)
        for layer, purpose, ((x0, y0), (x1, y1)), text in flatten(design):
            lnum, dtype = tech.layer(layer, "drawing" if purpose == "drawing" else purpose)
            index = layout.layer(lnum, dtype)
            box = kdb.Box(x0, y0, x1, y1)
            if purpose != "label":
                cell.shapes(index).insert(box)
            if text is not None:
                cell.shapes(index).insert(kdb.Text(text, kdb.Trans(box.center())))
        # merge each layer so that overlapping pads become one polygon
        for index in layout.layer_indexes():
            region = kdb.Region(cell.shapes(index))
            texts  = [s.text for s in cell.shapes(index).each() if s.is_text()]
            cell.shapes(index).clear()
            cell.shapes(index).insert(region.merged())
            for t in texts:
                cell.shapes(index).insert(t)
    layout.write(str(path))
    return path
