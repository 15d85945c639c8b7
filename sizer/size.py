"""gm/ID sizer of the Nagmira preamp"""

import argparse
import math
import os
import sys

from . import lut
from . import mismatch

CORNER_ORDER = ("tt", "ss", "ff", "sf", "fs")
CORNER_RESISTOR = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}
SHEET_OHMS = {"nom": 325.0, "high": 370.0, "low": 277.0}
HEAD_FACTOR = {"nom": 1.0, "high": 1.125, "low": 0.875}
HEAD_OHMS = 345.8312
POLY_TC1 = 0.514e-3
POLY_TC2 = 0.122e-5
POLY_TNOM = 30.0

MODES = {"fast": {"legs": 4, "segments": 1}, "low": {"legs": 1, "segments": 4}}
TAIL_LEGS = 4
REFERENCE_CURRENT = 10e-6
GAIN_TARGET = 6.0
PAIR_BUDGET_MV = 2.2
OFFSET_BUDGET_TT_MV = 3.6
OFFSET_BUDGET_MV = 4.0
SOURCE_GM_ID = 10.0
SOURCE_LENGTH = 1.0
SWITCH_LENGTH = 0.15
SWITCH_DROP = 0.030
LOAD_SWITCH_FRACTION = 0.02
RESISTOR_WIDTH = 0.35
REFERENCE_SEGMENTS = 5
HEADROOM_MARGIN = 0.100
TAIL_CHECK_INPUT_DROP = 0.250
GRID = 0.005
MIN_WIDTH = 0.42
LOOP_LIMIT = 60

# Reference PMOS switch as drawn in the bias subcircuit
BIAS_SWITCH_WIDTH = 2.0

# Latch input pair as drawn in the latch subcircuit
LATCH_WIDTH = 2.0
LATCH_LENGTH = 0.3


class SizingError(RuntimeError):
    pass


def snap(width):
    return max(MIN_WIDTH, round(width / GRID) * GRID)


def worst(values, key=None, largest=True):
    """Worst entry of a list, the largest by default"""
    if not values:
        raise SizingError("no values to pick a worst from")
    pick = max if largest else min
    return pick(values, key=key) if key else pick(values)


def resistor_ohms(width, length, corner, temp):
    """res_high_po body and heads, from the kit's expression and corner sheet"""
    state = CORNER_RESISTOR[corner]
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    body = SHEET_OHMS[state] * (length + 0.247) / effective
    head = HEAD_OHMS * HEAD_FACTOR[state] / (effective + 0.1558)
    delta = temp - POLY_TNOM
    return (body + head) * (1.0 + POLY_TC1 * delta + POLY_TC2 * delta * delta)


def resistor_length(ohms, width):
    """Segment length for a value at tt and 27 C, on the 5 nm grid"""
    low, high = 0.5, 500.0
    for _ in range(LOOP_LIMIT):
        middle = 0.5 * (low + high)
        if resistor_ohms(width, middle, "tt", 27.0) < ohms:
            low = middle
        else:
            high = middle
    return round(0.5 * (low + high) / GRID) * GRID


def bisect(function, low, high, count=LOOP_LIMIT):
    """Root of a function that rises across the interval"""
    if function(low) > 0 or function(high) < 0:
        raise SizingError("no operating point between {:.3f} and {:.3f} V".format(low, high))
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def device_current(table, kind, width, length, vgs, vds, vsb):
    return width * table.lookup(kind, "id_w", length, vgs, max(vds, 0.0), vsb)


def switch_drop(table, width, gate, source_top, current):
    """Drop of an NMOS switch whose drain sits at source_top"""

    def excess(drop):
        source = source_top - drop
        return device_current(table, "nfet", width, SWITCH_LENGTH, gate - source, drop, source) - current

    return bisect(excess, 0.0, min(source_top, 1.0))


def pmos_switch_ohms(table, width, vdd):
    probe = 0.06
    return probe / device_current(table, "pfet", width, SWITCH_LENGTH, vdd, probe, 0.0)


