"""Split domino one-hot mux with leakage-tracking keepers, and the replica that biases them."""

import math

from ..draw import (
    COLUMN_END, COLUMN_HEIGHT, CONTACT, EDGE_TO_COLUMN, GATE_LENGTH, M1_END, M1_WIDTH, NARROW_TO_COLUMN, POLY_PAD,
    VIA_PAD_X, Cell, channel, column, contact, frame, gate, poly_pad, row, row_gate, to_rail, via1,
)
from ..rules import RULES as R
from ..template import (
    GRID, HEIGHT, NMOS_TOP, NWELL_Y, PMOS_BOTTOM, PMOS_TOP, PSD_TOP, RAIL_WIDTH, SITE_WIDTH, TIE_HEIGHT, TRACKS,
    TAP_PITCH, VBK_WIDTH, VBK_Y, VDD_Y, VSS_Y, hplace, snap, vplace,
)

PAIR_PITCH = 4 * SITE_WIDTH

# spacings from the rules
LINE_END = CONTACT / 2 + M1_END
LINE_PITCH = M1_WIDTH + R["M1.b"]
PAD_TO_LINE = POLY_PAD / 2 + R["Gat.b"] + GATE_LENGTH / 2
PAD_TO_PAD = POLY_PAD + R["Gat.b"]
END_TO_COLUMN = LINE_END + R["M1.b"] + M1_WIDTH / 2
SIGNAL_FLOOR = RAIL_WIDTH / 2 + R["M1.e"]

# The core joins the halves on three levels. CKB runs as a poly bus under every
# core NMOS, A1, A2 and DYN share a lower Metal1 level, and CKB, CK and Y share an
# upper one. CKB and Y cross the lower level on poly, and every other NMOS to PMOS
# link in the core is a gate, so nothing else has to cross.

# Sixteen cells on one lkref add up their coupling into VBK, so we keep switching
# nets away from it. Each keeper pair rises to the track on one narrow poly line,
# which only its A line and its header's CKB line cross. The headers hang their
# gates from a bar below them, and VDD plates lie between the track and T and the
# long MKD gate.

# CKB bus level, clear of a tap's tie across the VSS rail
TIE_CLEAR = TIE_HEIGHT / 2 + R["Gat.d"]
BUS_Y = snap(TIE_CLEAR + GATE_LENGTH / 2)
CORE_BOTTOM = snap(BUS_Y + GATE_LENGTH / 2 + R["Gat.b"] + R["Gat.c"])
STUB_Y = snap(SIGNAL_FLOOR + LINE_END)
CLOCK_BOTTOM = snap(STUB_Y + CONTACT / 2 + R["Cnt.e"])

# Metal1 levels. The upper one sits on a track so that the CK and Y pins land on it.
UPPER_Y = max(hplace(k) for k in range(TRACKS) if hplace(k) <= PMOS_BOTTOM - (M1_WIDTH / 2 + R["M1.b"] - COLUMN_END) + 1e-9)
LOWER_Y = snap(UPPER_Y - max(LINE_PITCH, PAD_TO_LINE, END_TO_COLUMN))
CORE_TOP = snap(LOWER_Y - max(M1_WIDTH / 2 + R["M1.b"] - COLUMN_END, R["Cnt.e"] + CONTACT / 2))
JUMP_Y = snap(LOWER_Y - M1_WIDTH / 2 - R["M1.b"] - LINE_END)
# header gate ends stop short of the VBK track
HEADER_TOP = snap(min(PMOS_TOP, VBK_Y - VBK_WIDTH / 2 - R["Gat.c"]))

# branch array levels
FOOT_BOTTOM = SIGNAL_FLOOR
FOOT_TOP = FOOT_BOTTOM + M1_WIDTH
TOP_CONTACTS = FOOT_TOP + R["M1.b"] + M1_END
SELECT_Y = min(hplace(k) for k in range(TRACKS)
               if hplace(k) >= max(NMOS_TOP + R["Cnt.e"] + CONTACT / 2, NMOS_TOP - COLUMN_END + R["M1.b"] + LINE_END) - 1e-9)
DATA_Y = snap(SELECT_Y + PAD_TO_PAD)


def kit_rule(name):
    """A deck rule that rules.py may not carry yet; stop and name it rather than guess."""
    if name not in R:
        raise ValueError(f"rule {name} is not in abwide/rules.py; add it to USED_RULES in abwide/rulegen.py and rerun it")
    return R[name]


def nmos_floor():
    """Lowest NMOS diffusion edge, with its poly clear of a tap's tie and its gate clear of the tie's pSD."""
    return max(TIE_CLEAR + R["Gat.c"], TIE_HEIGHT / 2 + R["pSD.c1"] + kit_rule("pSD.j"))


def hanging(cell, device, width):
    """Check an NMOS that hangs from the NMOS top; returns its lower edge."""
    bottom = snap(NMOS_TOP - width)
    floor = nmos_floor()
    if bottom < floor - 1e-9:
        raise ValueError(f"{cell.name}: {device} of {width} um is over the {NMOS_TOP - floor:.3f} um that the row holds")
    return bottom


