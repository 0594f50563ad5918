# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "areaid.sc": (81, 4),
}

DEVICES = ("nfet_01v8", "pfet_01v8_hvt")

# RULES
# Names follow the SKY130 periodic table, lengths in nm.
RULES = {
    "poly.width": 150,
    "poly.endcap": 130,          # poly.8, poly past the end of a gate
    "poly.to_diff": 75,          # poly.4
    "licon.size": 170,
    "licon.diff_enc": 40,        # licon.5a
    "licon.diff_enc_dir": 60,    # licon.5c, on one pair of opposite sides
    "licon.poly_enc": 50,        # licon.8
    "licon.poly_enc_dir": 80,    # licon.8a
    "li.width": 170,
    "li.space": 170,
    "li.licon_enc_dir": 80,      # li.5
    "mcon.size": 170,
    "mcon.space": 190,
    "m1.width": 140,
    "m1.space": 140,
    "m1.mcon_enc": 30,           # m1.4
    "m1.mcon_enc_dir": 60,       # m1.5
}
