# ---------------------------------------------------------------------------
# layers.py  SKY130 GDS layer numbers
# ---------------------------------------------------------------------------

# name           (layer, datatype)
LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "lvtn":       (125, 44),
    "li":         (67, 20),
    "li_label":   (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "via1":       (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_label": (70, 5),
    "boundary":   (235, 4),
}

# Label layer of each routing layer
LABEL_OF = {
    "li":   "li_label",
    "met1": "met1_label",
    "met2": "met2_label",
    "met3": "met3_label",
}
