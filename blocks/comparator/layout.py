import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from primitives import Board, LayoutError, diode_pair, drawn, matched_pair, mosfet  # noqa: E402
from primitives.place import terminals_nm  # noqa: E402
from primitives import layout_main, tap_row, trigger_inverter  # noqa: E402
from primitives.devices import CUT, END, PAD, SHARED, VIA, VIA_EXTRA, rule  # noqa: E402
from primitives.magic import to_nm, to_um  # noqa: E402

# schematic sizes (W, L) in um
SIZES = {
    "pair": (1.0, 0.5), "mirror": (0.84, 1.0), "tail": (0.42, 1.0), "tail_switch": (0.42, 0.25),
    "bias": (0.42, 1.0), "bias_switch": (0.42, 0.25), "bias_diode": (0.42, 1.0),
    "reset": (0.42, 0.15), "hold": (0.42, 0.15),
}
TAIL_FINGERS = 8
STAGE1 = {"p_input": (0.42, 0.25), "n_input": (0.42, 0.15), "p_limit": (0.42, 1.0, 2),
          "n_limit": (0.42, 0.5, 16), "feedback": ((0.42, 0.25), (0.42, 1.0, 2))}
STAGE2 = {"p_input": (0.42, 0.25), "n_input": (0.42, 0.15), "p_limit": (0.42, 1.0, 16),
          "n_limit": (0.42, 0.5, 8), "feedback": None}

PFET, NFET = "pfet_01v8", "nfet_01v8"
SPACE = rule("met1.2")
MARGIN = rule("met1.5")
DIFF_SPACE = 270  # difftap.3
WELL_TO_NDIFF = 340  # difftap.9
WIRE = 210
LI_SPACE = 170  # li.3


def nm(value):
    return tuple(to_nm(v) for v in value)


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def length(size, fingers=1):
    """length of the strip that mosfet draws"""
    return 2 * END + fingers * to_nm(size[1]) + (fingers - 1) * SHARED


class Layout(Board):
    """the comparator cell in nm; boxes are (x0, y0, x1, y1)"""

    def contact(self, strip):
        """mcon in the middle of a diffusion's li strip, and its metal1 pad"""
        x0, y0, x1, y1 = strip
        cut = (y0 + y1 - CUT) // 10 * 5
        self.paint("mcon", x0, cut, x0 + CUT, cut + CUT)
        pad = (x0 - MARGIN, cut - MARGIN, x1 + MARGIN, cut + CUT + MARGIN)
        self.paint("metal1", *pad)
        return pad


