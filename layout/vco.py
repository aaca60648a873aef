#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py  Layout of the ring and its band bank
# ------------------------------------------------------------------------------
import itertools
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'spice'))
from make_vco import CROSS_FF, ELEMENTS, side_um, switch_um  # noqa: E402

# The kit's PCell library imports pya, which the standalone module serves.
KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
sys.modules['pya'] = db
sys.path[:0] = [os.path.join(KIT, 'libs.tech/klayout/python'),
                os.path.join(KIT, 'libs.tech/klayout/python/pycell4klayout-api/source/python')]
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Layers and cuts
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]

CONT_SIZE    = 0.16
CONT_PITCH   = 0.36
VIA_SIZE     = 0.19
VIA_PITCH    = 0.41
VIA_PAD      = 0.40
TOPVIA1_SIZE = 0.42


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, layer, x1, x2, y, width):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def stack(cell, x, y, low, high, pad=VIA_PAD, columns=1):
    """Vias from metal level low to high (1 = Metal1) with a pad on each level."""
    span = (columns - 1) * VIA_PITCH
    for level in range(low, high + 1):
        box(cell, METALS[level - 1], x - span / 2 - pad / 2, y - pad / 2, x + span / 2 + pad / 2, y + pad / 2)
    for level in range(low, high):
        for k in range(columns):
            square(cell, VIAS[level - 1], x - span / 2 + k * VIA_PITCH, y, VIA_SIZE)


# DTrans(x, y) with an integer x would pick the rotation constructor, so the
# displacement always goes in as a vector.
def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def rppd(layout, length):
    resistance = RPPD_RSPEC * length + RPPD_HEADS
    return layout.create_cell('rppd', 'SG13_dev', {'w': '1u', 'l': f'{length}u', 'R': f'{resistance:.1f}'})



# ------------------------------------------------------------------------------
# Stage floorplan (um)
# ------------------------------------------------------------------------------

# The kit's npn13G2 cells abut with their substrate rings merged: the ring
# pieces of neighbours coincide at these pitches, which the deck accepts.
NPN_PITCH_X  = 5.8
NPN_PITCH_Y  = 6.21
NPN_RING_IN  = 2.65     # ring inner edge from the device centre, sideways
NPN_RING_OUT = 3.15     # ring outer edge, sideways
NPN_RING_LOW = -3.13    # ring outer edge below the centre
NPN_RING_TOP = 3.58     # ring outer edge above the centre
NPN_BASE_Y   = -1.14    # base strip centre
NPN_BASE_H   = 0.24
NPN_BASE_X   = 0.975
NPN_COLL_Y   = 1.13     # collector strip centre
NPN_COLL_X   = 0.925
NPN_EMIT_LOW = -0.785   # emitter Metal2 lower edge

STAGE_RAIL       = 1.6
COL0_X       = 5.4      # first HBT column
ROW_B_Y      = 9.1      # switching pairs and latch
ROW_A_Y      = ROW_B_Y + NPN_PITCH_Y   # level shifts and followers
CENTRE_X     = COL0_X + 1.5 * NPN_PITCH_X
STAGE_WIDTH        = 2 * CENTRE_X
STAGE_HEIGHT       = ROW_A_Y + 7.8    # load heads reach into the vcc rail

TAIL_Y       = 2.4      # Activ lower edge of the tail devices
TAIL_H       = 3.0
GATE_BAR_Y   = TAIL_Y - 0.34
DRAIN_BAR_Y  = TAIL_Y + TAIL_H + 0.45
L_BAR_Y      = ROW_B_Y - 2.2
FINGER_PITCH = 0.68
MT_W         = 8.46
ML_W         = 1.66

RE_X         = 0.5      # follower load, left copy
RE_Y         = 2.0
LOAD_Y       = ROW_A_Y + 4.75   # EXTBlock 0.31 um clear of the ring's pSD (EXT.c)

EXT_X        = 1.8      # base and link offsets from an HBT centre
LINK_X       = 1.4
STUB_L       = 1.0

Y_MB         = 1.0
Y_MA         = GATE_BAR_Y
Y_INN        = 6.0
Y_INP        = 7.0
Y_EP_TRACK   = 11.4
Y_EN_TRACK   = 12.8
Y_AN         = 17.2
Y_AP         = 18.6
CAP_Y        = Y_AP      # the top plate centred under its TopMetal1 strip
CAP_SIDE     = round(side_um(CROSS_FF), 2)

RE_L         = 17.26
LOAD_L       = 1.265
RPPD_RSPEC   = 260.0    # ohm per square of the kit's rppd
RPPD_HEADS   = 70.0     # both heads of a 1 um wide rppd


# ------------------------------------------------------------------------------
# Decoder floor plan (um, origin at the bank's lower left, decoder below y = 0)
# ------------------------------------------------------------------------------
# Each column holds its pull-up on the left, turned upright, and its pull-down
# network to the right as one row of abutted nmosHV. The vss rail runs on top
# over the substrate ties, the vcc rail at the bottom over the NWell ties, and
# the four input buses cross the columns below the nmos rows.

DECODER_GATES    = 15
DECODER_PITCH    = 8.0
DECODER_LEFT     = -2.0
DECODER_RIGHT    = DECODER_GATES * DECODER_PITCH

VSS_RAIL         = (-2.0, -1.0)
VCC_RAIL         = (-14.8, -13.8)
BUS_CENTRES      = {3: -4.55, 2: -5.15, 1: -5.75, 0: -6.35}
BUS_WIDTH        = 0.3
SELECT_LEVEL     = -2.35
LINK_LEVEL       = -2.9
LEVEL_WIDTH      = 0.3
SELECT_WIDTH     = 0.5

PULLUP_X         = 1.0
PULLUP_TOP       = -2.2
PULLUP_LENGTH    = 10.68
PULLUP_ACTIV     = 0.3
PULLUP_WELL      = 0.62
PULLUP_GATE_X    = -0.42
PULLUP_GATE_Y    = -2.76

NMOS_X           = 2.6
NMOS_TOP         = -3.3
NMOS_WIDTH       = 0.5
NMOS_GATE        = 0.45
NMOS_GATE_X      = 0.565
NMOS_CONTACT_X   = 0.15
NMOS_GATE_Y      = -4.02

