"""gm/ID lookup tables for nfet_01v8 and pfet_01v8"""

import argparse
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

FORMAT = "nagmira-lut-2"
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CORNERS = {
    "tt": ("tt", 1.80, 27.0),
    "ss": ("ss", 1.62, -40.0),
    "ff": ("ff", 1.98, 85.0),
    "sf": ("sf", 1.62, 85.0),
    "fs": ("fs", 1.62, -40.0),
}
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Sweep W as well as L because the kit's models are binned in W (edges at 0.55, 1, 3, 5
# and 7 um) and I_D/W moves by up to a third across them at short L. Each bin gets its
# edges and one point inside.
WIDTHS = (0.42, 0.55, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 10.0, 14.0)
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 4.0)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75)
VGS_STEP = 0.04
VGS_TOP = 2.0

# Sweep V_DS finely in triode, where the series switches sit, and coarsely in saturation
VDS_SEGMENTS = ((0.0, 0.10, 0.02), (0.15, 0.50, 0.05), (0.6, 2.0, 0.1))

# Operating point quantities read from the device, stored per unit width or per I_D
QUANTITIES = ("id", "gm", "gds", "gmbs", "vdsat", "vth", "cgg", "cgs", "cgd", "capbd", "capbs")
STORED = ("gm_id", "id_w", "gds_id", "gmbs_id", "vdsat", "vth", "cgg_w", "cgs_w", "cgd_w", "cdb_w", "csb_w")
CURRENT_FLOOR = 1e-30
RATIO_FLOOR = 1e-18
DEVICE_CACHE = 64


class LutError(RuntimeError):
    pass


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def grid_axes():
    vgs = axis(0.0, VGS_TOP, VGS_STEP)
    vds = np.concatenate([axis(*segment) for segment in VDS_SEGMENTS])
    return vgs, vds


def instance_name(kind, width_index, length_index):
    return "m.x{}{}_{}.m{}".format(kind, width_index, length_index, DEVICES[kind])


def junctions(width):
    """Drain and source area and perimeter of a single-finger device, 0.29 um diffusion"""
    area = width * 0.29
    perimeter = 2.0 * (width + 0.29)
    return area, perimeter


def build_deck(corner, kind, raw_prefix, widths, lengths, vsb):
    section, _, temp = CORNERS[corner]
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBRARY)
    sign = 1 if kind == "nfet" else -1
    lines = [
        "gm/ID characterisation of {} at corner {}".format(kind, corner),
        ".lib {} {}".format(library, section),
        ".option num_threads=1",
        ".temp {}".format(temp),
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        "* the device sees these biases, mirrored for a p-channel device",
        "eg gate 0 g 0 {}".format(sign),
        "ed drain 0 d 0 {}".format(sign),
        "eb bulk 0 b 0 {}".format(sign),
    ]
    for width_index, width in enumerate(widths):
        for length_index, length in enumerate(lengths):
            area, perimeter = junctions(width)
            lines.append("x{k}{i}_{j} drain gate 0 bulk {m} w={w} l={l} ad={a:.4f} as={a:.4f} pd={p:.4f} ps={p:.4f}".format(
                k=kind, i=width_index, j=length_index, m=DEVICES[kind], w=width, l=length, a=area, p=perimeter))
    saves = ["v(d)"]
    for width_index in range(len(widths)):
        for length_index in range(len(lengths)):
            for quantity in QUANTITIES:
                saves.append("@{}[{}]".format(instance_name(kind, width_index, length_index), quantity))
    lines.append(".control")
    lines.append("set filetype=binary")
    for start in range(0, len(saves), 16):
        lines.append("save " + " ".join(saves[start:start + 16]))
    for step, source_bulk in enumerate(vsb):
        lines.append("alter vb dc = {}".format(-source_bulk))
        for segment, (start, stop, increment) in enumerate(VDS_SEGMENTS):
            # Extend each stop by half a step so that rounding keeps the last point
            lines.append("dc vg 0 {} {} vd {} {} {}".format(
                VGS_TOP + VGS_STEP / 2, VGS_STEP, start, stop + increment / 2, increment))
            lines.append("write {}{}_{}.raw all".format(raw_prefix, step, segment))
            lines.append("destroy all")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise LutError("{}: ngspice wrote no result ({})".format(path, error)) from None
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
    if count_vars is None or count_points is None or len(names) != count_vars or data.size != count_vars * count_points:
        raise LutError("{}: raw file is truncated".format(path))
    data = data.reshape(count_points, count_vars)
    vectors = {}
    for column, name in enumerate(names):
        name = name.lower()
        # Strip the v() or i() that ngspice wraps around some device quantities
        if name[:3] in ("v(@", "i(@") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = data[:, column]
    return vectors


