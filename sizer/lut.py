"""gm/ID lookup tables for nfet_01v8 and pfet_01v8"""

import argparse
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

FORMAT = "nagmira-lut-1"
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CORNERS = {
    "tt": ("tt", 1.80, 27.0),
    "ss": ("ss", 1.62, -40.0),
    "ff": ("ff", 1.98, 85.0),
    "sf": ("sf", 1.62, 85.0),
    "fs": ("fs", 1.62, -40.0),
}
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Characterise one width because the kit's models are binned in W. The pair,
# the legs and the switches all sit between 2 and 8 um.
WIDTH = 4.0
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
VGS_STEP = 0.03
VDS_STEP = 0.06
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)
SWEEP_TOP = 1.98

# Operating point quantities read from the device, stored per unit width
QUANTITIES = ("id", "gm", "gds", "gmbs", "vdsat", "vth", "cgg", "cgs", "cgd", "capbd", "capbs")
STORED = ("gm_id", "id_w", "gds_id", "gmbs_id", "vdsat", "vth", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "csb_w")


class LutError(RuntimeError):
    pass


def grid_axes():
    vgs = np.round(np.arange(0.0, SWEEP_TOP + 1e-9, VGS_STEP), 6)
    vds = np.round(np.arange(0.0, SWEEP_TOP + 1e-9, VDS_STEP), 6)
    return vgs, vds


def instance_name(kind, index):
    return "m.x{}{}.m{}".format(kind, index, DEVICES[kind])


def build_deck(corner, raw_prefix):
    section, _, temp = CORNERS[corner]
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBRARY)
    lines = [
        "gm/ID characterisation at corner {}".format(corner),
        ".lib {} {}".format(library, section),
        ".option num_threads=1",
        ".temp {}".format(temp),
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        "* the p-channel devices see the mirror image of the n-channel biases",
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
        "ebp bp 0 b 0 -1",
    ]
    ad = WIDTH * 0.29
    pd = 2 * (WIDTH + 0.29)
    for kind, node in (("nfet", ""), ("pfet", "p")):
        for index, length in enumerate(LENGTHS):
            lines.append("x{k}{i} d{n} g{n} 0 b{n} {m} w={w} l={l} ad={a:.4f} as={a:.4f} pd={p:.4f} ps={p:.4f}".format(
                k=kind, i=index, n=node, m=DEVICES[kind], w=WIDTH, l=length, a=ad, p=pd))
    saves = []
    for kind in DEVICES:
        for index in range(len(LENGTHS)):
            for quantity in QUANTITIES:
                saves.append("@{}[{}]".format(instance_name(kind, index), quantity))
    lines.append(".control")
    lines.append("set filetype=binary")
    for start in range(0, len(saves), 20):
        lines.append("save " + " ".join(saves[start:start + 20]))
    for step, vsb in enumerate(VSB):
        lines.append("alter vb dc = {}".format(-vsb))
        lines.append("dc vg 0 {top} {gs} vd 0 {top} {ds}".format(top=SWEEP_TOP, gs=VGS_STEP, ds=VDS_STEP))
        lines.append("write {}{}.raw all".format(raw_prefix, step))
        lines.append("destroy all")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_raw(path):
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise LutError("{}: not a binary ngspice raw file".format(path))
    header = blob[:marker].decode("latin-1").splitlines()
    count_vars = count_points = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            count_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            count_points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1])
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if count_vars is None or count_points is None or data.size != count_vars * count_points:
        raise LutError("{}: raw file is truncated".format(path))
    data = data.reshape(count_points, count_vars)
    vectors = {}
    for column, name in enumerate(names):
        name = name.lower()
        # Strip the i() or v() that ngspice wraps around some device quantities
        if name[:2] in ("i(", "v(") and name[2:3] == "@" and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = data[:, column]
    return vectors