PTAP_BOX         = (2.5, -1.8, 7.5, -1.3)
NTAP_SIZE        = 1.0
NTAP_WELL        = 0.24
THICK_OXIDE_BOX  = (0.0, -13.5, DECODER_RIGHT, -1.0)

CONTACT          = 0.16
POLY_PAD         = 0.30
VIA              = 0.19
DECODER_VIA_PAD          = 0.29
WIRE             = 0.21

DECODER_LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
}

# Abutted nmosHV share the contact of their neighbouring diffusions. The PCell
# puts that contact 0.11 um from its own gate on both sides, so the shared
# diffusion is 0.38 um long and the step between devices 0.83 um, not 0.79.
NMOS_STEP        = 0.83


# ------------------------------------------------------------------------------
# Pull-down networks
# ------------------------------------------------------------------------------

def pull_down(k):
    """Devices (name, drain, input, source) that pull s_k low while code >= k."""
    devices, top = [], f"s{k}"
    for bit in (3, 2, 1, 0):
        rest = k % (1 << bit)
        name = f"XMD{k}{'abcd'[len(devices)]}"
        if (k >> bit) & 1 and rest:
            bottom = f"s{k}n{len(devices) + 1}"
            devices.append((name, top, f"b{bit}", bottom))
            top = bottom
        else:
            devices.append((name, top, f"b{bit}", "vss"))
        if rest == 0:
            break
    return devices


def diffusion_row(devices):
    """Order the devices into one row of shared diffusions.

    Returns the nets of the row's contacts and the inputs of its gates. An inner
    net that comes back at a second contact needs a link; the order with the
    fewest and shortest links wins.
    """
    output = devices[0][1]
    best = None
    for order in itertools.permutations(devices):
        for flips in itertools.product((False, True), repeat=len(order)):
            nets, inputs = [], []
            for (_, drain, gate, source), flip in zip(order, flips):
                first, second = (source, drain) if flip else (drain, source)
                if not nets:
                    nets.append(first)
                elif nets[-1] != first:
                    break
                nets.append(second)
                inputs.append(gate)
            else:
                linked = {net for net in nets if net not in (output, "vss") and nets.count(net) > 1}
                span = sum(max(i for i, other in enumerate(nets) if other == net) - nets.index(net)
                           for net in linked)
                cost = (len(linked), span)
                if best is None or cost < best[0]:
                    best = (cost, nets, inputs)
    return best[1], best[2]


# ------------------------------------------------------------------------------
# Band decoder
# ------------------------------------------------------------------------------