def characterise(corner, kind, out_dir, log, widths=WIDTHS, lengths=LENGTHS, vsb=VSB):
    """Sweep one device type at one corner and write its tables"""
    vgs, vds = grid_axes()
    shape = (len(widths), len(lengths), len(vsb), len(vgs), len(vds))
    raw = {quantity: np.zeros(shape) for quantity in QUANTITIES}
    with tempfile.TemporaryDirectory(prefix="lut_{}_{}_".format(corner, kind)) as work:
        prefix = os.path.join(work, "sweep")
        deck = os.path.join(work, "lut.sp")
        with open(deck, "w") as handle:
            handle.write(build_deck(corner, kind, prefix, widths, lengths, vsb))
        start = time.time()
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
        if result.returncode != 0:
            raise LutError("ngspice failed on {} at corner {}:\n{}".format(
                kind, corner, result.stdout[-2000:] + result.stderr[-2000:]))
        log("  {} {} simulated in {:.0f} s".format(corner, kind, time.time() - start))

        # Gather the V_DS segments of each V_SB step, V_GS being the inner sweep
        for step in range(len(vsb)):
            blocks = {quantity: [] for quantity in QUANTITIES}
            drain = []
            for segment in range(len(VDS_SEGMENTS)):
                vectors = read_raw("{}{}_{}.raw".format(prefix, step, segment))
                if "v(d)" not in vectors:
                    raise LutError("corner {}: drain voltage missing from the sweep".format(corner))
                count = vectors["v(d)"].size // len(vgs)
                if count * len(vgs) != vectors["v(d)"].size:
                    raise LutError("corner {}: sweep of {} points does not fit {} V_GS steps".format(
                        corner, vectors["v(d)"].size, len(vgs)))
                drain.append(vectors["v(d)"].reshape(count, len(vgs))[:, 0])
                for quantity in QUANTITIES:
                    columns = []
                    for width_index in range(len(widths)):
                        for length_index in range(len(lengths)):
                            key = "@{}[{}]".format(instance_name(kind, width_index, length_index), quantity)
                            if key not in vectors:
                                raise LutError("corner {}: vector {} missing from the sweep".format(corner, key))
                            columns.append(vectors[key].reshape(count, len(vgs)).T)
                    blocks[quantity].append(np.stack(columns))
            drain = np.concatenate(drain)
            if drain.size != len(vds) or np.max(np.abs(drain - vds)) > 1e-6:
                raise LutError("corner {}: swept V_DS points differ from the grid".format(corner))
            for quantity in QUANTITIES:
                merged = np.concatenate(blocks[quantity], axis=2)
                raw[quantity][:, :, step] = merged.reshape(len(widths), len(lengths), len(vgs), len(vds))

    # Normalise to width and to current
    per_width = np.asarray(widths, float).reshape(-1, 1, 1, 1, 1)
    current = np.maximum(np.abs(raw["id"]), RATIO_FLOOR)
    tables = {
        "gm_id": np.abs(raw["gm"]) / current,
        "id_w": np.abs(raw["id"]) / per_width,
        "gds_id": np.abs(raw["gds"]) / current,
        "gmbs_id": np.abs(raw["gmbs"]) / current,
        "vdsat": np.abs(raw["vdsat"]),
        "vth": np.abs(raw["vth"]),
        "cgg_w": np.abs(raw["cgg"]) / per_width,
        "cgs_w": np.abs(raw["cgs"]) / per_width,
        "cgd_w": np.abs(raw["cgd"]) / per_width,
        "cdb_w": np.abs(raw["capbd"]) / per_width,
        "csb_w": np.abs(raw["capbs"]) / per_width,
    }
    tables = {name: table.astype(np.float32) for name, table in tables.items()}
    for name, table in tables.items():
        if not np.all(np.isfinite(table)):
            raise LutError("corner {}: {} {} has non-finite values".format(corner, kind, name))

    section, vdd, temp = CORNERS[corner]
    path = table_path(out_dir, corner, kind)
    np.savez(path, format=np.array(FORMAT), corner=np.array(corner), kind=np.array(kind), section=np.array(section),
             vdd=np.array(vdd), temp=np.array(temp), width=np.array(widths, float), length=np.array(lengths, float),
             vsb=np.array(vsb, float), vgs=vgs, vds=vds,
             **tables)
    log("  {} {} written to {}".format(corner, kind, path))
    return path


