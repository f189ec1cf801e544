"""ip_dac: draws initpredict's DAC unit array with gdstk (`make gds`).

Each side is a common-centroid MSB block and an LSB block, each in a ring of grounded dummies, with
the bridge alone in a channel between them. Side N mirrors side P.
"""
import os
import sys

import gdstk

# IHP SG13G2 layer map (layer, datatype); labels on datatype 25 of the same metal
M3, V3, M4, V4, M5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TV1, TM1, TV2, TM2 = (36, 0), (129, 0), (125, 0), (126, 0), (133, 0), (134, 0)
TEXT = 25

PX = PY = 5.0      # pitch: TopMetal1 plates 2.48 apart (TM1.b 1.64), Metal5 1.2 (M5.e 0.24)
CU = 2.6           # MIM 2.6 x 2.6 (spice/ip_dac.spice)
M5_H = CU / 2 + 0.6        # Metal5 enclosure of MIM 0.6 (MIM.c)
TM1_H = 1.26               # the PCell's plate: 0.04 inside MIM
STRAP = 0.95               # half height of a TopMetal1 row strap: holds a TopVia2 (0.9 + 2 x 0.5)
NCOL = 9                   # ring, 7 active, ring
MIRROR = 2 * NCOL * PX - PX  # side N: x -> MIRROR - x (its ring column abuts side P's)

# MSB block rows (y, top down): ring 0, active 1..5, ring 6. Bridge channel, then the LSB block.
Y_MSB = [-r * PY for r in range(7)]
Y_SPAD = Y_MSB[6] - TM1_H - 1.74 - 1.0          # S landing pad centre, 1.74 below the ring plates
Y_BR = Y_SPAD - 1.0 - 0.2 - M5_H                # bridge: its Metal5 0.2 below the S pad
Y_LPAD = Y_BR - TM1_H - 3.0 - 1.0               # L landing pad centre, 3 um below the bridge plate
Y_LSB = [Y_LPAD - 1.0 - 1.74 - TM1_H - r * PY for r in range(7)]
Y_FOOT = Y_LSB[6] - M5_H - 1.5                  # collectors' lower ends and their labels

MSB_NETS = ["B5", "B6", "B7", "B8", "B9", "F"]  # Metal4 tracks under an MSB row, this order
LSB_NETS = ["B0", "B1", "B2", "B3", "B4"]
TRACK_W = 0.25
MSB_TRACK = [-1.375, -0.825, -0.275, 0.275, 0.825, 1.375]
LSB_TRACK = [-1.1, -0.55, 0.0, 0.55, 1.1]
# Metal3 collectors left of the ring: LSB nets nearest (they start lower down), then MSB nets
COLLECTOR = {net: -M5_H - 0.8 - 0.8 * i for i, net in enumerate(LSB_NETS + MSB_NETS)}
SPINE_X = 4 * PX + PX / 2    # TopMetal2 spines and the bridge: over the gap between columns 4 and 5


def common_centroid(centre, pairs, spares=()):
    """Nets on a 5 x 7 grid (rows 1..5, columns 1..7): the centre net in the middle, then each pair
    of places symmetric about it, nearest first, takes the next net of the sequence."""
    grid = {(3, 4): centre} | {rc: None for rc in spares}
    half = sorted(((r, c) for r in range(1, 6) for c in range(1, 8) if (r, c) < (3, 4) and (r, c) not in grid),
                  key=lambda rc: ((rc[0] - 3) ** 2 + (rc[1] - 4) ** 2, rc))
    assert len(half) == len(pairs), (len(half), len(pairs))
    for (r, c), net in zip(half, pairs):
        grid[(r, c)] = grid[(6 - r, 8 - c)] = net
    return grid


# MSB: 17 pairs, Cf's two nearest the middle; LSB: the four corners stay empty, 15 pairs
MSB_GRID = common_centroid("B5", ["F", "B9", "B8", "B9", "B7", "B9", "B8", "B9", "F",
                                  "B9", "B8", "B6", "B9", "B7", "B9", "B8", "B9"])