def draw(name="comparator"):
    lay = Layout(name)
    paint, via = lay.paint, lay.via

    # stage 1 upside down: its inputs' right edge at x = 0, its p strip just under y = 0
    one = lay.put(trigger_inverter, **STAGE1, mirror_y=True)

    # pair right of stage 1, upside down, so that its out drain (B, M1) faces the mirror above
    pair_x = one["bbox"][2] + 250
    pair = lay.put(matched_pair, PFET, *SIZES["pair"], "ABBA", True, x=pair_x, mirror_y=True)

    # mirror above the pair, every gate on one bar and N1's drains tied to it, its out drain (B, N2) in the
    # pair's out column
    probe = terminals_nm(drawn(diode_pair, NFET, *SIZES["mirror"], "ABBA", True)[1])
    mirror_x = pair["drain_b"][0] - probe["drain_b"][0]
    mirror_y = pair["bbox"][3] + SPACE - probe["bbox"][1]
    mirror = lay.put(diode_pair, NFET, *SIZES["mirror"], "ABBA", True, x=mirror_x, y=mirror_y)

    # stage 2 over a substrate tap above stage 1, its input pad over stage 1's output column
    probe = terminals_nm(drawn(trigger_inverter, **STAGE2)[1])
    middle = one["bbox"][3] + SPACE
    two = lay.put(trigger_inverter, **STAGE2, x=one["output"][0] - probe["input"][0],
                  y=middle + PAD + SPACE - probe["bbox"][1])

    # bottom row upside down like stage 1, from the left MPT, MT, MPB and MB; a wider gap left of MPT
    # and MPB holds their supply jogs
    strip_left = one["well"][0] + rule("difftap.8")
    mb_x = strip_left - 325 - length(SIZES["bias"])
    mb = lay.put(mosfet, PFET, *SIZES["bias"], x=mb_x, mirror_y=True)
    mpb_x = mb_x - 300 - length(SIZES["bias_switch"])
    mpb = lay.put(mosfet, PFET, *SIZES["bias_switch"], x=mpb_x, mirror_y=True)
    mt_x = mpb_x - 600 - length(SIZES["tail"], TAIL_FINGERS)
    mt = lay.put(mosfet, PFET, *SIZES["tail"], TAIL_FINGERS, x=mt_x, mirror_y=True)
    mpt_x = mt_x - 600 - length(SIZES["tail_switch"])
    mpt = lay.put(mosfet, PFET, *SIZES["tail_switch"], x=mpt_x, mirror_y=True)

    # nfets: the vbn diode in line with stage 1's n limit, reset of out beside stage 1's input pad, hold
    # of FIRE above the middle tap
    n_row = one["output"][3] - 355  # the n strip's edge, 0.355 um under its pads' top
    mnb_x = one["bbox"][0] - DIFF_SPACE - length(SIZES["bias_diode"])
    mnb = lay.put(mosfet, NFET, *SIZES["bias_diode"], x=mnb_x, y=n_row)
    jog = one["input"][2] + SPACE
    mrh = lay.put(mosfet, NFET, *SIZES["reset"], x=jog + WIRE + 135, y=one["well"][3] + WELL_TO_NDIFF + 50)
    mfh = lay.put(mosfet, NFET, *SIZES["hold"], x=one["output"][2] + 215, y=middle + PAD + DIFF_SPACE)
    pads = {key: [lay.contact(d) for d in fet["diffusions"]]
            for key, fet in (("mb", mb), ("mpb", mpb), ("mt", mt), ("mpt", mpt), ("mnb", mnb), ("mrh", mrh),
                             ("mfh", mfh))}

    # VBP line: stage 1's bias bar, or lower when the bottom row's gate vias reach below it; vs under it
    lowest = min(fet["gate"][1] for fet in (mt, mb, mpt, mpb)) - VIA_EXTRA + (PAD - VIA) // 2
    vbp_top = min(one["p_bias"][3], lowest - SPACE)
    vbp_line = (0, vbp_top - VIA, one["p_bias"][2], vbp_top)
    vs_y = vbp_line[1] - SPACE - VIA // 2 - VIA_EXTRA

    # rails: well taps at the bottom and the top, a substrate tap in the middle that the inner net of
    # the trigger crosses on metal1
    left = min(two["bbox"][0], mpt["bbox"][0]) - SPACE - 160 - PAD
    right = mirror["bbox"][2] + 300
    bottom = min(vs_y - VIA // 2 - VIA_EXTRA, pair["bbox"][1]) - SPACE - PAD
    top = max(two["bbox"][3], mirror["bbox"][3]) + SPACE
    low = tap_row(lay.cell, "n", *to_um((left, right, bottom)))
    high = tap_row(lay.cell, "n", *to_um((left, right, top)))
    # the middle tap ends under the mirror's left dummy column, clear of that dummy's gate contact
    head = mirror["dummy_gates"][0][0] + MARGIN
    mid_end = min(pair["bbox"][0] - 480, head - rule("licon.9"), head - rule("li.5") - LI_SPACE)
    if mid_end < mirror["outer"][0][2]:
        raise LayoutError("the middle tap ends short of the mirror's left dummy column")
    mid = tap_row(lay.cell, "p", *to_um((two["bbox"][0], mid_end, middle)),
                  openings=[to_um((one["output"][0], one["output"][2]))])
    rail_low, rail_high = nm(low["metal"][0]), nm(high["metal"][0])
    mid_left, mid_right = (nm(box) for box in mid["metal"])
    paint("metal1", left, rail_low[1], left + PAD, rail_high[3])

    # wells: one over the bottom row and its tap, one over stage 2 and the top tap
    well_low, well_high = nm(low["well"]), nm(high["well"])
    paint("nwell", well_low[0], well_low[1], pair["well"][2], one["well"][3])
    paint("nwell", two["well"][0], two["well"][1], two["well"][2], well_high[3])

    # supply buses of the triggers to the taps
    vdd1, vss1, vdd2, vss2 = one["vdd"], one["vss"], two["vdd"], two["vss"]
    paint("metal1", vdd1[0], rail_low[3], vdd1[0] + PAD, vdd1[1])
    paint("metal1", vss1[0], vss1[3], vss1[0] + PAD, mid_left[1])
    paint("metal1", vdd2[0], vdd2[3], vdd2[0] + PAD, rail_high[1])
    paint("metal1", vss2[0], mid_left[3], vss2[0] + PAD, vss2[1])

    # bottom row: vt on metal1 in the gap like stage 1's node buses, vb bridged, MPT and MPB sources
    # down to the rail with a jog past their gate pads
    vt = [pads["mpt"][1]] + pads["mt"][0::2]
    vt_low = max(pad[3] for pad in vt) + SPACE
    for pad in vt:
        paint("metal1", pad[0], pad[3], pad[2], vt_low)
    paint("metal1", vt[0][0], vt_low, vt[-1][2], vt_low + 170)
    paint("metal1", pads["mpb"][1][0], pads["mpb"][1][1], pads["mb"][0][2], pads["mpb"][1][3])
    for pad in (pads["mpt"][0], pads["mpb"][0]):
        paint("metal1", pad[0] - 400, pad[1], pad[2], pad[3])
        paint("metal1", pad[0] - 400, rail_low[3], pad[0] - 400 + PAD, pad[3])

    # VBP on metal2 from the tail's gate to stage 1's bar, and up from MB's gate to stage 2's
    mt_gate = via(*centre(mt["gate"]))
    mb_gate = via(*centre(mb["gate"]))
    paint("metal2", mt_gate[0], vbp_line[1], vbp_line[2], vbp_line[3])
    paint("metal2", one["p_bias"][2] - VIA, vbp_line[1], one["p_bias"][2], one["p_bias"][3])
    paint("metal2", mt_gate[0], vbp_line[1], mt_gate[2], mt_gate[3])
    paint("metal2", mb_gate[0], vbp_line[1], mb_gate[2], two["p_bias"][3])
    paint("metal2", mb_gate[0], two["p_bias"][1], two["p_bias"][2], two["p_bias"][3])

    # vbn on metal2 from MB's drain over the middle tap to both triggers' limit gates
    drain = via(*centre(pads["mb"][1]))
    n1, n2 = one["n_bias"], two["n_bias"]
    link = (drain[0], middle - 5, n1[2], middle + 255)
    paint("metal2", drain[0], drain[1], drain[2], link[3])
    paint("metal2", *link)
    paint("metal2", n1[0], n1[3], n1[2], middle)
    paint("metal2", n2[0], link[3] - 5, n2[2], n2[1])

    # the vbn diode: its gate bar runs on in poly into stage 1's n limit bar; drain to gate on metal1
    bar = n_row + to_nm(SIZES["bias_diode"][0]) + rule("licon.14") - rule("licon.8a")
    paint("poly", mnb_x + END, bar, one["bbox"][0] + 785, bar + CUT + 2 * rule("licon.8a"))
    diode, source = pads["mnb"][1], pads["mnb"][0]
    paint("metal1", diode[0], diode[1], diode[2], mnb["gate"][3])
    paint("metal1", mnb["gate"][0], mnb["gate"][1], diode[2], mnb["gate"][3])
    paint("metal1", source[0], source[3], source[2], mid_left[1])

    # PD on metal2 over the top tap, down to MPT, MPB and MRH
    pd_vias = [via(*centre(fet["gate"])) for fet in (mpt, mpb, mrh)]
    drop = (mfh["bbox"][2] + 820, mfh["bbox"][2] + 820 + VIA)
    pd_track = (pd_vias[0][0], rail_high[1], drop[1], rail_high[1] + VIA)
    paint("metal2", *pd_track)
    for box in pd_vias[:2]:
        paint("metal2", box[0], box[1], box[2], pd_track[3])
    paint("metal2", drop[0], pd_vias[2][1], drop[1], pd_track[3])
    paint("metal2", pd_vias[2][0], pd_vias[2][1], drop[1], pd_vias[2][3])

    # vs: the tail's drains down to a metal2 track under the VBP line, over to the pair's source bar
    columns = [centre(pad)[0] for pad in pads["mt"][1::2]] + [pair["source"][0] + 295]
    tops = [pad[1] for pad in pads["mt"][1::2]] + [pair["source"][1]]
    # the pair's via runs along x to keep met2.2 from the pair's dm bar just above the track
    vs_vias = [via(cx, vs_y) for cx in columns[:-1]] + [via(columns[-1], vs_y, along="x")]
    for cx, box, limit in zip(columns, vs_vias, tops):
        paint("metal1", cx - PAD // 2, box[1], cx + PAD // 2, limit)
    paint("metal2", vs_vias[0][0], vs_y - VIA // 2, vs_vias[-1][2], vs_y + VIA // 2)

    # out: stage 1's input, the reset drain and the pair's and mirror's drains on one metal2 row
    row_y = centre(pair["drain_b"])[1]
    inp, reset = one["input"], pads["mrh"][1]
    for pad in (inp, reset):
        paint("metal1", pad[0], pad[3], pad[2], pair["drain_b"][3])
    first = via(centre(inp)[0], row_y)
    via(centre(reset)[0], row_y)
    out_row = (first[0], pair["drain_b"][1], pair["drain_b"][2], pair["drain_b"][3])
    paint("metal2", *out_row)
    paint("metal2", pair["drain_b"][0], pair["drain_b"][3], pair["drain_b"][2], mirror["drain_b"][1])

    # reset source up to the middle tap, jogging past the reset's gate pad
    reset_s = pads["mrh"][0]
    paint("metal1", jog, reset_s[1], reset_s[2], reset_s[3])
    paint("metal1", jog, reset_s[1], jog + WIRE - 10, mid_right[1])

    # x straight up on metal1; FIRE down on metal2 from stage 2's output, over stage 1's p strip pads
    # to the feedback gate, with the hold drain on the way
    paint("metal1", one["output"][0], one["output"][3], one["output"][2], two["input"][1])
    fire = two["output"]
    fire_via = via(centre(fire)[0], fire[1] + VIA // 2 + VIA_EXTRA)
    fb, jog_y = one["feedback"], one["output"][1] + 5
    paint("metal2", fire_via[0], jog_y, fire_via[2], fire_via[1])
    paint("metal2", fire_via[0], jog_y, fb[2], jog_y + VIA)
    paint("metal2", fb[0], fb[3], fb[2], jog_y + VIA)
    hold = via(*centre(pads["mfh"][1]))
    paint("metal2", fire_via[0], hold[1], hold[2], hold[3])
    hold_s = pads["mfh"][0]
    paint("metal1", hold_s[0], mid_right[3], hold_s[2], hold_s[1])

    # dummies: gate and outer diffusion onto one metal1 column at each end, the pair's down to the VDD
    # rail, the mirror's up to its source bar, whose left column goes on down to the middle tap; dm keeps
    # only the dummies' inner drains
    for outer, gate in zip(pair["outer"], pair["dummy_gates"]):
        paint("metal1", min(outer[0], gate[0]), gate[1], max(outer[2], gate[2]), gate[3])
        paint("metal1", outer[0], rail_low[3], outer[2], gate[3])
    source = mirror["source"]
    for outer, gate, foot in zip(mirror["outer"], mirror["dummy_gates"], (mid_right[3], None)):
        paint("metal1", min(outer[0], gate[0]), gate[1], max(outer[2], gate[2]), gate[3])
        paint("metal1", outer[0], foot or gate[1], outer[2], source[3])
    paint("metal1", mirror["outer"][0][0], source[1], mirror["outer"][1][2], source[3])

    # dm on metal2 from the pair's right A drain up through the gap to the mirror's right diode pad; the
    # pair is symmetric about its out column, and the out row keeps the left side
    pair_dm, out_x = pair["drain_a"], centre(pair["drain_b"])[0]
    start = (2 * out_x - pair_dm[2], pair["outer"][1][1], 2 * out_x - pair_dm[0], pair["outer"][1][3])
    end = via(*centre(mirror["diode"][1]))
    jog = pair["bbox"][3] - VIA
    dm_wire = [(start[0], start[1], start[2], jog + VIA), (start[0], jog, end[2], jog + VIA),
               (end[0], jog, end[2], end[3])]
    for box in dm_wire:
        paint("metal2", *box)

    # ports in the schematic's order; out, x and dm named for the benches and the extracted netlist
    ports = (("INT", "metal1", pair["gate_b"]), ("VREF", "metal1", pair["gate_a"]),
             ("VBP", "metal2", two["p_bias"]), ("PD", "metal2", pd_track), ("HOLD", "metal1", mfh["gate"]),
             ("FIRE", "metal1", fire), ("VDD", "metal1", rail_low), ("VSS", "metal1", mid_left))
    for text, layer, box in ports:
        lay.label(text, layer, box)
    lay.label("out", "metal2", out_row, port=False)
    lay.label("x", "metal1", one["output"], port=False)
    lay.label("dm", "metal2", dm_wire[1], port=False)
    return lay.cell


if __name__ == "__main__":
    layout_main(draw, ROOT)
