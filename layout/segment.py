#!/usr/bin/env python3
"""The drawn segment: one 7 um pixel placed 32 times up the column, and a metal option per pixel."""

import argparse
from pathlib import Path

import gdstk

# device sizes (um), as in the pixel's schematic
TX_W, TX_L = 1.0, 0.5
RST_W, RST_L = 0.42, 0.9
SF_W, SF_L = 2.0, 0.5
SEL_W, SEL_L = 2.4, 0.5
SW_W, SW_L = 2.4, 0.5

PITCH = 7.0
PIXELS = 32

# FD diffusion, TX drain and reset source together
# FD is drawn 1 um long (about 1.1 um2) against the schematic's 2.4 um2, because its li and poly to
# the follower add about 0.6 fF, the junction of the missing 1.3 um2. 1 um is the most the chain takes.
FD_LENGTH = 1.0
NECK = 0.1  # keeps the reset gate's poly 0.075 from the wide FD

# source and drain lengths along the channel
END = 0.29  # one contact column, 0.06 to the edge and 0.055 to the gate
SHARED_VDD = 0.4  # LVTN 0.18 beyond the reset gate stays 0.22 from the follower
SHARED_SFS = 0.33  # 0.25 of diffusion beyond SEL where SFS widens to SEL's width
STEP = 0.075  # diffusion widens this far from a gate's poly
HV_SPACE = 0.3
GATE_CONTACT = 0.275  # poly contact centre beyond the diffusion, 0.19 plus half a licon

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "hvntm": (125, 20), "lvtn": (125, 44), "note": (83, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
OPAQUE = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]

# bottom of every diffusion, and the tap
Y0 = 3.9
Y_TAP = 2.5

# row lines on met3, centred on their gate contacts
ROW = {"SWG": Y0 - GATE_CONTACT, "RST": 4.75, "TX": 5.45, "SEL": Y0 + SEL_W + GATE_CONTACT}
ROW_WIDTH = 0.34

# met1 tracks over the switch, one per net
TRACK = {"SWB": 4.15, "SWA": 4.7, "LBUS": 5.25, "VDD": 5.8}
TRACK_WIDTH = 0.32

# met2 columns, widths set by via1 and by via2 on VSS
# GBUS, 0.3 wide as the bus estimate takes it, keeps to the edge, 0.45 from VDD, for less bus capacitance.
COLUMN_X = {"LBUS": 4.925, "VSS": 5.455, "VDD": 6.005, "GBUS": 6.73}
COLUMN_WIDTH = {"LBUS": 0.26, "VSS": 0.28, "VDD": 0.26, "GBUS": 0.3}

# LBUS ends this far above each pixel's foot, met2's spacing; every pixel's option but pixel 0's
# bridges the gap to the pixel below, so a segment's local bus ends at its own boundary
LBUS_GAP = 0.14

# photodiode area, free of devices and wires
PHOTODIODE = (0.0, 0.0, 4.6, 3.3)

# the tile's three columns, left to right
COLUMNS = ("LEFT", "MIDDLE", "RIGHT")

# segments in the stack, one above the other
STACKED = 2


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def contacts(cell, x, y0, y1):
    """A column of licons on diffusion with its li strip; returns the strip's ends."""
    count = int((y1 - y0 - 0.12 - 0.17) / 0.34) + 1
    first = snap((y0 + y1) / 2 - (count * 0.34 - 0.17) / 2)
    for index in range(count):
        box(cell, "licon", x - 0.085, first + index * 0.34, x + 0.085, first + index * 0.34 + 0.17)
    top = first + count * 0.34 - 0.17
    box(cell, "li", x - 0.085, first - 0.08, x + 0.085, top + 0.08)
    return first - 0.08, top + 0.08


def mcon(cell, x, y, left=0.06, right=0.06):
    square(cell, "mcon", x, y, 0.085)
    box(cell, "met1", x - 0.085 - left, y - TRACK_WIDTH / 2, x + 0.085 + right, y + TRACK_WIDTH / 2)


