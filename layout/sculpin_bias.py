import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# ROWS, BOTTOM TO TOP
# The mirror row is common-centroid about its middle: every A unit mirrors its B unit, the four
# reference units sit in the centre, and a mirror-sized dummy closes each end.
ROWS = [
    ['dummy:XMR1', 'XM3A', 'XC3A', 'XM2A', 'XC2A', 'XM1A', 'XC1A', 'XMR1', 'XCR1', 'XMR3', 'XCR3',
     'XM2C', 'XC2C', 'XCR4', 'XMR4', 'XCR2', 'XMR2', 'XC1B', 'XM1B', 'XC2B', 'XM2B', 'XC3B', 'XM3B', 'dummy:XMR1'],
    ['XRV', 'XRB'],
    ['XRC', 'XNV1', 'XNV2', 'XNB1', 'XNB2', 'XCB2', 'XSB', 'XSU1', 'XINN', 'XSWN'],
    ['XINP', 'XSU2', 'XSWP', 'XPB1', 'XPB2', 'XPB3', 'XP1A', 'XP1B', 'XP2A', 'XP2B', 'XP2C', 'XP3A', 'XP3B'],
]

draw.build('sculpin_bias', ROWS)
