"""Reserved inductor footprints: a one-turn octagon sized by its model inductance."""
import math

MU0 = 4e-7 * math.pi

# current-sheet expression of Mohan, del Mar Hershenson, Boyd and Lee, "Simple Accurate
# Expressions for Planar Spiral Inductances", octagon coefficients
C1, C2, C3, C4 = 1.07, 2.29, 0.00, 0.19

# Leads of one winding leave the octagon side by side, LEAD_GAP apart (edge to edge), so that
# a kit PCell's leads would land in the same place.
LEAD_GAP_UM = 4.0
# the shield and return ring around the winding, which the g1 and g2 pins reach
RING_SPACE_UM = 6.0
RING_WIDTH_UM = 3.0


def inductance(inner_um, width_um, turns=1):
    """Inductance in henry of a planar octagon of inner diameter and trace width in um."""
    if inner_um <= 0 or width_um <= 0:
        raise ValueError("an octagon needs a positive inner diameter and width")
    outer = inner_um + 2 * width_um * turns
    mean = (outer + inner_um) / 2
    fill = (outer - inner_um) / (outer + inner_um)
    shape = math.log(C2 / fill) + C3 * fill + C4 * fill ** 2
    return MU0 * turns ** 2 * mean * 1e-6 * C1 / 2 * shape


def inner_diameter(henry, width_um, turns=1):
    """The inner diameter in um that gives a one-turn octagon of this inductance."""
    if henry <= 0:
        raise ValueError(f"cannot size a footprint for {henry} H")
    low, high = 1e-3, 5000.0
    if inductance(high, width_um, turns) < henry:
        raise ValueError(f"{henry * 1e12:.1f} pH needs an octagon above {high:g} um")
    for _ in range(200):
        middle = (low + high) / 2
        if inductance(middle, width_um, turns) < henry:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def octagon(diameter_um, centre=(0.0, 0.0)):
    """Corners of a regular octagon whose flats are diameter apart, from the bottom flat's right end."""
    half = diameter_um / 2
    side = diameter_um * math.tan(math.pi / 8) / 2
    x0, y0 = centre
    corners = [(side, -half), (half, -side), (half, side), (side, half),
               (-side, half), (-half, side), (-half, -side), (-side, -half)]
    return [(x0 + x, y0 + y) for x, y in corners]


class Winding:
    """One-turn octagon of a model inductance, its leads leaving the bottom flat downwards.

    The winding is drawn in its own frame, with the middle of the gap between its two
    leads at the origin and the octagon above. Lead s1 is on the left.
    """

    def __init__(self, henry, width_um, lead_um):
        self.henry = henry
        self.width = width_um
        self.inner = inner_diameter(henry, width_um)
        self.lead = lead_um
        self.mean = self.inner + width_um
        self.outer = self.inner + 2 * width_um
        # the bottom flat's centreline sits lead_um above the lead ends
        self.centre = (0.0, lead_um + self.mean / 2)
        self.pitch = LEAD_GAP_UM + width_um

    def ports(self):
        """Lead ends s1 and s2, and the ring's two ends g1 and g2 beside the leads."""
        half = self.pitch / 2
        return {"s1": (-half, 0.0), "s2": (half, 0.0), **ring_ends(self, -half, half)}

    def centreline(self):
        """The winding's centreline as an open path from lead s1 round to lead s2."""
        half = self.pitch / 2
        corners = octagon(self.mean, self.centre)
        bottom = self.centre[1] - self.mean / 2
        # up the s1 lead, clockwise round the octagon from the bottom flat, down the s2 lead
        path = [(-half, 0.0), (-half, bottom), corners[7], corners[6], corners[5], corners[4],
                corners[3], corners[2], corners[1], corners[0], (half, bottom), (half, 0.0)]
        return path

    def extent(self):
        """Half width and height of the footprint with its ring, in the winding's frame."""
        ring = self.outer / 2 + RING_SPACE_UM + RING_WIDTH_UM
        return ring, self.centre[1] + ring

    def ring(self, first, last):
        return ring_line(self, first, last)


def ring_radius(winding):
    """Centreline radius (to the flats) of the ring round a winding."""
    return winding.outer / 2 + RING_SPACE_UM + RING_WIDTH_UM / 2


def ring_ends(winding, first, last):
    """The ring's ends g1 and g2, on its bottom flat a lead gap outside the leads at first and last."""
    bottom = winding.centre[1] - ring_radius(winding)
    clear = winding.width / 2 + LEAD_GAP_UM + RING_WIDTH_UM / 2
    return {"g1": (first - clear, bottom), "g2": (last + clear, bottom)}


def ring_line(winding, first, last):
    """The ring's centreline from g2 anticlockwise round to g1, open where the leads leave."""
    corners = octagon(2 * ring_radius(winding), winding.centre)
    ends = ring_ends(winding, first, last)
    return [ends["g2"], *corners, ends["g1"]]


class _Windings:
    """A primary and a secondary winding on the primary's centre, the secondary inside."""

    WINDING_SPACE_UM = 4.0

    def __init__(self, primary_henry, secondary_henry, width_um, lead_um):
        self.primary = Winding(primary_henry, width_um, lead_um)
        self.secondary = Winding(secondary_henry, width_um, lead_um)
        self.width = width_um
        self.centre = self.primary.centre


