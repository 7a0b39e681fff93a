# DC PATHS
# KLayout in batch mode: klayout -zz -rd gds=rf_core.gds -rd md=OUT.md -r dc_paths.py
# Counts the cuts and measures the metal widths of each DC path over 0.2 mA
# in the drawn core, and writes the table of current per cut and per um. It
# stops if a path takes more than 0.25 mA a cut or more than its metal's limit.
import math
import pya

# CURRENTS
# mA at code 31 and ff_hot: operating point of the whole macro with the
# extracted core, summed over the fingers of each device.
CODE31_FF_HOT = {
    "M2": 9.00,
    "M1": 1.51,
    "M6": 0.577,
    "idac": 0.612,
    "idac_ref": 0.049,
}
I = CODE31_FF_HOT
STRIP_M4 = 2 * I["M2"] / 30      # two fingers of M4 a strip
STRIP_M3 = 2 * I["M1"] / 12
STRIP_M2 = 2 * I["M2"] / 120
STRIP_M1 = 2 * I["M1"] / 16
STRIP_M6 = 2 * I["M6"] / 6

# KIT LIMITS AT 90 C
# mA per um of width; met4 and met5 are held to met3's figure.
METAL = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 6.8}
PER_CUT = 0.25
LAYERS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20),
          "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}

# PLACES
# Core coordinates, um: the lna's and the trim_dac's origins are read from
# the GDS, and the trim_dac's supply stack from the tall met5 strap beside it.
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
origin = {inst.cell.name: inst.dtrans.disp for inst in top.each_inst()}
LNA_Y = origin["lna"].y
DAC_X, DAC_Y = origin["trim_dac"].x, origin["trim_dac"].y
straps = [p.bbox().to_dtype(layout.dbu) for p in
          pya.Region(top.begin_shapes_rec(layout.layer(72, 20))).merged().each()]
supply = [b for b in straps if b.bottom < DAC_Y + 10 and b.height() > 150]
if len(supply) != 1:
    raise RuntimeError("no single met5 strap for the trim_dac's supply")
XV = supply[0].center().x
YV0, YV1 = supply[0].bottom + 1.5, supply[0].top - 1.5


def lna(x0, y0, x1, y1):
    return (x0, y0 + LNA_Y, x1, y1 + LNA_Y)


