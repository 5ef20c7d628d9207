import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# ROWS, BOTTOM TO TOP
# Groups split by '|' share a column: stage 1, stage 2 and stage 3 from left to right, so each
# stage's NMOS, load and capacitors stack up. XR1 and XR2 end at their stage's drain, XM1 is
# split around its two diodes, and the lag capacitors sit right above the stage 1 load. XMD2 is
# drawn as two halves in parallel, which keeps the row, and so every drop from it, short. The
# neutralizer takes a fourth column beside stage 3, with XCN at the outer edge, so the XN track is
# short and runs clear of XO.
ROWS = [
    ['XR1', 'XSU1A', 'XSU1B', 'XM1:1', 'XMD1A', 'XM1:2', 'XMD1B', 'XM1:1', 'XSW1', 'XRZ1', '|',
     'XR2', 'XSU2A', 'XSU2B', 'XM2', 'XMD2/2', 'XMD2/2', '|',
     'XR3', 'XM3', '|',
     'XRN', 'XMN', 'XMDN', 'XRG'],
    ['XSC1', 'XP1', '|', 'XSC2', 'XP2', '|', 'XP3', '|', 'XPN'],
    ['XCC1', 'XCL1B', 'XCL1A', '|', 'XCC2', '|', '|', 'XCCN', 'XCN'],
    ['XRS2', 'XCS2'],
    ['XCD1', 'XCD2', 'XCD3'],
]

# The stage outputs take the tracks nearest the devices. The VDD track runs next, between each
# stage's output and its input, to keep the drain-gate coupling down.
NEAR = ['D1', 'D2', 'XO', 'VDD', 'XI', 'G2', 'G3', 'S1']

draw.build('sculpin_amp', ROWS, NEAR)
