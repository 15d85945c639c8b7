"""gm/ID sizer of the Nagmira preamp"""

import argparse
import math
import os
import sys

from . import lut
from . import mismatch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIAS_NETLIST = os.path.join(ROOT, "ip", "bias.spice")
LATCH_NETLIST = os.path.join(ROOT, "ip", "latch.spice")
NETLIST_COMMAND = "python3 -m sizer.size --mode fast --lut build/lut --out ip/preamp.spice"

CORNER_ORDER = ("tt", "ss", "ff", "sf", "fs")
CORNER_TEMPS = {name: values[2] for name, values in lut.CORNERS.items()}

# Poly corner paired with each corner, as the corners are defined
CORNER_RESISTOR = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}

# res_high_po body and head from the kit's model cards. The transistor corner moves the
# poly width too, by sw_polycd in metres.
SHEET_OHMS = {"nom": 325.0, "high": 370.0, "low": 277.0}
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9, "sf": 0.0, "fs": 0.0}
HEAD_FACTOR = {"nom": 1.0, "high": 1.125, "low": 0.875}
HEAD_OHMS = 345.8312
POLY_TC1 = 0.514e-3
POLY_TC2 = 0.122e-5
POLY_TNOM = 30.0
RESISTOR_WIDTH = 0.35

MODES = {"fast": {"legs": 4, "segments": 1}, "low": {"legs": 1, "segments": 4}}
TAIL_LEGS = 4
LOAD_SEGMENTS = 4
REFERENCE_SEGMENTS = 5
REFERENCE_CURRENT = 10e-6
GAIN_TARGET = 6.0
PAIR_BUDGET_MV = 2.2
OFFSET_BUDGET_TT_MV = 3.6
OFFSET_BUDGET_MV = 4.0
SOURCE_GM_ID = 10.0
SOURCE_LENGTH = 1.0
SWITCH_LENGTH = 0.15
SWITCH_DROP = 0.030
LOAD_SWITCH_LENGTH = 0.15
LOAD_SWITCH_FRACTION = 0.02
HEADROOM_MARGIN = 0.100
TAIL_CHECK_INPUT_DROP = 0.250
GRID = 0.005
LATCH_PAIRS = (("input", "XINP", "XINN", "nfet"),
               ("cross NMOS", "XCROSSNP", "XCROSSNN", "nfet"),
               ("cross PMOS", "XCROSSPP", "XCROSSPN", "pfet"))
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15
MAX_PAIR_LENGTH = 4.0
PROBE = 0.02
BISECTIONS = 40
PASS_LIMIT = 12


class SizingError(RuntimeError):
    pass


class OutsideTable(SizingError):
    pass


def snap(width):
    """Nearest point of the 5 nm grid, never below the minimum width"""
    return max(MIN_WIDTH, round(width / GRID) * GRID)


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def worst(values, key=None, largest=True):
    """Worst entry of a list, the largest by default"""
    if not values:
        raise SizingError("no values to pick a worst from")
    pick = max if largest else min
    return pick(values, key=key) if key else pick(values)


def bisect(function, low, high, what, count=BISECTIONS):
    """Root of a function that rises across the interval"""
    if function(low) > 0 or function(high) < 0:
        raise SizingError("no {} between {:.3f} and {:.3f}".format(what, low, high))
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def resistor_parts(width, length, corner, temp):
    """Body and head of one res_high_po instance at a corner, in ohms"""
    state = CORNER_RESISTOR[corner]
    effective = width - 0.001 + POLY_CD[corner] * 2e6 - 0.0672 * max(0.69 - width, 0.0) + 2 * POLY_CD[corner]
    delta = temp - POLY_TNOM
    body = SHEET_OHMS[state] * (length + 0.247) / effective * (1.0 + POLY_TC1 * delta + POLY_TC2 * delta * delta)
    head = HEAD_OHMS * HEAD_FACTOR[state] / (effective + 0.1558)
    return body, head


def resistor_ohms(width, length, corner, temp):
    return sum(resistor_parts(width, length, corner, temp))


class Geometry:
    """Every size the sizer sets"""

    FIELDS = ("pair_width", "pair_length", "source_width", "switch_width", "load_switch_width", "segment_length",
              "reference_segments")

    def __init__(self, **sizes):
        for name in self.FIELDS:
            setattr(self, name, sizes.get(name))

    def settled(self, previous):
        """True when no size moved by more than a fifth of the grid since the previous pass"""
        return all(abs(getattr(self, name) - getattr(previous, name)) < 0.2 * GRID for name in self.FIELDS)

    def copy(self):
        return Geometry(**{name: getattr(self, name) for name in self.FIELDS})


class Neighbours:
    """Sizes drawn in the latch and the bias block that the sizer depends on"""

    def __init__(self, bias_path=BIAS_NETLIST, latch_path=LATCH_NETLIST):
        self.bias_path = bias_path
        self.bias = read_instances(bias_path)
        latch = read_instances(latch_path)
        self.latch_pairs = {}
        for role, first, second, kind in LATCH_PAIRS:
            size = instance_size(latch, first, latch_path)
            if instance_size(latch, second, latch_path) != size:
                raise SizingError("{}: {} and {} differ".format(latch_path, first, second))
            self.latch_pairs[role] = (kind, size[0], size[1])
        self.latch_width, self.latch_length = self.latch_pairs["input"][1:]
        self.bias_switch_width, self.bias_switch_length = instance_size(self.bias, "XSWP", bias_path)


