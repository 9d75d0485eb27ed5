import subprocess

from measure import MeasureError


def run_deck(folder, name):
    """Run one deck in folder with ngspice, failing on any error that it reports."""
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "simulation(s) aborted" in lowered:
            raise MeasureError(f"{log}: {line.strip()}")
    if status != 0:
        raise MeasureError(f"{log}: ngspice exited with {status}")