class Geometry:
    def __init__(self):
        self.pair_width = self.pair_length = None
        self.source_width = None
        self.switch_width = None
        self.load_switch_width = None
        self.segment_length = None
        self.segment_ohms = None


def bias_point(table, geometry, vdd, corner, temp):
    """Reference current and VBN with the PMOS switch, poly reference and switched diode"""
    reference_ohms = REFERENCE_SEGMENTS * resistor_ohms(RESISTOR_WIDTH, geometry.segment_length, corner, temp)
    pmos_ohms = pmos_switch_ohms(table, BIAS_SWITCH_WIDTH, vdd)

    def excess(vbn):
        resistor_current = (vdd - vbn) / (reference_ohms + pmos_ohms)
        drop = switch_drop(table, geometry.switch_width, vdd, vbn, resistor_current)
        diode = device_current(table, "nfet", geometry.source_width, SOURCE_LENGTH, vbn, vbn - drop, 0.0)
        return diode - resistor_current

    vbn = bisect(excess, 0.2, vdd - 0.05)
    current = (vdd - vbn) / (reference_ohms + pmos_ohms)
    return {"vbn": vbn, "iref": current, "rref": reference_ohms}


def operating_point(table, geometry, vdd, corner, temp, mode, input_drop):
    """Bias, tail and pair at one corner with both inputs at VDD minus input_drop"""
    settings = MODES[mode]
    bias = bias_point(table, geometry, vdd, corner, temp)
    segment = resistor_ohms(RESISTOR_WIDTH, geometry.segment_length, corner, temp)
    load = settings["segments"] * segment
    if mode == "fast":
        switch = pmos_switch_ohms(table, geometry.load_switch_width, vdd)
        load = segment + 1.0 / (1.0 / switch + 1.0 / (3.0 * segment))
    vin = vdd - input_drop
    leg_current = bias["iref"]

    # Iterate the tail current against the pair's source voltage
    for _ in range(LOOP_LIMIT):
        tail = settings["legs"] * leg_current
        drain_current = tail / 2.0
        output = vdd - drain_current * load

        def excess(source):
            return -device_current(table, "nfet", geometry.pair_width, geometry.pair_length,
                                   vin - source, output - source, source) + drain_current

        source = bisect(excess, 0.0, vin - 0.05)
        drop = switch_drop(table, geometry.switch_width, vdd, source, leg_current)
        leg_vds = source - drop
        new_current = device_current(table, "nfet", geometry.source_width, SOURCE_LENGTH, bias["vbn"], leg_vds, 0.0)
        if abs(new_current - leg_current) < 1e-12:
            break
        leg_current = 0.5 * (leg_current + new_current)

    pair_vgs = vin - source
    pair_vds = output - source
    look = lambda kind, name, length, vgs, vds, vsb: table.lookup(kind, name, length, vgs, max(vds, 0.0), vsb)
    gm_id = look("nfet", "gm_id", geometry.pair_length, pair_vgs, pair_vds, source)
    gds_id = look("nfet", "gds_id", geometry.pair_length, pair_vgs, pair_vds, source)
    gm = gm_id * drain_current
    output_ohms = 1.0 / (1.0 / load + gds_id * drain_current)
    gain = gm * output_ohms
    return {
        "vdd": vdd, "vin": vin, "iref": bias["iref"], "vbn": bias["vbn"], "leg_current": leg_current,
        "drain_current": drain_current, "load": load, "vr": drain_current * load, "source": source,
        "pair_vgs": pair_vgs, "pair_vds": pair_vds, "pair_gm_id": gm_id,
        "pair_vdsat": look("nfet", "vdsat", geometry.pair_length, pair_vgs, pair_vds, source),
        "pair_vth": look("nfet", "vth", geometry.pair_length, pair_vgs, pair_vds, source),
        "gain": gain, "switch_drop": drop, "leg_vds": leg_vds,
        "leg_gm_id": look("nfet", "gm_id", SOURCE_LENGTH, bias["vbn"], leg_vds, 0.0),
        "leg_vdsat": look("nfet", "vdsat", SOURCE_LENGTH, bias["vbn"], leg_vds, 0.0),
    }