def table_path(directory, corner, kind):
    return os.path.join(directory, "{}_{}.npz".format(corner, kind))


def generate(out_dir, corners, jobs=2, log=print, widths=WIDTHS, lengths=LENGTHS, vsb=VSB):
    os.makedirs(out_dir, exist_ok=True)
    tasks = [(corner, kind) for corner in corners for kind in DEVICES]
    log("characterising {} at {} corners, {} ngspice runs at a time".format(
        " and ".join(DEVICES.values()), len(corners), jobs))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(characterise, corner, kind, out_dir, log, widths, lengths, vsb) for corner, kind in tasks]
        return [future.result() for future in futures]


def _weights(axis_values, value, name):
    """Neighbours and fraction of a value on an ascending axis, refusing to extrapolate"""
    if value < axis_values[0] - 1e-9 or value > axis_values[-1] + 1e-9:
        raise LutError("{} = {:.4g} is outside the table ({:.4g} to {:.4g})".format(
            name, value, axis_values[0], axis_values[-1]))
    if len(axis_values) == 1:
        return 0, 0, 0.0
    value = min(max(value, axis_values[0]), axis_values[-1])
    upper = int(np.searchsorted(axis_values, value, side="right"))
    upper = min(max(upper, 1), len(axis_values) - 1)
    lower = upper - 1
    fraction = (value - axis_values[lower]) / (axis_values[upper] - axis_values[lower])
    return lower, upper, float(fraction)


def _inverse_weights(axis_values, value, name):
    """Neighbours and fraction of a size on an ascending axis, linear in its inverse"""
    if value < axis_values[0] - 1e-9 or value > axis_values[-1] + 1e-9:
        raise LutError("{} = {:.4g} um is outside the table ({:.4g} to {:.4g} um)".format(
            name, value, axis_values[0], axis_values[-1]))
    lower, upper, _ = _weights(axis_values, value, name)
    if lower == upper:
        return lower, upper, 0.0
    fraction = (1.0 / value - 1.0 / axis_values[lower]) / (1.0 / axis_values[upper] - 1.0 / axis_values[lower])
    return lower, upper, float(min(max(fraction, 0.0), 1.0))


class Table:
    """One corner's tables of one device type, read on demand"""

    def __init__(self, directory, corner, kind):
        self.path = table_path(directory, corner, kind)
        if not os.path.isfile(self.path):
            raise LutError("LUT file {} is missing; run make lut".format(self.path))
        try:
            self._archive = np.load(self.path, allow_pickle=False)
            header = {key: self._archive[key] for key in
                      ("format", "corner", "kind", "vdd", "temp", "width", "length", "vsb", "vgs", "vds")}
        except Exception as error:
            raise LutError("LUT file {} cannot be read ({}); run make lut".format(self.path, error)) from None
        if str(header["format"]) != FORMAT:
            raise LutError("LUT file {} is not of format {}; run make lut".format(self.path, FORMAT))
        if str(header["corner"]) != corner or str(header["kind"]) != kind:
            raise LutError("LUT file {} holds {} {}, not {} {}".format(
                self.path, header["kind"], header["corner"], kind, corner))
        self.corner = corner
        self.kind = kind
        self.vdd = float(header["vdd"])
        self.temp = float(header["temp"])
        self.width = np.asarray(header["width"], float)
        self.length = np.asarray(header["length"], float)
        self.vsb = np.asarray(header["vsb"], float)
        self.vgs = np.asarray(header["vgs"], float)
        self.vds = np.asarray(header["vds"], float)
        for name in ("width", "length", "vsb", "vgs", "vds"):
            values = getattr(self, name)
            if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
                raise LutError("LUT file {} has a garbled {} axis".format(self.path, name))
        self.shape = (len(self.width), len(self.length), len(self.vsb), len(self.vgs), len(self.vds))
        self._tables = {}
        self._devices = {}

    def table(self, name):
        if name not in self._tables:
            if name not in STORED:
                raise LutError("no table {} in a LUT".format(name))
            try:
                array = np.asarray(self._archive[name])
            except Exception as error:
                raise LutError("LUT file {} table {} cannot be read ({}); run make lut".format(
                    self.path, name, error)) from None
            if array.shape != self.shape or array.dtype.kind != "f" or not np.all(np.isfinite(array)):
                raise LutError("LUT file {} table {} is garbled (shape {} or non-finite values); run make lut".format(
                    self.path, name, array.shape))
            self._tables[name] = array
        return self._tables[name]

    def device(self, width, length):
        key = (round(width, 6), round(length, 6))
        if key not in self._devices:
            # Forget old geometries now and then, since a search visits many
            if len(self._devices) >= DEVICE_CACHE:
                self._devices.clear()
            self._devices[key] = Device(self, width, length)
        return self._devices[key]


