"""The primitive cells the project builds, by name."""

from wadrel.layout import guard_ring, mim, mirror, pair, rstring

CELLS = {
    "mirror_p100": (mirror.build, {
        "name": "mirror_p100", "device": "pfet_g5v0d10v5", "w": 5.0, "l": 0.5, "ratio": 100,
        "dummies": 2, "columns": 11, "sense_row": 4, "sense_column": 5, "diode": False, "trunk": 6.0,
    }),
    "mirror_p150": (mirror.build, {
        "name": "mirror_p150", "device": "pfet_g5v0d10v5", "w": 5.0, "l": 0.5, "ratio": 150,
        "dummies": 2, "columns": 12, "sense_row": 6, "sense_column": 6, "diode": False, "trunk": 8.0,
    }),
    "mirror_p191": (mirror.build, {
        "name": "mirror_p191", "device": "pfet_g5v0d10v5", "w": 5.0, "l": 0.5, "ratio": 191,
        "dummies": 2, "columns": 12, "sense_row": 8, "sense_column": 6, "diode": False, "trunk": 8.0,
    }),
    "mirror_n8": (mirror.build, {
        "name": "mirror_n8", "device": "nfet_g5v0d10v5", "w": 2.0, "l": 1.0, "ratio": 8,
        "dummies": 1, "columns": 3, "sense_row": 1, "sense_column": 1, "diode": True, "trunk": 1.0,
    }),
    "mirror_n8_least": (mirror.build, {
        "name": "mirror_n8_least", "device": "nfet_g5v0d10v5", "w": 1.465, "l": 0.5, "ratio": 8,
        "dummies": 1, "columns": 3, "sense_row": 1, "sense_column": 1, "diode": True, "trunk": 1.0,
    }),
    "mirror_p8_least": (mirror.build, {
        "name": "mirror_p8_least", "device": "pfet_g5v0d10v5", "w": 1.435, "l": 0.5, "ratio": 8,
        "dummies": 1, "columns": 3, "sense_row": 1, "sense_column": 1, "diode": True, "trunk": 1.0,
    }),
    "ring_n_vin": (lambda p, workdir=None: guard_ring.ring_cell(p), {
        "name": "ring_n_vin", "kind": "n", "net": "VIN", "width": 10.0, "height": 10.0,
    }),
    "ring_p_gnd": (lambda p, workdir=None: guard_ring.ring_cell(p), {
        "name": "ring_p_gnd", "kind": "p", "net": "GND", "width": 10.0, "height": 10.0,
    }),
    "pair_p320": (pair.build, {
        "name": "pair_p320", "device": "pfet_g5v0d10v5", "w": 10.0, "l": 1.0, "fingers": 32, "rows": 4,
        "pattern": "abba", "dummies": 2, "ring": True,
    }),
    "pair_n8": (pair.build, {
        "name": "pair_n8", "device": "nfet_g5v0d10v5", "w": 2.0, "l": 1.0, "fingers": 8, "rows": 2,
        "pattern": "interdigitated", "dummies": 1, "ring": True,
    }),
    "pair_n8_least": (pair.build, {
        "name": "pair_n8_least", "device": "nfet_g5v0d10v5", "w": 1.565, "l": 0.5, "fingers": 8, "rows": 2,
        "pattern": "interdigitated", "dummies": 1, "ring": True,
    }),
    "pair_p8_least": (pair.build, {
        "name": "pair_p8_least", "device": "pfet_g5v0d10v5", "w": 1.475, "l": 0.5, "fingers": 8, "rows": 2,
        "pattern": "interdigitated", "dummies": 1, "ring": True,
    }),
    "mim_10p": (mim.build, {
        "name": "mim_10p", "w": 14.0, "l": 14.0, "rows": 5, "columns": 5, "dummies": 1,
    }),
    "mim_5p": (mim.build, {
        "name": "mim_5p", "w": 7.0, "l": 7.0, "rows": 7, "columns": 7, "dummies": 1,
    }),
    "mim_1p": (mim.build, {
        "name": "mim_1p", "w": 11.0, "l": 11.0, "rows": 2, "columns": 2, "dummies": 1,
    }),
    "rlow_0p35": (rstring.build_trim, {
        "name": "rlow_0p35", "segment": "res_xhigh_po", "w": 0.35, "l": 0.51, "base": 30, "bit0": 1, "dummies": 1,
        "switch_w": 1.2, "switch_l": 0.5, "bit2_fingers": 1,
    }),
    "rlow_0p69": (rstring.build_trim, {
        "name": "rlow_0p69", "segment": "res_xhigh_po", "w": 0.69, "l": 1.0, "base": 24, "bit0": 1, "dummies": 1,
        "switch_w": 1.05, "switch_l": 1.0, "bit2_fingers": 2,
    }),
    "divider_11": (rstring.build_divider, {
        "name": "divider_11", "w": 1.41, "l": 26.27, "units": 11, "tap": 4, "dummies": 1,
    }),
    # R_low of the regulator, and the 750 um of its lift filter in ten units
    "rlow_triode": (rstring.build_trim, {
        "name": "rlow_triode", "segment": "triode", "base_w": 2.64, "base_l": 0.85, "w": 5.0, "l": 1.35,
        "fingers": [4, 2, 1], "switch_w": 5.0, "switch_l": 0.5, "switch_fingers": [27, 14, 7],
    }),
    "rfilter_750": (rstring.build_series, {
        "name": "rfilter_750", "w": 0.35, "l": 75.0, "units": 10, "dummies": 1,
    }),
    # Each side of the width from which the tracks of an uncapped mirror were wider than 3 um
    "mirror_n8_w6p72": (mirror.build, {
        "name": "mirror_n8_w6p72", "device": "nfet_g5v0d10v5", "w": 6.72, "l": 1.0, "ratio": 8,
        "dummies": 1, "columns": 3, "sense_row": 1, "sense_column": 1, "diode": True, "trunk": 1.0,
    }),
    "mirror_n8_w6p73": (mirror.build, {
        "name": "mirror_n8_w6p73", "device": "nfet_g5v0d10v5", "w": 6.73, "l": 1.0, "ratio": 8,
        "dummies": 1, "columns": 3, "sense_row": 1, "sense_column": 1, "diode": True, "trunk": 1.0,
    }),
    "mirror_p8_w6p7": (mirror.build, {
        "name": "mirror_p8_w6p7", "device": "pfet_g5v0d10v5", "w": 6.7, "l": 1.0, "ratio": 8,
        "dummies": 1, "columns": 3, "sense_row": 1, "sense_column": 1, "diode": False, "trunk": 1.0,
    }),
    # Just past the array width from which the ring alone leaves diffusion 15 um from a tap
    "mirror_p59_l0p705": (mirror.build, {
        "name": "mirror_p59_l0p705", "device": "pfet_g5v0d10v5", "w": 5.0, "l": 0.705, "ratio": 59,
        "dummies": 2, "columns": 12, "sense_row": 2, "sense_column": 6, "diode": False, "trunk": 2.0,
    }),
    "mirror_n59_l0p72": (mirror.build, {
        "name": "mirror_n59_l0p72", "device": "nfet_g5v0d10v5", "w": 5.0, "l": 0.72, "ratio": 59,
        "dummies": 2, "columns": 12, "sense_row": 2, "sense_column": 6, "diode": False, "trunk": 2.0,
    }),
    # The review's case: 12 columns of 5.75 um / 1.65 um, eight rows
    "mirror_p95_l1p65": (mirror.build, {
        "name": "mirror_p95_l1p65", "device": "pfet_g5v0d10v5", "w": 5.75, "l": 1.65, "ratio": 95,
        "dummies": 2, "columns": 12, "sense_row": 4, "sense_column": 6, "diode": False, "trunk": 2.0,
    }),
    # Each side of the width from which four NMOS pair rows of 22 fingers leave diffusion 15 um from the ring
    "pair_n64_w6p12": (pair.build, {
        "name": "pair_n64_w6p12", "device": "nfet_g5v0d10v5", "w": 6.12, "l": 1.88, "fingers": 64, "rows": 4,
        "pattern": "abba", "dummies": 3, "ring": True,
    }),
    "pair_n64_w6p125": (pair.build, {
        "name": "pair_n64_w6p125", "device": "nfet_g5v0d10v5", "w": 6.125, "l": 1.88, "fingers": 64, "rows": 4,
        "pattern": "abba", "dummies": 3, "ring": True,
    }),
    # A switch whose device Magic saves in 10 nm units; refused while the probe read them as 5 nm
    "rlow_0p35_sw1p01": (rstring.build_trim, {
        "name": "rlow_0p35_sw1p01", "segment": "res_xhigh_po", "w": 0.35, "l": 0.515, "base": 7, "bit0": 2,
        "dummies": 2, "switch_w": 1.01, "switch_l": 0.5, "bit2_fingers": 3,
    }),
    # The review's triode string whose segments of one finger Magic saves in 10 nm units
    "rlow_triode_w5p29": (rstring.build_trim, {
        "name": "rlow_triode_w5p29", "segment": "triode", "base_w": 7.36, "base_l": 1.25, "w": 5.29, "l": 0.56,
        "fingers": [2, 1, 1], "switch_w": 1.0, "switch_l": 1.2, "switch_fingers": [2, 8, 13],
    }),
    # end of cells
}
