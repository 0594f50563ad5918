# Lengths in nm. The lower half is given; the upper half is its mirror about the VPWR rail.

SITE = "ivmon_dbl"
SITE_WIDTH = 460
HEIGHT = 5440
ROW = 2720
MAX_SITES = 29

RAIL_WIDTH = 480
VGND_RAILS = (0, HEIGHT)
VPWR_RAIL = ROW

NWELL_Y = (1305, 4135)
WELL_OVERHANG = 190          # n-well past both side edges, as the kit's cells

# ROUTING TRACKS
# The platform's grid, in block coordinates, so the phase inside a cell depends on its site.
MET1_PITCH = 340
MET1_OFFSET = 170
LI1_X_PITCH = 460
LI1_X_OFFSET = 230
X_PHASES = 17                # 0.46 mod 0.34 repeats after 17 sites

# STRIPS (lower half)
NDIFF_EDGE = 235             # n-diffusion starts here, poly end-caps keep 105 from the cell edge
# p fingers hang from PDIFF_TOP, so that the channel below them is left to li1, unless that
# would take them below PDIFF_FLOOR (180 inside the n-well); then they stand on the floor.
# The narrow fingers' poly end-caps keep 210 apart across the VPWR rail.
PDIFF_FLOOR = 1485
PDIFF_TOP = 2485

# COLUMNS
GATE_PITCH = 480             # contacted gate pitch; 480 lets poly pads sit side by side
PASSAGE = 240                # widening of a contact column, so that li1 clears the poly contacts beside it
FIRST_GATE = 500             # first gate column, from the left cell edge
EDGE_KEEP = 135              # diffusion keeps this far from a side edge (half of diff.space)

# CONTACT ROWS (lower half, centres)
NCONTACT_Y = 425
PCONTACT_ROWS = 2            # p contact rows, counted down from the top of the finger
POLY_CONTACT_Y = 935

# IMPLANTS (lower half)
NSDM_Y = (-190, 1015)
PSDM_BOTTOM = 1355
HVTP_BOTTOM = 1250
# NPC reaches up to the kit cells' band (0.975 to 1.345). It stops a full npc.2 space
# short of each side edge, because a kit cell takes its own npc to its edge in other
# shapes (conb_1 narrows above 0.72) and a union at the junction could leave a notch.
NPC_Y = (750, 1345)
NPC_EDGE_KEEP = 270

# ROUTER GRID
GRID_X = 120
GRID_Y = 85

def width_of(sites):
    return sites * SITE_WIDTH
