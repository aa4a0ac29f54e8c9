# Writes the small layouts of tests/test_markers.py, one FOLDER/NAME.gds for each case; run by KLayout:
#   klayout -b -r tests/cases/markers_layout.py -rd out=FOLDER
# Units are nm. A 2 x 2 um marker square sits at the origin; each stripe of the case,
# 0.17 um wide and as tall as the square, lies at its distance from the square's left or
# right edge ("inside" puts it in the square's middle).
import pya

HVI, HVNTM, DIFF, TAP = (75, 20), (125, 20), (65, 20), (65, 44)
CASES = {
    # name: (layers of the square, [(stripe layer, side, distance in nm)])
    "tap_175_left": ([HVI], [(TAP, "left", 175)]),
    "tap_180_left": ([HVI], [(TAP, "left", 180)]),
    "diff_175_right": ([HVI], [(DIFF, "right", 175)]),
    "diff_180_right": ([HVI], [(DIFF, "right", 180)]),
    "near_left": ([HVI], [(TAP, "left", 175), (TAP, "right", 300)]),
    "near_right": ([HVI], [(TAP, "left", 300), (TAP, "right", 175)]),
    "native_tap_180": ([HVI, HVNTM], [(TAP, "left", 180)]),
    "native_tap_185": ([HVI, HVNTM], [(TAP, "left", 185)]),
    "tap_marked": ([HVI], [(TAP, "inside", 0)]),
}

for case, (layers, stripes) in CASES.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("markers")
    for layer in layers:
        cell.shapes(layout.layer(*layer)).insert(pya.Box(0, 0, 2000, 2000))
    for layer, side, gap in stripes:
        if side == "left":
            box = pya.Box(-gap - 170, 0, -gap, 2000)
        elif side == "right":
            box = pya.Box(2000 + gap, 0, 2000 + gap + 170, 2000)
        else:
            box = pya.Box(500, 500, 1500, 670)
        cell.shapes(layout.layer(*layer)).insert(box)
    layout.write(f"{out}/{case}.gds")  # noqa: F821 (out comes from -rd)
