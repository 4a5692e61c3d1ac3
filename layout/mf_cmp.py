"""Layout of mf_cmp, the comparator pair with its trim DACs and shared bias."""
import sys

import gdstk

# Lengths are integer nanometres on the 5 nm grid.
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
NWELL = (31, 0)
PSD = (14, 0)
THICK_OXIDE = (44, 0)

CONT_SIZE = 160
VIA_SIZE = 190
ISLAND_GAP = 250
RING_CLEAR = 1000
RING_WIDTH = 300
TRACK_PITCH = 480
TRUNK_PITCH = 500

# Nets that move while a comparator switches. Their tracks take the lowest even slots and their
# trunks sit between trim lines, which are driven and static. Side by side, X, Y and OUT put
# Miller load on the regenerative loop, and next to T0..T3 the swing of X reached G.
MOVING = {"VA", "VB", "OUTA", "OUTB", "A.X", "A.Y", "A.F", "B.X", "B.Y", "B.F"}

PORTS = ["VA", "VB", "VHV", "VDDA", "VSS", "IBIAS", "TRIMA0", "TRIMA1", "TRIMA2", "TRIMA3",
         "TRIMB0", "TRIMB1", "TRIMB2", "TRIMB3", "OUTA", "OUTB"]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, xc, yc, size):
    rect(cell, layer, xc - size // 2, yc - size // 2, xc + size // 2, yc + size // 2)


def snap(value):
    return -(-value // 5) * 5


class Island:
    """One gate finger on its own diffusion, source left and drain right."""

    def __init__(self, kind, width, length, source, gate, drain):
        self.kind, self.width, self.length = kind, width, length
        self.nets = (source, gate, drain)
        # Contacted columns sit far enough from the gate for three metal-2 stubs side by side, and
        # 1 um away where the gate and a column both move, to keep Miller coupling off the loop.
        self.reach = snap(max(190, 450 - length // 2))
        if gate in MOVING and any(net in MOVING and net != gate for net in (source, drain)):
            self.reach = 1000
        self.size = 300 + 2 * self.reach + length

    def draw(self, cell, x0, y0):
        """Draws the island and returns its stubs as (x, y of via 1, net)."""
        width, length = self.width, self.length
        source_x = x0 + 150
        gate_x0 = source_x + self.reach
        drain_x = gate_x0 + length + self.reach
        rect(cell, ACTIV, x0, y0, x0 + self.size, y0 + width)

        # source and drain columns
        count = max(1, (width - 140 + 180) // 340)
        first = y0 + (width - count * 160 - (count - 1) * 180) // 2
        first = first // 5 * 5
        for column_x in (source_x, drain_x):
            for index in range(count):
                y = first + index * 340
                rect(cell, CONT, column_x - 80, y, column_x + 80, y + CONT_SIZE)
            rect(cell, METAL1, column_x - 105, first - 50, column_x + 105, y0 + width + 150)
            square(cell, VIA1, column_x, y0 + width + 5, VIA_SIZE)

        # gate and its contact head
        gate_x = gate_x0 + length // 2
        head_y = y0 + width + 220
        rect(cell, GATPOLY, gate_x0, y0 - 180, gate_x0 + length, head_y + 150)
        rect(cell, GATPOLY, gate_x - 150, head_y - 150, gate_x + 150, head_y + 150)
        square(cell, CONT, gate_x, head_y, CONT_SIZE)
        rect(cell, METAL1, gate_x - 145, head_y - 190, gate_x + 145, head_y + 190)
        square(cell, VIA1, gate_x, head_y, VIA_SIZE)

        source, gate, drain = self.nets
        return [(source_x, y0 + width + 5, source), (gate_x, head_y, gate),
                (drain_x, y0 + width + 5, drain)]


def dac_units(order, prefix):
    """A DAC row: D is a dummy, X the fixed unit, a digit the unit of that bit."""
    units = []
    for code in order:
        if code == "D":
            units.append(Island("nhv", 500, 10000, "VSS", "VSS", "VSS"))
        else:
            drain = "G" if code == "X" else "T" + code
            units.append(Island("nhv", 500, 10000, "VSS", "NT", prefix + drain))
    return units


def half(prefix, vin, trim, out):
    """Island groups of one comparator, by row."""
    def island(kind, width, length, *nets):
        named = []
        for name in nets:
            if name in ("VSS", "VHV", "VDDA", "NB", "NT"):
                named.append(name)
            elif name == "PB":
                named.append("IBIAS")
            elif name == "VIN":
                named.append(vin)
            elif name == "OUT":
                named.append(out)
            elif name.startswith("TRIM") and not name.startswith("TRIMN"):
                named.append(trim + name[4:])
            else:
                named.append(prefix + name)
        return Island(kind, width, length, *named)

    rows = {}
    rows["lv_n"] = [island("nlv", 300, 130, "VSS", "TRIM%d" % bit, "TRIMN%d" % bit)
                    for bit in range(4)]
    rows["lv_p"] = [island("plv", 300, 130, "VDDA", "TRIM%d" % bit, "TRIMN%d" % bit)
                    for bit in range(4)]

    # gain stage, output inverter pull-down and the bit switches
    rows["hv_short"] = [
        island("nhv", 300, 4000, "VSS", "X", "X"),
        island("nhv", 1000, 600, "VSS", "X", "Y"),
        island("nhv", 500, 600, "F", "Y", "X"),
        island("nhv", 500, 600, "VSS", "Y", "OUT"),
    ] + [island("nhv", 300, 600, "T%d" % bit, "TRIM%d" % bit, "P") for bit in range(4)] \
      + [island("nhv", 300, 600, "T%d" % bit, "TRIMN%d" % bit, "G") for bit in range(4)]

    # tail devices, with dummies at both ends
    dummy_n = island("nhv", 1500, 10000, "VSS", "VSS", "VSS")
    rows["hv_long"] = [dummy_n,
                       island("nhv", 1500, 10000, "VSS", "NB", "G"),
                       island("nhv", 3000, 10000, "VSS", "NB", "X"),
                       island("nhv", 3000, 10000, "VSS", "NB", "X"),
                       island("nhv", 1500, 10000, "VSS", "NB", "F"),
                       dummy_n]

    # DAC: the 16 units in two rows, each bit centred on the array
    rows["dac_0"] = dac_units("D32310323D", prefix)
    rows["dac_1"] = dac_units("D323X1323D", prefix)

    # input pair 4:1 common-centroid, then the gain stage load and the trim mirror
    dummy_p = island("phv", 4000, 2000, "VHV", "VHV", "VHV")
    input_side = island("phv", 4000, 2000, "VIN", "G", "X")
    reference = island("phv", 4000, 2000, "VHV", "G", "G")
    rows["hv_p"] = [dummy_p, input_side, input_side, reference, input_side, input_side, dummy_p,
                    island("phv", 3000, 500, "VHV", "PB", "Y"),
                    island("phv", 300, 500, "VHV", "Y", "OUT"),
                    island("phv", 1000, 4000, "VHV", "P", "P"),
                    island("phv", 1000, 4000, "VHV", "P", "G")]
    return rows


def bias():
    dummy_p = Island("phv", 4000, 2000, "VHV", "VHV", "VHV")
    unit = Island("phv", 4000, 2000, "VHV", "IBIAS", "IBIAS")
    dummy_n = Island("nhv", 500, 10000, "VSS", "VSS", "VSS")
    return {
        "hv_p": [dummy_p, unit, unit, Island("phv", 4000, 2000, "VHV", "IBIAS", "NB"), unit, unit,
                 Island("phv", 1800, 2000, "VHV", "IBIAS", "NT"), dummy_p],
        "bias_long": [dummy_n, Island("nhv", 1500, 10000, "VSS", "NB", "NB")]
        + [Island("nhv", 500, 10000, "VSS", "NT", "NT") for _ in range(9)] + [dummy_n],
    }


ROWS = ["lv_n", "lv_p", "hv_short", "hv_p", "hv_long", "bias_long", "dac_0", "dac_1"]
WELL = {"phv": "VHV", "plv": "VDDA"}


def group_size(islands):
    return sum(unit.size for unit in islands) + ISLAND_GAP * (len(islands) - 1)


def place_rows(cell, row_groups, width, slots):
    """Draws the rows bottom up, each with its guard ring and a channel of the given slots above."""
    center = width // 2
    channels = []
    y = 0
    for row in ROWS:
        groups = row_groups[row]
        (kind,) = {unit.kind for group in groups for unit in group}
        stubs = []
        tallest = max(unit.width for group in groups for unit in group)
        device_y = y + RING_WIDTH + RING_CLEAR + 180

        # side A centred on the left quarter, B on the right, shared devices in the middle
        places = {1: [center], 2: [center - width // 4, center + width // 4],
                  3: [center - width // 4, center, center + width // 4]}[len(groups)]
        left, right = width, 0
        for group, middle in zip(groups, places):
            x = middle - group_size(group) // 2
            left = min(left, x)
            for unit in group:
                stubs += unit.draw(cell, x, device_y)
                x += unit.size + ISLAND_GAP
            right = max(right, x - ISLAND_GAP)

        ring = (left - RING_CLEAR - RING_WIDTH, y, right + RING_CLEAR + RING_WIDTH,
                device_y + tallest + 450 + RING_CLEAR + RING_WIDTH)
        well = WELL.get(kind)
        stubs += draw_ring(cell, ring, well or "VSS", well is not None)
        draw_implants(cell, ring, well is not None, kind.endswith("hv"))
        channel_y = ring[3] + 1000
        channels.append((channel_y, stubs))
        y = channel_y + slots[len(channels) - 1] * TRACK_PITCH + 1500
    return channels


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("mf_cmp")

    side_a = half("A.", "VA", "TRIMA", "OUTA")
    side_b = half("B.", "VB", "TRIMB", "OUTB")
    shared = bias()
    row_groups = {row: [side_a[row], side_b[row]] for row in side_a}
    row_groups["hv_p"] = [side_a["hv_p"], shared["hv_p"], side_b["hv_p"]]
    row_groups["bias_long"] = [shared["bias_long"]]
    width = max(min(len(groups), 2) * group_size(group) + 4000
                for groups in row_groups.values() for group in groups)
    center = width // 2

    # A first pass on a scratch cell gives the stubs, which set the trunks and the channel slots.
    channels = place_rows(gdstk.Cell("scratch"), row_groups, width, [0] * len(ROWS))

    # metal-4 trunks for every net that leaves its channel or is a port
    appearances = {}
    for index, (_, stubs) in enumerate(channels):
        for _, _, net in stubs:
            appearances.setdefault(net, set()).add(index)
    trunk_nets = sorted(net for net, found in appearances.items()
                        if len(found) > 1 or net in PORTS)

    # each side's trunks over its own devices, the shared ones in the middle
    def side(net):
        for name, ports in (("A", ("VA", "OUTA", "TRIMA")), ("B", ("VB", "OUTB", "TRIMB"))):
            if net.startswith(name + ".") or net.startswith(ports):
                return name
        return "shared"

    trunk_x = {}
    for name, middle in (("A", center - width // 4), ("shared", center), ("B", center + width // 4)):
        own = [net for net in trunk_nets if side(net) == name]
        shields = [net for net in own if "TRIM" in net]
        nets = [net for net in own if net not in MOVING and net not in shields]
        for net in [net for net in own if net in MOVING]:
            nets += shields[:1] + [net]
            shields = shields[1:]
        nets += shields
        for index, net in enumerate(nets):
            trunk_x[net] = middle + (index - len(nets) // 2) * TRUNK_PITCH

    slots = [max(pack_channel(stubs, trunk_x)[1].values()) + 1 for _, stubs in channels]
    channels = place_rows(cell, row_groups, width, slots)
    trunk_y = {}
    for channel_y, stubs in channels:
        draw_channel(cell, channel_y, stubs, trunk_x, trunk_y)

    for net, x in trunk_x.items():
        low, high = min(trunk_y[net]), max(trunk_y[net])
        high = max(high, low + 800)
        rect(cell, METAL4, x - 100, low - 145, x + 100, high + 145)
        if net in PORTS:
            rect(cell, METAL4_PIN, x - 100, high - 145, x + 100, high + 145)
            cell.add(gdstk.Label(net, (x / 1000, high / 1000), layer=METAL4_TEXT[0],
                                 texttype=METAL4_TEXT[1]))
    return library


def draw_ring(cell, box, net, n_tap):
    """Tap ring around a row, with a stub at each top corner."""
    x0, y0, x1, y1 = box
    sides = [(x0, y0, x1, y0 + RING_WIDTH), (x0, y1 - RING_WIDTH, x1, y1),
             (x0, y0, x0 + RING_WIDTH, y1), (x1 - RING_WIDTH, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, ACTIV, sx0, sy0, sx1, sy1)
        rect(cell, METAL1, sx0 + 20, sy0 + 20, sx1 - 20, sy1 - 20)
        if not n_tap:
            rect(cell, PSD, sx0 - 200, sy0 - 200, sx1 + 200, sy1 + 200)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        for x in range(sx0 + 570, sx1 - 570, 500):
            square(cell, CONT, x, sy0 + 150, CONT_SIZE)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        for y in range(sy0 + 570, sy1 - 570, 500):
            square(cell, CONT, sx0 + 150, y, CONT_SIZE)
    stubs = []
    for x in (x0 + 600, x1 - 600):
        square(cell, VIA1, x, y1 - 150, VIA_SIZE)
        stubs.append((x, y1 - 150, net))
    return stubs


def draw_implants(cell, ring, p_type, high_voltage):
    x0, y0, x1, y1 = ring
    if p_type:
        margin = 620 if high_voltage else 310
        rect(cell, NWELL, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        rect(cell, PSD, x0 + RING_WIDTH + 700, y0 + RING_WIDTH + 700,
             x1 - RING_WIDTH - 700, y1 - RING_WIDTH - 700)
    if high_voltage:
        rect(cell, THICK_OXIDE, x0 - 700, y0 - 700, x1 + 700, y1 + 700)


def pack_channel(stubs, trunk_x):
    """One metal-3 track per net, from its stubs to its trunk, packed into the fewest slots."""
    spans = {}
    for x, _, net in stubs:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x in trunk_x.items():
        if net in spans:
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))

    # metal-3 minimum area
    for net, (low, high) in spans.items():
        spans[net] = (low, max(high, low + 600))

    slot_ends = []
    slot_of = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[0] not in MOVING, item[1])):
        slot = 0
        while True:
            free = slot >= len(slot_ends) or low - 145 > slot_ends[slot] + 500
            if free and (slot % 2 == 0 or net not in MOVING):
                break
            slot += 1
        slot_ends += [-10 ** 9] * (slot + 1 - len(slot_ends))
        slot_ends[slot] = high + 145
        slot_of[net] = slot
    return spans, slot_of


def draw_channel(cell, channel_y, stubs, trunk_x, trunk_y):
    spans, slot_of = pack_channel(stubs, trunk_x)
    for net, (low, high) in spans.items():
        track_y = channel_y + slot_of[net] * TRACK_PITCH
        rect(cell, METAL3, low - 145, track_y - 100, high + 145, track_y + 100)
        if net in trunk_x:
            square(cell, VIA3, trunk_x[net], track_y, VIA_SIZE)
            trunk_y.setdefault(net, []).append(track_y)
    for x, via_y, net in stubs:
        track_y = channel_y + slot_of[net] * TRACK_PITCH
        rect(cell, METAL2, x - 100, via_y - 145, x + 100, track_y + 145)
        square(cell, VIA2, x, track_y, VIA_SIZE)


if __name__ == "__main__":
    build().write_gds(sys.argv[1])
