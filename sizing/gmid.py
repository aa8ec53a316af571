"""gm/ID tables of the kit's 1.8 V devices at the sign-off corners."""

import concurrent.futures
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
# the LVT PMOS has no bin below l=0.35
DEVICE_LENGTHS = {"pfet_01v8_lvt": (0.35, 0.5, 1.0)}
DRAIN_VOLTAGES = (0.3, 0.9)
FINGER_WIDTH = 5.0
QUANTITIES = ("id", "gm", "gds", "cgg", "vth")

# name: (process section, vdd, temperature)
CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ss_hot": ("ss", 1.62, 85),
    "ff_cold": ("ff", 1.98, -40),
}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def junction(width):
    """Drain or source area and perimeter of a single finger, in um."""
    return 0.29 * width, 2 * (width + 0.29)


def instance_name(device, length):
    return f"x{device}_{int(round(length * 1000))}"


def deck(corner):
    section, _, temperature = CORNERS[corner]
    area, perimeter = junction(FINGER_WIDTH)
    lines = [f"gm/ID sweep at {corner}", f".lib {LIBRARY} {section}", f".temp {temperature}",
             "vg g 0 0", "vd d 0 0.9", "eg gp 0 g 0 -1", "ed dp 0 d 0 -1"]
    saves = []
    for device in DEVICES:
        gate, drain = ("gp", "dp") if device.startswith("p") else ("g", "d")
        for length in DEVICE_LENGTHS.get(device, LENGTHS):
            name = instance_name(device, length)
            lines.append(f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} w={FINGER_WIDTH} l={length} nf=1 "
                         f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
            saves += [f"@m.{name}.msky130_fd_pr__{device}[{quantity}]" for quantity in QUANTITIES]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(saves)]
    for drain_voltage in DRAIN_VOLTAGES:
        lines += [f"alter vd dc = {drain_voltage}", "dc vg 0 2.0 0.01",
                  f"wrdata sweep_{int(drain_voltage * 1000)}.txt " + " ".join(saves)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        values = numpy.loadtxt(handle, ndmin=2)
    if values.shape[1] != len(names) or not len(values):
        raise ValueError(f"{path}: {len(names)} names but {values.shape[1]} columns")
    return {name: values[:, index] for index, name in enumerate(names)}


def sweep(corner):
    folder = TABLES / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(deck(corner))
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise RuntimeError(f"ngspice failed at {corner}, see {folder / 'sweep.log'}")

    arrays = {}
    for drain_voltage in DRAIN_VOLTAGES:
        columns = read_columns(folder / f"sweep_{int(drain_voltage * 1000)}.txt")
        arrays[f"vgs/{drain_voltage}"] = columns["v-sweep"]
        for device in DEVICES:
            for length in DEVICE_LENGTHS.get(device, LENGTHS):
                for quantity in QUANTITIES:
                    vector = columns[f"@m.{instance_name(device, length)}.msky130_fd_pr__{device}[{quantity}]"]
                    # per um of width, magnitudes so that the PMOS reads like the NMOS
                    if quantity in ("id", "gm", "gds", "cgg"):
                        vector = numpy.abs(vector) / FINGER_WIDTH
                    else:
                        vector = numpy.abs(vector)
                    arrays[f"{device}/{length}/{drain_voltage}/{quantity}"] = vector
    numpy.savez(TABLES / f"{corner}.npz", **arrays)
    return corner


class Table:
    """Lookups in the swept tables, per um of width, magnitudes for the PMOS."""

    def __init__(self, folder=TABLES):
        self.data = {}
        for corner in CORNERS:
            path = pathlib.Path(folder) / f"{corner}.npz"
            if not path.exists():
                raise FileNotFoundError(f"{path} is missing; run python3 -m sizing.gmid")
            with numpy.load(path) as stored:
                self.data[corner] = dict(stored)

    def curve(self, device, corner, length, quantity, vds=0.9):
        key = f"{device}/{float(length)}/{float(vds)}/{quantity}"
        if key not in self.data[corner]:
            raise KeyError(f"no table for {key} at {corner}")
        return self.data[corner][f"vgs/{float(vds)}"], self.data[corner][key]

    def strong_branch(self, device, corner, length, vds):
        """Sweep points above the gm/ID peak, where gm/ID falls with VGS."""
        vgs, current = self.curve(device, corner, length, "id", vds)
        _, gm = self.curve(device, corner, length, "gm", vds)
        ratio = gm / numpy.maximum(current, 1e-18)
        start = int(numpy.argmax(numpy.where(vgs > 0.2, ratio, 0)))
        return slice(start, len(vgs)), ratio

    def at_gm_id(self, device, corner, length, gm_id, quantity, vds=0.9):
        branch, ratio = self.strong_branch(device, corner, length, vds)
        ratio = ratio[branch][::-1]
        if not ratio[0] <= gm_id <= ratio[-1]:
            raise ValueError(f"gm/ID {gm_id} outside {ratio[0]:.2f} to {ratio[-1]:.2f} for {device} L={length} at {corner}")
        vgs, values = self.curve(device, corner, length, "id" if quantity == "vgs" else quantity, vds)
        if quantity == "vgs":
            values = vgs
        return float(numpy.interp(gm_id, ratio, values[branch][::-1]))

    def id_per_width(self, device, corner, length, gm_id, vds=0.9):
        return self.at_gm_id(device, corner, length, gm_id, "id", vds)

    def vgs(self, device, corner, length, gm_id, vds=0.9):
        return self.at_gm_id(device, corner, length, gm_id, "vgs", vds)

    def gds_per_width(self, device, corner, length, gm_id, vds=0.9):
        return self.at_gm_id(device, corner, length, gm_id, "gds", vds)

    def cgg_per_width(self, device, corner, length, gm_id, vds=0.9):
        return self.at_gm_id(device, corner, length, gm_id, "cgg", vds)

    def ft(self, device, corner, length, gm_id, vds=0.9):
        gm = gm_id * self.id_per_width(device, corner, length, gm_id, vds)
        return gm / (2 * numpy.pi * self.cgg_per_width(device, corner, length, gm_id, vds))

    def gm_id(self, device, corner, length, vgs, vds=0.9):
        sweep_vgs, current = self.curve(device, corner, length, "id", vds)
        _, gm = self.curve(device, corner, length, "gm", vds)
        return float(numpy.interp(vgs, sweep_vgs, gm / numpy.maximum(current, 1e-18)))

    def id_at_vgs(self, device, corner, length, vgs, vds=0.9):
        sweep_vgs, current = self.curve(device, corner, length, "id", vds)
        return float(numpy.interp(vgs, sweep_vgs, current))


def load(folder=TABLES):
    return Table(folder)


def main():
    # two ngspice runs at a time, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for corner in pool.map(sweep, CORNERS):
            print(f"{corner}: {TABLES / (corner + '.npz')}")

    table = load()
    print("device          corner   L     ID/W at gm/ID 8 (uA/um)  VGS (V)  fT (GHz)")
    for device in DEVICES:
        for corner in CORNERS:
            length = DEVICE_LENGTHS.get(device, LENGTHS)[0]
            print(f"{device:15s} {corner:8s} {length:<5} {table.id_per_width(device, corner, length, 8) * 1e6:10.2f}"
                  f"  {table.vgs(device, corner, length, 8):17.3f}  {table.ft(device, corner, length, 8) / 1e9:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
