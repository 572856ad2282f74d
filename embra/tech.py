"""SKY130 rule values and Magic layer names used by Embra.

Every value is in nanometres. Rules are the kit's periphery rules, cited by the
rule names of the SkyWater SKY130 design rule manual, section "Periphery rules".
Contacts follow Magic's drawing convention: licon and mcon types are drawn at
cut size, via1 and via2 at cut size plus the lower metal's enclosure.
"""

KIT = "sky130A"
GRID = 5

# Magic drawn layers
NDIFF = "ndiff"
PDIFF = "pdiff"
NDIFF_CONTACT = "ndc"
PDIFF_CONTACT = "pdc"
PTAP = "psd"
NTAP = "nsd"
PTAP_CONTACT = "psc"
NTAP_CONTACT = "nsc"
POLY = "poly"
POLY_CONTACT = "pc"
LI = "li"
MCON = "mcon"
MET1 = "m1"
VIA1 = "via1"
MET2 = "m2"
VIA2 = "via2"
MET3 = "m3"
VIA3 = "via3"
MET4 = "m4"
NWELL = "nwell"

PORT_LAYERS = {MET1: "metal1", MET2: "metal2", MET3: "metal3", MET4: "metal4"}

# Devices: name in the kit, least width and length (device details, nfet_01v8 and pfet_01v8),
# and the longest length that the kit's ngspice models cover (their bins end at 20 um).
DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "min_w": 420, "min_l": 150, "max_l": 20000},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "min_w": 420, "min_l": 150, "max_l": 20000},
}

# diff/tap
DIFF_WIDTH = 150              # diff/tap.1
DIFF_SPACE = 270              # diff/tap.3
NDIFF_TO_NWELL = 340          # diff/tap.9
PTAP_TO_NWELL = 130           # diff/tap.11
NWELL_OVER_NTAP = 180         # diff/tap.10
NWELL_OVER_PDIFF = 180        # diff/tap.8

# nwell
NWELL_WIDTH = 840             # nwell.1
NWELL_SPACE = 1270            # nwell.2a

# poly
POLY_WIDTH = 150              # poly.1a
POLY_SPACE = 210              # poly.2
POLY_TO_DIFF = 75             # poly.4
DIFF_PAST_GATE = 250          # poly.7
POLY_PAST_GATE = 130          # poly.8

# licon
LICON = 170                   # licon.1
LICON_SPACE = 170             # licon.2
DIFF_OVER_LICON = 40          # licon.5a
DIFF_OVER_LICON_END = 60      # licon.5c
TAP_OVER_LICON_END = 120      # licon.7
POLY_OVER_LICON = 50          # licon.8
POLY_OVER_LICON_END = 80      # licon.8a
LICON_TO_GATE = 55            # licon.11
POLY_LICON_TO_DIFF = 190      # licon.14
POLY_LICON_TO_PDIFF = 235     # licon.9 + psdm.5a

# li
LI_WIDTH = 170                # li.1
LI_SPACE = 170                # li.3
LI_OVER_LICON_END = 80        # li.5
LI_AREA = 56100               # li.6, nm2 / 1000

# mcon and met1
MCON_WIDTH = 170                   # mcon.1
MCON_SPACE = 190              # mcon.2
MET1_OVER_MCON = 30           # met1.4
MET1_OVER_MCON_END = 60       # met1.5
MET1_WIDTH = 140              # met1.1
MET1_SPACE = 140              # met1.2

# via1 and met2, drawn as Magic's via1 (cut 150 plus 55 of met1 on each side)
VIA1_WIDTH = 260                   # via.1a + 2 * via.4a
MET_OVER_VIA1_END = 30        # via.5a - via.4a, met2.5 - met2.4
MET2_WIDTH = 140              # met2.1
MET2_SPACE = 140              # met2.2

# via2 and met3, drawn as Magic's via2 (cut 200 plus 40 of met2 on each side)
VIA2_WIDTH = 280                   # via2.1a + 2 * via2.4
MET2_OVER_VIA2_END = 45       # via2.4a - via2.4
MET3_OVER_VIA2 = 25           # met3.4
MET3_WIDTH = 300              # met3.1
MET3_SPACE = 300              # met3.2

# via3 and met4, drawn as Magic's via3 (cut 200 plus 60 of met3 on each side)
VIA3_WIDTH = 320                   # via3.1 + 2 * via3.4
MET3_OVER_VIA3_END = 30       # via3.5 - via3.4
MET4_OVER_VIA3 = 5            # met4.3 - via3.4
MET4_WIDTH = 300              # met4.1
MET4_SPACE = 300              # met4.2

# Latch-up: any diffusion within 15 um of a tap of the other type (LU.2, LU.3)
TAP_DISTANCE = 15000