def read_instances(path):
    """Subcircuit instances of a SPICE file by name, with their nodes and parameters"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SizingError("cannot read {} ({})".format(path, error)) from None
    instances = {}
    for line in lines:
        text = line.partition("$")[0]
        fields = text.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        parameters = {}
        for field in fields[1:]:
            if "=" in field:
                name, _, value = field.partition("=")
                parameters[name.lower()] = value
        instances[fields[0].upper()] = {"nodes": nodes, "parameters": parameters}
    return instances


def instance_size(instances, name, path):
    if name not in instances:
        raise SizingError("{} has no instance {}".format(path, name))
    parameters = instances[name]["parameters"]
    try:
        return float(parameters["w"]), float(parameters["l"])
    except (KeyError, ValueError):
        raise SizingError("{}: {} has no readable w and l".format(path, name)) from None


def reference(corner, geometry, neighbours):
    """Reference current and VBN through the PMOS switch, the poly chain, the series switch and the diode"""
    vdd = corner.vdd
    segment = resistor_ohms(RESISTOR_WIDTH, geometry.segment_length, corner.name, corner.temp)
    pmos = corner.device("pfet", neighbours.bias_switch_width, neighbours.bias_switch_length)
    resistance = geometry.reference_segments * segment + PROBE / pmos.current(vdd, PROBE, 0.0)
    diode = corner.device("nfet", geometry.source_width, SOURCE_LENGTH)
    switch = corner.device("nfet", geometry.switch_width, SWITCH_LENGTH)

    def diode_state(vbn):
        def excess(drop):
            return switch.current(vdd - (vbn - drop), drop, vbn - drop) - diode.current(vbn, vbn - drop, 0.0)

        drop = bisect(excess, 0.0, vbn, "reference switch drop")
        return diode.current(vbn, vbn - drop, 0.0), drop

    top = min(vdd - 0.05, float(corner.tables["nfet"].vsb[-1]))
    vbn = bisect(lambda vbn: diode_state(vbn)[0] - (vdd - vbn) / resistance, 0.2, top, "VBN")
    current, drop = diode_state(vbn)
    diode_vds = vbn - drop
    return {
        "vbn": vbn, "iref": current, "reference_drop": drop, "diode_vds": diode_vds,
        "diode_vdsat": diode.lookup("vdsat", vbn, diode_vds, 0.0),
        "diode_gm_id": diode.lookup("gm_id", vbn, diode_vds, 0.0),
    }


def load_ohms(corner, geometry, mode):
    """Load of one side: four segments, three of them shorted by the PMOS in fast mode"""
    segment = resistor_ohms(RESISTOR_WIDTH, geometry.segment_length, corner.name, corner.temp)
    if mode == "low":
        return LOAD_SEGMENTS * segment, segment, None
    switch = corner.device("pfet", geometry.load_switch_width, LOAD_SWITCH_LENGTH)
    switch_ohms = PROBE / switch.current(corner.vdd, PROBE, 0.0)
    shorted = (LOAD_SEGMENTS - 1) * segment
    return segment + switch_ohms * shorted / (switch_ohms + shorted), segment, switch_ohms


def operating_point(corner, geometry, neighbours, mode, input_drop, bias=None):
    """Bias, tail and pair at one corner with both inputs at VDD minus input_drop"""
    vdd = corner.vdd
    legs = MODES[mode]["legs"]
    bias = bias or reference(corner, geometry, neighbours)
    vbn = bias["vbn"]
    load, segment, load_switch_ohms = load_ohms(corner, geometry, mode)
    vin = vdd - input_drop
    pair = corner.device("nfet", geometry.pair_width, geometry.pair_length)
    leg = corner.device("nfet", geometry.source_width, SOURCE_LENGTH)
    switch = corner.device("nfet", geometry.switch_width, SWITCH_LENGTH)

    def leg_state(tail):
        def excess(drop):
            return switch.current(vdd - (tail - drop), drop, tail - drop) - leg.current(vbn, tail - drop, 0.0)

        drop = bisect(excess, 0.0, tail, "tail switch drop")
        return leg.current(vbn, tail - drop, 0.0), drop

    def excess(tail):
        drain = legs * leg_state(tail)[0] / 2.0
        return drain - pair.current(vin - tail, vdd - drain * load - tail, tail)

    # Solve the pair's source, which is also its V_SB
    top = min(vin - 0.05, float(corner.tables["nfet"].vsb[-1]))
    tail = bisect(excess, 1e-3, top, "pair source voltage at {} {}".format(corner.name, mode))
    leg_current, drop = leg_state(tail)
    drain = legs * leg_current / 2.0
    output = vdd - drain * load
    pair_vgs = vin - tail
    pair_vds = output - tail
    leg_vds = tail - drop
    gm_id = pair.lookup("gm_id", pair_vgs, pair_vds, tail)
    gds_id = pair.lookup("gds_id", pair_vgs, pair_vds, tail)
    output_ohms = 1.0 / (1.0 / load + gds_id * drain)
    return {
        "vdd": vdd, "bias": bias, "iref": bias["iref"], "vbn": vbn,
        "leg_current": leg_current, "drain_current": drain, "load": load, "segment": segment,
        "load_switch_ohms": load_switch_ohms, "vr": drain * load, "tail": tail,
        "pair_vgs": pair_vgs, "pair_vds": pair_vds, "pair_gm_id": gm_id, "pair_gds_id": gds_id,
        "pair_vdsat": pair.lookup("vdsat", pair_vgs, pair_vds, tail),
        "pair_vth": pair.lookup("vth", pair_vgs, pair_vds, tail),
        "gain": gm_id * drain * output_ohms, "switch_drop": drop, "leg_vds": leg_vds,
        "leg_gm_id": leg.lookup("gm_id", vbn, leg_vds, 0.0),
        "leg_vdsat": leg.lookup("vdsat", vbn, leg_vds, 0.0),
    }


def size_current_source(typical, geometry, reference_drop):
    """Width of the legs and the diode at gm/ID 10 and the reference current, at tt"""
    width = geometry.source_width or 2.0
    for _ in range(PASS_LIMIT):
        device = typical.device("nfet", width, SOURCE_LENGTH)
        vgs = 0.7
        for _ in range(PASS_LIMIT):
            vgs = device.vgs_for_gm_id(SOURCE_GM_ID, vgs - reference_drop, 0.0)
        density = device.lookup("id_w", vgs, vgs - reference_drop, 0.0)
        new_width = REFERENCE_CURRENT / density
        if abs(new_width - width) < 1e-4:
            break
        width = new_width
    return new_width, vgs


def size_segment(typical, geometry, neighbours):
    """Poly segment that gives the reference current at tt"""
    def excess(length):
        trial = geometry.copy()
        trial.segment_length = length
        return REFERENCE_CURRENT - reference(typical, trial, neighbours)["iref"]

    return bisect(excess, 1.0, 200.0, "segment length for {:.0f} uA".format(REFERENCE_CURRENT * 1e6))


def size_pair(typical, geometry, neighbours, gain_target):
    """Pair gm/ID from gm = A I_D / V_R, and its area from the offset budget"""
    point = operating_point(typical, geometry, neighbours, "fast", 0.0)
    vdd = typical.vdd
    vr = point["vr"]
    drain = point["drain_current"]

    # Ask gm for the gain across the load in parallel with the pair's own output resistance.
    # A pair still in triode from the first guess gives no useful g_ds, so leave it out then.
    output_conductance = point["pair_gds_id"] if point["pair_vds"] > point["pair_vdsat"] else 0.0
    gm_id = gain_target * (1.0 / vr + output_conductance)
    bottom = 0.05

    def solve(length, width):
        # Find the source, and so V_GS, V_DS and V_SB, then the width for the drain current
        for _ in range(PASS_LIMIT):
            device = typical.device("nfet", width, length)

            def margin(source):
                return device.lookup("vdsat", vdd - source, vdd - vr - source, source) - (vdd - vr - source)

            def excess(source):
                return device.lookup("gm_id", vdd - source, vdd - vr - source, source) - gm_id

            # Search only where the pair stays in saturation with its inputs at VDD
            top = min(vdd - vr - 0.01, float(typical.tables["nfet"].vsb[-1]))
            if top <= bottom or margin(bottom) > 0:
                raise SizingError("headroom at tt fast mode: V_R {:.3f} V leaves the pair no saturated operating point".format(vr))
            if margin(top) > 0:
                top = bisect(margin, bottom, top, "pair saturation edge")
            ceiling = max(device.lookup("gm_id", vgs, 0.5, 0.0) for vgs in typical.tables["nfet"].vgs if vgs >= bottom)
            if ceiling < gm_id:
                raise SizingError("the pair at L {:.3f} um cannot reach gm/ID {:.2f} /V at any bias, for a gain of {:.2f} "
                                  "with V_R {:.3f} V".format(length, gm_id, gain_target, vr))
            if excess(top) < 0:
                raise SizingError("headroom at tt fast mode: the pair at L {:.3f} um cannot reach gm/ID {:.2f} /V "
                                  "in saturation, for a gain of {:.2f} with V_R {:.3f} V".format(length, gm_id, gain_target, vr))
            if excess(bottom) > 0:
                raise SizingError("pair at L {:.3f} um cannot fall to gm/ID {:.2f} /V".format(length, gm_id))
            source = bisect(excess, bottom, top, "pair source for gm/ID {:.2f}".format(gm_id))
            new_width = drain / device.lookup("id_w", vdd - source, vdd - vr - source, source)
            if not MIN_WIDTH <= new_width <= float(typical.tables["nfet"].width[-1]):
                raise OutsideTable("pair width {:.2f} um at L {:.3f} um is outside the table".format(new_width, length))
            if abs(new_width - width) < 1e-4:
                break
            width = new_width
        return new_width

    width = geometry.pair_width

    def sigma_excess(length):
        try:
            return PAIR_BUDGET_MV - mismatch.pair_sigma_mv(solve(length, width), length)
        except OutsideTable:
            # Wider than the table means far more area than the budget needs
            return PAIR_BUDGET_MV

    longest = min(MAX_PAIR_LENGTH, float(typical.tables["nfet"].length[-1]))
    length = bisect(sigma_excess, MIN_LENGTH, longest, "pair length for {:.1f} mV".format(PAIR_BUDGET_MV), count=30)
    return solve(length, width), length, gm_id


def size_load_switch(corners, geometry):
    """Smallest PMOS whose on-resistance is a small fraction of one segment at every corner"""
    needed = []
    for name in CORNER_ORDER:
        corner = corners[name]
        segment = resistor_ohms(RESISTOR_WIDTH, geometry.segment_length, name, corner.temp)
        top = float(corner.tables["pfet"].width[-1])

        def excess(width):
            device = corner.device("pfet", width, LOAD_SWITCH_LENGTH)
            return LOAD_SWITCH_FRACTION * segment - PROBE / device.current(corner.vdd, PROBE, 0.0)

        needed.append(MIN_WIDTH if excess(MIN_WIDTH) >= 0 else
                      bisect(excess, MIN_WIDTH, top, "load switch width at {}".format(name), count=30))
    return worst(needed)


def size_series_switch(corners, geometry, neighbours):
    """Smallest NMOS switch that drops at most 30 mV in the tail headroom case of every corner and mode"""
    needed = []
    for name in CORNER_ORDER:
        corner = corners[name]
        bias = reference(corner, geometry, neighbours)
        for mode in MODES:
            needed.append(switch_width(corner, operating_point(
                corner, geometry, neighbours, mode, TAIL_CHECK_INPUT_DROP, bias)))
    return worst(needed)


def switch_width(corner, point):
    """Width at which a leg's switch carries the leg current with the allowed drop"""
    source = point["tail"] - SWITCH_DROP
    gate = corner.vdd - source
    top = float(corner.tables["nfet"].width[-1])

    def excess(width):
        device = corner.device("nfet", width, SWITCH_LENGTH)
        return device.current(gate, SWITCH_DROP, source) - point["leg_current"]

    if excess(MIN_WIDTH) >= 0:
        return MIN_WIDTH
    return bisect(excess, MIN_WIDTH, top, "series switch width at {}".format(corner.name), count=30)