LSB_GRID = common_centroid("B0", ["B4", "B3", "B4", "B2", "B4", "B3", "B4", "B1",
                                  "B4", "B3", "B4", "B2", "B4", "B3", "B4"],
                           spares=[(1, 1), (1, 7), (5, 1), (5, 7)])


class Side:
    """Draws one side into the top cell; side N mirrors x and renames the nets."""

    def __init__(self, top, unit, side):
        self.top, self.unit, self.side = top, unit, side

    def x(self, x):
        return x if self.side == "P" else MIRROR - x

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((self.x(x0), self.x(x1)))
        self.top.add(gdstk.rectangle((xa, min(y0, y1)), (xb, max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, net, x, y):
        text = net if net == "VSSA" else net[0] + self.side + net[1:]   # S -> SP, B5 -> BP5
        self.top.add(gdstk.Label(text, (self.x(x), y), layer=layer[0], texttype=TEXT))

    def place(self, x, y):
        self.top.add(gdstk.Reference(self.unit, (self.x(x), y)))

    def ring(self, ys):
        """Dummies around a block, Metal5 links and TopMetal1 frame, TopVia1 ties in the links."""
        top, bottom = ys[0], ys[6]
        for r, y in enumerate(ys):
            for c in range(NCOL):
                if r in (0, 6) or c in (0, NCOL - 1):
                    self.place(c * PX, y)
        for y, out in ((top, 1), (bottom, -1)):   # rows: frame strap on to side N's, on the plates'
            # outer half (0.6 further from the block's straps), links to the next dummy
            self.rect(TM1, 0, y + out * TM1_H, NCOL * PX, y - out * (2 * STRAP - TM1_H))
            for c in range(NCOL):
                self.rect(M5, c * PX + M5_H - 0.01, y - STRAP, (c + 1) * PX - M5_H + 0.01, y + STRAP)
                self.square(TV1, c * PX + PX / 2, y, 0.21)
        for c in (0, NCOL - 1):   # columns
            self.rect(TM1, c * PX - STRAP, bottom, c * PX + STRAP, top)
            for y in ys[:-1]:
                self.rect(M5, c * PX - STRAP, y - M5_H + 0.01, c * PX + STRAP, y - PY + M5_H - 0.01)
                self.square(TV1, c * PX, y - PY / 2, 0.21)

    @staticmethod
    def spines(top_net):
        """TopMetal2 spines: S has one over every column gap, so that each MSB unit has the same
        TopMetal2 edges over its Metal5 (0.14 fF each); L one over the middle gap."""
        return [c * PX + PX / 2 for c in range(NCOL - 1)] if top_net == "S" else [SPINE_X]

    def block(self, ys, grid, nets, tracks, top_net):
        """Active units, Metal4 tracks, Via3 to the collectors, top-plate straps with TopVia2."""
        for r in range(1, 6):
            y = ys[r]
            row = {c: grid[(r, c)] for c in range(1, 8)}
            live = [c for c, net in row.items() if net]
            for c, net in row.items():
                if net is None:        # an LSB corner: left empty, no grounded plate beside L
                    continue
                self.place(c * PX, y)
                t = y + tracks[nets.index(net)]
                for dx in (-0.6, 0.6):
                    self.square(V4, c * PX + dx, t, 0.095)
            self.rect(TM1, min(live) * PX - M5_H, y - STRAP, max(live) * PX + M5_H, y + STRAP)
            for x in (self.spines(top_net)[1:-1] if top_net == "S" else [SPINE_X]):
                self.square(TV2, x, y, 0.45)
            for net, dy in zip(nets, tracks):   # a track runs only as far as its last unit
                xc, here = COLLECTOR[net], [c for c in live if row[c] == net]
                if here:
                    self.rect(M4, xc - 0.145, y + dy - TRACK_W / 2, max(here) * PX + 0.8, y + dy + TRACK_W / 2)
                    self.square(V3, xc, y + dy, 0.095)
        for net, dy in zip(nets, tracks):   # collectors from the net's top row down to the foot
            xc, first = COLLECTOR[net], min(r for r in range(1, 6) if net in [grid[(r, c)] for c in range(1, 8)])
            self.rect(M3, xc - 0.15, Y_FOOT, xc + 0.15, ys[first] + dy + 0.2)
            self.label(M3, net, xc, Y_FOOT + 0.3)
        for x in self.spines(top_net):
            self.rect(TM2, x - 1.0, ys[5] - 1.0, x + 1.0, (ys[0] if top_net == "S" else ys[1]) + 1.0)
        if top_net == "S":    # the spines joined over the top ring row
            self.rect(TM2, PX / 2 - 1.0, ys[0] - 1.0, NCOL * PX - 1.5 * PX + 1.0, ys[0] + 1.0)
        self.label(TM2, top_net, SPINE_X, ys[3])

    def bridge(self):
        """Top plate up to the S spine, bottom plate down a Metal5 tongue to the L spine."""
        x = SPINE_X
        self.place(x, Y_BR)
        self.rect(TM1, x - STRAP, Y_BR + TM1_H - 0.1, x + STRAP, Y_SPAD + 1.0)  # S stub and pad
        self.square(TV2, x, Y_SPAD, 0.45)
        self.rect(TM2, x - 1.0, Y_SPAD - 1.0, x + 1.0, Y_MSB[5])               # S spine on down
        self.rect(M5, x - 0.6, Y_LPAD - 0.6, x + 0.6, Y_BR - M5_H + 0.01)      # L tongue
        self.rect(TM1, x - 1.0, Y_LPAD - 1.0, x + 1.0, Y_LPAD + 1.0)          # L pad
        self.square(TV1, x, Y_LPAD, 0.21)
        self.square(TV2, x, Y_LPAD, 0.45)
        self.rect(TM2, x - 1.0, Y_LSB[1], x + 1.0, Y_LPAD + 1.0)               # L spine on up

    def draw(self):
        self.ring(Y_MSB)
        self.ring(Y_LSB)
        for c in (0, NCOL - 1):   # the two frames joined through the channel
            self.rect(TM1, c * PX - STRAP, Y_LSB[0], c * PX + STRAP, Y_MSB[6])
        for c in range(NCOL - 1):   # grounded Metal5 in the MSB column gaps, between S straps and tracks
            x = c * PX + PX / 2
            self.rect(M5, x - 0.36, Y_MSB[6], x + 0.36, Y_MSB[0])
        self.block(Y_MSB, MSB_GRID, MSB_NETS, MSB_TRACK, "S")
        self.block(Y_LSB, LSB_GRID, LSB_NETS, LSB_TRACK, "L")
        self.bridge()
        if self.side == "P":
            self.label(TM1, "VSSA", 0, Y_MSB[0])


def unit_cell():
    """cap_cmim 2.6u x 2.6u as the kit's PCell draws it: MIM, Metal5 plate 0.6 around, TopMetal1
    plate 0.04 inside, four Vmim 0.42 at 0.84 apart."""
    cell = gdstk.Cell("ip_dac_unit")
    for layer, h in ((MIM, CU / 2), (M5, M5_H), (TM1, TM1_H)):
        cell.add(gdstk.rectangle((-h, -h), (h, h), layer=layer[0], datatype=layer[1]))
    for vx in (-0.63, 0.63):
        for vy in (-0.63, 0.63):
            cell.add(gdstk.rectangle((vx - 0.21, vy - 0.21), (vx + 0.21, vy + 0.21), layer=VMIM[0], datatype=VMIM[1]))
    return cell


def build():
    lib = gdstk.Library("ip_dac", unit=1e-6, precision=1e-9)
    unit = unit_cell()
    top = gdstk.Cell("ip_dac")
    for side in "PN":
        Side(top, unit, side).draw()
    lib.add(top, unit)
    return lib


def main(argv):
    out = argv[1] if len(argv) > 1 else os.path.join("build", "gds", "ip_dac.gds")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    build().write_gds(out)


if __name__ == "__main__":
    main(sys.argv)