def draw_decoder(layout):
    cell = layout.create_cell("vco_decoder")
    layer = {name: layout.layer(*number) for name, number in DECODER_LAYERS.items()}

    def box(name, left, bottom, right, top):
        cell.shapes(layer[name]).insert(db.DBox(left, bottom, right, top))

    def square(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vertical(name, x, y1, y2, width=WIRE):
        box(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def level(y, left, right):
        box("Metal2", left, y - LEVEL_WIDTH / 2, right, y + LEVEL_WIDTH / 2)

    def via1(x, y):
        square("Via1", x, y, VIA)
        box("Metal1", x - WIRE / 2, y - DECODER_VIA_PAD / 2, x + WIRE / 2, y + DECODER_VIA_PAD / 2)

    def place(device, x, y, rotation=db.DTrans.R0):
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    ptap_size = {"w": f"{PTAP_BOX[2] - PTAP_BOX[0]}u", "l": f"{PTAP_BOX[3] - PTAP_BOX[1]}u"}
    nmos = layout.create_cell("nmosHV", "SG13_dev", {"w": "0.5u", "l": "0.45u", "ng": 1})
    pmos = layout.create_cell("pmosHV", "SG13_dev", {"w": "0.3u", "l": "10u", "ng": 1})
    ptap = layout.create_cell("ptap1", "SG13_dev", ptap_size)
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{NTAP_SIZE}u", "l": f"{NTAP_SIZE}u"})

    # Rails and input buses
    box("Metal1", DECODER_LEFT, VSS_RAIL[0], DECODER_RIGHT, VSS_RAIL[1])
    box("Metal1", DECODER_LEFT, VCC_RAIL[0], DECODER_RIGHT, VCC_RAIL[1])
    for centre in BUS_CENTRES.values():
        box("Metal2", DECODER_LEFT, centre - BUS_WIDTH / 2, DECODER_RIGHT, centre + BUS_WIDTH / 2)

    # One oxide region over all devices and substrate ties keeps the gaps
    # between the PCells' own boxes from breaking the ThickGateOx rules. It
    # stops above the NWell ties, which would need 0.62 um of NWell inside it.
    box("ThickGateOx", *THICK_OXIDE_BOX)

    for k in range(1, DECODER_GATES + 1):
        x0 = (k - 1) * DECODER_PITCH
        select_x = x0 + DECODER_PITCH / 2

        # Substrate tie
        place(ptap, x0 + PTAP_BOX[0], PTAP_BOX[1])

        # Weak pull-up, source at the bottom
        pullup_x = x0 + PULLUP_X
        pullup_bottom = PULLUP_TOP - PULLUP_LENGTH
        place(pmos, pullup_x + PULLUP_ACTIV / 2, pullup_bottom, db.DTrans.R90)
        box("NWell", pullup_x - PULLUP_ACTIV / 2 - PULLUP_WELL, VCC_RAIL[0] - NTAP_WELL,
            pullup_x + PULLUP_ACTIV / 2 + PULLUP_WELL, PULLUP_TOP + PULLUP_WELL)
        place(ntap, pullup_x - NTAP_SIZE / 2, VCC_RAIL[0])
        vertical("Metal1", pullup_x, pullup_bottom + 0.2, VCC_RAIL[1])

        # Pull-up gate to vss
        gate_x = pullup_x + PULLUP_GATE_X
        square("Cont", gate_x, PULLUP_GATE_Y, CONTACT)
        box("GatPoly", gate_x - POLY_PAD / 2, PULLUP_GATE_Y - POLY_PAD / 2,
            pullup_x - PULLUP_ACTIV / 2 - 0.12, PULLUP_GATE_Y + POLY_PAD / 2)
        vertical("Metal1", gate_x, PULLUP_GATE_Y - 0.13, VSS_RAIL[1], CONTACT)

        # Pull-up drain to the select level, with a pad of at least 0.09 um2 (M1.d)
        square("Via1", pullup_x, SELECT_LEVEL, VIA)
        box("Metal1", pullup_x - PULLUP_ACTIV / 2, SELECT_LEVEL - 0.16,
            pullup_x + PULLUP_ACTIV / 2, SELECT_LEVEL + 0.16)

        # Pull-down row and its gates
        nets, inputs = diffusion_row(pull_down(k))
        nmos_left = [x0 + NMOS_X + i * NMOS_STEP for i in range(len(nets))]
        nmos_bottom = NMOS_TOP - NMOS_WIDTH
        for left, name in zip(nmos_left, inputs):
            gate_centre = left + NMOS_GATE_X
            bus_y = BUS_CENTRES[int(name[1])]
            place(nmos, left, nmos_bottom)
            box("GatPoly", gate_centre - NMOS_GATE / 2, NMOS_GATE_Y - POLY_PAD / 2,
                gate_centre + NMOS_GATE / 2, nmos_bottom)
            square("Cont", gate_centre, NMOS_GATE_Y, CONTACT)
            vertical("Metal1", gate_centre, NMOS_GATE_Y + 0.13, bus_y)
            via1(gate_centre, bus_y)

        # Pull-down contacts
        # Every contact gets a full-width strip: a lone inner contact has only
        # the PCell's 0.08 um2 of Metal1, under the 0.09 um2 minimum (M1.d).
        select_right = select_x + SELECT_WIDTH / 2
        links = {}
        for left, net in zip(nmos_left, nets):
            x = left + NMOS_CONTACT_X
            vertical("Metal1", x, nmos_bottom, NMOS_TOP)
            if net == "vss":
                vertical("Metal1", x, NMOS_TOP, VSS_RAIL[0] + 0.5)
            elif net == f"s{k}":
                vertical("Metal1", x, NMOS_TOP, SELECT_LEVEL)
                via1(x, SELECT_LEVEL)
                select_right = max(select_right, x + LEVEL_WIDTH / 2)
            elif nets.count(net) > 1:
                vertical("Metal1", x, NMOS_TOP, LINK_LEVEL)
                via1(x, LINK_LEVEL)
                links.setdefault(net, []).append(x)
        assert len(links) <= 1, f"decoder gate {k} needs a second link level"

        # Inner node link
        for ends in links.values():
            level(LINK_LEVEL, min(ends) - LEVEL_WIDTH / 2, max(ends) + LEVEL_WIDTH / 2)

        # Select line
        level(SELECT_LEVEL, pullup_x - PULLUP_ACTIV / 2, select_right)
        square("Via2", select_x, SELECT_LEVEL, VIA)
        box("Metal3", select_x - SELECT_WIDTH / 2, SELECT_LEVEL - LEVEL_WIDTH / 2,
            select_x + SELECT_WIDTH / 2, 0.0)

    depth = round(-cell.dbbox().bottom, 3)
    return cell, depth
# ------------------------------------------------------------------------------
# Band bank row
# ------------------------------------------------------------------------------

def draw_bank_row(layout, elements):
    pitch         = 8.0
    rail_width    = 1.0
    rail_start    = -2.0
    select_width  = 0.5
    bus_width     = 2.0
    widest_switch = 9.0

    # Element frame: x offsets from the column centre, y from the row bottom
    tie_bottom    = 0.3
    tie_top       = 0.7
    switch_bottom = 1.25
    switch_top    = switch_bottom + widest_switch
    height        = round(switch_top + 1.6, 3)
    keeper_x      = 2.15
    keeper_y      = height - 3.6
    stack_x       = 1.05
    stack_y       = keeper_y + 0.15

    layer = {name: layout.layer(number, 0) for name, number in (
        ('Activ',         1),
        ('GatPoly',       5),
        ('Cont',          6),
        ('Metal1',        8),
        ('Metal2',       10),
        ('pSD',          14),
        ('Via1',         19),
        ('Via2',         29),
        ('Metal3',       30),
        ('NWell',        31),
        ('ThickGateOx',  44),
        ('TopMetal1',   126),
    )}

    row = layout.create_cell('bank_row')
    width = len(elements) * pitch

    def box(name, left, bottom, right, top):
        row.shapes(layer[name]).insert(db.DBox(left, bottom, right, top))

    def square(name, x, y, side):
        box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def place(cell, x, y, rotation=db.DTrans.R0):
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, x, y)))

    # Metal1 pads grow upward to reach the minimum area (M1.d)
    def gate_tap(x, y):
        square('GatPoly', x, y, 0.30)
        square('Cont',    x, y, 0.16)
        box('Metal1', x - 0.145, y - 0.145, x + 0.145, y + 0.185)
        square('Via1',    x, y, 0.19)

    def contact_row(left, right, y):
        for x in (left + 0.15, right - 0.31):
            box('Cont', x, y - 0.08, x + 0.16, y + 0.08)

    keeper = layout.create_cell('pmosHV', 'SG13_dev', {'w': '0.3u', 'l': '2u', 'ng': 1})
    drain_stack = layout.create_cell('via_stack', 'SG13_dev',
                                     {'b_layer': 'Metal1', 't_layer': 'Metal5'})

    # Rails and thick oxide
    # One ThickGateOx sheet covers the whole row, ties included, so that no oxide edge
    # falls between devices and the sheets of stacked rows merge.
    box('Metal1',      rail_start, 0,                    width, rail_width)
    box('Metal1',      rail_start, height - rail_width,  width, height)
    box('ThickGateOx', 0,          0,                    width, height)

    bus_end = 0
    for index, (cap_side, switch_w) in enumerate(elements):
        if not (1.15 <= cap_side <= 4.0 and 2.0 <= switch_w <= widest_switch):
            raise ValueError(f'element {index + 1}: cap {cap_side} um or switch {switch_w} um '
                             'does not fit the column')
        left = index * pitch
        centre = left + pitch / 2

        # Select line
        box('Metal3', centre - select_width / 2, 0, centre + select_width / 2, height)

        # Substrate tie
        box('Activ', left + 1.0, tie_bottom, left + 2.0, tie_top)
        box('pSD', left + 0.97, tie_bottom - 0.03, left + 2.03, tie_top + 0.03)
        contact_row(left + 1.0, left + 2.0, (tie_bottom + tie_top) / 2)

        # Switch, gate on the select line
        # The nmosHV gate lies 0.565 right of its origin, the source strip left of it.
        switch = layout.create_cell('nmosHV', 'SG13_dev',
                                    {'w': f'{switch_w:g}u', 'l': '0.45u', 'ng': 1})
        switch_y = round(switch_top - switch_w, 3)
        place(switch, centre - 0.565, switch_y)
        box('Metal1', centre - 0.495, rail_width / 2, centre - 0.335, switch_y + 0.5)
        gate_tap(centre, switch_top + 0.22)
        box('Metal2', centre - 0.145, switch_top - 0.03, centre + 0.145, switch_top + 0.47)
        square('Via2',   centre, switch_top + 0.22, 0.19)

        # Keeper, turned upright, source up to vcc
        keeper_left = centre + keeper_x
        place(keeper, keeper_left, keeper_y, db.DTrans.R90)
        box('Metal1', keeper_left - 0.3, keeper_y + 2.45, keeper_left, height - rail_width / 2)
        keeper_gate_x = keeper_left - 0.53
        keeper_gate_y = keeper_y + 1.34
        gate_tap(keeper_gate_x, keeper_gate_y)
        box('Metal2', centre - 0.145, keeper_gate_y - 0.145,
            keeper_gate_x + 0.145, keeper_gate_y + 0.145)
        square('Via2', centre, keeper_gate_y, 0.19)

        # NWell and its tie under vcc
        # The tie meets NW.e1 only with the mirrored row above, so a vcc edge must be shared.
        box('NWell', keeper_left - 0.92, keeper_y - 0.62, keeper_left + 1.12, height)
        box('Activ', keeper_left - 0.3, height - 0.7, keeper_left + 0.5, height - 0.3)
        contact_row(keeper_left - 0.3, keeper_left + 0.5, height - 0.5)

        # Drain node: switch drain to keeper drain
        box('Metal1', centre + 0.335, keeper_y + 0.07, keeper_left, keeper_y + 0.23)

        # Cap bottom plate down to the drain node
        place(drain_stack, centre + stack_x, stack_y)

        # Cap, centred on the stack
        cap = layout.create_cell('cmim', 'SG13_dev', {'w': f'{cap_side:g}u', 'l': f'{cap_side:g}u'})
        place(cap, round(centre + stack_x - cap_side / 2, 3), round(stack_y - cap_side / 2, 3))
        bus_end = centre + stack_x + cap_side / 2 + 0.6

    # Ring node bus over the top plates
    box('TopMetal1', rail_start, stack_y - bus_width / 2, bus_end, stack_y + bus_width / 2)

    return row, height
