import re
import resource
import subprocess
from pathlib import Path

from model_figures import spice_failures

ROOT = Path(__file__).resolve().parents[1]


class BenchError(Exception):
    pass


def expand(source, folder, seen=()):
    """A file's lines with its relative includes inlined, each looked up in the run folder first and then beside
    the file that names it. $ROOT becomes the project's root, as signoff does for its own decks."""
    if source in seen:
        raise BenchError(f"{source} includes itself")
    lines = []
    for line in source.read_text().split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1].strip('"')).is_absolute():
            name = words[1].strip('"')
            place = folder / name if (folder / name).is_file() else source.parent / name
            if not place.is_file():
                raise BenchError(f"{source.name} includes {name}, which is neither in {folder} nor beside it")
            lines += expand(place.resolve(), folder, seen + (source,))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def flat_names(lines, netlist):
    """Inner nets of .ic lines as the bench's netlist spells them. A drawn block's extraction is flat, so the
    schematic's xdut.xarray.xrow0.q is xdut.xarray.xrow0_q there; signoff does the same for its own decks."""
    nets = set(re.findall(r"[\w.]+", netlist.lower()))

    def spelled(match):
        parts = match[1].lower().split(".")
        for split in range(1, len(parts) - 1):
            flat = "_".join(parts[split:])
            if flat in nets:
                return f"v({'.'.join(parts[:split] + [flat])})"
        return match[0]

    return [re.sub(r"v\(([\w.]+)\)", spelled, line) if line.lower().startswith(".ic") else line for line in lines]


def deck(source, folder, environment):
    """The source deck with the corner's header and the bench's cells, its own includes inlined, and the inner
    nets of its .ic lines spelled as the cells have them."""
    try:
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise BenchError(f"the bench's cells can't be read: {error}") from None
    lines = flat_names(expand(source, folder), netlist)
    body = [lines[0], f'.include "{environment["SIGNOFF_HEADER"]}"', f'.include "{environment["SIGNOFF_NETLIST"]}"']
    path = folder / source.name
    path.write_text("\n".join(body + lines[1:]))
    return path


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} stopped with exit code {done.returncode}; see {folder / log}")
    return done.stdout


def ngspice(source, folder, environment):
    """One batch run of a deck in its own folder; any line of the log that voids a run fails it."""
    folder.mkdir(parents=True, exist_ok=True)
    path = deck(source, folder, environment)
    text = run(["ngspice", "-b", path.name], folder, path.stem + ".log")
    if failures := spice_failures(text):
        raise BenchError(f"ngspice: {failures[0]}; see {folder / (path.stem + '.log')}")
    return text


def environment_of(environ):
    """The run folder, the corner's supply and the two files signoff gives a command bench."""
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        vdd = float(environ["SIGNOFF_VDD"])
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environ[key]).is_file():
                raise BenchError(f"{key} names no file")
    except (KeyError, ValueError) as error:
        raise BenchError(f"SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set ({error})") from None
    return folder, vdd


def cpu_seconds():
    """CPU time of every simulator run that this process has waited for, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