def characterise(corner, out_dir, log):
    vgs, vds = grid_axes()
    with tempfile.TemporaryDirectory(prefix="lut_" + corner + "_") as work:
        prefix = os.path.join(work, "sweep")
        deck = os.path.join(work, "lut.sp")
        with open(deck, "w") as handle:
            handle.write(build_deck(corner, prefix))
        start = time.time()
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
        if result.returncode != 0:
            raise LutError("ngspice failed at corner {}:\n{}".format(corner, result.stdout[-2000:] + result.stderr[-2000:]))
        log("  {} simulated in {:.0f} s".format(corner, time.time() - start))
        tables = {}
        shape = (len(LENGTHS), len(VSB), len(vgs), len(vds))
        for kind in DEVICES:
            raw = {quantity: np.zeros(shape) for quantity in QUANTITIES}
            for step in range(len(VSB)):
                vectors = read_raw("{}{}.raw".format(prefix, step))
                for index in range(len(LENGTHS)):
                    for quantity in QUANTITIES:
                        key = "@{}[{}]".format(instance_name(kind, index), quantity)
                        if key not in vectors:
                            raise LutError("corner {}: vector {} missing from the sweep".format(corner, key))
                        # Inner sweep is V_GS, outer is V_DS
                        raw[quantity][index, step] = vectors[key].reshape(len(vds), len(vgs)).T
            current = np.maximum(np.abs(raw["id"]), 1e-18)
            tables[kind + "_gm_id"] = np.abs(raw["gm"]) / current
            tables[kind + "_id_w"] = current / WIDTH
            tables[kind + "_gds_id"] = np.abs(raw["gds"]) / current
            tables[kind + "_gmbs_id"] = np.abs(raw["gmbs"]) / current
            tables[kind + "_vdsat"] = np.abs(raw["vdsat"])
            tables[kind + "_vth"] = np.abs(raw["vth"])
            tables[kind + "_cgg_w"] = np.abs(raw["cgg"]) / WIDTH
            tables[kind + "_cgs_w"] = np.abs(raw["cgs"]) / WIDTH
            tables[kind + "_cgd_w"] = np.abs(raw["cgd"]) / WIDTH
            tables[kind + "_cdb_w"] = np.abs(raw["capbd"]) / WIDTH
            tables[kind + "_csb_w"] = np.abs(raw["capbs"]) / WIDTH
    section, vdd, temp = CORNERS[corner]
    path = os.path.join(out_dir, corner + ".npz")
    np.savez_compressed(path, format=np.array(FORMAT), corner=np.array(corner), section=np.array(section),
                        vdd=np.array(vdd), temp=np.array(temp), width=np.array(WIDTH),
                        length=np.array(LENGTHS), vsb=np.array(VSB), vgs=vgs, vds=vds, **tables)
    log("  {} written to {}".format(corner, path))
    return path


def generate(out_dir, corners, jobs=2, log=print):
    os.makedirs(out_dir, exist_ok=True)
    log("characterising {} at {} corners, {} at a time".format(", ".join(DEVICES.values()), len(corners), jobs))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        paths = list(pool.map(lambda corner: characterise(corner, out_dir, log), corners))
    return paths


