import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules as r
from . import templates as t

M2_WIDTH = 240
M3_WIDTH = 240
M3_PITCH = 480
M2_ENDCAP = r.V1_A // 2 + r.M2_C1   # Metal2 track end beyond the centre of its last via
PLATE_PITCH = r.VN_A + r.VN_B1   # via arrays between plates
M4_WIDTH = 240
M5_WIDTH = 240
UPPER_PITCH = 480                   # Metal3 to Metal5 tracks at 240 + 480 n
VN_ENDCAP = r.VN_A // 2 + r.VN_C1   # metal beyond the centre of a Via3 or Via4 along its track
# TopVia1 sits on a Metal5 track wide enough for TV1.c and under a TopMetal1 track of TM1.a, so the TopMetal1
# pad of a via is as long as its track is wide. The Metal5 tracks of m5tm1 fall on every other m4m5 track.
M5_TV1_WIDTH = r.TV1_A + 2 * r.TV1_C
M5_TV1_PITCH = 2 * UPPER_PITCH
TM1_WIDTH = r.TM1_A
TM1_PITCH = r.TM1_A + r.TM1_B
TV1_M5_ENDCAP = r.TV1_A // 2 + r.TV1_C
TV1_TM1_ENDCAP = TM1_WIDTH // 2


def _via_template(cut, lower, upper, lower_box, upper_box, size=r.V1_A):
    half = size // 2

    def rects():
        return {
            "cut": Rect(xy=np.array([[-half, -half], [half, half]]), layer=[cut, "drawing"]),
            "lower": Rect(xy=np.array(lower_box), layer=[lower, "drawing"]),
            "upper": Rect(xy=np.array(upper_box), layer=[upper, "drawing"]),
        }

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        return VirtualInstance(name=name, libname=t.LIBNAME, cellname=cut.lower(), xy=np.array([0, 0]),
                               native_elements=rects(), unit_size=np.array([0, 0]), pins={},
                               transform=transform, params=params)

    return UserDefinedTemplate(name=cut.lower(), bbox_func=lambda params: np.array([[0, 0], [0, 0]]),
                               pins_func=lambda params: {}, generate_func=generate_func)


