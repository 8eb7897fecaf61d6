# ---------------------------------------------------------------------------
# layers.py: SKY130 GDS layer map
# ---------------------------------------------------------------------------

# name: {purpose: (layer, datatype)}
LAYERS = {
    "nwell":      {"drawing": (64, 20), "pin": (64, 16), "label": (64, 5)},
    "diff":       {"drawing": (65, 20)},
    "tap":        {"drawing": (65, 44)},
    "poly":       {"drawing": (66, 20)},
    "licon":      {"drawing": (66, 44)},
    "li1":        {"drawing": (67, 20), "pin": (67, 16), "label": (67, 5)},
    "mcon":       {"drawing": (67, 44)},
    "met1":       {"drawing": (68, 20), "pin": (68, 16), "label": (68, 5)},
    "via1":       {"drawing": (68, 44)},
    "met2":       {"drawing": (69, 20), "pin": (69, 16), "label": (69, 5)},
    "via2":       {"drawing": (69, 44)},
    "met3":       {"drawing": (70, 20), "pin": (70, 16), "label": (70, 5)},
    "via3":       {"drawing": (70, 44)},
    "met4":       {"drawing": (71, 20), "pin": (71, 16), "label": (71, 5)},
    "capm":       {"drawing": (89, 44)},
    "nsdm":       {"drawing": (93, 44)},
    "psdm":       {"drawing": (94, 20)},
    "npc":        {"drawing": (95, 20)},
    "prBoundary": {"drawing": (235, 4)},
}

# metal layers in stack order, for pins and labels
METALS = ["li1", "met1", "met2", "met3", "met4"]
