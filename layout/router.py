"""A maze router for the floorplan's straps: the shortest clear square path on one metal."""
import heapq

import numpy as np
import pya

# grid of the search, um; a path's corners fall on it and its ends are stubs to the exact pins
PITCH_UM = 2.0
# a corner costs as much as this much length, so paths keep few corners
BEND_UM = 6.0
# space to other metal of another net, um (TopMetal2 TM2.b is 2.0)
SPACE_UM = 2.0
# around each end, the strap may touch the metal it lands on
END_UM = 4.0


class RouteError(Exception):
    pass


class Router:
    """Holds the obstacles of each metal and routes straps one after another.

    static: {metal: Region} that no strap may cross except at its own ends (the core's metal,
    the footprints); pieces: [(net, Region)] of the frame's pieces, which only a strap ending on
    that net may touch (net None: none); every routed strap becomes an obstacle on its metal for
    straps that share neither of its two nets.
    """

    def __init__(self, dbu, bounds, static, pieces):
        self.dbu = dbu
        self.x0, self.y0, x1, y1 = bounds
        self.nx = int((x1 - self.x0) / PITCH_UM) + 1
        self.ny = int((y1 - self.y0) / PITCH_UM) + 1
        self.static = static
        self.pieces = pieces
        self.routed = []
        self.cache = {}

    def raster(self, region):
        """Cells that the region touches at all, as a boolean grid [ix, iy]."""
        grid = np.zeros((self.nx, self.ny), dtype=bool)
        if region.is_empty():
            return grid
        step = int(round(PITCH_UM / self.dbu))
        origin = pya.Point(int(round(self.x0 / self.dbu)) - step // 2, int(round(self.y0 / self.dbu)) - step // 2)
        areas = region.rasterize(origin, pya.Vector(step, step), pya.Vector(step, step), self.nx, self.ny)
        for iy, row in enumerate(areas):
            grid[:, iy] = np.array(row[: self.nx]) > 0.0
        return grid

    def blocked(self, metal, nodes, width, ends):
        """Cells a strap of this width may not centre on: the static metal (but within the end
        windows), the pieces of other nets, the pieces of no net (but within the end windows)
        and the straps routed on this metal that share neither of its nets."""
        grow = int(round((width / 2 + SPACE_UM) / self.dbu))
        key = (metal, grow)
        if key not in self.cache:
            self.cache[key] = self.raster(self.static[metal].sized(grow))
        reach = int(round((END_UM + width / 2) / self.dbu))
        windows = pya.Region()
        for x, y in ends:
            px, py = int(round(x / self.dbu)), int(round(y / self.dbu))
            windows.insert(pya.Box(px - reach, py - reach, px + reach, py + reach))
        inside = self.raster(windows) & ~self.raster(pya.Region(windows.bbox()) - windows)
        grid = self.cache[key] & ~inside
        lifted = pya.Region()
        fixed = pya.Region()
        for other, shape in self.pieces:
            if other is None:
                lifted += shape.sized(grow)
            elif other not in nodes:
                fixed += shape.sized(grow)
        for other, other_metal, shape in self.routed:
            if not other & nodes and other_metal == metal:
                fixed += shape.sized(grow)
        return grid | self.raster(lifted - windows) | self.raster(fixed)

    def cell(self, point):
        return (int(round((point[0] - self.x0) / PITCH_UM)), int(round((point[1] - self.y0) / PITCH_UM)))

    def place(self, cell):
        return (self.x0 + cell[0] * PITCH_UM, self.y0 + cell[1] * PITCH_UM)

    def search(self, grid, start, goals, box):
        """A* over the free cells with a cost per corner; returns the cells from start to the
        first goal cell reached, box the goal cells' bounds (ix1, iy1, ix2, iy2)."""
        moves = ((1, 0), (-1, 0), (0, 1), (0, -1))
        bend = BEND_UM / PITCH_UM
        frontier = [(0.0, 0.0, start, -1)]
        best = {(start, -1): 0.0}
        parent = {}
        while frontier:
            _, cost, here, heading = heapq.heappop(frontier)
            if here in goals:
                path = [here]
                key = (here, heading)
                while key in parent:
                    key = parent[key]
                    path.append(key[0])
                return path[::-1]
            if cost > best.get((here, heading), float("inf")):
                continue
            for direction, (dx, dy) in enumerate(moves):
                there = (here[0] + dx, here[1] + dy)
                if not (0 <= there[0] < self.nx and 0 <= there[1] < self.ny) or grid[there]:
                    continue
                step = cost + 1.0 + (bend if heading not in (-1, direction) else 0.0)
                if step < best.get((there, direction), float("inf")):
                    best[(there, direction)] = step
                    parent[(there, direction)] = (here, heading)
                    guess = max(box[0] - there[0], 0, there[0] - box[2]) + max(box[1] - there[1], 0, there[1] - box[3])
                    heapq.heappush(frontier, (step + guess, step, there, direction))
        return None

    def route(self, nodes, metals, width, start, end, ends=None):
        """(metal, corner points) of the cheapest path over the allowed metals, the first metal
        kept unless another is more than a tenth shorter. end is a point, or a box (x1, y1, x2,
        y2) of the strap's own net that the path may end anywhere in, a half width inside. ends:
        the strap's own two ends, around which it may touch other metal (start and end unless given)."""
        found = []
        if len(end) == 4:
            x1, y1, x2, y2 = end
            inset = width / 2
            first_goal = self.cell((x1 + inset, y1 + inset))
            last_goal = self.cell((x2 - inset, y2 - inset))
            if first_goal[0] > last_goal[0] or first_goal[1] > last_goal[1]:
                raise RouteError(f"a strap {width} um wide does not fit in its end's box")
            box = (first_goal[0], first_goal[1], last_goal[0], last_goal[1])
            goals = {(i, j) for i in range(box[0], box[2] + 1) for j in range(box[1], box[3] + 1)}
            ends = ends or (start,)
        else:
            box = self.cell(end) * 2
            goals = {self.cell(end)}
            ends = ends or (start, end)
        for metal in metals:
            grid = self.blocked(metal, nodes, width, ends)
            first = self.cell(start)
            grid[first] = False
            if len(end) == 2:
                grid[self.cell(end)] = False
            free = {goal for goal in goals if not grid[goal]}
            cells = self.search(grid, first, free, box) if free else None
            if cells is None:
                continue
            tail = [end] if len(end) == 2 else []
            points = corners([start] + [self.place(c) for c in cells] + tail)
            found.append((length(points) + BEND_UM * (len(points) - 2), metal, points))
        if not found:
            raise RouteError(f"no clear path on {', '.join(metals)}")
        cost, metal, points = found[0]
        for other_cost, other_metal, other_points in found[1:]:
            if other_cost < 0.9 * cost:
                cost, metal, points = other_cost, other_metal, other_points
        return metal, points

    def add(self, nodes, metal, width, points):
        path = pya.DPath([pya.DPoint(x, y) for x, y in points], width).to_itype(self.dbu)
        self.routed.append((set(nodes), metal, pya.Region(path.polygon())))


def square(points):
    """A jog into each slanted step, so every segment runs along x or y."""
    out = [points[0]]
    for x, y in points[1:]:
        last_x, last_y = out[-1]
        if abs(x - last_x) > 1e-6 and abs(y - last_y) > 1e-6:
            out.append((x, last_y) if abs(y - last_y) < abs(x - last_x) else (last_x, y))
        out.append((x, y))
    return out


def corners(points):
    """The path's corners only, its straight runs merged."""
    points = square(points)
    kept = [points[0]]
    for here, after in zip(points[1:], points[2:]):
        before = kept[-1]
        straight = (abs(before[0] - here[0]) < 1e-6 and abs(here[0] - after[0]) < 1e-6) or \
                   (abs(before[1] - here[1]) < 1e-6 and abs(here[1] - after[1]) < 1e-6)
        if not straight and here != before:
            kept.append(here)
    if points[-1] != kept[-1]:
        kept.append(points[-1])
    return kept


def length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))
