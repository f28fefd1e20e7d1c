"""Kit layers by name"""

# (layer, datatype) of the kit's GDS, named as in the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.obs": (8, 4),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.obs": (10, 4),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def layer(layout, name):
    """Index of the kit layer NAME in a klayout.db.Layout, created if absent."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)
