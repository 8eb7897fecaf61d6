# ---------------------------------------------------------------------------
# cascode.py: cascoded current mirror, mirror strip under cascode strip
# ---------------------------------------------------------------------------
from .mirror import shorted
from .strip import Segment


def segments(w, l, devices, gate="cascode"):
    """One diffusion per cascode device, given as (drain, source): [s, s, d, d]
    with a dummy shorted to each column net. Returns the segments and the gate
    nets of their shorted dummies."""
    out, nets = [], {}
    for drain, source in devices:
        nets.update({shorted(drain): drain, shorted(source): source})
        out.append(Segment(w, l, [shorted(source), gate, shorted(drain)], [source, source, drain, drain]))
    return out, nets