def offset_terms(geometry, point, mode):
    pair = mismatch.pair_sigma_mv(geometry.pair_width, geometry.pair_length)
    segments = MODES[mode]["segments"]
    load_relative = math.sqrt(2.0) * mismatch.resistor_sigma(RESISTOR_WIDTH, geometry.segment_length, segments)
    load = 1e3 * load_relative / point["pair_gm_id"]
    latch = mismatch.pair_sigma_mv(LATCH_WIDTH, LATCH_LENGTH) / point["gain"]
    return {"pair": pair, "load": load, "latch": latch, "total": mismatch.combine(pair, load, latch)}


def size_geometry(tables, log):
    """Fast-mode sizing at tt, then the switches at their worst corner"""
    typical = tables["tt"]
    vdd = typical.vdd
    geometry = Geometry()

    # Size the current sources at gm/ID 10 with V_DS near V_GS
    vgs = 0.7
    for _ in range(LOOP_LIMIT):
        new_vgs = typical.vgs_for_gm_id("nfet", SOURCE_LENGTH, SOURCE_GM_ID, vgs - SWITCH_DROP, 0.0)
        if abs(new_vgs - vgs) < 1e-6:
            break
        vgs = new_vgs
    density = typical.lookup("nfet", "id_w", SOURCE_LENGTH, vgs, vgs - SWITCH_DROP, 0.0)
    geometry.source_width = snap(REFERENCE_CURRENT / density)
    log("current source: gm/ID {:.1f} at V_GS {:.3f} V, W {:.3f} um".format(SOURCE_GM_ID, vgs, geometry.source_width))

    # Set the poly segment from the reference current at tt
    reference_ohms = (vdd - vgs) / REFERENCE_CURRENT
    geometry.segment_ohms = reference_ohms / REFERENCE_SEGMENTS
    geometry.segment_length = resistor_length(geometry.segment_ohms, RESISTOR_WIDTH)
    load_drop = 2.0 * REFERENCE_CURRENT * geometry.segment_ohms
    log("poly segment: {:.0f} ohm, {:.2f} x {:.3f} um, V_R {:.3f} V".format(
        geometry.segment_ohms, RESISTOR_WIDTH, geometry.segment_length, load_drop))

    # Solve the pair's gm/ID from gm = A I_D / V_R and its area from the offset budget
    drain_current = TAIL_LEGS * REFERENCE_CURRENT / 2.0
    gm_id = GAIN_TARGET / load_drop
    source = vdd - 0.75
    for _ in range(LOOP_LIMIT):
        vds = vdd - load_drop - source

        def sigma_excess(length):
            gate = typical.vgs_for_gm_id("nfet", length, gm_id, vds, source)
            width = drain_current / typical.lookup("nfet", "id_w", length, gate, vds, source)
            return PAIR_BUDGET_MV - mismatch.pair_sigma_mv(width, length)

        length = bisect(sigma_excess, 0.15, 4.0)
        gate = typical.vgs_for_gm_id("nfet", length, gm_id, vds, source)
        if abs(vdd - gate - source) < 1e-5:
            break
        source = vdd - gate
    width = drain_current / typical.lookup("nfet", "id_w", length, gate, vds, source)
    geometry.pair_length = round(length / GRID) * GRID
    geometry.pair_width = snap(width * geometry.pair_length / length)
    log("pair: gm/ID {:.2f} solved for gain {:.1f}, W {:.3f} L {:.3f} um, sigma {:.2f} mV".format(
        gm_id, GAIN_TARGET, geometry.pair_width, geometry.pair_length,
        mismatch.pair_sigma_mv(geometry.pair_width, geometry.pair_length)))

    # Size the load switch to a small fraction of one segment at the slow corner
    slow = tables["ss"]
    geometry.load_switch_width = MIN_WIDTH
    for _ in range(LOOP_LIMIT):
        if pmos_switch_ohms(slow, geometry.load_switch_width, slow.vdd) <= LOAD_SWITCH_FRACTION * geometry.segment_ohms:
            break
        geometry.load_switch_width = snap(geometry.load_switch_width * 1.1)

    # Size the series switches for the drop limit in the tail headroom case, worst of corners.
    # The reference's own switch sits on VBN with a high source, so it drops more, but
    # that only lowers the diode's V_DS, which stays far above V_DSAT.
    geometry.switch_width = MIN_WIDTH
    for _ in range(LOOP_LIMIT):
        drops = []
        for corner in CORNER_ORDER:
            table = tables[corner]
            try:
                point = operating_point(table, geometry, table.vdd, corner, table.temp, "fast", TAIL_CHECK_INPUT_DROP)
                drops.append(point["switch_drop"])
            except (SizingError, lut.LutError):
                drops.append(float("inf"))
        if worst(drops) <= SWITCH_DROP:
            break
        geometry.switch_width = snap(geometry.switch_width * 1.1)
    else:
        raise SizingError("series switch cannot reach a {:.0f} mV drop".format(SWITCH_DROP * 1e3))
    log("switches: series NMOS W {:.3f} um (worst drop {:.1f} mV), load PMOS W {:.3f} um".format(
        geometry.switch_width, worst(drops) * 1e3, geometry.load_switch_width))
    return geometry