# ------------------------------------------------------------------------------
# Tail device: nmos fingers with a gate bar below and a drain bar above
# ------------------------------------------------------------------------------

def tail(cell, layout, x, fingers, gate_side):
    device = layout.create_cell('nmos', 'SG13_dev', {'w': f'{3 * fingers}u', 'l': '0.3u', 'ng': fingers})
    place(cell, device, x, TAIL_Y)
    right = x + fingers * FINGER_PITCH + 0.3

    # sources down to vss, drains up to the drain bar
    for k in range(fingers + 1):
        strip = x + 0.07 + k * FINGER_PITCH
        if k % 2 == 0:
            box(cell, METAL1, strip, STAGE_RAIL - 0.1, strip + 0.16, TAIL_Y + 0.5)
        else:
            box(cell, METAL1, strip, TAIL_Y + TAIL_H - 0.5, strip + 0.16, DRAIN_BAR_Y)
    first_drain = x + 0.07 + FINGER_PITCH
    last_drain  = x + 0.07 + (fingers - 1) * FINGER_PITCH + 0.16
    box(cell, METAL1, first_drain - 0.065, DRAIN_BAR_Y - 0.15, last_drain + 0.065, DRAIN_BAR_Y + 0.15)

    # gate bar and its contact
    pad_x = x - 0.45 if gate_side < 0 else right + 0.45
    box(cell, GATPOLY, min(pad_x - 0.15, x + 0.34), GATE_BAR_Y - 0.16,
         max(pad_x + 0.15, right - 0.34), TAIL_Y - 0.18)
    square(cell, CONT, pad_x, GATE_BAR_Y, CONT_SIZE)
    box(cell, METAL1, pad_x - 0.16, GATE_BAR_Y - 0.15, pad_x + 0.16, GATE_BAR_Y + 0.15)
    return pad_x


# ------------------------------------------------------------------------------
# Ring stage
# ------------------------------------------------------------------------------

