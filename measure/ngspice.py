"""One ngspice run in a run folder, for the scripts that compose and run decks themselves."""
import re
import resource
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                     r"Unable to open|no such vector|Too (few|many) parameters|not a valid .* line", re.M)


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def link_images(text, folder):
    """The deck text with each d_cosim image linked into folder and named by its link.

    ngspice lowers the case of a d_cosim path, so the image is reached through a link.
    """
    for index, image in enumerate(re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)):
        if not Path(image).exists():
            raise SimulationError(f"{image} is missing; run make all")
        link = Path(folder) / f"image{index}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(image)
        text = text.replace(image, f"./{link.name}")
    return text


def simulate(path, folder, failure=FAILURE):
    """Run one deck in folder: its log and CPU seconds; a non-zero exit or a failure line raises."""
    path = Path(path)
    log = Path(folder) / f"{path.stem}.log"
    before = cpu_seconds()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {path.name}; see {log}")
    if found := failure.search(text):
        raise SimulationError(f"ngspice on {path.name}: {found.group(0).strip()}; see {log}")
    return text, cpu_seconds() - before