def evaluate(tables, geometry):
    """Every corner in both modes, with the headroom cases of the plan"""
    results = {}
    for corner in CORNER_ORDER:
        table = tables[corner]
        for mode in MODES:
            point = operating_point(table, geometry, table.vdd, corner, table.temp, mode, 0.0)
            tail_case = operating_point(table, geometry, table.vdd, corner, table.temp, mode, TAIL_CHECK_INPUT_DROP)
            point["tail_margin"] = tail_case["leg_vds"] - tail_case["leg_vdsat"] - HEADROOM_MARGIN
            point["pair_margin"] = point["pair_vds"] - point["pair_vdsat"]
            point["offset"] = offset_terms(geometry, point, mode)
            results[corner, mode] = point
    return results


def check(results):
    """Failures of the headroom and offset budgets, one message each"""
    failures = []
    for (corner, mode), point in results.items():
        if point["tail_margin"] < 0:
            failures.append("{} {}: tail V_DS {:.3f} V is below V_DSAT {:.3f} V plus {:.0f} mV with inputs at VDD - {:.0f} mV".format(
                corner, mode, point["tail_margin"] + point["leg_vdsat"] + HEADROOM_MARGIN, point["leg_vdsat"],
                HEADROOM_MARGIN * 1e3, TAIL_CHECK_INPUT_DROP * 1e3))
        if point["pair_margin"] < 0:
            failures.append("{} {}: pair leaves saturation, V_DS {:.3f} V below V_DSAT {:.3f} V with inputs at VDD".format(
                corner, mode, point["pair_vds"], point["pair_vdsat"]))
        budget = OFFSET_BUDGET_TT_MV if corner == "tt" else OFFSET_BUDGET_MV
        if point["offset"]["total"] > budget:
            failures.append("{} {}: predicted offset {:.2f} mV exceeds the {:.1f} mV budget".format(
                corner, mode, point["offset"]["total"], budget))
    return failures


def device_rows(geometry, point, mode):
    legs = MODES[mode]["legs"]
    rows = [
        ("input pair", "signal", point["drain_current"], point["pair_gm_id"], geometry.pair_width, geometry.pair_length, point["pair_vdsat"]),
        ("tail leg", "current source", point["leg_current"], point["leg_gm_id"], geometry.source_width, SOURCE_LENGTH, point["leg_vdsat"]),
        ("reference diode", "current source", point["iref"], None, geometry.source_width, SOURCE_LENGTH, None),
        ("series switch", "switch", point["leg_current"], None, geometry.switch_width, SWITCH_LENGTH, None),
        ("load switch", "switch", point["drain_current"] if legs == 4 else 0.0, None, geometry.load_switch_width, SWITCH_LENGTH, None),
    ]
    return rows