def size_geometry(corners, neighbours, gain_target, reference_segments, log):
    """Fast-mode sizing at tt, repeated until every size stands still, then snapped to the grid"""
    typical = corners["tt"]
    geometry = Geometry(pair_width=6.0, pair_length=1.0, source_width=2.0, switch_width=1.0,
                        load_switch_width=4.0, segment_length=20.0, reference_segments=reference_segments)
    reference_drop = 0.0
    for count in range(PASS_LIMIT):
        previous = geometry.copy()
        geometry.source_width, source_vgs = size_current_source(typical, geometry, reference_drop)
        geometry.segment_length = size_segment(typical, geometry, neighbours)
        reference_drop = reference(typical, geometry, neighbours)["reference_drop"]
        geometry.pair_width, geometry.pair_length, pair_gm_id = size_pair(typical, geometry, neighbours, gain_target)
        geometry.load_switch_width = size_load_switch(corners, geometry)
        geometry.switch_width = size_series_switch(corners, geometry, neighbours)
        log("pass {}: pair {:.3f}/{:.3f} at gm/ID {:.2f}, source {:.3f}/{:.3f} at V_GS {:.3f} V, "
            "switch {:.3f}, load switch {:.3f}, segment {:.3f} um".format(
                count + 1, geometry.pair_width, geometry.pair_length, pair_gm_id, geometry.source_width,
                SOURCE_LENGTH, source_vgs, geometry.switch_width, geometry.load_switch_width, geometry.segment_length))
        if geometry.settled(previous):
            break
    else:
        raise SizingError("sizes did not settle in {} passes".format(PASS_LIMIT))

    # Snap once at the end, rounding up where a size holds a limit
    return Geometry(pair_width=snap(geometry.pair_width), pair_length=snap_up(geometry.pair_length),
                    source_width=snap(geometry.source_width), switch_width=max(MIN_WIDTH, snap_up(geometry.switch_width)),
                    load_switch_width=max(MIN_WIDTH, snap_up(geometry.load_switch_width)),
                    segment_length=round(geometry.segment_length / GRID) * GRID,
                    reference_segments=geometry.reference_segments)