def column_to_gate(width, length=GATE_LENGTH):
    """Centre of a column to the centre of the gate beside it; a gate narrower than a contact stands off."""
    gap = R["Cnt.f"] if width >= COLUMN_HEIGHT - 1e-9 else NARROW_TO_COLUMN
    return CONTACT / 2 + gap + length / 2


def first_track(x):
    return vplace(math.ceil((x - vplace(0)) / SITE_WIDTH - 1e-9))


def nearest_row_track(y):
    return min((hplace(k) for k in range(TRACKS)), key=lambda t: abs(t - y))


def fingers(width, tallest, least=1):
    """Split a width into the fewest fingers no taller than tallest, on the grid and as even as can be."""
    if tallest < R["Act.a"] - 1e-9:
        raise ValueError(f"no room for a finger: {tallest:.3f} um under Act.a")
    count = max(least, math.ceil(width / tallest - 1e-9))
    steps = round(width / GRID)
    base, extra = divmod(steps, count)
    return [snap((base + (i < extra)) * GRID) for i in range(count)]


def single(cell, device, width, tallest):
    if width > tallest + 1e-9:
        raise ValueError(f"{cell.name}: {device} of {width} um is over the {tallest:.3f} um that fits in one finger")


def finish(cell, right_edge):
    """Size the cell to whole sites; it must fit between two taps."""
    cell.sites = math.ceil(right_edge / SITE_WIDTH - 1e-9)
    if cell.width > TAP_PITCH + 1e-9:
        raise ValueError(f"{cell.name}: {cell.width:.2f} um is wider than the {TAP_PITCH:g} um tap pitch")
    frame(cell)


def vbk_track(cell):
    half = VBK_WIDTH / 2
    return cell.rect("Metal2.drawing", 0, VBK_Y - half, cell.width, VBK_Y + half, "VBK")


