import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS

# LU.b, every part of an N+ area against a polygon inscribed in the 20 um circle (19.98 um apothem)
LIMIT = 20.0
SIDES = 64
STEP = 0.05


def disc(radius, dbu):
    points = [pya.Point(round(radius * math.cos(2 * math.pi * n / SIDES) / dbu),
                        round(radius * math.sin(2 * math.pi * n / SIDES) / dbu)) for n in range(SIDES)]
    return pya.Polygon(points)


def uncovered(areas, ties, radius, dbu):
    return areas - ties.minkowski_sum(disc(radius, dbu)).merged()


def fail(text):
    print('%s: %s' % (cell, text))
    sys.exit(1)


# LAYOUT
layout = pya.Layout()
try:
    layout.read('build/gds/%s.gds' % cell)
except RuntimeError as error:
    fail('cannot read the layout: %s' % error)
top = layout.cell(cell)
if top is None:
    fail('no top cell %s' % cell)
dbu = layout.dbu


def region(name):
    return pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


activ = region('activ')
psd = region('psd')
nwell = region('nwell')
outside = pya.Region(top.bbox().enlarged(1000, 1000)) - nwell
areas = (activ - psd) & outside     # N+ active in the substrate
ties = (activ & psd) & outside      # substrate ties
if areas.is_empty():
    fail('no N+ active outside NWell, so nothing was measured')
if ties.is_empty():
    fail('%d N+ areas and no substrate tie' % areas.count())

# FARTHEST PART
far = uncovered(areas, ties, LIMIT, dbu)
for polygon in far.each():
    box = polygon.bbox().to_dtype(dbu)
    print('%s: LU.b: N+ active at (%.2f, %.2f) to (%.2f, %.2f) lies over %g um from a substrate tie'
          % (cell, box.left, box.bottom, box.right, box.top, LIMIT))
if not far.is_empty():
    sys.exit(1)

low, high = 0.0, LIMIT
while high - low > STEP:
    middle = (low + high) / 2
    if uncovered(areas, ties, middle, dbu).is_empty():
        high = middle
    else:
        low = middle
print('%s: %d N+ areas, %d substrate ties, every part within %.2f um of a tie (LU.b: %g um)'
      % (cell, areas.count(), ties.count(), high, LIMIT))