# Each row: path, element, layer, probe, current (mA), cuts or width it is
# judged by. A via probe is a box whose cuts are counted; a metal probe is a
# line across the wire, whose length inside the metal is its width.
ROWS = [
    ("vdd to the loads", "via3 array at the vdd rail", "via3", lna(246.1, 137.2, 251.9, 140.8), I["M2"] + I["M1"]),
    ("vdd to the loads", "met4 strap down to the loads", "met4", lna(244.0, 100.0, 254.0, 100.0), I["M2"] + I["M1"]),
    ("vdd to the loads", "via3 array on the vdd band", "via3", lna(239.3, 36.2, 260.7, 37.4), I["M2"] + I["M1"]),
    ("vdd to the loads", "via2 on a vdd stub (two M4 fingers)", "via2", lna(242.65, 36.2, 242.95, 37.4), STRIP_M4),
    ("vdd to the loads", "met2 stub", "met2", lna(242.5, 35.5, 243.1, 35.5), STRIP_M4),
    ("vdd to the loads", "via1 along the strip", "via1", lna(242.65, 34.5, 242.95, 36.5), STRIP_M4),
    ("M4 to M2 (o2)", "via1 along an o2 strip", "via1", lna(242.17, 34.5, 242.47, 36.5), STRIP_M4),
    ("M4 to M2 (o2)", "met2 stub", "met2", lna(242.05, 36.8, 242.6, 36.8), STRIP_M4),
    ("M4 to M2 (o2)", "via2 onto the o2 band", "via2", lna(242.17, 34.6, 242.47, 35.9), STRIP_M4),
    ("M4 to M2 (o2)", "o2 band outside the verticals (four strips)", "met3", lna(240.0, 34.0, 240.0, 36.1), 4 * STRIP_M4),
    ("M4 to M2 (o2)", "one of three met3 verticals", "met3", lna(245.0, 33.0, 247.0, 33.0), I["M2"] / 3),
    ("M4 to M2 (o2)", "via2 array, vertical on an o2 band of M2", "via2", lna(245.3, 28.8, 246.7, 30.9), I["M2"] / 12),
    ("M4 to M2 (o2)", "via1 along a strip of M2", "via1", lna(247.0, 28.8, 247.3, 30.9), STRIP_M2),
    ("M2 to vss", "via2 array, vertical on a vss band of M2", "via2", lna(243.3, 26.4, 244.7, 28.5), I["M2"] / 16),
    ("M2 to vss", "one of four met3 verticals to the rail", "met3", lna(243.0, 5.0, 245.0, 5.0), I["M2"] / 4),
    ("M2 to vss", "lna rail under M2, via3 array down", "via3", (243.0, LNA_Y + 0.2, 257.5, LNA_Y + 3.8), I["M2"] + I["M1"]),
    ("M2 to vss", "met4 strap over the trim_dac", "met4", (240.0, 30.0, 260.0, 30.0), I["M2"] + I["M1"]),
    ("M2 to vss", "via3 array onto the core's rail", "via3", (243.0, 0.2, 257.5, 3.8), I["M2"] + I["M1"]),
    ("M3 to M1 (o1)", "via2 on an o1 stub (two M3 fingers)", "via2", lna(241.2, 37.7, 241.5, 38.7), STRIP_M3),
    ("M3 to M1 (o1)", "o1 band right of the verticals (three strips)", "met3", lna(255.0, 37.5, 255.0, 38.9), 3 * STRIP_M3),
    ("M3 to M1 (o1)", "one of two met3 verticals", "met3", lna(242.5, 41.0, 244.5, 41.0), I["M1"] / 2),
    ("M3 to M1 (o1)", "via2 array on M1's o1 band", "via2", lna(242.9, 45.6, 244.1, 46.9), I["M1"] / 2),
    ("M3 to M1 (o1)", "via1 along a strip of M1", "via1", lna(242.5, 45.6, 242.8, 46.9), STRIP_M1),
    ("M1 to R2 (s)", "met2 from M1's band to R2", "met2", lna(240.5, 46.0, 240.5, 49.0), I["M1"]),
    ("M1 to R2 (s)", "via1 array on R2's top end", "via1", lna(233.0, 46.8, 239.0, 48.8), I["M1"]),
    ("R2 to vss", "via1 array on R2's lower end", "via1", lna(233.0, 40.6, 239.0, 42.7), I["M1"]),
    ("R2 to vss", "via2 array on R2's lower end", "via2", lna(233.0, 40.6, 239.0, 42.7), I["M1"]),
    ("R2 to vss", "met3 return to the rail", "met3", lna(232.5, 20.0, 239.5, 20.0), I["M1"]),
    ("idac", "trim_dac's idac strap, met3", "met3", (DAC_X + 19.5, 30.0, DAC_X + 21.0, 30.0), I["idac"]),
    ("idac", "via2 array, trim_dac to the lna's pin", "via2", (267.4, 52.6, 268.6, 53.8), I["idac"]),
    ("idac", "lna's idac pin, met2", "met2", lna(267.0, 3.0, 269.0, 3.0), I["idac"]),
    ("idac", "via2 array onto the idac vertical", "via2", lna(266.9, 7.6, 267.5, 10.0), I["idac"]),
    ("idac", "met3 vertical up to M6", "met3", lna(266.0, 12.0, 268.0, 12.0), I["idac"]),
    ("idac", "via2 array on M6's idac band", "via2", lna(266.9, 16.7, 267.5, 18.7), I["M6"]),
    ("idac", "via1 along a strip of M6", "via1", lna(267.4, 16.7, 267.7, 18.7), STRIP_M6),
    ("M6 to vss", "via2 array, M6's band to its vertical", "via2", lna(271.1, 14.2, 272.1, 16.3), I["M6"]),
    ("M6 to vss", "met3 vertical to the rail", "met3", lna(270.5, 8.0, 272.5, 8.0), I["M6"]),
    ("trim_dac supply", "trim_dac's vdd rail, met1", "met1", (DAC_X + 30.0, DAC_Y + 6.0, DAC_X + 30.0, DAC_Y + 7.8), I["idac"] + I["idac_ref"]),
    ("trim_dac supply", "via1 array, rail up to met5", "via1", (XV - 0.6, YV0 - 0.6, XV + 0.6, YV0 + 0.6), I["idac"] + I["idac_ref"]),
    ("trim_dac supply", "via2 array", "via2", (XV - 0.6, YV0 - 0.6, XV + 0.6, YV0 + 0.6), I["idac"] + I["idac_ref"]),
    ("trim_dac supply", "via3 array", "via3", (XV - 0.6, YV0 - 0.6, XV + 0.6, YV0 + 0.6), I["idac"] + I["idac_ref"]),
    ("trim_dac supply", "via4 array", "via4", (XV - 1.5, YV0 - 1.5, XV + 1.5, YV0 + 1.5), I["idac"] + I["idac_ref"]),
    ("trim_dac supply", "met5 up to the vdd rail", "met5", (XV - 3.0, 100.0, XV + 3.0, 100.0), I["idac"] + I["idac_ref"]),
    ("trim_dac supply", "via4 array at the vdd rail", "via4", (XV - 1.5, YV1 - 1.5, XV + 1.5, YV1 + 1.5), I["idac"] + I["idac_ref"]),
    ("trim_dac supply", "via3 array at the vdd rail", "via3", (XV - 0.6, YV1 - 0.6, XV + 0.6, YV1 + 0.6), I["idac"] + I["idac_ref"]),
]