def latch_sigma_mv(corner, neighbours):
    """Offset sigma at the latch input from every pair of the latch, in mV

    The input pair integrates first. The cross-coupled pairs take part only once the latch's
    outputs have fallen by a PMOS threshold, so their threshold errors are divided by the gain
    of that integration, gm/ID of the input device times the PMOS threshold, and weighted by
    their gm/ID over the input device's. Every gm/ID is taken at V_GS and V_DS of VDD/2.
    """
    half = corner.vdd / 2.0
    kind, width, length = neighbours.latch_pairs["input"]
    input_gm_id = corner.device(kind, width, length).lookup("gm_id", half, half)
    kind, width, length = neighbours.latch_pairs["cross PMOS"]
    threshold = abs(corner.device(kind, width, length).lookup("vth", half, half))
    integration = input_gm_id * threshold
    terms = []
    for role, _, _, _ in LATCH_PAIRS:
        kind, width, length = neighbours.latch_pairs[role]
        weight = 1.0
        if role != "input":
            weight = corner.device(kind, width, length).lookup("gm_id", half, half) / input_gm_id / integration
        terms.append(weight * mismatch.pair_sigma_mv(width, length, kind))
    return mismatch.combine(*terms)


def offset_terms(geometry, neighbours, point, mode, corner):
    """Input-referred offset sigma of the pair, the loads and the latch, in mV"""
    pair = mismatch.pair_sigma_mv(geometry.pair_width, geometry.pair_length)
    segment = point["segment"]
    body, head = resistor_parts(RESISTOR_WIDTH, geometry.segment_length, "tt", 27.0)
    segment_sigma = mismatch.poly_sigma_ohms(body, head, RESISTOR_WIDTH, geometry.segment_length) * segment / (body + head)
    if mode == "low":
        load_sigma = math.sqrt(LOAD_SEGMENTS) * segment_sigma
    else:
        # The three shorted segments reach the output through the switch only weakly
        switch = point["load_switch_ohms"]
        share = (switch / (switch + (LOAD_SEGMENTS - 1) * segment)) ** 2
        load_sigma = math.sqrt(segment_sigma ** 2 + (LOAD_SEGMENTS - 1) * (share * segment_sigma) ** 2)
    load = 1e3 * math.sqrt(2.0) * load_sigma / point["load"] / point["pair_gm_id"]
    latch = latch_sigma_mv(corner, neighbours) / point["gain"]
    return {"pair": pair, "load": load, "latch": latch, "total": mismatch.combine(pair, load, latch)}