class Table:
    """One corner's tables with interpolation in L, V_SB, V_GS and V_DS"""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise LutError("LUT {} is missing; run make lut".format(path))
        try:
            with np.load(path, allow_pickle=False) as data:
                content = {key: data[key] for key in data.files}
        except Exception as error:
            raise LutError("LUT {} cannot be read ({}); run make lut".format(path, error)) from None
        if str(content.get("format", "")) != FORMAT:
            raise LutError("LUT {} has no {} format tag; run make lut".format(path, FORMAT))
        self.corner = str(content["corner"])
        self.vdd = float(content["vdd"])
        self.temp = float(content["temp"])
        self.length = np.asarray(content["length"], float)
        self.vsb = np.asarray(content["vsb"], float)
        self.vgs = np.asarray(content["vgs"], float)
        self.vds = np.asarray(content["vds"], float)
        shape = (len(self.length), len(self.vsb), len(self.vgs), len(self.vds))
        self.data = {}
        for kind in DEVICES:
            for name in STORED:
                key = kind + "_" + name
                if key not in content:
                    raise LutError("LUT {} lacks table {}".format(path, key))
                array = np.asarray(content[key], float)
                if array.shape != shape or not np.all(np.isfinite(array)):
                    raise LutError("LUT {} table {} is garbled (shape {} or non-finite values)".format(path, key, array.shape))
                self.data[key] = array

    @staticmethod
    def _weights(axis, value, name):
        if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
            raise LutError("{} = {:.4g} is outside the table ({:.4g} to {:.4g})".format(name, value, axis[0], axis[-1]))
        value = min(max(value, axis[0]), axis[-1])
        upper = int(np.searchsorted(axis, value, side="right"))
        upper = min(max(upper, 1), len(axis) - 1)
        lower = upper - 1
        fraction = (value - axis[lower]) / (axis[upper] - axis[lower])
        return lower, upper, fraction

    def lookup(self, kind, name, length, vgs, vds, vsb=0.0):
        """Quantity at one bias, linear in V_GS, V_DS, V_SB and in log L"""
        table = self.data[kind + "_" + name]
        log_length = np.log(self.length)
        points = [
            self._weights(log_length, np.log(length), "L"),
            self._weights(self.vsb, vsb, "V_SB"),
            self._weights(self.vgs, vgs, "V_GS"),
            self._weights(self.vds, vds, "V_DS"),
        ]
        # Interpolate linearly in L, V_SB and V_DS on the two V_GS neighbours
        neighbours = []
        for gate_side in (0, 1):
            total = 0.0
            for corner_index in range(8):
                weight = 1.0
                index = []
                for axis in (0, 1, 3):
                    lower, upper, fraction = points[axis]
                    bit = corner_index >> (0, 1, 3).index(axis) & 1
                    weight *= fraction if bit else 1.0 - fraction
                    index.append(upper if bit else lower)
                if weight:
                    total += weight * table[index[0], index[1], points[2][gate_side], index[2]]
            neighbours.append(total)
        fraction = points[2][2]

        # Interpolate the current exponentially in V_GS, since it is exponential below threshold
        if name == "id_w":
            low, high = (np.log(max(value, 1e-30)) for value in neighbours)
            return float(np.exp(low + fraction * (high - low)))
        return float(neighbours[0] + fraction * (neighbours[1] - neighbours[0]))

    def vgs_for_current(self, kind, length, id_w, vds, vsb=0.0):
        """V_GS that gives a current per width, by bisection over the table range"""
        low, high = self.vgs[0], self.vgs[-1]
        if self.lookup(kind, "id_w", length, high, vds, vsb) < id_w:
            raise LutError("{} L={} cannot carry {:.3g} A/um at V_DS={:.3f} V_SB={:.3f} within the table".format(
                kind, length, id_w, vds, vsb))
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.lookup(kind, "id_w", length, middle, vds, vsb) < id_w:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def vgs_for_gm_id(self, kind, length, gm_id, vds, vsb=0.0):
        """V_GS that gives a gm/ID above threshold, by bisection on the falling branch"""
        low, high = 0.25, self.vgs[-1]
        if self.lookup(kind, "gm_id", length, low, vds, vsb) < gm_id:
            raise LutError("{} L={} cannot reach gm/ID {:.2f} /V".format(kind, length, gm_id))
        if self.lookup(kind, "gm_id", length, high, vds, vsb) > gm_id:
            raise LutError("{} L={} cannot fall to gm/ID {:.2f} /V within the table".format(kind, length, gm_id))
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.lookup(kind, "gm_id", length, middle, vds, vsb) > gm_id:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def load(directory, corner):
    return Table(os.path.join(directory, corner + ".npz"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise nfet_01v8 and pfet_01v8 into gm/ID tables")
    parser.add_argument("--out", default="build/lut")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    corners = [name for name in arguments.corners.split(",") if name]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown:
        print("error: unknown corner {}".format(", ".join(unknown)), file=sys.stderr)
        return 2
    start = time.time()
    try:
        generate(arguments.out, corners, arguments.jobs)
        for corner in corners:
            load(arguments.out, corner)
    except LutError as error:
        print("error: {}".format(error), file=sys.stderr)
        return 1
    print("LUT done in {:.0f} s".format(time.time() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