def region(top, layer):
    index = top.layout().layer(*LAYERS[layer])
    return pya.Region(top.begin_shapes_rec(index)).merged()


def cuts(top, layer, box):
    x0, y0, x1, y1 = box
    probe = pya.Region(pya.DBox(x0, y0, x1, y1).to_itype(top.layout().dbu))
    index = top.layout().layer(*LAYERS[layer])
    shapes = pya.Region(top.begin_shapes_rec(index))
    return shapes.inside(probe).count()


def width(top, layer, line):
    x0, y0, x1, y1 = line
    dbu = top.layout().dbu
    thin = pya.DBox(x0, y0, x1 if x1 > x0 else x0 + dbu, y1 if y1 > y0 else y0 + dbu)
    hit = (region(top, layer) & pya.Region(thin.to_itype(dbu))).merged()
    if hit.is_empty():
        return 0.0
    lengths = [p.bbox().width() if x1 > x0 else p.bbox().height() for p in hit.each()]
    return max(lengths) * dbu


lines = [
    "<!-- generated by layout/dc_paths.py from build/layout/rf_core.gds (make layout); do not edit -->",
    "# rf_core: DC paths over 0.2 mA",
    "",
    "Currents at code 31 and ff_hot, from an operating point of the whole macro with the extracted core "
    "(bias and OTA schematic), summed over each device's fingers: "
    + ", ".join(f"{name} {value:g} mA" for name, value in I.items())
    + ". A strip of a multi-finger device carries two fingers. Cuts are counted in the GDS; widths are "
    "measured across the wire. Limits: 0.25 mA a cut (the plan's figure, under the kit's 0.29 for via1), "
    "met1 and met2 2.8 mA per um, met3 6.8 (met4 and met5 held to met3's).",
    "",
    "| Path | Element | Layer | Cuts | Width (um) | Current (mA) | mA a cut | mA per um |",
    "|---|---|---|---|---|---|---|---|",
]
worst_cut, worst_metal, faults = 0.0, 0.0, []
for path, element, layer, probe, current in ROWS:
    if layer in METAL:
        w = width(top, layer, probe)
        density = current / w if w > 0 else math.inf
        worst_metal = max(worst_metal, density / METAL[layer])
        if density > METAL[layer]:
            faults.append(f"{path}, {element}: {density:.2f} mA/um on {layer}")
        lines.append(f"| {path} | {element} | {layer} | | {w:.2f} | {current:.3g} | | {density:.2f} |")
    else:
        n = cuts(top, layer, probe)
        per_cut = current / n if n else math.inf
        worst_cut = max(worst_cut, per_cut)
        if per_cut > PER_CUT:
            faults.append(f"{path}, {element}: {per_cut:.3f} mA a cut ({n} cuts)")
        lines.append(f"| {path} | {element} | {layer} | {n} | | {current:.3g} | {per_cut:.3f} | |")
lines += ["", f"Worst: {worst_cut:.3f} mA a cut; metal at {100 * worst_metal:.0f}% of its limit.", "",
          "Under 0.2 mA and not listed: each trim_dac row's via2 onto its idac strap (at most 21 units of "
          "about 7 uA), the bias lines (ibcg, rep1, rep2, y, z, vb2, each under 0.1 mA), and the mixer, "
          "which carries no DC.", ""]
with open(md, "w") as handle:
    handle.write("\n".join(lines))
print("\n".join(lines))
if faults:
    raise RuntimeError("DC paths over their limits: " + "; ".join(faults))
