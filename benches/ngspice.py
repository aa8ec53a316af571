"""ngspice runs of the command benches, one folder a bench run."""
import os
import pathlib
import re
import subprocess

from measure.waveform import read_raw, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent

# as signoff's own start-up file has them
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    """An ngspice run that failed or left its results incomplete."""


def prepare(folder):
    (pathlib.Path(folder) / ".spiceinit").write_text(SPICEINIT)


def run(folder, name, deck):
    """Writes NAME.sp, runs it in folder and keeps NAME.log; returns what ngspice printed."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return result.stdout


def signoff_netlist(leaf_cells):
    """Path and text of the sign-off netlist, which must define every one of leaf_cells."""
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in leaf_cells if cell not in defined]
    if missing:
        raise SimulationError(f"the sign-off netlist lacks {', '.join(missing)}")
    return netlist, text


def transient(folder, bench, name, netlist, body, saves, stop, max_step, levels=("lo_rf",), raw=False):
    """Runs body with the sign-off header, netlist and levels over stop s and returns the saved waves.

    With raw, every node is saved and written as a binary raw file, and saves are left out.
    """
    includes = [f".include {ROOT / 'cells' / (level + '.spice')}" for level in levels]
    output = pathlib.Path(folder) / f"{name}.{'raw' if raw else 'txt'}"
    # wrdata's default of 9 digits can print two time points alike after a tiny step
    write = [f"write {output.name}"] if raw else ["set wr_vecnames", "set wr_singlescale", "set numdgt=12"]
    deck = "\n".join([
        f"* {bench}: {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {netlist}",
        *includes,
        body,
        ".control",
        "save all" if raw else "save " + " ".join(saves),
        f"tran {max_step} {stop:g} 0 {max_step}",
        *(write if raw else write + [f"wrdata {output.name} " + " ".join(saves)]),
        ".endc",
        ".end",
        "",
    ])
    if output.exists():
        output.unlink()
    run(folder, name, deck)
    if not output.exists():
        raise SimulationError(f"{name}: ngspice wrote no waveforms, see {pathlib.Path(folder) / (name + '.log')}")
    waves = read_raw(output) if raw else read_wrdata(output)
    if waves["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{name}: stopped at {waves['time'][-1]:.3g} s of {stop:.3g} s")
    return waves