def evaluate(corners, geometry, neighbours):
    """Every corner in both modes, with the headroom cases"""
    results = {}
    for name in CORNER_ORDER:
        corner = corners[name]
        bias = reference(corner, geometry, neighbours)
        for mode in MODES:
            point = operating_point(corner, geometry, neighbours, mode, 0.0, bias)
            tail_case = operating_point(corner, geometry, neighbours, mode, TAIL_CHECK_INPUT_DROP, bias)
            point["tail_case"] = tail_case
            point["tail_margin"] = tail_case["leg_vds"] - tail_case["leg_vdsat"] - HEADROOM_MARGIN
            point["pair_margin"] = point["pair_vds"] - point["pair_vdsat"]
            point["diode_margin"] = bias["diode_vds"] - bias["diode_vdsat"] - HEADROOM_MARGIN
            point["offset"] = offset_terms(geometry, neighbours, point, mode, corner)
            point["budget"] = OFFSET_BUDGET_TT_MV if name == "tt" else OFFSET_BUDGET_MV
            results[name, mode] = point
    return results


def check(results):
    """Failures, headroom first, one line each"""
    headroom, others = [], []
    for name in CORNER_ORDER:
        for mode in MODES:
            point = results[name, mode]
            tail = point["tail_case"]
            if point["tail_margin"] < 0:
                headroom.append("headroom at {} {} mode: tail V_DS {:.3f} V is below V_DSAT {:.3f} V + {:.0f} mV "
                                "with inputs at VDD - {:.0f} mV".format(
                                    name, mode, tail["leg_vds"], tail["leg_vdsat"], HEADROOM_MARGIN * 1e3,
                                    TAIL_CHECK_INPUT_DROP * 1e3))
            if point["pair_margin"] < 0:
                headroom.append("headroom at {} {} mode: pair V_DS {:.3f} V is below V_DSAT {:.3f} V "
                                "with inputs at VDD".format(name, mode, point["pair_vds"], point["pair_vdsat"]))
            if point["diode_margin"] < 0:
                headroom.append("headroom at {} {} mode: reference diode V_DS {:.3f} V is below V_DSAT {:.3f} V + {:.0f} mV".format(
                    name, mode, point["bias"]["diode_vds"], point["bias"]["diode_vdsat"], HEADROOM_MARGIN * 1e3))
            if tail["switch_drop"] > SWITCH_DROP + 1e-4:
                headroom.append("headroom at {} {} mode: a tail switch drops {:.1f} mV, more than {:.0f} mV".format(
                    name, mode, tail["switch_drop"] * 1e3, SWITCH_DROP * 1e3))
            if point["offset"]["total"] > point["budget"]:
                others.append("offset at {} {} mode: {:.2f} mV exceeds the {:.1f} mV budget".format(
                    name, mode, point["offset"]["total"], point["budget"]))
    return headroom + others