def report(geometry, results, mode, command, out):
    typical = results["tt", mode]
    out("Preamp sizing, {} mode at tt ({})".format(mode, command))
    out("")
    out("{:16s} {:15s} {:>8s} {:>6s} {:>8s} {:>6s} {:>8s}".format("device", "role", "I_D uA", "gm/ID", "W um", "L um", "VDSAT mV"))
    for name, role, current, gm_id, width, length, vdsat in device_rows(geometry, typical, mode):
        out("{:16s} {:15s} {:8.2f} {:>6s} {:8.3f} {:6.3f} {:>8s}".format(
            name, role, current * 1e6, "-" if gm_id is None else "{:.1f}".format(gm_id), width, length,
            "-" if vdsat is None else "{:.0f}".format(vdsat * 1e3)))
    out("{:16s} {:15s} {:>8s} {:>6s} {:8.3f} {:6.3f} {:>8s}   {:.0f} ohm each, {} per load, {} in the reference".format(
        "poly segment", "load", "-", "-", RESISTOR_WIDTH, geometry.segment_length, "-", geometry.segment_ohms, 4, REFERENCE_SEGMENTS))
    out("")
    out("Predicted operating point per corner and mode")
    out("")
    out("{:6s} {:5s} {:>6s} {:>6s} {:>6s} {:>6s} {:>6s} {:>6s} {:>8s} {:>8s} {:>7s} {:>7s} {:>7s} {:>7s}".format(
        "corner", "mode", "I_REF", "I_D", "V_R", "VBN", "gm/ID", "gain", "tail mV", "pair mV", "pair", "load", "latch", "offset"))
    for corner in CORNER_ORDER:
        for each_mode in MODES:
            point = results[corner, each_mode]
            terms = point["offset"]
            out("{:6s} {:5s} {:6.2f} {:6.2f} {:6.3f} {:6.3f} {:6.2f} {:6.2f} {:8.0f} {:8.0f} {:7.2f} {:7.2f} {:7.2f} {:7.2f}".format(
                corner, each_mode, point["iref"] * 1e6, point["drain_current"] * 1e6, point["vr"], point["vbn"],
                point["pair_gm_id"], point["gain"], point["tail_margin"] * 1e3, point["pair_margin"] * 1e3,
                terms["pair"], terms["load"], terms["latch"], terms["total"]))
    out("")
    out("I_REF and I_D in uA, offset sigma in mV. Tail mV is the leg's V_DS above V_DSAT + {:.0f} mV with inputs at VDD - {:.0f} mV, "
        "pair mV the pair's V_DS above V_DSAT with inputs at VDD.".format(HEADROOM_MARGIN * 1e3, TAIL_CHECK_INPUT_DROP * 1e3))


def device_line(name, drain, gate, source, body, model, width, length, comment):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return "{} {} {} {} {} {} w={:.3f} l={:.3f} ad={:.4f} as={:.4f} pd={:.3f} ps={:.3f} $ {}".format(
        name, drain, gate, source, body, model, width, length, area, area, perimeter, perimeter, comment)


