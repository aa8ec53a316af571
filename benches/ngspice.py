"""ngspice runs of the command benches, one folder a bench run."""
import pathlib
import subprocess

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