# Via1 lands on a vertical Metal1 strip and a horizontal Metal2 track
VIA1 = _via_template("Via1", "Metal1", "Metal2",
                     [[-t.SD_WIDTH // 2, -95 - r.V1_C1], [t.SD_WIDTH // 2, 95 + r.V1_C1]],
                     [[-95 - r.M2_C1, -M2_WIDTH // 2], [95 + r.M2_C1, M2_WIDTH // 2]])
# Via2 lands on a horizontal Metal2 track and a vertical Metal3 track
VIA2 = _via_template("Via2", "Metal2", "Metal3",
                     [[-95 - r.M2_C1, -M2_WIDTH // 2], [95 + r.M2_C1, M2_WIDTH // 2]],
                     [[-M3_WIDTH // 2, -95 - r.M2_C1], [M3_WIDTH // 2, 95 + r.M2_C1]])

# Via3 joins a vertical Metal3 track and a horizontal Metal4 track
VIA3 = _via_template("Via3", "Metal3", "Metal4",
                     [[-M3_WIDTH // 2, -VN_ENDCAP], [M3_WIDTH // 2, VN_ENDCAP]],
                     [[-VN_ENDCAP, -M4_WIDTH // 2], [VN_ENDCAP, M4_WIDTH // 2]], size=r.VN_A)
# Via4 joins a horizontal Metal4 track and a vertical Metal5 track
VIA4 = _via_template("Via4", "Metal4", "Metal5",
                     [[-VN_ENDCAP, -M4_WIDTH // 2], [VN_ENDCAP, M4_WIDTH // 2]],
                     [[-M5_WIDTH // 2, -VN_ENDCAP], [M5_WIDTH // 2, VN_ENDCAP]], size=r.VN_A)
# TopVia1 joins a vertical Metal5 track and a horizontal TopMetal1 track
TOPVIA1 = _via_template("TopVia1", "Metal5", "TopMetal1",
                        [[-M5_TV1_WIDTH // 2, -TV1_M5_ENDCAP], [M5_TV1_WIDTH // 2, TV1_M5_ENDCAP]],
                        [[-TV1_TM1_ENDCAP, -TM1_WIDTH // 2], [TV1_TM1_ENDCAP, TM1_WIDTH // 2]], size=r.TV1_A)


def place_via(design, template, xy):
    """One via of a template, centred at xy, off the routing grids."""
    inst = template.generate(name=None)
    inst.xy = np.array(xy)
    design.append(inst)
    return inst


class SG13G2Grids:
    """Placement and routing grids of the SG13G2 technology module, in nm."""

    unit = 1e-9
    track_pitch = t.TRACK_PITCH

    def __init__(self):
        self.templates = t.load_templates()

    def placement(self, w, l, tracks=3):
        """One gate pitch by one device row, for fingers of width w and length l."""
        pitch = t.gate_pitch(w, l)
        height = t.row_height(t.sd_zone_height(w, tracks))
        return PlacementGrid(name="pg_%d_%d" % (w, l),
                             vgrid=OneDimGrid(name="pgx", scope=[0, pitch], elements=[0]),
                             hgrid=OneDimGrid(name="pgy", scope=[0, height], elements=[0]))

    def track_y(self, row):
        return self.track_pitch // 2 + row * self.track_pitch

    def track_row(self, y):
        """The Metal2 track whose centre is at y, which must lie on the grid."""
        row, rest = divmod(y - self.track_pitch // 2, self.track_pitch)
        if rest:
            raise ValueError("y=%d is not on a Metal2 track" % y)
        return row

    def track_box(self, x0, x1, row):
        """Metal2 track from the strip at x0 to the strip at x1, as m1m2 draws it."""
        y = self.track_y(row)
        return [[x0 - M2_ENDCAP, y - M2_WIDTH // 2], [x1 + M2_ENDCAP, y + M2_WIDTH // 2]]

    def m1m2(self, pitch):
        """Metal1 on the source/drain strips, Metal2 tracks at 240 + 480 n."""
        return RoutingGrid(
            name="m1m2_%d" % pitch,
            vgrid=OneDimGrid(name="m1x", scope=[0, pitch], elements=[0]),
            hgrid=OneDimGrid(name="m2y", scope=[0, self.track_pitch], elements=[self.track_pitch // 2]),
            vwidth=CM([t.SD_WIDTH]), hwidth=CM([M2_WIDTH]),
            vextension=CM([95 + r.V1_C1]), hextension=CM([95 + r.M2_C1]),
            vlayer=CM(elements=[["Metal1", "drawing"]], dtype=object),
            hlayer=CM(elements=[["Metal2", "drawing"]], dtype=object),
            pin_vlayer=CM(elements=[["Metal1", "pin"]], dtype=object),
            pin_hlayer=CM(elements=[["Metal2", "pin"]], dtype=object),
            viamap=CMA(elements=[[VIA1]], dtype=object),
            primary_grid="horizontal",
            vextension0=CM([95 + r.V1_C1]), hextension0=CM([95 + r.M2_C1]))

    def m2m3(self):
        """Metal2 tracks at 240 + 480 n, Metal3 tracks at 240 + 480 m."""
        return RoutingGrid(
            name="m2m3",
            vgrid=OneDimGrid(name="m3x", scope=[0, M3_PITCH], elements=[M3_PITCH // 2]),
            hgrid=OneDimGrid(name="m2y", scope=[0, self.track_pitch], elements=[self.track_pitch // 2]),
            vwidth=CM([M3_WIDTH]), hwidth=CM([M2_WIDTH]),
            vextension=CM([95 + r.M2_C1]), hextension=CM([95 + r.M2_C1]),
            vlayer=CM(elements=[["Metal3", "drawing"]], dtype=object),
            hlayer=CM(elements=[["Metal2", "drawing"]], dtype=object),
            pin_vlayer=CM(elements=[["Metal3", "pin"]], dtype=object),
            pin_hlayer=CM(elements=[["Metal2", "pin"]], dtype=object),
            viamap=CMA(elements=[[VIA2]], dtype=object),
            primary_grid="vertical",
            vextension0=CM([95 + r.M2_C1]), hextension0=CM([95 + r.M2_C1]))

    def _upper(self, name, vertical, horizontal, via):
        """A grid of vertical and horizontal tracks; each side is (layer, pitch, offset, width, extension)."""
        vlayer, vpitch, voffset, vwidth, vext = vertical
        hlayer, hpitch, hoffset, hwidth, hext = horizontal
        return RoutingGrid(
            name=name,
            vgrid=OneDimGrid(name=name + "_x", scope=[0, vpitch], elements=[voffset]),
            hgrid=OneDimGrid(name=name + "_y", scope=[0, hpitch], elements=[hoffset]),
            vwidth=CM([vwidth]), hwidth=CM([hwidth]),
            vextension=CM([vext]), hextension=CM([hext]),
            vlayer=CM(elements=[[vlayer, "drawing"]], dtype=object),
            hlayer=CM(elements=[[hlayer, "drawing"]], dtype=object),
            pin_vlayer=CM(elements=[[vlayer, "pin"]], dtype=object),
            pin_hlayer=CM(elements=[[hlayer, "pin"]], dtype=object),
            viamap=CMA(elements=[[via]], dtype=object),
            primary_grid="vertical",
            vextension0=CM([vext]), hextension0=CM([hext]))

    def m3m4(self):
        """Metal3 tracks at x = 240 + 480 n, Metal4 tracks at y = 240 + 480 m."""
        half = UPPER_PITCH // 2
        return self._upper("m3m4", ("Metal3", M3_PITCH, half, M3_WIDTH, VN_ENDCAP),
                           ("Metal4", UPPER_PITCH, half, M4_WIDTH, VN_ENDCAP), VIA3)

    def m4m5(self):
        """Metal5 tracks at x = 240 + 480 n, Metal4 tracks at y = 240 + 480 m."""
        half = UPPER_PITCH // 2
        return self._upper("m4m5", ("Metal5", UPPER_PITCH, half, M5_WIDTH, VN_ENDCAP),
                           ("Metal4", UPPER_PITCH, half, M4_WIDTH, VN_ENDCAP), VIA4)

    def m5tm1(self):
        """Metal5 tracks at x = 240 + 960 n, TopMetal1 tracks at y = 1640 + 3280 m."""
        return self._upper("m5tm1", ("Metal5", M5_TV1_PITCH, UPPER_PITCH // 2, M5_TV1_WIDTH, TV1_M5_ENDCAP),
                           ("TopMetal1", TM1_PITCH, TM1_PITCH // 2, TM1_WIDTH, TV1_TM1_ENDCAP), TOPVIA1)


def sg13g2():
    return SG13G2Grids()