def draw_stage(layout, kit_npn):
    cell    = layout.create_cell('vco_stage')
    columns = [COL0_X + k * NPN_PITCH_X for k in range(4)]
    c       = CENTRE_X
    xa, xb, xc, xd = columns

    # HBTs, left half n side and right half its mirror
    for x in columns:
        place(cell, kit_npn, x, ROW_B_Y)      # XLa XQa XQb XLb
        place(cell, kit_npn, x, ROW_A_Y)      # XQn XHn XHp XQp

    # ------------------------------------------------------------------
    # Rails and substrate ties
    # ------------------------------------------------------------------
    box(cell, METAL1, 0, 0, STAGE_WIDTH, STAGE_RAIL)
    box(cell, METAL1, 0, STAGE_HEIGHT - STAGE_RAIL, STAGE_WIDTH, STAGE_HEIGHT)

    # vss tie under the rail, kept 0.31 um off the follower loads' EXTBlock
    tie_x1, tie_x2 = 2.4, STAGE_WIDTH - 2.4
    box(cell, ACTIV, tie_x1, 0.4, tie_x2, 1.2)
    box(cell, PSD, tie_x1 - 0.1, 0.3, tie_x2 + 0.1, 1.3)
    count = int((tie_x2 - tie_x1 - 0.3) / CONT_PITCH) + 1
    start = (tie_x1 + tie_x2) / 2 - (count - 1) * CONT_PITCH / 2
    for k in range(count):
        square(cell, CONT, start + k * CONT_PITCH, 0.8, CONT_SIZE)

    # The HBT rings carry no contacts, and Magic leaves an HBT's substrate
    # open unless its own ring is tied by metal: contact the outer ring sides.
    ring_low, ring_top = ROW_B_Y + NPN_RING_LOW, ROW_A_Y + NPN_RING_TOP
    for x in (xa - (NPN_RING_IN + NPN_RING_OUT) / 2, xd + (NPN_RING_IN + NPN_RING_OUT) / 2):
        vwire(cell, METAL1, x, STAGE_RAIL - 0.1, ring_top, 0.5)
        y = ring_low + 0.3
        while y < ring_top - 0.25:
            square(cell, CONT, x, y, CONT_SIZE)
            y += 0.5

    # ------------------------------------------------------------------
    # Tails
    # ------------------------------------------------------------------
    gate_t       = tail(cell, layout, c - MT_W / 2, 12, -1)     # XMT
    gate_l_left  = tail(cell, layout, xa - ML_W / 2, 2, -1)     # XML, half
    gate_l_right = tail(cell, layout, xd - ML_W / 2, 2, +1)     # XML, half

    # mb
    stack(cell, gate_t, GATE_BAR_Y, 1, 2)
    vwire(cell, METAL2, gate_t, Y_MB - 0.25, GATE_BAR_Y + 0.2, 0.4)
    hwire(cell, METAL2, 0, gate_t + 0.2, Y_MB, 0.5)

    # ma, across to the right half on Metal3
    stack(cell, gate_l_left, GATE_BAR_Y, 1, 3)
    stack(cell, gate_l_right, GATE_BAR_Y, 1, 3)
    hwire(cell, METAL2, 0, gate_l_left + 0.2, Y_MA, 0.5)
    hwire(cell, METAL3, gate_l_left - 0.2, gate_l_right + 0.2, Y_MA, 0.4)

    # t and l: emitter trunks down to the drain bars
    for x in columns:
        vwire(cell, METAL2, x, DRAIN_BAR_Y - 0.25, ROW_B_Y + NPN_EMIT_LOW + 0.1, 0.6)
    for x in (xb, xc):
        stack(cell, x, DRAIN_BAR_Y, 1, 2, pad=0.3, columns=2)
    for x in (xa, xd):
        square(cell, VIA1, x, DRAIN_BAR_Y, VIA_SIZE)
        stack(cell, x, L_BAR_Y, 1, 2)

    # The latch tail is split under the two latch HBTs; this bar joins the halves.
    hwire(cell, METAL1, xa, xd, L_BAR_Y, 0.4)

    # ------------------------------------------------------------------
    # Switching pair and latch (row B)
    # ------------------------------------------------------------------
    base_b = ROW_B_Y + NPN_BASE_Y
    coll_b = ROW_B_Y + NPN_COLL_Y

    # cn and cp: collector bars and the level shift emitters above
    for x_outer, x_inner, side in ((xa, xb, +1), (xd, xc, -1)):
        hwire(cell, METAL1, x_outer - side * NPN_COLL_X, x_inner + side * NPN_COLL_X, coll_b, NPN_BASE_H)
        box(cell, METAL2, x_inner - 0.4, coll_b - 0.1, x_inner + 0.4, coll_b + 0.1)
        vwire(cell, METAL2, x_inner, coll_b - 0.1, ROW_A_Y + NPN_EMIT_LOW + 0.1, 0.6)
        for dx in (-VIA_PITCH / 2, VIA_PITCH / 2):
            square(cell, VIA1, x_inner + dx, coll_b, VIA_SIZE)

    # Base extensions: outward for the latch, towards the centre for the pair
    for x, dx in ((xa, -1), (xd, +1), (xb, +1), (xc, -1)):
        hwire(cell, METAL1, x, x + dx * (EXT_X + 0.2), base_b, NPN_BASE_H)
        stack(cell, x + dx * EXT_X, base_b, 1, 3)

    # inp and inn
    for x, y in ((xb + EXT_X, Y_INP), (xc - EXT_X, Y_INN)):
        vwire(cell, METAL3, x, y - 0.2, base_b, 0.4)
        hwire(cell, METAL3, STUB_L - 0.6, x + 0.2, y, 0.4)
        stack(cell, STUB_L - 0.4, y, 2, 3)
        hwire(cell, METAL2, 0, STUB_L, y, 0.5)

    # ------------------------------------------------------------------
    # Level shifts and followers (row A)
    # ------------------------------------------------------------------
    base_a = ROW_A_Y + NPN_BASE_Y
    coll_a = ROW_A_Y + NPN_COLL_Y

    # an and ap: follower base, level shift base and collector, load
    for x_outer, x_inner, side in ((xa, xb, +1), (xd, xc, -1)):
        hwire(cell, METAL1, x_outer - side * NPN_BASE_X, x_inner + side * (LINK_X + 0.2), base_a, NPN_BASE_H)
        hwire(cell, METAL1, x_inner, x_inner + side * (LINK_X + 0.2), coll_a, NPN_BASE_H)
        vwire(cell, METAL1, x_inner + side * LINK_X, base_a - NPN_BASE_H / 2, LOAD_Y - 0.13, 0.4)
        load = rppd(layout, LOAD_L)                                       # XRn XRp
        place(cell, load, x_inner + side * LINK_X - 0.5, LOAD_Y)

        # follower collector to vcc
        vwire(cell, METAL1, x_outer, coll_a - NPN_BASE_H / 2, STAGE_HEIGHT - STAGE_RAIL + 0.1, 0.8)

    # follower loads (XREn XREp), vss heads into the rail
    follower_load = rppd(layout, RE_L)
    for x in (RE_X, STAGE_WIDTH - RE_X - 1.0):
        place(cell, follower_load, x, RE_Y)
        box(cell, METAL1, x + 0.02, STAGE_RAIL - 0.5, x + 0.98, RE_Y - 0.13)

    # en: stub to the left edge, follower load head, latch base on the right
    head_y = RE_Y + RE_L + 0.28
    hwire(cell, METAL2, 0, xa, ROW_A_Y, 0.5)
    vwire(cell, METAL2, RE_X + 0.5, ROW_A_Y, head_y + 0.15, 0.6)
    square(cell, VIA1, RE_X + 0.5, head_y, VIA_SIZE)
    vwire(cell, METAL2, xa, Y_EN_TRACK - 0.2, ROW_A_Y + NPN_EMIT_LOW + 0.1, 0.6)
    square(cell, VIA2, xa, Y_EN_TRACK, VIA_SIZE)
    hwire(cell, METAL3, xa - 0.2, xd + EXT_X + 0.2, Y_EN_TRACK, 0.4)
    vwire(cell, METAL3, xd + EXT_X, base_b, Y_EN_TRACK + 0.2, 0.4)

    # ep: follower load head, latch base on the left, stub to the left edge
    hwire(cell, METAL2, xd, STAGE_WIDTH - RE_X - 0.2, ROW_A_Y, 0.5)
    vwire(cell, METAL2, STAGE_WIDTH - RE_X - 0.5, ROW_A_Y, head_y + 0.15, 0.6)
    square(cell, VIA1, STAGE_WIDTH - RE_X - 0.5, head_y, VIA_SIZE)
    vwire(cell, METAL2, xd, Y_EP_TRACK - 0.2, ROW_A_Y + NPN_EMIT_LOW + 0.1, 0.6)
    square(cell, VIA2, xd, Y_EP_TRACK, VIA_SIZE)
    hwire(cell, METAL3, STUB_L - 0.6, xd + 0.2, Y_EP_TRACK, 0.4)
    vwire(cell, METAL3, xa - EXT_X, base_b, Y_EP_TRACK + 0.2, 0.4)
    stack(cell, STUB_L - 0.4, Y_EP_TRACK, 2, 3)
    hwire(cell, METAL2, 0, STUB_L, Y_EP_TRACK, 0.5)

    # ------------------------------------------------------------------
    # Cross cap and the an, ap stubs
    # ------------------------------------------------------------------
    cap = layout.create_cell('cmim', 'SG13_dev', {'w': f'{CAP_SIDE}u', 'l': f'{CAP_SIDE}u'})
    place(cell, cap, c - CAP_SIDE / 2, CAP_Y - CAP_SIDE / 2)                # XCX

    # an: bottom plate, Metal3 to the right edge
    stack(cell, xb + LINK_X, Y_AN, 1, 3, columns=2)
    hwire(cell, METAL3, xb + LINK_X - 0.4, STAGE_WIDTH, Y_AN, 1.0)
    stack(cell, c - 1.5, Y_AN, 3, 5)

    # ap: top plate out to a Metal5 island beside the bottom plate
    stack(cell, xc - LINK_X, Y_AP, 1, 3, columns=2)
    hwire(cell, METAL3, xc - LINK_X - 0.4, STAGE_WIDTH, Y_AP, 1.0)
    plate_edge = c + CAP_SIDE / 2 + 0.6
    island_x   = plate_edge + 0.26 + 0.31
    stack(cell, island_x, Y_AP, 3, 5, pad=0.62)
    square(cell, TOPVIA1, island_x, Y_AP, TOPVIA1_SIZE)
    box(cell, TOPMETAL1, c + 1.0, Y_AP - 0.82, island_x + TOPVIA1_SIZE / 2 + 0.42, Y_AP + 0.82)

    ports = {
        'inp': (STUB_L / 2, Y_INP),
        'inn': (STUB_L / 2, Y_INN),
        'ep':  (STUB_L / 2, Y_EP_TRACK),
        'en':  (STUB_L / 2, ROW_A_Y),
        'mb':  (STUB_L / 2, Y_MB),
        'ma':  (STUB_L / 2, Y_MA),
        'ap':  (STAGE_WIDTH - 0.5, Y_AP),
        'an':  (STAGE_WIDTH - 0.5, Y_AN),
        'vss': (STAGE_WIDTH / 2, STAGE_RAIL / 2),
        'vcc': (STAGE_WIDTH / 2, STAGE_HEIGHT - STAGE_RAIL / 2),
    }
    return cell, ports
# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def kit_npn(layout):
    # The kit's own npn13G2 cell passes the DRC deck; its PCell's GDS does not.
    kit = db.Layout()
    kit.read(os.path.join(KIT, 'libs.ref/sg13g2_pr/gds/sg13g2_pr.gds'))
    npn = layout.create_cell('npn13G2')
    npn.copy_tree(kit.cell('npn13G2'))
    return npn


def kit_stack(layout, low, high, columns=2, rows=2):
    names = {METAL1: 'Metal1', METAL2: 'Metal2', METAL3: 'Metal3', METAL5: 'Metal5', TOPMETAL1: 'TopMetal1'}
    return layout.create_cell('via_stack', 'SG13_dev', {'b_layer': names[low], 't_layer': names[high],
                                                        'vn_columns': columns, 'vn_rows': rows})


def place_mirrored(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, y))))


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA_SIZE)
    square(cell, METAL1, x, y, VIA_PAD)
    square(cell, METAL2, x, y, VIA_PAD)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA_SIZE)
    square(cell, METAL2, x, y, VIA_PAD)
    square(cell, METAL3, x, y, VIA_PAD)


# ------------------------------------------------------------------------------
# Tail mirrors
# ------------------------------------------------------------------------------
# Two pin resistors over the diodes that set ma (iref) and mb (itune), and the
# via positions where the ma and mb tracks start

MIRROR_RES_L = 5.4
MIRROR_RES_Y = 4.8
MIRROR_TAPS  = {'ma': (0.5, 3.7), 'mb': (3.5, 4.4)}


def draw_mirror(layout):
    cell  = layout.create_cell('vco_mirror')
    res   = rppd(layout, MIRROR_RES_L)
    diode = layout.create_cell('nmos', 'SG13_dev', {'w': '6u', 'l': '0.3u', 'ng': 2})
    tap   = layout.create_cell('ptap1', 'SG13_dev', {'w': '1u', 'l': '1u'})
    for x in (0.0, 3.0):
        # diode, both gates joined above the channel and tied to the middle drain
        place(cell, diode, x, 0.0)
        box(cell, GATPOLY, x + 0.34, 3.1, x + 1.32, 3.58)
        square(cell, CONT, x + 0.83, 3.38, CONT_SIZE)
        box(cell, METAL1, x + 0.68, 2.8, x + 0.98, 3.6)

        # pin resistor above, sources down to the rail
        place(cell, res, x, MIRROR_RES_Y)
        box(cell, METAL1, x + 0.02, 3.45, x + 0.98, MIRROR_RES_Y - 0.13)
        box(cell, METAL1, x + 0.07, -1.2, x + 0.23, 0.2)
        box(cell, METAL1, x + 1.43, -1.2, x + 1.59, 0.2)
    box(cell, METAL1, -0.5, -2.2, 4.8, -1.2)
    place(cell, tap, 1.5, -2.2)
    return cell


