import heapq
import itertools
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

import gdsfile

# front-end layers of SG13G2 (sg13g2.lyp)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# LU.b, "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie", in um
LIMIT = 20.0

# resolution of the farthest point in um, and the splits allowed per N+ area
TOLERANCE = 1e-5
REFINEMENTS = 20000


class LatchupError(Exception):
    pass


def substrate(layout, cell):
    """Return the N+ Activ and the substrate ties in the p-substrate of the flattened cell, merged."""

    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(layout.begin_shapes(cell, index))

    # the kit's derivations in ihp-sg13g2.drc:
    #   pwell = chip - PWell.block - NWell - rim of DigiSub
    #   nact_fet = (Activ - (pSD + nSD.block)) & pwell
    #   ptap = Activ & pSD & pwell
    # The kit keeps the gate area in nact_fet and asks no Cont of a ptap, and both are followed here.
    digisub = shapes(DIGISUB)
    rim = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    wells = shapes(NWELL) + shapes(PWELL_BLOCK) + rim
    activ = shapes(ACTIV)
    psd = shapes(PSD)
    n_plus = activ - psd - shapes(NSD_BLOCK) - wells
    ties = (activ & psd) - wells
    return n_plus.merged(), ties.merged()


def edges(region, dbu):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in region.each() for edge in polygon.each_edge()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def distance_table(points, segments):
    x1, y1, x2, y2 = segments.T
    dx, dy = x2 - x1, y2 - y1
    px, py = points[:, :1] - x1, points[:, 1:] - y1
    along = np.clip((px * dx + py * dy) / (dx * dx + dy * dy), 0, 1)
    return np.hypot(px - along * dx, py - along * dy)


def within(piece, segments, reach):
    """Return the segments whose bounding box comes within reach of the piece's."""
    left, bottom = piece.min(axis=0) - reach
    right, top = piece.max(axis=0) + reach
    x1, y1, x2, y2 = segments.T
    keep = (np.minimum(x1, x2) <= right) & (np.maximum(x1, x2) >= left)
    keep &= (np.minimum(y1, y2) <= top) & (np.maximum(y1, y2) >= bottom)
    return segments[keep]


def bounds(piece, segments):
    # The distance to one tie edge is convex, so over a convex piece it peaks at a vertex. The smallest of
    # those peaks bounds the piece from above, and the best vertex is a point of the area that bounds it
    # from below.
    table = distance_table(piece, segments)
    nearest = table.min(axis=1)
    best = int(nearest.argmax())
    return nearest[best], piece[best], table.max(axis=0).min()


def cut(piece, axis):
    middle = (piece[:, axis].min() + piece[:, axis].max()) / 2
    halves = []
    for side in (-1, 1):
        kept = []
        for start, end in zip(piece, np.roll(piece, -1, axis=0)):
            start_in = side * (start[axis] - middle) >= 0
            if start_in:
                kept.append(start)
            if start_in != (side * (end[axis] - middle) >= 0):
                point = start + (middle - start[axis]) / (end[axis] - start[axis]) * (end - start)
                point[axis] = middle
                kept.append(point)
        halves.append(np.array(kept))
    return halves


def farthest(polygon, segments, dbu):
    """Return the largest distance from a point of the polygon to the nearest segment, and that point."""
    box = polygon.bbox().to_dtype(dbu)
    if len(segments) == 0:
        return math.inf, (box.center().x, box.center().y)
    pieces = [np.array([(point.x, point.y) for point in part.each_point()], dtype=float) * dbu
              for part in polygon.decompose_convex()]

    # Only a segment within a piece's upper bound of it can be the nearest to a point of the piece, so
    # each half keeps the segments within the bound of the piece it was cut from.
    reach = distance_table(pieces[0][:1], segments).min() + math.hypot(box.width(), box.height())
    segments = within(np.concatenate(pieces), segments, reach)

    # branch and bound over convex pieces
    best = [-1.0, None]
    queue = []
    order = itertools.count()

    def assess(pieces, segments, reach):
        results = []
        for piece in pieces:
            near = within(piece, segments, reach)
            results.append((piece, near, bounds(piece, near)))
        for _, _, (lower, point, _) in results:
            if lower > best[0]:
                best[:] = [lower, point]
        return results

    def rank(results):
        uppers = [upper for _, _, (_, _, upper) in results]
        return round(max(uppers) / TOLERANCE), sum(upper - best[0] > TOLERANCE for upper in uppers)

    def keep(results):
        for piece, near, (_, _, upper) in results:
            if upper - best[0] > TOLERANCE:
                heapq.heappush(queue, (-upper, next(order), piece, near))

    keep(assess(pieces, segments, reach))
    for _ in range(REFINEMENTS):
        if not queue or -queue[0][0] - best[0] <= TOLERANCE:
            return best[0], tuple(best[1])
        top, _, piece, near = heapq.heappop(queue)

        # Split along the axis that lowers the bound more, or else leaves fewer halves to refine, or else
        # along the longer side. Along a line midway between two parallel tie edges the distance is flat,
        # and splitting across that line alone keeps the pieces few.
        splits = []
        for axis in np.argsort(-np.ptp(piece, axis=0), kind="stable"):
            if np.ptp(piece[:, axis]) > TOLERANCE:
                splits.append(assess(cut(piece, axis), near, -top))
        if splits:
            keep(min(splits, key=rank))

    # Report the upper bound of an area that does not settle, so that it can fail but never pass wrongly.
    return max([best[0]] + [-item[0] for item in queue]), tuple(best[1])


def measure(layout, cell):
    """Return the distance to the nearest substrate tie and the place of the farthest point of every N+ area."""
    # The kit's deck grows the ties in 0.5 um octagon steps and flags only an area that none of them reaches.
    # The rule text counts any portion of an area, so each area is measured here at its farthest point, with
    # exact distances. N+ lacks pSD and a tie has it, so no N+ point lies inside a tie and the distance to
    # the tie edges is the distance to the ties.
    n_plus, ties = substrate(layout, cell)
    segments = edges(ties, layout.dbu)
    polygons = sorted(n_plus.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return [farthest(polygon, segments, layout.dbu) for polygon in polygons]


def main(argv):
    found = gdsfile.measured(argv, "latchup", LatchupError, measure)
    if found is None:
        return 2
    layout, cell, areas = found
    if not areas:
        print(f"latchup: no N+ area outside an NWell in {cell.name}")
        return 0
    offenders = [(distance, place) for distance, place in areas if distance > LIMIT]
    for distance, (x, y) in offenders:
        if math.isinf(distance):
            print(f"latchup: N+ at ({x:.3f}, {y:.3f}) um has no substrate tie")
        else:
            print(f"latchup: N+ at ({x:.3f}, {y:.3f}) um is {distance:.3f} um from the nearest substrate tie")
    plural = "" if len(areas) == 1 else "s"
    if offenders:
        print(f"latchup: {len(offenders)} of {len(areas)} N+ area{plural} beyond {LIMIT:.2f} um from a substrate tie (LU.b)")
        return 1
    farthest_distance = max(distance for distance, _ in areas)
    print(f"latchup: {len(areas)} N+ area{plural}, farthest {farthest_distance:.3f} um from a substrate tie")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