def grow(box, limits, area):
    """Widen a Metal1 box inside limits (x0, x1) and then heighten it until it holds area."""
    x0, y0, x1, y1, low, high = (round(v / GRID) for v in (*box, *limits))
    need = area / GRID ** 2
    if (x1 - x0) * (y1 - y0) < need:
        width = min(high - low, max(x1 - x0, math.ceil(need / (y1 - y0) - 1e-9)))
        x0 = max(low, min(x0 - (width - (x1 - x0)) // 2, high - width))
        x1 = x0 + width
    if (x1 - x0) * (y1 - y0) < need:
        extra = math.ceil(need / (x1 - x0) - 1e-9) - (y1 - y0)
        y0, y1 = y0 - extra // 2, y1 + extra - extra // 2
    return tuple(snap(v * GRID) for v in (x0, y0, x1, y1))


def landing(cell, net, at, track, limits):
    """Contact on a poly pad and the Metal1 over it that reaches a track crossing."""
    (x, y), (tx, ty) = at, track
    poly_pad(cell, x, y)
    box = (min(x - CONTACT / 2, tx - M1_WIDTH / 2), min(y - LINE_END, ty - M1_WIDTH / 2),
           max(x + CONTACT / 2, tx + M1_WIDTH / 2), max(y + LINE_END, ty + M1_WIDTH / 2))
    box = grow(box, limits, R["M1.d"])
    return cell.metal(*box, net)


def pair_gates(length):
    """Offsets of the outer and inner gate of a branch pair from its outer column."""
    outer = SITE_WIDTH - (length + R["Gat.b"]) / 2
    inner = outer + length + R["Gat.b"]
    if outer - length / 2 - CONTACT / 2 < R["Cnt.f"] - 1e-9:
        raise ValueError(f"branch length {length} um does not fit a pair of {PAIR_PITCH:.2f} um")
    return outer, inner


def pair_items(x0, pairs, outer_net, inner_net, outer_gate, inner_gate, width, length, outer_low=None):
    """Columns and gates of branch pairs: outer column, outer gate, inner gate, inner column, and mirrored."""
    outer, inner = pair_gates(length)
    items = []
    for pair in range(pairs):
        base = x0 + pair * PAIR_PITCH
        low, high = 2 * pair, 2 * pair + 1
        items += [
            column(outer_net, base, low=outer_low),
            channel(outer_gate(low), width, length, base + outer),
            channel(inner_gate(low), width, length, base + inner),
            column(inner_net, base + 2 * SITE_WIDTH),
            channel(inner_gate(high), width, length, base + PAIR_PITCH - inner),
            channel(outer_gate(high), width, length, base + PAIR_PITCH - outer),
        ]
    items.append(column(outer_net, x0 + pairs * PAIR_PITCH, low=outer_low))
    return items


def mos_fingers(first, second, gate_net, widths, length=GATE_LENGTH, x=None):
    """Items of fingers that alternate two nets between their gates."""
    items = [column(first, x)]
    for i, width in enumerate(widths):
        items += [channel(gate_net, width, length), column(second if i % 2 == 0 else first)]
    return items


# branch arrays

class Half:
    """One half of the branch network: a strip of pairs, its lines, landings and header."""

    def __init__(self, cell, x0, first, top, foot, branch, length):
        self.top_net, self.foot_net = top, foot
        bottom = hanging(cell, "branch", branch)
        items = pair_items(x0, 4, top, foot, lambda i: f"D{first + i}", lambda i: f"S{first + i}",
                           branch, length, outer_low=TOP_CONTACTS)
        self.strip = row(cell, items, x0 - EDGE_TO_COLUMN, NMOS_TOP, up=False)
        self.left, self.right = self.strip.left, self.strip.right
        self.tops = self.strip.columns[top]
        self.feet = self.strip.columns[foot]

        # select and data landings
        outer, inner = pair_gates(length)
        column_clear = M1_WIDTH / 2 + R["M1.b"]
        select_offset = snap(outer + length / 2 + R["Gat.b"] + POLY_PAD / 2)
        if abs(select_offset - inner) > (POLY_PAD - length) / 2 + 1e-9:
            raise ValueError(f"{cell.name}: the select pad misses its gate")
        data_offset = snap(outer - length / 2 + POLY_PAD / 2)
        data_top = 0
        for net, centre, _, _ in self.strip.gates:
            base = x0 + math.floor((centre - x0) / PAIR_PITCH + 1e-9) * PAIR_PITCH
            mirrored = centre - base > 2 * SITE_WIDTH
            track = base + (3 if mirrored else 1) * SITE_WIDTH

            def place(offset):
                return snap(base + PAIR_PITCH - offset if mirrored else base + offset)

            limits = (base + column_clear, base + PAIR_PITCH - column_clear)
            if net.startswith("S"):
                gate(cell, centre, bottom - R["Gat.c"], SELECT_Y, length)
                box = landing(cell, net, (place(select_offset), SELECT_Y), (track, SELECT_Y), limits)
            else:
                gate(cell, centre, bottom - R["Gat.c"], DATA_Y, length)
                box = landing(cell, net, (place(data_offset), DATA_Y), (track, nearest_row_track(DATA_Y)), limits)
                data_top = max(data_top, box[3])
            cell.pin(net, box, "INPUT")

        # top and foot lines
        self.top_line = snap(data_top + R["M1.b"])
        cell.metal(self.tops[0] - M1_WIDTH / 2, self.top_line, self.tops[-1] + M1_WIDTH / 2,
                   self.top_line + M1_WIDTH, top)
        for x in self.tops:
            cell.metal(x - M1_WIDTH / 2, TOP_CONTACTS - M1_END, x + M1_WIDTH / 2, self.top_line + M1_WIDTH, top)
        for x in self.feet:
            cell.metal(x - M1_WIDTH / 2, FOOT_BOTTOM, x + M1_WIDTH / 2, NMOS_TOP - COLUMN_END, foot)
        self.header_bottom = snap(self.top_line + M1_WIDTH + R["M1.b"] - COLUMN_END)

    def foot_line(self, cell, x):
        """Foot line from the strip's feet to a column of the core at x."""
        cell.metal(min(self.feet[0], x) - M1_WIDTH / 2, FOOT_BOTTOM, max(self.feet[-1], x) + M1_WIDTH / 2,
                   FOOT_TOP, self.foot_net)

    def header(self, cell, width, toward_right):
        """Header fingers over the strip, at the end next to the core; returns the gate centres and the bar's top."""
        widths = fingers(width, HEADER_TOP - self.header_bottom)
        items = mos_fingers(self.top_net, "VDD", "CKB", widths)
        plan = row(cell, items, 0, self.header_bottom, draw=False)
        span = plan.right - plan.left
        if span > self.right - self.left + 1e-9:
            raise ValueError(f"{cell.name}: header of {width} um is wider than its half")
        header = row(cell, items, snap(self.right - span) if toward_right else self.left, self.header_bottom)
        for x in header.columns[self.top_net]:
            cell.metal(x - M1_WIDTH / 2, self.top_line, x + M1_WIDTH / 2, header.top - COLUMN_END, self.top_net)
        to_rail(cell, header, "VDD")
        bar_top = snap(self.header_bottom - R["Gat.d"])
        for index in range(len(header.gates)):
            row_gate(cell, header, index, low=bar_top - GATE_LENGTH)
        self.shield(cell, header)
        return [centre for _, centre, _, _ in header.gates], bar_top

    def shield(self, cell, header):
        """VDD Metal1 from the top line and the header up to the rail, between T and the VBK track."""
        x0, x1 = self.tops[0] - M1_WIDTH / 2, self.tops[-1] + M1_WIDTH / 2
        outer = header.columns[self.top_net]
        low = snap(self.top_line + M1_WIDTH + R["M1.e"])
        cell.metal(min(outer) - M1_WIDTH / 2, snap(header.top - COLUMN_END + R["M1.b"]),
                   max(outer) + M1_WIDTH / 2, VDD_Y, "VDD")
        clear = M1_WIDTH / 2 + R["M1.b"]
        if min(outer) - clear > x0 + M1_WIDTH - 1e-9:
            cell.metal(x0, low, min(outer) - clear, VDD_Y, "VDD")
        if max(outer) + clear < x1 - M1_WIDTH + 1e-9:
            cell.metal(max(outer) + clear, low, x1, VDD_Y, "VDD")


def keeper_pairs(part):
    """Keeper gates on either side of a VSS column: (column, inner edges of the two gates) for each pair."""
    keepers = [(centre, length) for net, centre, length, _ in part.gates if net == "VBK"]
    pairs = []
    for (left, left_length), (right, right_length) in zip(keepers[::2], keepers[1::2]):
        x = [c for c in part.columns["VSS"] if left < c < right]
        if len(x) != 1:
            raise ValueError("a keeper pair must share one VSS column")
        pairs.append((x[0], snap(left + left_length / 2), snap(right - right_length / 2)))
    return pairs


def smux16(branch=1.6, branch_length=0.13, header=1.5, reset=0.3, keeper=0.3, keeper_length=1.0, pull=4.0,
           precharge=0.8, dyn_keeper=0.15, dyn_keeper_length=2.0, clock_nmos=0.8, clock_pmos=1.4,
           out_nmos=0.3, out_pmos=1.2):
    """Sizes in um; keeper is the summed width of the keepers of one half (MK1A and MK1B), pull that of M1 and M2."""
    name = "abwide_smux16_x1"
    selects = [f"S{i}" for i in range(16)]
    datas = [f"D{i}" for i in range(16)]
    cell = Cell(name, sites=1, order=("Y", "CK", "VBK", *selects, *datas))
    if CORE_BOTTOM < nmos_floor() - 1e-9:
        raise ValueError(f"{name}: the core NMOS sit under the floor that the tap's pSD sets")
    core_tallest = CORE_TOP - CORE_BOTTOM
    pmos_tallest = PMOS_TOP - PMOS_BOTTOM
    for device, width in (("MR", reset), ("MNY", out_nmos)):
        single(cell, device, width, core_tallest)
    single(cell, "MNC", clock_nmos, CORE_TOP - CLOCK_BOTTOM)
    for device, width in (("MPC", clock_pmos), ("MP", precharge), ("MPY", out_pmos), ("MKD", dyn_keeper)):
        single(cell, device, width, pmos_tallest)

    # half 1, A1 keeper and reset
    # The keepers sit next to the half and come in pairs around a VSS column, so that each
    # pair reaches VBK on one poly line over that column. The resets take CKB from the bus,
    # and the headers take it over the keepers on the upper level.
    left = Half(cell, vplace(1), 0, "T1", "A1", branch, branch_length)
    keeper_widths = fingers(keeper, core_tallest, least=2)
    if len(keeper_widths) % 2:
        keeper_widths = fingers(keeper, core_tallest, least=len(keeper_widths) + 1)
    keepers = mos_fingers("A1", "VSS", "VBK", keeper_widths, keeper_length)
    s1 = row(cell, keepers + [channel("CKB", reset), column("VSS")], left.right + R["Act.b"], CORE_BOTTOM)
    reset1 = s1.gates[-1][1]
    # the header's CKB line rises in the gap beside the half, its landing clear of both columns
    gap_clear = max(R["Gat.d"] + POLY_PAD / 2, M1_WIDTH / 2 + R["M1.b"] + LINE_END - EDGE_TO_COLUMN)
    riser1 = snap(left.right + gap_clear)

    # clock inverter
    # The CKB drain stands a pad away from the gate, to clear the bus stub and the CK landing.
    clock_left = s1.right + R["Act.b"]
    ckb_x = snap(clock_left + EDGE_TO_COLUMN)
    ck_x = snap(ckb_x + max(column_to_gate(min(clock_nmos, clock_pmos)), PAD_TO_LINE, END_TO_COLUMN))
    mnc = row(cell, [column("CKB"), channel("CK", clock_nmos, x=ck_x), column("VSS")], clock_left, CLOCK_BOTTOM)
    mpc = row(cell, [column("CKB"), channel("CK", clock_pmos, x=ck_x), column("VDD")], clock_left, PMOS_BOTTOM)

    # M1, and MP standing on one of its DYN columns
    pull_widths = fingers(pull, core_tallest, least=2)
    m1_items = mos_fingers("DYN", "VSS", "A1", pull_widths)
    m1_first = snap(max(mnc.right + R["Act.b"] + EDGE_TO_COLUMN, ck_x + PAD_TO_PAD + END_TO_COLUMN))
    m1 = row(cell, [column("DYN", m1_first)] + m1_items[1:], m1_first - EDGE_TO_COLUMN, CORE_BOTTOM)
    a1_x = snap(m1_first - END_TO_COLUMN)
    mp_plan = row(cell, [column("VDD"), channel("CK", precharge), column("DYN")], 0, PMOS_BOTTOM, draw=False)
    mp_gate = mp_plan.gates[0][1] - mp_plan.left
    mp_drain = max(mp_plan.columns["DYN"][0] - mp_plan.left, mp_gate + END_TO_COLUMN)
    mp_left = None
    for x in m1.columns["DYN"]:
        start = snap(x - mp_drain)
        if start >= mpc.right + R["Act.b"] - 1e-9 and start + mp_gate >= a1_x + PAD_TO_PAD - 1e-9:
            mp_left = start
            break
    if mp_left is None:
        raise ValueError(f"{name}: MP finds no DYN column of M1 to stand on")
    mp = row(cell, [column("VDD"), channel("CK", precharge, x=mp_left + mp_gate), column("DYN", mp_left + mp_drain)],
             mp_left, PMOS_BOTTOM)
    mp_x = mp.gates[0][1]

    # output inverter
    # Y leaves one site right of the gate, so that the jumper clears the DYN pad.
    out_left = max(m1.right, mp.right) + R["Act.b"]
    out_x = snap(out_left + EDGE_TO_COLUMN + column_to_gate(min(out_nmos, out_pmos)))
    jump_x = snap(out_x + max(PAD_TO_PAD, column_to_gate(min(out_nmos, out_pmos))))
    mny = row(cell, [column("VSS"), channel("DYN", out_nmos, x=out_x), column("Y", jump_x)], out_left, CORE_BOTTOM)
    mpy = row(cell, [column("VDD"), channel("DYN", out_pmos, x=out_x), column("Y", jump_x)], out_left, PMOS_BOTTOM)
    if mny.top > JUMP_Y - R["Cnt.e"] - CONTACT / 2 + 1e-9:
        raise ValueError(f"{name}: MNY of {out_nmos} um reaches the Y jumper")

    # M2, and MKD standing on one of its DYN columns
    n = len(pull_widths)
    m2_items = [column("DYN" if n % 2 == 0 else "VSS")]
    for i, width in enumerate(pull_widths):
        m2_items += [channel("A2", width), column("DYN" if (n - i - 1) % 2 == 0 else "VSS")]
    kd_plan = row(cell, [column("VDD"), channel("Y", dyn_keeper, dyn_keeper_length), column("DYN")], 0, PMOS_BOTTOM,
                  draw=False)
    kd_gate = kd_plan.gates[0][1] - kd_plan.left
    kd_drain = max(kd_plan.columns["DYN"][0] - kd_plan.left, kd_gate + END_TO_COLUMN)
    m2_left = max(mny.right, mpy.right) + R["Act.b"]
    for _ in range(200):
        m2_plan = row(cell, m2_items, m2_left, CORE_BOTTOM, draw=False)
        kd_left = None
        for x in m2_plan.columns["DYN"]:
            start = snap(x - kd_drain)
            if start >= mpy.right + R["Act.b"] - 1e-9 and start + kd_gate >= jump_x + PAD_TO_PAD - 1e-9:
                kd_left = start
                break
        if kd_left is not None:
            break
        m2_left = snap(m2_left + GRID * 10)
    else:
        raise ValueError(f"{name}: MKD finds no DYN column of M2 to stand on")
    m2 = row(cell, m2_items, m2_left, CORE_BOTTOM)
    kd = row(cell, [column("VDD"), channel("Y", dyn_keeper, dyn_keeper_length, kd_left + kd_gate),
                    column("DYN", kd_left + kd_drain)], kd_left, PMOS_BOTTOM)
    kd_x = kd.gates[0][1]
    a2_x = snap(m2.columns["DYN"][-1] + END_TO_COLUMN)

    # A2 reset and keeper
    s2_items = [column("VSS"), channel("CKB", reset)]
    s2_items += [(kind, "A2" if net == "A1" else net, *rest) for kind, net, *rest in keepers]
    # reset2 rises past the A2 landing and lands its own CKB line beside MKD
    s2_plan = row(cell, s2_items, 0, CORE_BOTTOM, draw=False)
    reset_offset = s2_plan.gates[0][1] - s2_plan.left
    kd_right = max(kd_x + max(dyn_keeper_length, POLY_PAD) / 2 + R["Gat.b"] + POLY_PAD / 2,
                   kd_x + 2 * LINE_END + R["M1.b"], kd.columns["DYN"][0] + M1_WIDTH / 2 + R["M1.b"] + LINE_END)
    s2_left = snap(max(m2.right + R["Act.b"], a2_x + PAD_TO_PAD - reset_offset, kd_right - reset_offset))
    s2 = row(cell, s2_items, s2_left, CORE_BOTTOM)
    reset2 = s2.gates[0][1]

    right = Half(cell, first_track(s2.right + R["Act.b"] + EDGE_TO_COLUMN), 8, "T2", "A2", branch, branch_length)
    riser2 = snap(right.left - gap_clear)

    # A lines and landings
    outer1, outer2 = s1.columns["A1"][0], s2.columns["A2"][-1]
    left.foot_line(cell, outer1)
    right.foot_line(cell, outer2)
    for part, net, outer in ((s1, "A1", outer1), (s2, "A2", outer2)):
        for x in part.columns[net]:
            low = FOOT_BOTTOM if x == outer else part.bottom + COLUMN_END
            cell.metal(x - M1_WIDTH / 2, low, x + M1_WIDTH / 2, LOWER_Y + M1_WIDTH / 2, net)
    cell.metal(outer1 - M1_WIDTH / 2, LOWER_Y - M1_WIDTH / 2, a1_x + LINE_END, LOWER_Y + M1_WIDTH / 2, "A1")
    cell.metal(a2_x - LINE_END, LOWER_Y - M1_WIDTH / 2, outer2 + M1_WIDTH / 2, LOWER_Y + M1_WIDTH / 2, "A2")
    for part, x, net in ((m1, a1_x, "A1"), (m2, a2_x, "A2")):
        xs = [centre for _, centre, _, _ in part.gates]
        for index in range(len(part.gates)):
            row_gate(cell, part, index, high=LOWER_Y)
        cell.rect("GatPoly.drawing", min(xs + [x]) - GATE_LENGTH / 2, LOWER_Y - GATE_LENGTH / 2,
                  max(xs + [x]) + GATE_LENGTH / 2, LOWER_Y + GATE_LENGTH / 2)
        poly_pad(cell, x, LOWER_Y)

    # DYN line and drains
    dyn = m1.columns["DYN"] + m2.columns["DYN"]
    cell.metal(min(dyn) - M1_WIDTH / 2, LOWER_Y - M1_WIDTH / 2, max(dyn) + M1_WIDTH / 2, LOWER_Y + M1_WIDTH / 2, "DYN")
    for part in (m1, m2):
        for x in part.columns["DYN"]:
            cell.metal(x - M1_WIDTH / 2, part.bottom + COLUMN_END, x + M1_WIDTH / 2, LOWER_Y, "DYN")
    for part in (mp, kd):
        x = part.columns["DYN"][0]
        cell.metal(x - M1_WIDTH / 2, LOWER_Y, x + M1_WIDTH / 2, part.top - COLUMN_END, "DYN")
    row_gate(cell, mny, 0, high=mpy.top + R["Gat.c"])
    poly_pad(cell, out_x, LOWER_Y)

    # Y jumper and line
    cell.metal(jump_x - M1_WIDTH / 2, mny.bottom + COLUMN_END, jump_x + M1_WIDTH / 2, JUMP_Y + LINE_END, "Y")
    poly_pad(cell, jump_x, JUMP_Y)
    gate(cell, jump_x, JUMP_Y, UPPER_Y)
    poly_pad(cell, jump_x, UPPER_Y)
    cell.metal(jump_x - M1_WIDTH / 2, UPPER_Y, jump_x + M1_WIDTH / 2, mpy.top - COLUMN_END, "Y")
    y_line = cell.metal(jump_x - LINE_END, UPPER_Y - M1_WIDTH / 2, kd_x + LINE_END, UPPER_Y + M1_WIDTH / 2, "Y")
    row_gate(cell, kd, 0, low=UPPER_Y)
    poly_pad(cell, kd_x, UPPER_Y)

    # The long MKD gate is Y, so a VDD plate covers it from the VBK track.
    kd_vdd, kd_dyn = kd.columns["VDD"][0], kd.columns["DYN"][0]
    cell.metal(kd_vdd - M1_WIDTH / 2, snap(UPPER_Y + M1_WIDTH / 2 + R["M1.e"]),
               kd_dyn - M1_WIDTH / 2 - R["M1.b"], VDD_Y, "VDD")

    # CK line
    row_gate(cell, mnc, 0, high=mpc.top + R["Gat.c"])
    poly_pad(cell, ck_x, UPPER_Y)
    ck_line = cell.metal(ck_x - LINE_END, UPPER_Y - M1_WIDTH / 2, mp_x + LINE_END, UPPER_Y + M1_WIDTH / 2, "CK")
    row_gate(cell, mp, 0, low=UPPER_Y)
    poly_pad(cell, mp_x, UPPER_Y)

    # CKB bus, stub and upper lines
    cell.rect("GatPoly.drawing", reset1 - GATE_LENGTH / 2, BUS_Y - GATE_LENGTH / 2, reset2 + GATE_LENGTH / 2,
              BUS_Y + GATE_LENGTH / 2)
    cell.rect("GatPoly.drawing", ckb_x - POLY_PAD / 2, BUS_Y, ckb_x + POLY_PAD / 2, STUB_Y)
    poly_pad(cell, ckb_x, STUB_Y)
    cell.metal(ckb_x - M1_WIDTH / 2, STUB_Y - LINE_END, ckb_x + M1_WIDTH / 2, mnc.top - COLUMN_END, "CKB")
    for x in (reset1, reset2, riser1, riser2):
        poly_pad(cell, x, UPPER_Y)
    for x in (reset1, reset2):
        gate(cell, x, BUS_Y - GATE_LENGTH / 2, UPPER_Y)
    cell.metal(riser1 - LINE_END, UPPER_Y - M1_WIDTH / 2, ckb_x + M1_WIDTH / 2, UPPER_Y + M1_WIDTH / 2, "CKB")
    cell.metal(ckb_x - M1_WIDTH / 2, UPPER_Y, ckb_x + M1_WIDTH / 2, mpc.top - COLUMN_END, "CKB")
    cell.metal(reset2 - LINE_END, UPPER_Y - M1_WIDTH / 2, riser2 + LINE_END, UPPER_Y + M1_WIDTH / 2, "CKB")

    # headers and their gate bars, from the upper lines up the gaps
    gates1, bar1 = left.header(cell, header, toward_right=True)
    gates2, bar2 = right.header(cell, header, toward_right=False)
    gate(cell, riser1, UPPER_Y, bar1)
    gate(cell, riser2, UPPER_Y, bar2)
    cell.rect("GatPoly.drawing", min(gates1) - GATE_LENGTH / 2, bar1 - GATE_LENGTH, riser1 + GATE_LENGTH / 2, bar1)
    cell.rect("GatPoly.drawing", riser2 - GATE_LENGTH / 2, bar2 - GATE_LENGTH, max(gates2) + GATE_LENGTH / 2, bar2)

    # keeper pairs to VBK, joined by a short bridge over their VSS column
    for part in (s1, s2):
        bridge = snap(part.top + R["Gat.d"])
        for index, (net, _, _, _) in enumerate(part.gates):
            if net == "VBK":
                row_gate(cell, part, index)
        for x, low, high in keeper_pairs(part):
            cell.rect("GatPoly.drawing", low - GATE_LENGTH, part.bottom, low, bridge + GATE_LENGTH)
            cell.rect("GatPoly.drawing", high, part.bottom, high + GATE_LENGTH, bridge + GATE_LENGTH)
            cell.rect("GatPoly.drawing", low - GATE_LENGTH, bridge, high + GATE_LENGTH, bridge + GATE_LENGTH)
            gate(cell, x, bridge, VBK_Y)
            via1(cell, x, VBK_Y, "VBK", poly=True)

    for part in (s1, mnc, m1, mny, m2, s2):
        to_rail(cell, part, "VSS")
    for part in (mpc, mp, mpy, kd):
        to_rail(cell, part, "VDD")

    finish(cell, right.right + R["Act.b"] / 2)
    cell.pin("VBK", vbk_track(cell), "INPUT", layer="Metal2")
    cell.pin("CK", ck_line, "INPUT")
    cell.pin("Y", y_line, "OUTPUT")
    return cell


# leakage replica

def lkref(stacks=8, replica=1.6, replica_length=0.13, mirror=0.15, mirror_length=1.0, cap=5.2, cap_length=5.0,
          cap_thick=True):
    """Sizes in um; cap_thick draws MC as the thick-oxide PMOS that the schematic names."""
    name = "abwide_lkref"
    cell = Cell(name, sites=1, order=("VBK",))
    if stacks % 2:
        raise ValueError(f"{name}: replica stacks come in pairs, {stacks} given")

    # replica stacks over the VBK line and the VSS gate bar
    hanging(cell, "replica", replica)
    if NMOS_TOP - replica - R["Gat.c"] < BUS_Y + GATE_LENGTH / 2 - 1e-9:
        raise ValueError(f"{name}: replica width {replica} um leaves no room for the VSS gate bar, "
                         f"{NMOS_TOP - R['Gat.c'] - BUS_Y - GATE_LENGTH / 2:.3f} um at most")
    tie_x = vplace(0)
    tie_y = snap(TIE_CLEAR + POLY_PAD / 2)
    x0 = first_track(max(tie_x + M1_WIDTH + R["M1.b"], tie_x + POLY_PAD / 2 + R["Gat.d"] + EDGE_TO_COLUMN))
    items = pair_items(x0, stacks // 2, "VDD", "VBK", lambda i: "VSS", lambda i: "VSS", replica, replica_length,
                       outer_low=TOP_CONTACTS)
    array = row(cell, items, x0 - EDGE_TO_COLUMN, NMOS_TOP, up=False)
    gates = [centre for _, centre, _, _ in array.gates]
    for index in range(len(array.gates)):
        row_gate(cell, array, index, low=BUS_Y - GATE_LENGTH / 2)
    cell.rect("GatPoly.drawing", tie_x, BUS_Y - GATE_LENGTH / 2, gates[-1] + GATE_LENGTH / 2, BUS_Y + GATE_LENGTH / 2)
    poly_pad(cell, tie_x, tie_y)
    cell.metal(tie_x - M1_WIDTH / 2, VSS_Y, tie_x + M1_WIDTH / 2, tie_y + LINE_END, "VSS")
    for x in array.columns["VBK"]:
        cell.metal(x - M1_WIDTH / 2, FOOT_BOTTOM, x + M1_WIDTH / 2, NMOS_TOP - COLUMN_END, "VBK")

    # MNR and the VBK riser
    hanging(cell, "MNR", mirror)
    nr = row(cell, [column("VBK"), channel("VBK", mirror, mirror_length), column("VSS")],
             array.right + R["Act.b"], NMOS_TOP, up=False)
    riser_x = nr.columns["VBK"][0]
    to_rail(cell, nr, "VSS")
    cell.metal(array.columns["VBK"][0] - M1_WIDTH / 2, FOOT_BOTTOM, riser_x + M1_WIDTH / 2, FOOT_TOP, "VBK")
    _, gate_x, _, _ = nr.gates[0]
    gate_y = snap(max(nr.top + R["Cnt.e"] + CONTACT / 2, nr.top - COLUMN_END + R["M1.b"] + M1_WIDTH / 2))
    row_gate(cell, nr, 0, high=gate_y)
    poly_pad(cell, gate_x, gate_y)
    cell.metal(riser_x - M1_WIDTH / 2, gate_y - M1_WIDTH / 2, gate_x + LINE_END, gate_y + M1_WIDTH / 2, "VBK")

    # risers through MC
    risers = [(x, "VDD") for x in array.columns["VDD"]] + [(riser_x, "VBK")]
    for x, net in risers:
        start = TOP_CONTACTS - M1_END if net == "VDD" else FOOT_BOTTOM
        cell.metal(x - M1_WIDTH / 2, start, x + M1_WIDTH / 2, VDD_Y if net == "VDD" else VBK_Y, net)

    # MC hangs from the VBK landings on its gates
    # A thick gate keeps NW.c1 from the well edge and pSD.i1 from the pSD edge,
    # and its TGO keeps half TGO.e inside the cell.
    cap_top = snap(min(VBK_Y - CONTACT / 2 - R["Cnt.e"], PMOS_TOP))
    cap_bottom = PMOS_BOTTOM
    side = R["Act.b"] / 2
    if cap_thick:
        cap_bottom = snap(NWELL_Y + kit_rule("NW.c1"))
        cap_top = snap(min(cap_top, PSD_TOP - kit_rule("pSD.i1"), HEIGHT - R["TGO.e"] / 2 - R["TGO.c"]))
        side = R["TGO.e"] / 2 + R["TGO.a"]
        if cap_length < R["Gat.a4"] - 1e-9:
            raise ValueError(f"{name}: MC length {cap_length} um is under Gat.a4")
    cap_widths = fingers(cap, cap_top - cap_bottom)
    pad_clear = VIA_PAD_X / 2 + R["M1.b"] + M1_WIDTH / 2
    reach = max(CONTACT / 2 + NARROW_TO_COLUMN + cap_length / 2, pad_clear)

    def free(x, gap, merge=None):
        return all(abs(x - at) >= gap - 1e-9 or (net == merge and abs(x - at) < 1e-9) for at, net in risers)

    def next_column(x):
        """First MC column at or past x that lands on a VDD riser or keeps clear of every riser."""
        candidates = {x} | {at for at, net in risers if net == "VDD"} | {snap(at + LINE_PITCH) for at, _ in risers}
        return min(c for c in candidates if c >= x - 1e-9 and free(c, LINE_PITCH, "VDD"))

    def landing_spot(centre, left_column):
        """Where the VBK landing of a gate can sit: on the riser, or clear of every riser and column."""
        low = max(left_column + pad_clear, centre - cap_length / 2)
        high = centre + cap_length / 2
        if low - 1e-9 <= riser_x <= high + 1e-9 and free(riser_x, pad_clear, "VBK"):
            return riser_x
        spots = {centre, low, high} | {snap(at + sign * pad_clear) for at, _ in risers for sign in (-1, 1)}
        fits = [v for v in spots if low - 1e-9 <= v <= high + 1e-9 and free(v, pad_clear)]
        return min(fits, key=lambda v: abs(v - centre), default=None)

    x = next_column(snap(side + EDGE_TO_COLUMN))
    cap_items = [column("VDD", x)]
    spots = []
    for width in cap_widths:
        centre = snap(x + reach)
        while landing_spot(centre, x) is None:
            centre = snap(centre + GRID)
        spot = landing_spot(centre, x)
        x = next_column(snap(max(centre + reach, spot + pad_clear)))
        cap_items += [channel("VBK", width, cap_length, centre), column("VDD", x)]
        spots.append(spot)
    mc = row(cell, cap_items, snap(cap_items[0][2] - EDGE_TO_COLUMN), cap_top, up=False)

    # VBK landings on the MC gates
    for index, spot in enumerate(spots):
        row_gate(cell, mc, index, high=VBK_Y)
        via1(cell, spot, VBK_Y, "VBK", poly=True)
    if riser_x not in spots:
        via1(cell, riser_x, VBK_Y, "VBK")
    to_rail(cell, mc, "VDD")
    if cap_thick:
        cell.rect("ThickGateOx.drawing", mc.left - R["TGO.a"], mc.bottom - R["TGO.c"],
                  mc.right + R["TGO.a"], mc.top + R["TGO.c"])

    right_edge = max(nr.right + R["Act.b"] / 2, riser_x + M1_WIDTH / 2 + R["M1.b"] / 2, mc.right + side)
    finish(cell, right_edge)
    cell.pin("VBK", vbk_track(cell), "OUTPUT", layer="Metal2")
    return cell


CELLS = {"abwide_smux16_x1": smux16, "abwide_lkref": lkref}