class Transformer(_Windings):
    """Primary and secondary one-turn octagons on one centre, the secondary inside.

    The primary's leads leave the middle of its bottom flat downwards. The secondary's leave
    its own bottom flat, run inside the primary to the right of the primary's leads and drop
    through an underpass beside them, so the four ports sit in a row: p1, p2, s1, s2. The
    coupling stays the model's.
    """

    def __init__(self, primary_henry, secondary_henry, width_um, lead_um):
        super().__init__(primary_henry, secondary_henry, width_um, lead_um)
        pitch = self.primary.pitch
        space = self.WINDING_SPACE_UM
        # the secondary's two lead runs sit just inside the primary's bottom flat, and the
        # secondary stands on them, off the primary's centre
        self.low = self.centre[1] - self.primary.inner / 2 + space + width_um / 2
        self.high = self.low + pitch
        self.inner_centre = (0.0, self.high + width_um / 2 + space + self.secondary.outer / 2)
        if self.inner_centre[1] + self.secondary.outer / 2 > self.centre[1] + self.primary.inner / 2 - space:
            raise ValueError(f"a {secondary_henry * 1e12:.1f} pH secondary and its leads do not fit "
                             f"inside a {primary_henry * 1e12:.1f} pH primary")
        self.first = pitch / 2 + pitch

    def ports(self):
        half = self.primary.pitch / 2
        pitch = self.primary.pitch
        last = self.first + pitch
        return {"p1": (-half, 0.0), "p2": (half, 0.0), "s1": (self.first, 0.0), "s2": (last, 0.0),
                **ring_ends(self.primary, -half, last)}

    def ring(self):
        return ring_line(self.primary, -self.primary.pitch / 2, self.first + self.primary.pitch)

    def centrelines(self):
        """Primary and secondary centrelines, each from its first lead to its second."""
        primary = self.primary.centreline()
        pitch = self.primary.pitch
        half = self.secondary.pitch / 2
        corners = octagon(self.secondary.mean, self.inner_centre)
        bottom = self.inner_centre[1] - self.secondary.mean / 2
        low, high = self.low, self.high
        secondary = [(self.first, 0.0), (self.first, low), (-half, low), (-half, bottom), corners[7],
                     corners[6], corners[5], corners[4], corners[3], corners[2], corners[1], corners[0],
                     (half, bottom), (half, high), (self.first + pitch, high), (self.first + pitch, 0.0)]
        return primary, secondary

    def extent(self):
        """Half width and height of the footprint with its ring, in the primary's frame."""
        return self.primary.extent()


class OpposedTransformer(_Windings):
    """Primary and secondary one-turn octagons on one centre, the secondary inside, with their
    leads on opposite sides: the primary's leave its bottom flat downwards, the secondary's leave
    its top flat upwards and cross over the primary's top flat. The transformer can then sit
    between the two stages, each set of leads facing its own stage. The coupling stays the
    model's.
    """

    def __init__(self, primary_henry, secondary_henry, width_um, lead_um):
        super().__init__(primary_henry, secondary_henry, width_um, lead_um)
        if self.secondary.outer + 2 * (self.WINDING_SPACE_UM + width_um) > self.primary.inner:
            raise ValueError(f"a {secondary_henry * 1e12:.1f} pH secondary does not fit inside a "
                             f"{primary_henry * 1e12:.1f} pH primary")
        # the secondary's lead ends sit a lead length beyond the primary's top flat
        self.top = self.centre[1] + self.primary.outer / 2 + lead_um

    def ports(self):
        half = self.primary.pitch / 2
        # s1 is the right-hand lead, so that currents into p1 and s1 circulate the same way
        return {"p1": (-half, 0.0), "p2": (half, 0.0), "s1": (half, self.top), "s2": (-half, self.top),
                **ring_ends(self.primary, -half, half)}

    def ring(self):
        """The ring in two halves, each open where a set of leads passes."""
        radius = ring_radius(self.primary)
        corners = octagon(2 * radius, self.centre)
        half = self.primary.pitch / 2
        clear = self.width / 2 + LEAD_GAP_UM + RING_WIDTH_UM / 2
        bottom, top = self.centre[1] - radius, self.centre[1] + radius
        east = [(half + clear, bottom), corners[0], corners[1], corners[2], corners[3], (half + clear, top)]
        west = [(-half - clear, top), corners[4], corners[5], corners[6], corners[7], (-half - clear, bottom)]
        return [east, west]

    def centrelines(self):
        """Primary from p1 round to p2, secondary from s1 round to s2, both clockwise."""
        primary = self.primary.centreline()
        half = self.secondary.pitch / 2
        corners = octagon(self.secondary.mean, self.centre)
        top = self.centre[1] + self.secondary.mean / 2
        secondary = [(half, self.top), (half, top), corners[3], corners[2], corners[1], corners[0],
                     corners[7], corners[6], corners[5], corners[4], (-half, top), (-half, self.top)]
        return primary, secondary

    def extent(self):
        """Half width and height of the footprint with its ring, in the primary's frame."""
        ring = self.primary.outer / 2 + RING_SPACE_UM + RING_WIDTH_UM
        return ring, self.centre[1] + ring


def transformer_kind(spec):
    """The transformer class that a footprint entry of the plan asks for."""
    return OpposedTransformer if spec.get("opposed") else Transformer