# ------------------------------------------------------------------------------
# Output follower
# ------------------------------------------------------------------------------
# Drawn in the frame of a bank row (vss rail at the bottom, vcc at the top, the
# node bus at 8.4 um), to the right of the bank, and tapping the row's bus.

FOLLOWER_NPN = (127.0, 5.5)
FOLLOWER_TAP = 121.5
FOLLOWER_RES = 132.5
OUT_RES_L    = 20.16


def tie_ring(cell, x, y):
    # contacts on the side bars of an HBT's substrate ring, Metal1 down to vss
    for side in (-2.9, 2.9):
        box(cell, METAL1, x + side - 0.2, 1.0, x + side + 0.2, y + 3.05)
        for k in range(15):
            square(cell, CONT, x + side, y - 2.4 + 0.36 * k, CONT_SIZE)


def draw_follower(layout, npn):
    cell = layout.create_cell('vco_follower')
    x, y = FOLLOWER_NPN
    place(cell, npn, x, y)
    tie_ring(cell, x, y)

    # base from the node bus
    place(cell, kit_stack(layout, METAL2, TOPMETAL1), FOLLOWER_TAP, 8.4)
    box(cell, TOPMETAL1, 118.0, 7.4, FOLLOWER_TAP + 0.82, 9.4)
    box(cell, METAL1, x - 0.3, 1.7, x + 0.3, y + NPN_BASE_Y + NPN_BASE_H / 2)
    via1(cell, x, 1.9)
    box(cell, METAL2, FOLLOWER_TAP - 0.15, 1.75, x + 0.2, 2.05)
    box(cell, METAL2, FOLLOWER_TAP - 0.15, 1.75, FOLLOWER_TAP + 0.15, 8.4)

    # collector up to vcc
    box(cell, METAL1, x - 0.3, y + NPN_COLL_Y - NPN_BASE_H / 2, x + 0.3, 10.85)
    box(cell, METAL1, 120.0, 10.85, x + 0.5, 11.85)

    # emitter to its load, turned to run along the row
    res = rppd(layout, OUT_RES_L)
    res_x = FOLLOWER_RES + OUT_RES_L + 0.44
    cell.insert(db.DCellInstArray(res.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(res_x, 5.0))))
    box(cell, METAL2, x + 0.9, y - 0.3, FOLLOWER_RES + 0.2, y + 0.3)
    via1(cell, FOLLOWER_RES, y)
    box(cell, METAL1, FOLLOWER_RES - 0.2, 5.02, FOLLOWER_RES + 0.2, 5.98)
    box(cell, METAL1, res_x + 0.13, 0.5, res_x + 0.43, 5.98)
    box(cell, METAL1, 120.0, 0.0, res_x + 0.5, 1.0)
    return cell


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Six bank rows stacked in mirrored pairs, one pair to a stage, with the stage
# to the left of its pair and the decoder below. The supply spines and the
# node routes run in the gap between the stages and the bank; the stage to
# stage tracks and the mirrors lie left of the stages.

STAGE_RIGHT = -12.0
VSS_SPINE   = (-4.0, -3.0)
VCC_SPINE   = (-8.5, -7.5)
BUS_Y       = 8.4
AP_ROUTE_X  = -8.0
AN_ROUTE_X  = -10.0
MIRROR_AT   = (-60.0, 2.5)

# Partners sit three tracks apart, so a track's neighbours swing 60 degrees off
# its phase, not against it.
TRACK       = {'e1p': 0, 'e2p': 1, 'e3p': 2, 'e1n': 3, 'e2n': 4, 'e3n': 5, 'ma': 6, 'mb': 7}
TRACK_PITCH = 1.6
TRACK_WIDTH = 0.3
INPUTS = {1: ('e3n', 'e3p'), 2: ('e1p', 'e1n'), 3: ('e2p', 'e2n')}
OUTPUTS = {2: ('divp', 'divn'), 3: ('bufp', 'bufn')}


