# stand-in
from .row import DUMMY
from .strip import Segment, Strip

def strip(tech, name, fingers, w, l, gate="g", rail="vss", kind="n"):
    gates = [DUMMY] + ["g"] * fingers + [DUMMY]
    return Strip(tech, name, kind, [Segment(w, l, gates, [rail] * (fingers + 3))], {"g": gate}, [gate], rail)