def reference_lines(geometry):
    """Reference devices of the bias block as they must read to copy a tail leg exactly"""
    nfet = "sky130_fd_pr__nfet_01v8"
    resistor = "sky130_fd_pr__res_high_po_0p35"
    lines = {
        "XSWN": device_line("XSWN", "VBN", "TAIL_ON", "DIODE", "VSS", nfet, geometry.switch_width, SWITCH_LENGTH, None),
        "XDIODE": device_line("XDIODE", "DIODE", "VBN", "VSS", "VSS", nfet, geometry.source_width, SOURCE_LENGTH, None),
    }
    nodes = ["RTOP"] + ["R{}".format(index) for index in range(1, geometry.reference_segments)] + ["VBN"]
    for index in range(geometry.reference_segments):
        lines["XR{}".format(index)] = "XR{} {} {} VSS {} l={:.3f}".format(
            index, nodes[index], nodes[index + 1], resistor, geometry.segment_length)
    return lines


def bias_differences(geometry, neighbours):
    """Reference devices of the bias block that differ from the sized tail leg and load segment"""
    wanted = {"XSWN": (geometry.switch_width, SWITCH_LENGTH), "XDIODE": (geometry.source_width, SOURCE_LENGTH)}
    differ = []
    for name, (width, length) in wanted.items():
        drawn = instance_size(neighbours.bias, name, neighbours.bias_path)
        if abs(drawn[0] - width) > 1e-6 or abs(drawn[1] - length) > 1e-6:
            differ.append(name)
    segments = sorted(name for name, instance in neighbours.bias.items()
                      if any("res_high_po" in node for node in instance["nodes"]))
    if len(segments) != geometry.reference_segments:
        differ.append("{} reference segments".format(len(segments)))
    for name in segments:
        drawn = float(neighbours.bias[name]["parameters"].get("l", "nan"))
        if not abs(drawn - geometry.segment_length) <= 1e-6:
            differ.append(name)
    return differ


def device_line(name, drain, gate, source, body, model, width, length, comment):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    line = "{} {} {} {} {} {} w={:.3f} l={:.3f} ad={:.4f} as={:.4f} pd={:.3f} ps={:.3f}".format(
        name, drain, gate, source, body, model, width, length, area, area, perimeter, perimeter)
    return line + " $ " + comment if comment else line


def netlist(geometry, results):
    typical = results["tt", "fast"]
    low = results["tt", "low"]
    nfet = "sky130_fd_pr__nfet_01v8"
    pfet = "sky130_fd_pr__pfet_01v8"
    resistor = "sky130_fd_pr__res_high_po_0p35"
    lines = [
        "* Nagmira preamp, generated by {}, do not edit".format(NETLIST_COMMAND),
        ".subckt preamp INP INN OUTP OUTN VBN TAIL_ON FAST FAST_N VDD VSS",
    ]

    # Pair
    pair_note = "signal, gm/ID {:.1f} fast and {:.1f} low at tt for a gain of {:.1f}, area from the {:.1f} mV offset budget".format(
        typical["pair_gm_id"], low["pair_gm_id"], typical["gain"], PAIR_BUDGET_MV)
    lines.append(device_line("XINP", "OUTN", "INP", "TAIL", "VSS", nfet, geometry.pair_width, geometry.pair_length, pair_note))
    lines.append(device_line("XINN", "OUTP", "INN", "TAIL", "VSS", nfet, geometry.pair_width, geometry.pair_length, pair_note))

    # Loads
    for side in ("OUTP", "OUTN"):
        nodes = ["VDD"] + ["{}_{}".format(side, index) for index in range(1, LOAD_SEGMENTS)] + [side]
        for segment in range(LOAD_SEGMENTS):
            lines.append("XR{}{} {} {} VSS {} l={:.3f} $ load segment, {:.1f} kohm at tt, V_R {:.2f} V in both modes".format(
                side, segment, nodes[segment], nodes[segment + 1], resistor, geometry.segment_length,
                typical["segment"] * 1e-3, typical["vr"]))
        lines.append(device_line("XS" + side, nodes[LOAD_SEGMENTS - 1], "FAST_N", "VDD", "VDD", pfet,
                                 geometry.load_switch_width, LOAD_SWITCH_LENGTH,
                                 "shorts three segments in fast mode, at most {:.0f}% of a segment at every corner".format(
                                     LOAD_SWITCH_FRACTION * 100)))

    # Tail legs
    for leg in range(TAIL_LEGS):
        gate = "TAIL_ON" if leg == 0 else "FAST"
        lines.append(device_line("XW{}".format(leg), "TAIL", gate, "LEG{}".format(leg), "VSS", nfet, geometry.switch_width,
                                 SWITCH_LENGTH, "series switch, identical to the reference's, at most {:.0f} mV drop in the headroom case".format(
                                     SWITCH_DROP * 1e3)))
        lines.append(device_line("XT{}".format(leg), "LEG{}".format(leg), "VBN", "VSS", "VSS", nfet, geometry.source_width,
                                 SOURCE_LENGTH, "current source, gm/ID {:.1f} at tt, copy of the reference diode".format(
                                     typical["leg_gm_id"])))
    lines.append(".ends preamp")
    return "\n".join(lines) + "\n"