def draw_vco(layout):
    top = layout.create_cell('vco')
    elements = [(round(side_um(ff), 2), switch_um(ff)) for ff in ELEMENTS]
    row, row_h = draw_bank_row(layout, elements)
    decoder, _ = draw_decoder(layout)
    npn = kit_npn(layout)
    stage, ports = draw_stage(layout, npn)
    pair = 2 * row_h
    stage_x = STAGE_RIGHT - STAGE_WIDTH
    stage_dy = (pair - STAGE_HEIGHT) / 2
    top_y = 3 * pair

    place(top, decoder, 0, 0)
    for k in range(3):
        base = k * pair
        place(top, row, 0, base)
        place_mirrored(top, row, 0, base + pair)
        place(top, stage, stage_x, base + stage_dy)

    # Supplies
    box(top, METAL1, VSS_SPINE[0], -2.0, VSS_SPINE[1], top_y)
    box(top, METAL1, VSS_SPINE[0], -2.0, -2.0, -1.0)
    box(top, METAL1, VSS_SPINE[0], top_y - 1.0, -2.0, top_y)
    box(top, METAL2, VCC_SPINE[0], -1.0, VCC_SPINE[1], top_y)
    box(top, METAL1, VCC_SPINE[0], -14.8, -2.0, -13.8)
    box(top, METAL1, VCC_SPINE[0], -14.8, VCC_SPINE[1], -0.5)
    via1(top, -8.0, -0.75)
    for k in range(3):
        base = k * pair
        box(top, METAL1, STAGE_RIGHT, base + stage_dy, -2.0, base + 1.0)
        box(top, METAL1, -2.5, base + row_h - 1.0, -1.5, base + row_h + 1.0)
        box(top, METAL2, VCC_SPINE[0], base + row_h - 0.5, -1.5, base + row_h + 0.5)
        via1(top, -2.0, base + row_h)
        y = base + stage_dy + STAGE_HEIGHT - STAGE_RAIL / 2
        box(top, METAL1, STAGE_RIGHT, y - 0.8, VCC_SPINE[1], y + 0.8)
        via1(top, -8.0, y)

    # Ring nodes to their bus
    # Both nodes of a stage carry the same lengths of Metal3 and TopMetal1 to
    # their bus. an's shorter route gets a dead-end Metal3 stub and ap's a
    # TopMetal1 stub, so that every ring node sees the same wire.
    node_stack = kit_stack(layout, METAL3, TOPMETAL1)
    for k in range(3):
        base = k * pair
        y_ap = base + stage_dy + ports['ap'][1]
        y_an = base + stage_dy + ports['an'][1]
        bus_ap = base + BUS_Y
        bus_an = base + pair - BUS_Y
        hwire(top, METAL3, STAGE_RIGHT - 0.5, AP_ROUTE_X, y_ap, 1.0)
        vwire(top, METAL3, AP_ROUTE_X, bus_ap, y_ap + 0.5, 1.0)
        place(top, node_stack, AP_ROUTE_X, bus_ap)
        hwire(top, TOPMETAL1, AN_ROUTE_X - 0.82, -2.0, bus_ap, 2.0)
        hwire(top, METAL3, STAGE_RIGHT - 0.5, AN_ROUTE_X, y_an, 1.0)
        stub = (y_ap - bus_ap) - (y_an - bus_an) + (AP_ROUTE_X - AN_ROUTE_X)
        vwire(top, METAL3, AN_ROUTE_X, bus_an - stub, y_an + 0.5, 1.0)
        place(top, node_stack, AN_ROUTE_X, bus_an)
        hwire(top, TOPMETAL1, AN_ROUTE_X - 0.82, -2.0, bus_an, 2.0)

    # Stage to stage
    # Every output runs on a Metal3 track over the whole column, and its Metal2
    # legs reach as far as the outermost track, so the six nets are alike.
    def track_x(net):
        return stage_x - 1.0 - TRACK_PITCH * TRACK[net]

    taps = {net: [] for net in TRACK}
    for k in (1, 2, 3):
        y0 = (k - 1) * pair + stage_dy
        for port, net in (('ep', f'e{k}p'), ('en', f'e{k}n'), ('inp', INPUTS[k][0]),
                          ('inn', INPUTS[k][1]), ('ma', 'ma'), ('mb', 'mb')):
            taps[net].append(y0 + ports[port][1])
    outputs = [y for net, ys in taps.items() if net.startswith('e') for y in ys]
    reach = track_x('e3n') - VIA_PAD / 2
    for net, ys in taps.items():
        x = track_x(net)
        ring_net = net.startswith('e')
        for y in ys:
            hwire(top, METAL2, stage_x + 0.5, reach if ring_net else x - VIA_PAD / 2, y, TRACK_WIDTH)
            via2(top, x, y)
        low, high = (min(outputs), max(outputs)) if ring_net else (min(ys), max(ys))
        vwire(top, METAL3, x, low - VIA_PAD / 2, high + VIA_PAD / 2, TRACK_WIDTH)

    # Tail mirrors
    mx, my = MIRROR_AT
    place(top, draw_mirror(layout), mx, my)
    for net, (dx, dy) in MIRROR_TAPS.items():
        via1(top, mx + dx, my + dy)
        hwire(top, METAL2, mx + dx, track_x(net), my + dy, 0.3)
        via2(top, track_x(net), my + dy)
        vwire(top, METAL3, track_x(net), my + dy - 0.2, min(taps[net]), TRACK_WIDTH)
    box(top, METAL1, mx + 4.5, my - 2.2, stage_x + 0.5, my - 1.2)

    # Output followers
    follower = draw_follower(layout, npn)
    for k, (out_p, out_n) in OUTPUTS.items():
        base = (k - 1) * pair
        place(top, follower, 0, base)
        place_mirrored(top, follower, 0, base + pair)
        label(top, METAL2, out_p, 130.0, base + FOLLOWER_NPN[1])
        label(top, METAL2, out_n, 130.0, base + pair - FOLLOWER_NPN[1])

    # Ports and ring nodes
    # The benches probe the collectors, tails and follower outputs too, and a
    # net keeps its name in a faulted layout only where it is labelled here.
    xa, xb, xc, xd = (stage_x + COL0_X + k * NPN_PITCH_X for k in range(4))
    collector_y = ROW_B_Y + NPN_COLL_Y
    trunk_y = (DRAIN_BAR_Y + ROW_B_Y + NPN_EMIT_LOW) / 2
    for k in range(3):
        base = k * pair
        y0 = base + stage_dy
        label(top, TOPMETAL1, f'a{k + 1}p', 1.0, base + BUS_Y)
        label(top, TOPMETAL1, f'a{k + 1}n', 1.0, base + pair - BUS_Y)
        label(top, METAL1, f'c{k + 1}n', (xa + xb) / 2, y0 + collector_y)
        label(top, METAL1, f'c{k + 1}p', (xc + xd) / 2, y0 + collector_y)
        label(top, METAL2, f't{k + 1}', xb, y0 + trunk_y)
        label(top, METAL2, f'l{k + 1}', xa, y0 + trunk_y)
        for side in 'pn':
            label(top, METAL3, f'e{k + 1}{side}', track_x(f'e{k + 1}{side}'), y0 + ports['ep'][1])
    label(top, METAL1, 'vss', -3.5, 10.0)
    label(top, METAL1, 'vcc', -8.0, -10.0)
    pin_y = my + MIRROR_RES_Y + MIRROR_RES_L + 0.28
    label(top, METAL1, 'iref', mx + 0.5, pin_y)
    label(top, METAL1, 'itune', mx + 3.5, pin_y)
    for bit, y in BUS_CENTRES.items():
        label(top, METAL2, f'b{bit}', -1.9, y)

    # vdd reaches no device in the cell, so its port is a lone pad
    box(top, METAL1, mx, -6.0, mx + 1.0, -5.0)
    label(top, METAL1, 'vdd', mx + 0.5, -5.5)
    return top


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(layer[0], 25)).insert(db.DText(name, x, y))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'build/layout/vco.gds')
    layout = db.Layout()
    layout.dbu = 0.001
    draw_vco(layout)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)


if __name__ == '__main__':
    main()
