import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from layout import NSDM, PSDM, TAP, fail, main, read, um  # noqa: E402

DIFF, HVI, HVNTM = (65, 20), (75, 20), (125, 20)
# n/psd.5a and .5b, except on an edge where diffusion butts a tap
IMPLANT_ENCLOSURE = 125
# n/psd.7, an implant to a diffusion or tap of the other doping
IMPLANT_OTHER = 130
# diff/tap.22 and .23 in Magic's names, hvdifftap.22 and .23 in the periphery rules
HVI_ENCLOSURE = 180
HVI_SPACE = 180
# hvntm.3, the tip implant around an n diffusion under hvi
HVNTM_ENCLOSURE = 185
# places printed for each rule
SHOWN = 3
EUCLIDIAN = db.Metrics.Euclidian


class Drawn:
    """The merged layers of one layout, and the faults found on them, a line for each rule."""

    def __init__(self, path):
        self.path = path
        layout, top = read(path)

        def drawn(spec):
            return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()

        self.diff, self.tap, self.hvi, self.hvntm = drawn(DIFF), drawn(TAP), drawn(HVI), drawn(HVNTM)
        self.nsdm, self.psdm = drawn(NSDM), drawn(PSDM)
        if (self.diff + self.tap).is_empty():
            fail(f"{path}: holds no diffusion or tap to check")
        self.butting = self.diff.edges() & self.tap.edges()
        self.faults = []

    def report(self, rule, text, boxes):
        places = sorted({(box.center().x, box.center().y) for box in boxes})
        if places:
            shown = ", ".join(um(db.Point(x, y)) for x, y in places[:SHOWN])
            more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
            self.faults.append(f"{rule}: {len(places)} of '{text}' at {shown}{more}")

    def unbutted(self, pairs):
        """The places of the edge pairs whose inner edge does not lie wholly on a butting edge."""
        return [pair.bbox() for pair in pairs.each() if not (db.Edges([pair.second]) - self.butting).is_empty()]

    def verdict(self, line):
        if self.faults:
            fail(f"{self.path}: " + "; ".join(self.faults))
        return [line]


def check(path):
    """The rules of the kit's periphery list on the source and drain implants and on hvi that the
    kit's KLayout deck leaves out and Magic's rules do not see as drawn."""
    drawn = Drawn(path)
    diff, tap, hvi = drawn.diff, drawn.tap, drawn.hvi
    both = diff + tap
    for name, implant, other in (("nsd", drawn.nsdm, drawn.psdm), ("psd", drawn.psdm, drawn.nsdm)):
        for rule, what, region in ((f"{name}.5a", "diffusion", diff), (f"{name}.5b", "tap", tap)):
            found = implant.enclosing_check(region & implant, IMPLANT_ENCLOSURE, metrics=EUCLIDIAN)
            drawn.report(rule, f"min. enclosure of {what} by its implant except at a butting edge: "
                         f"{IMPLANT_ENCLOSURE / 1000:g} um", drawn.unbutted(found))
        found = implant.separation_check((both & other) - implant, IMPLANT_OTHER, metrics=EUCLIDIAN)
        drawn.report(f"{name}.7", f"min. space of the implant to diffusion or tap of the other doping: "
                     f"{IMPLANT_OTHER / 1000:g} um", drawn.unbutted(found))
    bare = both - (drawn.nsdm + drawn.psdm)
    drawn.report("n/psd.9", "diffusion and tap lie wholly under an implant", [p.bbox() for p in bare.each()])
    straddling = both.interacting(hvi) - both.inside(hvi)
    drawn.report("diff/tap.21", "diffusion or tap may not straddle hvi", [p.bbox() for p in straddling.each()])
    thick, thin = both.inside(hvi), both.outside(hvi)
    found = hvi.enclosing_check(thick, HVI_ENCLOSURE, metrics=EUCLIDIAN)
    drawn.report("diff/tap.22", f"min. enclosure by hvi of the diffusion or tap under it: {HVI_ENCLOSURE / 1000:g} um",
                 [pair.bbox() for pair in found.each()])
    found = hvi.separation_check(thin, HVI_SPACE, metrics=EUCLIDIAN)
    drawn.report("diff/tap.23", f"min. space of hvi to diffusion or tap outside it: {HVI_SPACE / 1000:g} um",
                 [pair.bbox() for pair in found.each()])
    return drawn.verdict(f"implants {Path(path).stem}: {diff.count()} diffusions and {tap.count()} taps, "
                         f"{thick.count()} under hvi, meet n/psd.5a, .5b, .7, .9 and diff/tap.21 to .23")


def tip(path):
    """hvntm.3, the tip implant over every n diffusion under hvi, which the cells do not draw yet."""
    drawn = Drawn(path)
    thick_n = drawn.diff.inside(drawn.hvi) & drawn.nsdm
    found = drawn.hvntm.enclosing_check(thick_n, HVNTM_ENCLOSURE, metrics=EUCLIDIAN)
    bare = thick_n - drawn.hvntm
    drawn.report("hvntm.3", f"min. enclosure by hvntm of n diffusion under hvi: {HVNTM_ENCLOSURE / 1000:g} um",
                 [pair.bbox() for pair in found.each()] + [p.bbox() for p in bare.each()])
    return drawn.verdict(f"implants {Path(path).stem}: {thick_n.count()} n diffusions under hvi meet hvntm.3")


if __name__ == "__main__":
    sys.exit(main(check, sys.argv[1:]))