def report(geometry, results, neighbours, mode, command, failures, out):
    typical = results["tt", mode]
    bias = typical["bias"]
    out("Preamp sizing report, made by {}".format(command))
    out("")

    # Devices
    out("Devices in {} mode at tt, {:.2f} V and {:.0f} C".format(mode, typical["vdd"], CORNER_TEMPS["tt"]))
    out("")
    out("{:16s} {:15s} {:>7s} {:>6s} {:>7s} {:>6s} {:>8s}".format("device", "role", "I_D uA", "gm/ID", "W um", "L um", "VDSAT mV"))
    rows = [
        ("input pair", "signal", typical["drain_current"], typical["pair_gm_id"], geometry.pair_width,
         geometry.pair_length, typical["pair_vdsat"]),
        ("tail leg", "current source", typical["leg_current"], typical["leg_gm_id"], geometry.source_width,
         SOURCE_LENGTH, typical["leg_vdsat"]),
        ("reference diode", "current source", bias["iref"], bias["diode_gm_id"], geometry.source_width,
         SOURCE_LENGTH, bias["diode_vdsat"]),
        ("series switch", "switch", typical["leg_current"], None, geometry.switch_width, SWITCH_LENGTH, None),
        ("load switch", "switch", typical["drain_current"] if mode == "fast" else 0.0, None,
         geometry.load_switch_width, LOAD_SWITCH_LENGTH, None),
        ("poly segment", "load", typical["drain_current"], None, RESISTOR_WIDTH, geometry.segment_length, None),
    ]
    for name, role, current, gm_id, width, length, vdsat in rows:
        out("{:16s} {:15s} {:7.2f} {:>6s} {:7.3f} {:6.3f} {:>8s}".format(
            name, role, current * 1e6, "-" if gm_id is None else "{:.1f}".format(gm_id), width, length,
            "-" if vdsat is None else "{:.0f}".format(vdsat * 1e3)))
    out("")
    out("{} of the {} tail legs conduct. Each load is {} of {} segments of {:.1f} kohm at tt, and the reference".format(
        MODES[mode]["legs"], TAIL_LEGS, MODES[mode]["segments"], LOAD_SEGMENTS, typical["segment"] * 1e-3))
    out("has {} in series. The switches work in triode, so they have no gm/ID or V_DSAT of interest.".format(
        geometry.reference_segments))
    out("")

    # Reference
    out("Reference per corner (mV unless marked)")
    out("")
    out("{:6s} {:>5s} {:>5s} {:>6s} {:>6s} {:>7s} {:>7s} {:>7s} {:>7s}".format(
        "corner", "VDD V", "T C", "I_REF", "VBN", "switch", "diode", "diode", "diode"))
    out("{:6s} {:>5s} {:>5s} {:>6s} {:>6s} {:>7s} {:>7s} {:>7s} {:>7s}".format(
        "", "", "", "uA", "", "drop", "V_DS", "VDSAT", "margin"))
    for name in CORNER_ORDER:
        point = results[name, mode]
        reference_point = point["bias"]
        out("{:6s} {:5.2f} {:5.0f} {:6.2f} {:6.0f} {:7.1f} {:7.0f} {:7.0f} {:7.0f}".format(
            name, point["vdd"], CORNER_TEMPS[name], reference_point["iref"] * 1e6, reference_point["vbn"] * 1e3,
            reference_point["reference_drop"] * 1e3, reference_point["diode_vds"] * 1e3,
            reference_point["diode_vdsat"] * 1e3, point["diode_margin"] * 1e3))
    out("")
    out("The diode margin is V_DS - V_DSAT - {:.0f} mV. The reference's switch sits on VBN, so it drops more".format(
        HEADROOM_MARGIN * 1e3))
    out("than the tail switches. That only lowers the diode's V_DS.")
    out("")

    # Headroom
    out("Headroom per corner and mode (mV)")
    out("")
    out("{:6s} {:5s} {:>6s} {:>6s} {:>6s} {:>6s} {:>6s}   {:>6s} {:>6s} {:>6s} {:>6s}".format(
        "corner", "mode", "V_S", "switch", "leg", "leg", "leg", "V_S", "pair", "pair", "pair"))
    out("{:6s} {:5s} {:>6s} {:>6s} {:>6s} {:>6s} {:>6s}   {:>6s} {:>6s} {:>6s} {:>6s}".format(
        "", "", "", "drop", "V_DS", "VDSAT", "margin", "", "V_DS", "VDSAT", "margin"))
    for name in CORNER_ORDER:
        for each_mode in MODES:
            point = results[name, each_mode]
            tail = point["tail_case"]
            out("{:6s} {:5s} {:6.0f} {:6.1f} {:6.0f} {:6.0f} {:6.0f}   {:6.0f} {:6.0f} {:6.0f} {:6.0f}".format(
                name, each_mode, tail["tail"] * 1e3, tail["switch_drop"] * 1e3, tail["leg_vds"] * 1e3,
                tail["leg_vdsat"] * 1e3, point["tail_margin"] * 1e3, point["tail"] * 1e3, point["pair_vds"] * 1e3,
                point["pair_vdsat"] * 1e3, point["pair_margin"] * 1e3))
    out("")
    out("The first five columns hold inputs at VDD - {:.0f} mV, and the leg margin is V_DS - V_DSAT - {:.0f} mV.".format(
        TAIL_CHECK_INPUT_DROP * 1e3, HEADROOM_MARGIN * 1e3))
    out("The last four hold inputs at VDD, and the pair margin is V_DS - V_DSAT. V_S is the pair's source and")
    out("so its V_SB. Every corner must keep every margin at zero or above and every switch drop at {:.0f} mV".format(
        SWITCH_DROP * 1e3))
    out("or below. ss at 1.62 V and -40 C is the legs' case, and ff at 1.98 V and 85 C the pair's.")
    out("")

    # Gain and offset
    out("Gain and offset sigma per corner and mode")
    out("")
    out("{:6s} {:5s} {:>6s} {:>6s} {:>6s} {:>6s} {:>6s} {:>7s} {:>7s} {:>7s} {:>7s} {:>7s}".format(
        "corner", "mode", "I_D uA", "V_R mV", "gm/ID", "gain", "V_TH", "pair", "load", "latch", "total", "budget"))
    for name in CORNER_ORDER:
        for each_mode in MODES:
            point = results[name, each_mode]
            terms = point["offset"]
            out("{:6s} {:5s} {:6.2f} {:6.0f} {:6.2f} {:6.2f} {:6.0f} {:7.2f} {:7.2f} {:7.2f} {:7.2f} {:7.1f}".format(
                name, each_mode, point["drain_current"] * 1e6, point["vr"] * 1e3, point["pair_gm_id"], point["gain"],
                point["pair_vth"] * 1e3, terms["pair"], terms["load"], terms["latch"], terms["total"], point["budget"]))
    out("")
    out("Offsets are input-referred sigmas in mV from the kit's mismatch expressions. V_TH (mV) is the pair's")
    out("at its own V_SB. The latch term holds every pair of the latch divided by the gain. The cross-coupled")
    out("pairs are divided by the gain of the latch's integration phase and weighted by their gm/ID.")
    for role, _, _, _ in LATCH_PAIRS:
        kind, width, length = neighbours.latch_pairs[role]
        out("  {:10s} {} {:.2f}/{:.2f} um, pair sigma {:.1f} mV".format(
            role, kind, width, length, mismatch.pair_sigma_mv(width, length, kind)))
    out("")

    # Bias block
    out("Reference devices that the bias block must hold")
    out("")
    for line in reference_lines(geometry).values():
        out("  " + line)
    out("")

    # Verdict
    if failures:
        out("Design rejected:")
        for failure in failures:
            out("  " + failure)
    else:
        out("Every check passes in both modes at every corner.")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(description="Size the Nagmira preamp from the gm/ID tables")
    parser.add_argument("--mode", required=True, choices=sorted(MODES))
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--out", default="ip/preamp.spice",
                        help="netlist written in fast mode, and compared with the geometry in low mode")
    parser.add_argument("--report", help="also write the printed report to this file")
    parser.add_argument("--gain", type=float, default=GAIN_TARGET, help="preamp gain at tt in fast mode")
    parser.add_argument("--reference-segments", type=int, default=REFERENCE_SEGMENTS,
                        help="poly segments in the reference, which set V_R to about 2 (VDD - V_GS) / N")
    arguments = parser.parse_args(argv)
    command = "python3 -m sizer.size " + " ".join(argv)
    log = lambda text: print("sizer: " + text, file=sys.stderr, flush=True)

    try:
        corners = {name: lut.load(arguments.lut, name) for name in CORNER_ORDER}
        log("tables found in {}".format(arguments.lut))
        neighbours = Neighbours()
        geometry = size_geometry(corners, neighbours, arguments.gain, arguments.reference_segments, log)
        log("evaluating both modes at every corner")
        results = evaluate(corners, geometry, neighbours)
    except (SizingError, lut.LutError) as error:
        print("error: {}".format(error), file=sys.stderr)
        return 1

    failures = check(results)
    bias_differ = bias_differences(geometry, neighbours)
    lines = []
    report(geometry, results, neighbours, arguments.mode, command, failures, lines.append)
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if arguments.report:
        with open(arguments.report, "w") as handle:
            handle.write(text)
        log("wrote {}".format(arguments.report))
    if failures:
        more = " ({} more above)".format(len(failures) - 1) if len(failures) > 1 else ""
        print("error: design rejected, {}{}".format(failures[0], more), file=sys.stderr)
        return 1

    written = netlist(geometry, results)
    if arguments.mode == "fast":
        folder = os.path.dirname(arguments.out)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(arguments.out, "w") as handle:
            handle.write(written)
        log("wrote {}".format(arguments.out))
    else:
        try:
            with open(arguments.out) as handle:
                committed = handle.read()
        except OSError as error:
            print("error: cannot read {} to compare its geometry ({})".format(arguments.out, error), file=sys.stderr)
            return 1
        if committed != written:
            print("error: {} does not hold the geometry sized here; run the sizer in fast mode".format(arguments.out),
                  file=sys.stderr)
            return 1
        log("{} holds the geometry checked here".format(arguments.out))
    if bias_differ:
        print("error: the reference devices in {} differ from the tail leg ({}); copy the lines in the report".format(
            os.path.relpath(neighbours.bias_path, ROOT), ", ".join(bias_differ)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
