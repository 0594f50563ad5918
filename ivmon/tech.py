# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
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
    "prBoundary": (235, 4),
}

DEVICES = ("nfet_01v8", "pfet_01v8_hvt")
MODEL_PREFIX = "sky130_fd_pr__"

# RULES
# Names follow the SKY130 periodic table. Lengths are in nm, areas in nm^2.
RULES = {
    "poly.width": 150,
    "poly.space": 210,
    "poly.endcap": 130,          # poly.8, poly past the end of a gate
    "poly.diff_overhang": 250,   # poly.7, diffusion past the side of a gate
    "poly.to_diff": 75,          # poly.4
    "diff.width": 150,
    "diff.space": 270,
    "licon.size": 170,
    "licon.space": 170,
    "licon.diff_enc": 40,        # licon.5a
    "licon.diff_enc_dir": 60,    # licon.5c, on one pair of opposite sides
    "licon.to_gate": 55,         # licon.11
    "licon.poly_enc": 50,        # licon.8
    "licon.poly_enc_dir": 80,    # licon.8a
    "licon.poly_to_diff": 190,   # licon.14
    "licon.poly_to_pdiff": 235,  # licon.9 with psdm.5a
    "licon.diff_to_npc": 90,     # licon.4
    "npc.enc": 100,
    "npc.width": 270,
    "npc.space": 270,
    "li.width": 170,
    "li.space": 170,
    "li.licon_enc_dir": 80,      # li.5
    "li.area": 56100,            # li.6, nm^2
    "mcon.size": 170,
    "mcon.space": 190,
    "m1.width": 140,
    "m1.space": 140,
    "m1.mcon_enc": 30,           # m1.4
    "m1.mcon_enc_dir": 60,       # m1.5
    "m1.area": 83000,            # m1.6, nm^2
    "sdm.enc": 125,
    "sdm.width": 380,
    "nwell.pdiff_enc": 180,
    "nwell.ndiff_space": 340,
    "hvtp.width": 380,
}


def um(value_nm):
    """Nanometres to micrometres, for writers that speak um."""
    return value_nm / 1000.0