def netlist(geometry, results, command):
    typical = results["tt", "fast"]
    low = results["tt", "low"]
    nfet = "sky130_fd_pr__nfet_01v8"
    pfet = "sky130_fd_pr__pfet_01v8"
    resistor = "sky130_fd_pr__res_high_po_0p35"
    lines = [
        "* Preamp generated by {}, do not edit".format(command),
        ".subckt preamp INP INN OUTP OUTN VBN TAIL_ON FAST FAST_N VDD VSS",
    ]

    # Pair
    pair_note = "signal, gm/ID {:.1f} fast and {:.1f} low at tt, area from the offset budget".format(
        typical["pair_gm_id"], low["pair_gm_id"])
    lines.append(device_line("XINP", "OUTN", "INP", "TAIL", "VSS", nfet, geometry.pair_width, geometry.pair_length, pair_note))
    lines.append(device_line("XINN", "OUTP", "INN", "TAIL", "VSS", nfet, geometry.pair_width, geometry.pair_length, pair_note))

    # Loads
    for side in ("OUTP", "OUTN"):
        nodes = ["VDD", side + "_1", side + "_2", side + "_3", side]
        for segment in range(4):
            lines.append("XR{}{} {} {} VSS {} l={:.3f} $ load segment {:.0f} ohm, V_R {:.2f} V in both modes".format(
                side, segment, nodes[segment], nodes[segment + 1], resistor, geometry.segment_length,
                geometry.segment_ohms, typical["vr"]))
        lines.append(device_line("XS" + side, side + "_3", "FAST_N", "VDD", "VDD", pfet, geometry.load_switch_width, SWITCH_LENGTH,
                                 "switch, shorts three segments in fast mode, under {:.0f}% of a segment".format(LOAD_SWITCH_FRACTION * 100)))

    # Tail legs
    for leg in range(TAIL_LEGS):
        gate = "TAIL_ON" if leg == 0 else "FAST"
        lines.append(device_line("XW{}".format(leg), "TAIL", gate, "LEG{}".format(leg), "VSS", nfet, geometry.switch_width, SWITCH_LENGTH,
                                 "switch, identical to the reference's, at most {:.0f} mV drop".format(SWITCH_DROP * 1e3)))
        lines.append(device_line("XT{}".format(leg), "LEG{}".format(leg), "VBN", "VSS", "VSS", nfet, geometry.source_width, SOURCE_LENGTH,
                                 "current source, gm/ID {:.1f}, copy of the reference diode".format(typical["leg_gm_id"])))
    lines.append("CTAIL TAIL VSS 2f $ wire estimate")
    lines.append("COUTP OUTP VSS 2f $ wire estimate")
    lines.append("COUTN OUTN VSS 2f $ wire estimate")
    lines.append(".ends preamp")
    return "\n".join(lines) + "\n"


def parse_geometry(path):
    """W and L of each device in a written preamp, for the low-mode comparison"""
    sizes = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if fields and fields[0].upper().startswith("X"):
                sizes[fields[0]] = " ".join(field for field in fields if field.startswith(("w=", "l=")))
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the Nagmira preamp from the gm/ID tables")
    parser.add_argument("--mode", required=True, help="fast or low")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--out", default="ip/preamp.spice")
    arguments = parser.parse_args(argv)
    if arguments.mode not in MODES:
        print("error: unknown mode '{}', use fast or low".format(arguments.mode), file=sys.stderr)
        return 2
    command = "python3 -m sizer.size --mode {}".format(arguments.mode)
    log = lambda text: print("sizer: " + text, file=sys.stderr)
    try:
        tables = {}
        for corner in CORNER_ORDER:
            tables[corner] = lut.load(arguments.lut, corner)
        log("tables loaded from {}".format(arguments.lut))
        geometry = size_geometry(tables, log)
        results = evaluate(tables, geometry)
    except (SizingError, lut.LutError) as error:
        print("error: {}".format(error), file=sys.stderr)
        return 1
    report(geometry, results, arguments.mode, command, print)
    failures = check(results)
    if failures:
        for failure in failures:
            print("error: " + failure, file=sys.stderr)
        print("error: design rejected", file=sys.stderr)
        return 1
    text = netlist(geometry, results, "python3 -m sizer.size --mode fast")
    if arguments.mode == "fast":
        with open(arguments.out, "w") as handle:
            handle.write(text)
        log("wrote {}".format(arguments.out))
    elif os.path.isfile(arguments.out):
        written = parse_geometry(arguments.out)
        sized = {}
        for line in text.splitlines():
            fields = line.split("$")[0].split()
            if fields and fields[0].upper().startswith("X"):
                sized[fields[0]] = " ".join(field for field in fields if field.startswith(("w=", "l=")))
        if written != sized:
            print("error: {} does not hold this geometry; run the sizer in fast mode".format(arguments.out), file=sys.stderr)
            return 1
        log("geometry of {} confirmed in low mode".format(arguments.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