class Device:
    """One geometry at one corner, interpolated in 1/W and 1/L from the table"""

    def __init__(self, table, width, length):
        self.table = table
        self.kind = table.kind
        self.width = width
        self.length = length
        lower_w, upper_w, fraction_w = _inverse_weights(table.width, width, "W")
        lower_l, upper_l, fraction_l = _inverse_weights(table.length, length, "L")
        self._neighbours = []
        for index_w, weight_w in ((lower_w, 1.0 - fraction_w), (upper_w, fraction_w)):
            for index_l, weight_l in ((lower_l, 1.0 - fraction_l), (upper_l, fraction_l)):
                if weight_w * weight_l:
                    self._neighbours.append((index_w, index_l, weight_w * weight_l))
        self._planes = {}

    def _plane(self, name):
        """Table of one quantity over V_SB, V_GS and V_DS at this geometry"""
        if name not in self._planes:
            array = self.table.table(name)
            plane = 0.0
            for index_w, index_l, weight in self._neighbours:
                values = np.asarray(array[index_w, index_l], float)
                # Blend the current in log, since it is exponential below threshold
                if name == "id_w":
                    values = np.log(np.maximum(values, CURRENT_FLOOR))
                plane = plane + weight * values
            self._planes[name] = plane
        return self._planes[name]

    def lookup(self, name, vgs, vds, vsb=0.0):
        """Quantity at one bias, log-linear in V_GS and V_SB for the current, linear otherwise"""
        plane = self._plane(name)
        table = self.table
        low_b, high_b, fraction_b = _weights(table.vsb, vsb, "V_SB")
        low_g, high_g, fraction_g = _weights(table.vgs, vgs, "V_GS")
        low_d, high_d, fraction_d = _weights(table.vds, vds, "V_DS")
        values = []
        for index_d in (low_d, high_d):
            value = 0.0
            for index_b, weight_b in ((low_b, 1.0 - fraction_b), (high_b, fraction_b)):
                for index_g, weight_g in ((low_g, 1.0 - fraction_g), (high_g, fraction_g)):
                    weight = weight_b * weight_g
                    if weight:
                        value += weight * plane[index_b, index_g, index_d]
            values.append(np.exp(value) if name == "id_w" else value)
        return float(values[0] + fraction_d * (values[1] - values[0]))

    def current(self, vgs, vds, vsb=0.0):
        return self.width * self.lookup("id_w", vgs, max(vds, 0.0), vsb)

    def vgs_for_gm_id(self, gm_id, vds, vsb=0.0, count=50):
        """V_GS of a gm/ID on the falling branch above 0.25 V"""
        low, high = 0.25, float(self.table.vgs[-1])
        if self.lookup("gm_id", low, vds, vsb) < gm_id:
            raise LutError("{} {:.3f}/{:.3f} at {} cannot reach gm/ID {:.2f} /V".format(
                self.kind, self.width, self.length, self.table.corner, gm_id))
        if self.lookup("gm_id", high, vds, vsb) > gm_id:
            raise LutError("{} {:.3f}/{:.3f} at {} cannot fall to gm/ID {:.2f} /V within the table".format(
                self.kind, self.width, self.length, self.table.corner, gm_id))
        for _ in range(count):
            middle = 0.5 * (low + high)
            if self.lookup("gm_id", middle, vds, vsb) > gm_id:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class Corner:
    """Both device types at one corner"""

    def __init__(self, directory, corner):
        self.name = corner
        self.tables = {kind: Table(directory, corner, kind) for kind in DEVICES}
        self.vdd = self.tables["nfet"].vdd
        self.temp = self.tables["nfet"].temp

    def device(self, kind, width, length):
        return self.tables[kind].device(width, length)


def load(directory, corner):
    if corner not in CORNERS:
        raise LutError("unknown corner {}".format(corner))
    return Corner(directory, corner)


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
    if arguments.jobs < 1:
        print("error: --jobs must be at least 1", file=sys.stderr)
        return 2
    start = time.time()
    try:
        generate(arguments.out, corners, arguments.jobs, log=lambda text: print(text, flush=True))
        for corner in corners:
            for table in load(arguments.out, corner).tables.values():
                for name in STORED:
                    table.table(name)
    except LutError as error:
        print("error: {}".format(error), file=sys.stderr)
        return 1
    print("LUT done in {:.0f} s".format(time.time() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