def poly_contact(cell, x, y):
    square(cell, "licon", x, y, 0.085)
    square(cell, "npc", x, y, 0.185)
    box(cell, "li", x - 0.165, y - 0.105, x + 0.165, y + 0.105)


def up_to_row(cell, x, y):
    """via1 and via2 from a met1 track to the met3 row above it."""
    square(cell, "via1", x, y, 0.075)
    box(cell, "met1", x - 0.16, y - TRACK_WIDTH / 2, x + 0.16, y + TRACK_WIDTH / 2)
    box(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    square(cell, "via2", x, y, 0.1)


def draw_pixel():
    assert RST_W <= TX_W and SF_W <= SEL_W and SW_W <= SEL_W, "the chain widens from the reset to SEL"
    pixel = gdstk.Cell("pixel")

    # chain PD | TX | FD | RST | VDD | SF | SFS | SEL | LBUS, laid out leftwards from LBUS under its column
    x_end = COLUMN_X["LBUS"] + END / 2
    x_lbus = x_end - END
    x_sel = x_lbus - SEL_L
    x_sfs = x_sel - SHARED_SFS
    x_sf = x_sfs - SF_L
    x_vdd = x_sf - SHARED_VDD
    x_rst = x_vdd - RST_L
    x_fd = x_rst - NECK - FD_LENGTH
    x_tx = x_fd - TX_L
    x_start = x_tx - END
    assert x_start >= 0.15, "the chain no longer fits the pixel"

    # second switch: SWA | SW | SWB
    x_swa = x_end + HV_SPACE
    x_sw = x_swa + END
    x_swb = x_sw + SW_L
    x_sw_end = x_swb + END

    # diffusion
    box(pixel, "diff", x_start, Y0, x_fd + FD_LENGTH, Y0 + TX_W)
    box(pixel, "diff", x_fd + FD_LENGTH, Y0, x_vdd + STEP, Y0 + RST_W)
    box(pixel, "diff", x_vdd + STEP, Y0, x_sfs, Y0 + SF_W)
    box(pixel, "diff", x_sfs, Y0, x_end, Y0 + SF_W)
    box(pixel, "diff", x_sfs + STEP, Y0, x_end, Y0 + SEL_W)
    box(pixel, "diff", x_swa, Y0, x_sw_end, Y0 + SW_W)

    # gates, each poly running on to its contact
    box(pixel, "poly", x_tx, Y0 - 0.13, x_tx + TX_L, ROW["TX"] + 0.135)
    box(pixel, "poly", x_rst, Y0 - 0.13, x_vdd, ROW["RST"] + 0.135)
    box(pixel, "poly", x_sf, ROW["SWG"] - 0.135, x_sfs, Y0 + SF_W + 0.13)
    box(pixel, "poly", x_sel, Y0 - 0.13, x_lbus, ROW["SEL"] + 0.135)
    box(pixel, "poly", x_sw, ROW["SWG"] - 0.135, x_swb, Y0 + SW_W + 0.13)

    # implants: thick oxide over the whole pixel, native reset under LVTN
    # nsdm and hvntm run across the whole pitch and merge with the next column's. The chain starts
    # 0.26 from the left edge, too close for their enclosures to keep half of the 0.38 and 0.7 spacing.
    box(pixel, "hvi", 0, 0, PITCH, PITCH)
    box(pixel, "nsdm", 0, Y0 - 0.125, PITCH, Y0 + SEL_W + 0.125)
    box(pixel, "hvntm", 0, Y0 - 0.185, PITCH, Y0 + SEL_W + 0.185)
    box(pixel, "lvtn", x_rst - 0.18, Y0 - 0.18, x_vdd + 0.18, Y0 + RST_W + 0.18)

    # source and drain contacts
    x_pd, y_mid = x_start + END / 2, Y0 + TX_W / 2
    x_fd_contact = snap(x_fd + FD_LENGTH / 2)
    x_vdd_contact = snap((x_vdd + STEP + x_sf) / 2)
    columns = {name: snap(x + END / 2) for name, x in (("LBUS", x_lbus), ("SWA", x_swa), ("SWB", x_swb))}
    contacts(pixel, x_pd, Y0, Y0 + TX_W)
    bottom, top = contacts(pixel, x_vdd_contact, Y0, Y0 + SF_W)
    box(pixel, "li", x_vdd_contact - 0.085, bottom, x_vdd_contact + 0.085, max(top, TRACK["VDD"] + 0.085))
    for name in columns:
        contacts(pixel, columns[name], Y0, Y0 + SEL_W)

    # FD on li, the short way under the chain, to the follower's gate contact
    square(pixel, "licon", x_fd_contact, y_mid, 0.085)
    y_sf_gate = ROW["SWG"]
    x_sf_gate = x_sf + SF_L / 2
    poly_contact(pixel, x_sf_gate, y_sf_gate)
    box(pixel, "li", x_fd_contact - 0.085, y_sf_gate - 0.085, x_fd_contact + 0.085, y_mid + 0.165)
    box(pixel, "li", x_fd_contact - 0.085, y_sf_gate - 0.085, x_sf_gate, y_sf_gate + 0.085)

    # PD port pad
    square(pixel, "mcon", x_pd, y_mid, 0.085)
    box(pixel, "met1", x_pd - 0.115, y_mid - 0.2, x_pd + 0.115, y_mid + 0.2)

    # column lines on met2; GBUS, VDD and VSS run through, LBUS stops LBUS_GAP above the pixel's foot
    edges = sorted((x - COLUMN_WIDTH[name] / 2, x + COLUMN_WIDTH[name] / 2, name) for name, x in COLUMN_X.items())
    assert all(right + 0.14 <= left for (_, right, _), (left, _, _) in zip(edges, edges[1:])), "met2 columns overlap"
    for left, right, name in edges:
        box(pixel, "met2", left, LBUS_GAP if name == "LBUS" else 0, right, PITCH)

    # row lines on met3 and the gate stacks under them
    for y in ROW.values():
        box(pixel, "met3", 0, y - ROW_WIDTH / 2, PITCH, y + ROW_WIDTH / 2)
    for x, y in ((x_tx + TX_L / 2, ROW["TX"]), (x_rst + RST_L / 2, ROW["RST"])):
        poly_contact(pixel, x, y)
        mcon(pixel, x, y, 0.06, 0.06)
        up_to_row(pixel, x, y)

    # SEL and SW gates sit under or beside the columns, so their stacks move left of LBUS on met1
    x_stack = COLUMN_X["LBUS"] - COLUMN_WIDTH["LBUS"] / 2 - 0.3
    x_sel_gate = x_sel + SEL_L / 2
    poly_contact(pixel, x_sel_gate, ROW["SEL"])
    mcon(pixel, x_sel_gate, ROW["SEL"])
    up_to_row(pixel, x_stack, ROW["SEL"])
    x_sw_gate = x_sw + SW_L / 2
    poly_contact(pixel, x_sw_gate, ROW["SWG"])
    mcon(pixel, x_sw_gate, ROW["SWG"], left=x_sw_gate - x_stack - 0.085)
    up_to_row(pixel, x_stack, ROW["SWG"])

    # met1 tracks from the diffusions to the columns
    mcon(pixel, x_vdd_contact, TRACK["VDD"], right=COLUMN_X["VDD"] - x_vdd_contact + 0.075)
    square(pixel, "via1", COLUMN_X["VDD"], TRACK["VDD"], 0.075)
    mcon(pixel, columns["LBUS"], TRACK["LBUS"], 0.085, 0.085)
    square(pixel, "via1", columns["LBUS"], TRACK["LBUS"], 0.075)
    # the switch's tracks reach VSS here; pixel 0's option carries them on to LBUS and GBUS
    mcon(pixel, columns["SWA"], TRACK["SWA"], left=columns["SWA"] - COLUMN_X["VSS"] + 0.075)
    mcon(pixel, columns["SWB"], TRACK["SWB"], left=columns["SWB"] - COLUMN_X["VSS"] + 0.075, right=0.08)

    # substrate tap under VSS
    x_tap = COLUMN_X["VSS"]
    square(pixel, "tap", x_tap, Y_TAP, 0.25)
    square(pixel, "psdm", x_tap, Y_TAP, 0.375)
    square(pixel, "licon", x_tap, Y_TAP, 0.085)
    box(pixel, "li", x_tap - 0.085, Y_TAP - 0.2, x_tap + 0.085, Y_TAP + 0.2)
    mcon(pixel, x_tap, Y_TAP)
    square(pixel, "via1", x_tap, Y_TAP, 0.075)

    # photodiode area, not drawn, marked on text.drawing, which no extractor reads
    box(pixel, "note", *PHOTODIODE)
    return pixel, columns, (x_pd, y_mid)


def option(name, via1, via2=(), met1=(), lbus_bridge=False):
    """The per-pixel metal option: the met1 and vias that tie the second switch's terminals, and in
    every pixel but the segment's first the met2 that joins LBUS to the pixel below."""
    cell = gdstk.Cell(name)
    for x0, x1, y in met1:
        box(cell, "met1", x0 - 0.16, y - TRACK_WIDTH / 2, x1 + 0.16, y + TRACK_WIDTH / 2)
    if lbus_bridge:
        half = COLUMN_WIDTH["LBUS"] / 2
        box(cell, "met2", COLUMN_X["LBUS"] - half, -LBUS_GAP, COLUMN_X["LBUS"] + half, 2 * LBUS_GAP)
    for x, y in via1:
        square(cell, "via1", x, y, 0.075)
    for x, y in via2:
        square(cell, "via2", x, y, 0.1)
    return cell


def photodiode_is_free(pixel):
    """No device or wire of the pixel, or of its neighbours, reaches the photodiode's area."""
    area = gdstk.rectangle(PHOTODIODE[:2], PHOTODIODE[2:])
    opaque = {LAYERS[name] for name in OPAQUE}
    shapes = [polygon for polygon in pixel.polygons if (polygon.layer, polygon.datatype) in opaque]
    above = [polygon.copy().translate(0, PITCH) for polygon in shapes]
    below = [polygon.copy().translate(0, -PITCH) for polygon in shapes]
    return not gdstk.boolean(area, shapes + above + below, "and")


def draw_tile(segment):
    """Three segments side by side at the pixel pitch, translation only, each column's nets labelled apart."""
    tile = gdstk.Cell("segment_tile")
    for column, suffix in enumerate(COLUMNS):
        x = column * PITCH
        tile.add(gdstk.Reference(segment, (x, 0)))
        for name in ("GBUS", "VDD"):
            tile.add(gdstk.Label(f"{name}_{suffix}", (x + COLUMN_X[name], 0.5), layer=LABELS["met2"][0], texttype=LABELS["met2"][1]))

    # row lines and VSS run through every column
    for index in range(PIXELS):
        for name in ("TX", "RST", "SEL"):
            tile.add(gdstk.Label(f"{name}{index}", (0.5, index * PITCH + ROW[name]), layer=LABELS["met3"][0], texttype=LABELS["met3"][1]))
    tile.add(gdstk.Label("SEG", (0.5, ROW["SWG"]), layer=LABELS["met3"][0], texttype=LABELS["met3"][1]))
    tile.add(gdstk.Label("VSS", (COLUMN_X["VSS"], 0.5), layer=LABELS["met2"][0], texttype=LABELS["met2"][1]))
    return tile


def draw_stack(segment):
    """Two segments, the second one segment height above the first, as the column places them."""
    stack = gdstk.Cell("segment_stack")
    height = PIXELS * PITCH
    for index in range(STACKED):
        tile_y = index * height
        stack.add(gdstk.Reference(segment, (0, tile_y)))
        # rows numbered up the column, one SEG for each segment
        for pixel in range(PIXELS):
            row = index * PIXELS + pixel
            for name in ("TX", "RST", "SEL"):
                stack.add(gdstk.Label(f"{name}{row}", (0.5, tile_y + pixel * PITCH + ROW[name]), layer=LABELS["met3"][0], texttype=LABELS["met3"][1]))
        stack.add(gdstk.Label(f"SEG{index}", (0.5, tile_y + ROW["SWG"]), layer=LABELS["met3"][0], texttype=LABELS["met3"][1]))

    # GBUS, VDD and VSS run through both segments
    for name in ("GBUS", "VDD", "VSS"):
        stack.add(gdstk.Label(name, (COLUMN_X[name], 0.5), layer=LABELS["met2"][0], texttype=LABELS["met2"][1]))
    return stack


def write_top(cell, path):
    """One top cell and all that it references, in a library of its own."""
    library = gdstk.Library("altseg", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/segment.gds")
    parser.add_argument("--tile", default="build/gds/segment_tile.gds", help="three abutted segments, for DRC between columns")
    parser.add_argument("--stack", default="build/gds/segment_stack.gds", help="two segments one above the other, for LVS between segments")
    args = parser.parse_args()
    out, tile_out, stack_out = Path(args.out), Path(args.tile), Path(args.stack)

    library = gdstk.Library("altseg", unit=1e-6, precision=1e-9)
    pixel, columns, pd_port = draw_pixel()
    segment_switch = option("pixel_option_segment", [(COLUMN_X["LBUS"], TRACK["SWA"]), (COLUMN_X["GBUS"], TRACK["SWB"])],
                            met1=[(COLUMN_X["LBUS"], columns["SWA"], TRACK["SWA"]), (columns["SWB"], COLUMN_X["GBUS"], TRACK["SWB"])])
    dummy_switch = option("pixel_option_dummy", [(COLUMN_X["VSS"], TRACK["SWA"]), (COLUMN_X["VSS"], TRACK["SWB"])],
                          [(COLUMN_X["VSS"], ROW["SWG"])], lbus_bridge=True)
    segment = gdstk.Cell("segment")
    library.add(segment, pixel, segment_switch, dummy_switch)

    # 32 pixels, translation only
    for index in range(PIXELS):
        segment.add(gdstk.Reference(pixel, (0, index * PITCH)))
        segment.add(gdstk.Reference(segment_switch if index == 0 else dummy_switch, (0, index * PITCH)))

    # port labels, all in the top cell
    for index in range(PIXELS):
        y = index * PITCH
        segment.add(gdstk.Label(f"PD{index}", (pd_port[0], y + pd_port[1]), layer=LABELS["met1"][0], texttype=LABELS["met1"][1]))
        for name in ("TX", "RST", "SEL"):
            segment.add(gdstk.Label(f"{name}{index}", (0.5, y + ROW[name]), layer=LABELS["met3"][0], texttype=LABELS["met3"][1]))
    segment.add(gdstk.Label("SEG", (0.5, ROW["SWG"]), layer=LABELS["met3"][0], texttype=LABELS["met3"][1]))
    for name in ("GBUS", "VDD", "VSS"):
        segment.add(gdstk.Label(name, (COLUMN_X[name], 0.5), layer=LABELS["met2"][0], texttype=LABELS["met2"][1]))

    if not photodiode_is_free(pixel):
        raise SystemExit("segment.py: a shape of the pixel lies in the photodiode's area")
    width, height = PHOTODIODE[2] - PHOTODIODE[0], PHOTODIODE[3] - PHOTODIODE[1]
    print(f"fill factor {width * height / PITCH**2:.3f} ({width * height:.2f} um2 of photodiode in {PITCH**2:g} um2)")

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = segment.bounding_box()
    print(f"wrote {out}: segment {x1 - x0:g} x {y1 - y0:g} um from ({x0:g}, {y0:g})")

    width, height = write_top(draw_tile(segment), tile_out)
    print(f"wrote {tile_out}: {len(COLUMNS)} columns, {width:g} x {height:g} um")
    width, height = write_top(draw_stack(segment), stack_out)
    print(f"wrote {stack_out}: {STACKED} segments, {width:g} x {height:g} um")


if __name__ == "__main__":
    main()
