# stand-in
from .mirror import shorted
from .strip import Segment, Strip

def strip(tech, name, fingers, w, l, nets, rail="vss"):
    drains = {"A": "d1", "B": "d2", "C": "d3", "D": "d4"}
    half = []
    for h in "ABCD":
        half += [h] * (fingers[h] // 4)
    units = half + half[::-1]
    s = nets["s"]
    gates, columns = [shorted(s)], [s, s]
    for u in units:
        gates += [u, u]
        columns += [nets[drains[u]], s]
    gates.append(shorted(s)); columns.append(s)
    gn = {"A": nets["g1"], "B": nets["g2"], "C": nets["g1"], "D": nets["g2"], shorted(s): s}
    return Strip(tech, name, "n", [Segment(w, l, gates, columns)], gn,
                 [nets["d1"], nets["d2"], nets["d3"], nets["d4"], s], rail, below=[nets["g1"], nets["g2"]], sources=[s])
